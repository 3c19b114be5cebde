# selcnt: terminal count gated the window at ss_hot

With the window gate built as an enable inverter and a NAND after z, the enable rose only 228 ps
before the framed FB edge at ss_hot and 700 MHz, later than the delayed tap edge, so SEL rose at
a share of 0.08 instead of about 0.2. The counter is clocked from s2's rising edge, which leaves
about half a period for the flop, the four-high NAND of the terminal count and the gating. The
z and enable stages were removed (SEL's gate is now a NAND3 of the delayed tap, tc and INJEN),
the NAND4 stack was widened from 1 to 2 um and the tc inverter to 4/2 um. tc then rose 460 ps
before the framed edge at ss_hot and the delayed tap set the window edge again.
Shown by the scratch window deck at ss_hot (band 4, VCTRL 0.995 V), schematic.
