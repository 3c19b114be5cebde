# cp: DN switch charge made the comparison balance depend on VCTRL

With the window framed on FB (pd-window-open-droop.md), `make pdcp-charge` gave a balance of
-0.9 % at VCTRL 0.5 V and -5.5 % at 0.9 and 1.2 V. The pump's own currents did not explain the
spread: with UP or DN held on into a forced ICP, UP stayed within 189.5 to 189.9 uA and DN within
189.0 to 189.9 uA from 0.5 to 1.2 V. The net charge of every comparison, the one at zero skew
included, rose by about 0.9 fC at 0.5 V, so the cause was charge per pulse and not current. The
DN steering switch MSDV (LVT, 4 um) has about 0.9 V of overdrive at 0.5 V and 0.57 V at 0.9 V,
because CDN follows VCTRL, so its channel charge changes by about 1.7 fC over that range. MSDV
and MSDD were narrowed to 2 um, which halves that charge. The difference of the balance between
0.5 and 0.9 V fell from 4.8 % to 3.5 % at 2.5 um and to 3.0 % at 2 um, and the DN current at
0.5 V did not change. cp_gain still gives UP against DN mismatches of +1.7, -0.1 and -1.6 % at
0.5, 0.9 and 1.2 V, which suggests that its 500 ps pulses without an overlapping partner miss this
effect.

Every figure here comes from the schematic netlists at tt.
