# vwin: VLO chattered from kick onto its reference tap

The first comparators had VCTRL on the diode side of a mirror-loaded pair and the reference
tap on the output side. At ff_highrc VLO rose, fell for 0.4 ns and rose again as VCTRL passed
0.45 V going down (vlo_edges 6 instead of 4). The output side swings by about a volt, and the
drain-gate capacitance of MLR pulled reflo down by 6 mV through its high-impedance tap and
switch, so the comparator briefly saw the other sign. Both first stages now have a diode load
on each side and a mirror into a separate output branch, so neither VCTRL nor the reference
sees a large swing, and the count is 4 at all seven corners. Seen in benches/blocks/vwin.sp at
ff_highrc, schematic.
