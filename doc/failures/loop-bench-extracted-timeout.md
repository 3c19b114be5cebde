# loop: the loop bench timed out on the extracted delay line

With the layout key of dline in signoff/hohmdll.toml, the loop bench takes the extracted line,
which holds 537 capacitors against none in the schematic line. At tt the preset search took 4 min
and the loop transient then ran until the bench's 30 minutes were up, with other simulations
beside it on the 8 cores, so no row was measured. Run alone in a plain folder with the same
header, netlist and presets (band 5, VCTRL 1.0577 V), the loop transient took 29 min 41 s. The
schematic loop bench at tt took 25 min 35 s in this session, preset search included. The bench's
minutes must be raised before the extracted loop can be judged, or the run made cheaper.

Shown by `signoff sim signoff/hohmdll.toml loop --corner tt`, extracted at tt, and by run_loop of
measure.loopbench in a plain folder, extracted at tt.
