# selcnt: interpolating taps s1 and s2 selected instead of interpolating

To place the window half a stage before s2, the taps s1 (through two inverters) and s2 (through
one) drove two inverters with their outputs tied, followed by the enable and the SEL driver. The
tap inverter outputs are sharp and arrive 80 to 250 ps apart, so the shared node stepped to the
fight level and the driver switched on one input or the other instead of in between. At tt the
window came out at shares 0.11 before and 0.39 after the framed edge at 700 MHz and 0.22 and
0.31 at 350 MHz, because the gate delay after the taps (about 200 ps) is 0.15 of a period at
700 MHz and 0.07 at 350 MHz. Interpolation was dropped in favour of a window delay chosen by N.
Shown by the scratch window deck (free-running dline, real pd and dl_mux load), schematic at tt.
