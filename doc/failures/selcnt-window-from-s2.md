# selcnt: window from tap s2 could not be fast enough

The first attempt took the window from the low phase of s2 (TAP), which already lies within
20 ps of the ideal window at 700 MHz (s2 falls 371 ps before the framed FB edge and rises 351 ps
after it at tt). That leaves at most 76 ps for the gate path. With a tap-sized inverter, a NAND
with the enable and a 12/6 driver into the loop's load, the path took 310 ps at tt (178 ps in the
tap inverter alone, which sees the ring's 200 ps edge and 14 fF), so SEL rose only 61 ps before
the framed edge and fell 670 ps after it (shares 0.04 and 0.46). No three-stage path from a
1.26 um tap into 80 fF comes near 76 ps in this process, so s2 was given up as the window source.
Shown by a scratch deck of the free-running dline with a real pd and dl_mux on SEL, the
forerunner of benches/blocks/selcnt_window.sp, schematic at tt.
