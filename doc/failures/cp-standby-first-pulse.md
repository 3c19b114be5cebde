# cp: first UP pulse after a 1 ms standby is 4 % short at tt

`make doc/benches/cp_standby.txt` (pump and loop filter, HOLD and PUMPEN as in STANDBY and WAKE,
1 ms of standby, 500 ps pulses from the second cycle after PUMPEN rises) gave wake_up_err_pct =
-4.10 for the UP pulse of the second cycle, where 2 % was the aim, and every later pulse within
2 % (wake_settle_cycles = 3). The same design in a scratch deck with the pump alone, ICP forced at
0.9 V and 2 ns pulses, was within 0.3 % from the second cycle, so the shortfall belongs to the
first short pulse after the cascodes return. Without the VCP kick capacitor
(cp-standby-switch-coupling.md) VCP comes down from VDD through RBP alone and is still settling
about 40 ns after EN rises, when this pulse arrives. The cause has not been confirmed and the
design has not been changed for it.
