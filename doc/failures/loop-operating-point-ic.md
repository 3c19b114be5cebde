# loop: the ff_cold run started from the wrong VCTRL

With the balanced pump, the new select window and vwin in mdll_core, the loop bench at ff_cold
reported no FB edge near REF at the end of the run. VCTRL started at 0.688 V instead of the preset
1.042 V. The operating point with `.ic v(vctrl)` failed through gmin and source stepping, and
ngspice then fell back to a transient start that drops every .ic, so the loop began about 350 mV
low and never came within the capture range. `itl1=500` alone made a plain `.op` converge but not
the transient's operating point. The deck now holds VCTRL at its start through the operating point
and the first nanosecond with a switch from a source (`shold`), and the operating point converges
by source stepping at ff_cold. measure/loopbench.py also refuses a run whose VCTRL does not start
within 5 mV of the preset, so a dropped start fails the bench instead of giving a wrong figure.
Shown by `signoff sim signoff/hohmdll.toml loop --corner ff_cold` and short transients of the same
deck at the three corners, schematic.
