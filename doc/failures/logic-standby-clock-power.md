# logic: the routed logic alone takes twice the standby budget

The routed logic of a2f2767 (make flow, 2549 cells, 365 flip-flops, clock trees of 49 clkbuf_16
buffers and 38 load cells) was simulated on Icarus with the kit's functional cell models around the
tt plant set, and OpenSTA's report_power was run over 100 REFD cycles with the routed parasitics
(make logic-power, routed layout of the logic). At tt (tt_025C_1v80) with PCLK stopped it took
1.373 mW in LOCKED and 1.274 mW in STANDBY, against 0.6 mW for the whole IP in standby. In STANDBY
the tree buffers took 0.597 mW, all of it on REFD because PCLK and WRAP were stopped, and the
flip-flops 0.588 mW, nearly all of it clock-pin power. With PCLK running at 33 MHz and the bus idle
the two figures are 1.571 and 1.472 mW.

The cause is the ungated REFD tree, which keeps switching every flip-flop and its own buffers in
STANDBY while the sequencer only waits. The fix is to gate REFD to the sequencer and the register
block in STANDBY with the kit's clock-gate cell (sky130_fd_sc_hd__dlclkp), keeping only the
configuration crossing on the free clock, and to measure the gated logic with the same run.
