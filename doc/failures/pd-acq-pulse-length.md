# pd: acquisition pulses were 1 ns long and unequal

R1 and R2 at 62 um with 2 x 2 um C1 and C2 gave REF-timed acquisition pulses of 0.99 ns UP and
1.19 ns DN in pd_window, and acq_step at tt gave VCTRL steps of 17.4 and -21.0 mV, about 1.2 and
1.4 % of frequency at the ring's 0.69 /V. Shortening the delays alone left DN about 200 ps longer
than UP at every length tried (0.26 ns UP against 0.46 ns DN with 10 um resistors and 1 x 1 um
capacitors), because a DN pulse ended through M21 and M22 in series into set_dn_n, which C6
loads, while an UP pulse ends through M8 alone. A PMOS gated by INJEN from close_dn to set_dn_n
was tried first and still left DN 100 ps long, because close_dn's own capacitance then joined
set_dn_n. M65, gated by arm_up, now pulls set_dn_n up directly from VDD through M66, which INJEN
turns off, so the window and its close keep their timing. R1 is 13 um and R2 3 um, with 1 x 1 um
capacitors. The shorter resistors load up_inner and dn_inner more directly, and together with
M65's drain on set_dn_n they moved the zero of net charge in the pdcp_charge bench by about
+11 ps, so C6 was trimmed from 1.87 to 1.68 um. acq_step now gives 0.31 ns UP and 0.29 ns DN
at tt, and one pulse moves the ring by 0.27 to 0.47 % over tt, ss_hot and ff_cold at the Kn the
bench measures.

Every figure here comes from the schematic netlists, at tt unless a corner is named.
