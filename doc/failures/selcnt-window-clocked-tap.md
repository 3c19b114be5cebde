# selcnt: clocked tap inverter on s2 too weak to fire early

A clocked inverter on s2, enabled towards the next edge by the mux output, was tried so that the
tap would switch as soon as s2 passed a device threshold rather than mid-supply. Its devices had
to stay at tap size (0.84/0.42 um in series with the clock switches), and driving the window NAND
and the counter clock buffer they took 205 ps from the s2 crossing at 700 MHz and 258 ps at
350 MHz. SEL then rose only 31 ps before the framed FB edge at tt. The scheme was dropped,
because the early trip gains less than the weak stack loses.
Shown by the scratch window deck (free-running dline, real pd and dl_mux load), schematic at tt.
