# selcnt: one fixed window delay cannot hold the share from 350 to 700 MHz

With the window taken from s1 through a four-stage gate path, the window was centred at 350 MHz
(shares 0.25 before and 0.27 after the framed FB edge at tt) but late at 700 MHz (0.14 and
0.41). The ring's phases scale with the period while the gate path does not: 290 to 390 ps is
0.10 of a period at 350 MHz and 0.20 at 700 MHz. The fix keeps the sharp mux output (TAPB) as
the window source and adds delay by N: capacitors C1 and C2 are switched onto two delay stages by
a decode of the start code, none for N = 12 to 14, C1 for N = 9 to 11 and both for N = 7 and 8.
Shown by the scratch window deck (free-running dline, real pd and dl_mux load), schematic at tt.
