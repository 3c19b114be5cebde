# vwin: device mismatch moves the thresholds more than the corners do

With the kit mismatch models switched on (MC_MM_SWITCH = 1 in a copy of the tt header,
.options seed = 1 to 20) and slow ramps 150 mV either side of each tap, the VLO threshold had a
standard deviation of 15.7 mV (0.417 to 0.476 V) and the VHI threshold 36 mV (1.178 to
1.324 V) over 20 runs, against an 11 mV span over the seven corners. The comparators add only
4.7 mV (VLO) and 1.8 mV (VHI), and the hysteresis holds within 0.5 mV, so the spread is in
the tap voltages. The reference was first built with an 8:1 emitter ratio and with the
amplifier on va/2 and vb/2, which also multiplied the tap divider mismatch. Both were changed
(24:1, inputs on va and vb through lvt devices). An ideal copy of the MPA current in place of
MPR did not narrow the spread, and the rest of the breakdown was not resolved. The mismatch
setup (the kit switch in a plain ngspice header) has not been checked against another
estimate either. The 30 mV window is met at the corners only, and this stays open. Seen in a
scratch copy of benches/blocks/vwin.sp with wider ramps at tt, schematic.
