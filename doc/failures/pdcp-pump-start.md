# pdcp: pump start-up charge read as static phase error

The first version of benches/pdcp.sp started each VCTRL sweep with the pump's replica buffer
output DUMP set to 0.9 V, as pdcp_charge does. At VCTRL 0.5 V and 1.2 V, DUMP then slewed towards
the pump output for more than 60 ns, and each switch of the steering pairs carried the difference
into the filter. With REF and FB aligned, VCTRL stepped by 1190 uV in the first comparison at
0.5 V and by -1155 uV at 1.2 V, against about 18 uV per ps of skew. The UP side of the 0.5 V sweep
showed twice the slope of the DN side, and the zeros came out at +6.8 ps and -1.6 ps instead of
+3.4 ps and -3.0 ps. DUMP and its compensation node now take their operating point from the pump
output at each VCTRL, and only the switched-capacitor reference nodes are carried over from the
settling run. The first comparison after the start still reads about 15 ps of excess DN charge,
so each sweep begins with one warm-up comparison that is not used.

Every figure here comes from the schematic netlists at tt, in plain ngspice runs of
benches/pdcp.sp with the header of `make build/sim/tt.spice`.
