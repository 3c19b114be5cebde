# dline: REF shaped by an inverter and one starved stage still passed the mux late

The first REF shaping was an unstarved inverter (2/1 um) followed by one dl_stage on the ring's
bias. REFM then rose in 265 ps (20-80 %) against 266 ps for FB, yet in the mux skew circuit of
benches/blocks/dl_tune.sp REF passed the mux 9.9 ps later than FB at the 700 MHz point (band 3,
VCTRL 0.978 V) and 11.8 ps later in band 0 at 0.45 V. The inverter gives the starved stage a
40 ps input edge where stage 5 gets about 185 ps from stage 4, and the starved stage's output
keeps part of that difference in its shape although the 20-80 % times agree. A second starved
stage now takes the place of the inverter, so the last replica stage is driven as stage 5 is.
The skew is +1.1 ps at the 700 MHz point, +2.1 ps in band 0 at 0.45 V and +0.5 ps in band 7 at
1.25 V, with REFM rising in 253 ps against 266 ps for FB.

Every figure here comes from the schematic netlists at tt.
