# pdcp: sweep too narrow to bound the reset fault's dead zone

The first sweep of benches/pdcp.sp took REF from 42 ps ahead of FB to 42 ps behind it. With the
reset-delay fault of tests/faults/pd_reset_delay.patch applied to a copy of the tree, no
comparison in that span gave any charge (VCTRL moved by at most 0.1 uV), so the sweep found no
sign change and measure/spe.py printed no figure. A wider scratch sweep at VCTRL 0.5 V showed
charge again only with REF 114 ps ahead or 120 ps behind. The outer pair of the sweep was moved
from 42 ps to 150 ps, with the inner points at 0, 8 and 30 ps each way, so the zero of a sound
detector is still read between points 8 ps apart and a dead zone of up to about 150 ps has
charge on both sides. The far edge of a dead zone is interpolated between its last point without
charge and the first point with charge, so it reads low by up to that spacing. With the fault,
`signoff sim signoff/hohmdll.toml pdcp --corner tt --samples 0` in a patched copy of the tree now
prints spe_ps = 31.3 ps, the 30 ps points being the last without charge at every VCTRL.

Two weaker forms of the fault were tried first and left the figure below the limit. Driving the
direct reset PMOS M11 and M23 from the other cell's set node made each comparison's charge about
four times larger (2606 uV against 650 uV at 0.9 V with REF 38 ps ahead) and gave 5.1 ps.
Widening M11 and M23 from 2 um to 12 um, so that the direct reset need not wait for the disarm,
moved the zeros by about -8 ps and gave 10.9 ps.

Every figure here comes from the schematic netlists at tt. The 31.3 ps comes from signoff sim,
the others from plain ngspice runs of benches/pdcp.sp with the header of
`make build/sim/tt.spice`.
