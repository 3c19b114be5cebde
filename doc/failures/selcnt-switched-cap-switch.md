# selcnt: delay capacitors behind weak switches delayed one edge only

The first switched-capacitor delay used PMOS switches alone. With their body at VDD they stopped
conducting near 1 V, so the capacitor node swung only from 0.98 to 1.64 V and C1 and C2 added
25 ps instead of about 250 ps at 350 MHz (shares 0.32 and 0.13). Transmission gates of 1.5 and
2 um fixed the swing but still isolated the capacitors: the strong NMOS of the delay stage pulled
dl through 0.9 V in 144 ps while the capacitors lagged behind the switch resistance, so the rising
SEL edge gained 66 ps and the falling edge 193 ps (shares 0.31 and 0.20 at tt). The switches are
now 6 um transmission gates, C2 sits on the second delay stage, and both stages have their P to N
ratio set for equal rise and fall delay, so each capacitor delays both SEL edges alike.
Shown by the scratch window deck at 350 MHz and N = 7 (free-running dline, real pd and dl_mux
load), schematic at tt.
