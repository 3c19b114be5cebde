# loop: the ring never came within the window from a stale VCTRL preset

After the REF shaping and the repaired filter, the loop deck still started VCTRL at 0.985 V, 10 mV
above the lock point of the first loop. At that point the ring ran at 676 MHz, because FB now
carries the detector's input and a wire load of its own, so the framed FB edge moved 415 ps a
reference cycle and never fell inside the window. The detector gave no pulse and the ring ran free
for 500 ns before VCTRL drifted away (plain ngspice run of the loop deck at tt). The preset now
comes from a free-running mdll_core with VCTRL forced, which put 700 MHz at 1.043 V, and then from
the settled VCTRL of the loop itself, 1.068 V once the detector's inputs grew. The deck starts at
1.078 V. Each change to the loads on the ring moves this point, so it is taken again from the loop
after each such change.

Every figure here comes from the schematic netlists at tt.
