# cp: both switches of a steering pair were off through the crossing

The steering switches took their gates straight from the detector. At VCTRL 0.975 V the UP switch
to the output (|Vth| 0.88 V with CUP at 1.22 V) conducted only while UPB was below about 0.34 V,
and the DN switch only while DN was above about 1.57 V, so with complementary edges crossing near
mid-supply each pair went through a moment with neither side on. CUP charged to 1.49 V and released
that charge into the output, and the transistor loop settled with DN 88 ps wider than UP. In
`make pdcp-charge` at 0.9 V the net charge of a comparison at zero offset was +14 fC, the sweep from
-52 to +60 ps found no zero of net charge (about +73 ps by extrapolation) and the 200 ps balance was
+11 %. Each switch gate now has its own inverter inside cp, strong on the edge that turns the
switch on and weak on the other, so the PMOS gates cross near 0.2 V and the NMOS gates near 1.6 V
and both devices of a pair conduct through the crossing. CUP now moves between 1.15 and 1.22 V
and CDN between 0.74 and 0.82 V in the same run, and the detector sees only the 2.8 um inverter
inputs instead of the switch gates.

Every figure here comes from the schematic netlists at tt.
