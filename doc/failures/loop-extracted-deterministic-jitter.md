# loop: deterministic jitter above 30 ps at ss_hot on the extracted line

The loop bench on the extracted delay line (`signoff sim signoff/hohmdll.toml loop --corner C`,
dline extracted, the other blocks schematic) was run with four layouts. Three are attempts at
this row, each with its figures at the corners that were run.

| layout | tt lock / DJ (ps) | ss_hot lock / DJ (ps) | ff_cold lock / DJ (ps) |
|---|---|---|---|
| 2: stage inputs next to the PMOS row, mux output pair last | 19.24 / 6.56 (run_loop of measure.loopbench) | 28.43 / 74.93 | not run |
| 3: as 2, with REFM's wiring matched to FB's | 270.2 / 317.1, not settled in 60 cycles | 15.62 / 72.69 | 16.13 / 31.89 |
| 4: as 3, with the mux in four groups | 3.54 / 18.43 | 12.52 / 35.82 | 12.23 / 33.00 |
| 4, with KLU and 40 cycles | 3.526 / 18.44 | 12.51 / 35.87 | 3.668 / 26.08 |

Layout 4 is the one in layout/dline.tcl. Its ff_cold figures of 12.23 / 33.00 ps were taken
while the loop still settled from a pump reference that SPARSE's failed operating point had
started at the wrong voltage; with KLU the same layout gives the last row, and DJ is met there
(doc/failures/loop-pump-reference-dropped-ic.md). Its CLKOUT periods show where the jitter comes from. At
ss_hot the injected cycle is 38 ps short, 25 ps more than the lock error, because the window
still closes late (SEL falls about 0.36 of a period after the framed edge, against 0.20 to 0.30;
see select_window_slow_corners and doc/failures/dline-layout-window-close.md). At every corner
the eighth period of each reference cycle, the one in which REF falls, is 12 to 22 ps short. The
falling REFM couples through the gate-drain capacitance of the mux's REFM pair into na, which
SEL's PMOS alone holds high while the ring runs, and na's dip pulls TAPB up early. With the
schematic's estimated wire loads na carried more capacitance and the same effect was a drift of
about 1 ps a period (mux_ref_level_drift). At ff_cold the injected cycle is 18 ps long and the
REF-fall period 22 ps short, 33 ps p-p together, in the run that still settled. Both causes lie in the mux and the select counter,
not in the drawn stages, and a fix needs a firmer hold of na while SEL is low that does not speed
the window's close, which was not found in this issue.

## With the detector sized by its mismatch budget

The detector's inputs grew to 2.7/0.3 um LVT, so FB and REFM carry 7.7 fF of detector input in
place of 2.8 fF, and the ring found for 700 MHz moved to band 5 at 1.1026 V at tt, band 7 at
1.16 V at ss_hot and band 3 at 1.1147 V at ff_cold. In the sign-off run of .ci/run at ec87650 the
loop gave 15.93, 58.93 and 23.54 ps p-p of DJ at tt, ss_hot and ff_cold (extracted line). At
ss_hot the injected cycle is now 58 ps short and every other period 4 to 6 ps long, with the
lock error at the detector 6 ps, so the REF path through the mux now leads the FB path by about
50 ps there. The cause is the one above (the window's late close and the break-before-make
hand-back), which the heavier FB edge makes larger, and its fix lies in the mux and the select
counter.
