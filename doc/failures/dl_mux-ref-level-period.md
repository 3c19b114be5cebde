# dl_mux: ring period depends on the level of REF

With SEL low, the ring at band 3 and VCTRL 0.978 V runs about 1.1 ps a period (0.08 %) slower
while the mux's REF input is high than while it is low. While REF is high, the na node of the REF
gate is held by the 2 um SEL PMOS alone, and the output stage moves it between 1.66 and 1.98 V at
every ring edge, against 1.75 to 1.88 V while REF is low. na drives the upper NMOS and one PMOS
of the output NAND, so the mux delay follows. REF is high for half of every reference cycle, so
the ring's edges drift by 6.4 ps before the next injection resets them (ref_coupling_ps of
benches/blocks/dl_tune.sp), which is about 3 ps p-p of TIE (estimate) against the 2 ps budgeted
for coupling. The same drift, 6.5 ps, was there with REF straight into the mux, so it does not
come from the REF shaping. No fix is in place yet. A firmer hold on na while SEL is low would
remove it.

Every figure here comes from the schematic netlists at tt.
