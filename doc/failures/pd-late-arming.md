# pd: REF edges lost just after the window opened

In the first transistor version the reset held both arming nodes low while SEL was low, and a cell armed only after SEL rose.
In the window transient with REF 100 ps ahead of FB, the REF arming node had reached only 1.35 V when REF rose 257 ps after the window opened, and UP did not fire at all.
The arming current flows through the 0.42 um input PMOS, which the input load rule keeps small, and the reset gate added another 100 ps before it could start.
The cells now arm whenever their clock input is low, so they are ready before the window opens.
A closed window disarms a cell through its own clock transistor (M2 and M13 in series with M6 and M15), so an edge that comes before the window still sets nothing.
