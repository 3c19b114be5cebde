# outbuf: reset through an NMOS pass device could not disable the buffer

To save the en_b inverter, one version reset the latch by pulling en_latch_b up through an
EN-gated PMOS and a clk_b-gated NMOS. In the 700 MHz transient CLKOUT never stopped after EN
fell. The NMOS passes at most about one threshold below VDD, which against the keeper NMOS was
not enough to flip the en_latch inverter. A weaker keeper (0.42 um wide, 0.5 um long) let it
reset, but EN edges near the decision point then gave CLKOUT pulses as short as 45 ps and bumps
to 0.83 V. The reset now runs through en_b and its own NMOS stack (M9 and M10).
