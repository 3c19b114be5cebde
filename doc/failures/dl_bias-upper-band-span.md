# dl_bias: upper bands too narrow with a proportional VCTRL share

With the VCTRL part of every leg scaled exactly with its fixed part, the tuning run gave band
spans of 1.50 in band 0 but only 1.32 in band 4 and 1.26 in band 7, against the 1.45 needed.
The ring has about 245 ps of delay in each half period that the starving current does not
set (mux and switching pair, from a fit of the ideal-current runs), so frequency grows more slowly than current in the upper bands.
The binary legs now carry twice the VCTRL share of their fixed part per unit and the base leg
0.9 of it. benches/blocks/dl_tune.sp then gives spans from 1.48 (band 7) to 1.59 (band 1), with
the mean Kn of each band between 0.49 and 0.58 /V.
