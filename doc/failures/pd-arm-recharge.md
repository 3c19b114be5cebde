# pd: FB side re-armed too slowly, 31 ps of static phase error in the loop

With the pump and the detector outputs repaired, the transistor loop at tt still settled with FB
49 ps ahead of REFM. A 12-cycle cut of the loop deck with the detector's inner nodes saved showed
set_dn_n falling 211 ps after FB and set_up_n 180 ps after REFM. The cause is the arming pull-up.
Outside the window the disarm path pulls arm_dn low every time FB is high, and the 0.42 um PMOS
M12 recharged it only when FB fell, reaching mid-supply 528 ps later, so arm_dn rose 257 ps before
the framed FB edge and its stack was still moving. arm_up had been high for the 10 ns that REF is
low. The pdcp_charge bench drives both inputs at the reference rate, so it could not show this.
M1 and M12 are now 1.5 um. arm_dn then settles about 240 ps after FB falls, set_dn_n and set_up_n
fall 1 ps apart, and the same cut of the loop settles at 6.5 ps.

Every figure here comes from the schematic netlists at tt.
