# cp: PMOS cascode bias left MUP out of saturation

With MBP at 1.2/0.5 um, VCP sat at 0.64 V and SUP at 1.66 V, so MUP had only 0.14 V across it. The
tt transient with UP or DN held on into a forced VCTRL gave 170 uA, and the UP current fell with
VCTRL so that the mismatch went from -0.8 % at 0.45 V to -2.7 % at 1.25 V. The cause is the low
output resistance of MUP at the edge of saturation, which the cascode cannot hide. MBP was changed
to 0.7/1 um, which puts VCP at 0.47 V and MUP at 0.26 V against a saturation voltage of 0.15 V.
The same transient then gave 186 uA and a mismatch within 0.7 % over 0.45 to 1.25 V.
