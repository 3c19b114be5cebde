# dl_bias: VCTRL leg dead at the bottom of the window

An undegenerated nfet_01v8 driven by VCTRL gave Kn close to zero from 0.45 to 0.55 V and a
peak near 1.1 V in a DC sweep of one leg. The device threshold is about 0.65 V at these
lengths, so it carries almost no current in the lower part of the window. A pfet_01v8_lvt
source follower that shifted VCTRL up by about 0.7 V was also tried, and Kn then fell at the
top end, because the follower output runs into VDD and the leg loses headroom under VBP. The leg
now uses a wide L = 0.15 um NMOS with a res_high_po source resistor, which puts the knee near
0.6 V. In benches/blocks/dl_tune.sp the 0.45 to 0.7 V segment now has 0.8 to 0.9 of each
band's mean Kn and the 0.7 to 0.9 V segment about 1.2 of it, so the 18 % linearity goal is
still missed by a few percent.
