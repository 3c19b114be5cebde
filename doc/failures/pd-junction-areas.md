# pd: first sizing ignored junction areas

The first sizing was done on a hand-written netlist whose transistors had no ad, as, pd and ps, so they had no drain and source junction capacitance.
With the junction areas that the kit symbols compute, the FB-to-DN delay grew from 236 ps to 304 ps, the widths at zero error differed by 14 ps, the width differences at +100 ps and -100 ps became 121.8 ps and -127.7 ps, and a REF edge 150 ps late no longer set UP.
The 9 um set-node pull-up and the other wide drains on the set nodes were the main cause.
The cell was sized again with junction areas, with LVT transistors in the set stack and a direct reset PMOS on each set node (M11, M23), so the pull-up could shrink.
