# pdcp: static phase error above 25 ps on an early extraction of the delay line

The pdcp bench now takes REFM from a whole dline, whose ring runs and takes REFM through its mux in
every window, and FB from a second dline run open at the ring rate. On the schematic at tt, with
the deck's band 3 and VCTRL 1.068 V, the nominal static phase error is 9.386 ps, against 6.3 ps for
the earlier deck with dl_stage copies and wire loads. The earlier deck, with its own wire loads, on
the leaf netlists without theirs gives 5.074 ps, and the new deck at the loop's new lock point
(band 2, 0.8822 V) gives 6.62 ps, with REFM and FB rising in 326.9 ps and 287.2 ps.

On an early extraction of the drawn line the nominal figure rose above the 25 ps allowed. With the
deck's presets it is 34.89 ps. At the extracted line's own lock point, band 5 at 1.1310 V as
measure.loopbench finds it at tt, it is 30.85 ps, with the zero of net charge 28 to 31 ps from the
pins at every VCTRL. There REFM rises in 179.2 ps and FB in 214.8 ps, so FB is now the slower edge,
the reverse of the schematic. A later extraction of a revised layout locks in band 5 at 1.0577 V
and gives 26.12 ps there, with REFM at 193.0 ps and FB at 211.1 ps. The transistor loop on that
extraction locks with 19.24 ps of error, so the offset is the loop's own and not the bench's. The
cause was not separated and nothing is fixed yet. The deck's presets are the schematic's lock point, so they must be moved to
the extracted one as well.

Shown by `signoff sim signoff/hohmdll.toml pdcp --corner tt --samples 0`, schematic at tt (before
the layout key was added) and extracted at tt (after), and by plain ngspice runs of benches/pdcp.sp
with the header of `make build/sim/tt.spice` and the presets replaced, schematic and extracted at
tt. The loop figure comes from run_loop and measure.loop of measure.loopbench with the same header
and that extracted netlist, extracted at tt.

On the final layout, with REFM's track matched to FB's and the mux placed in four groups
(doc/failures/dline-layout-window-close.md), and with the deck's presets moved to the extracted
line's lock point at tt (band 5, 1.061 V), the nominal figure is 8.545 ps at tt (`signoff sim
signoff/hohmdll.toml pdcp --corner tt --samples 0`, extracted).
