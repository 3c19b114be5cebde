# logic: FLL dithering one count either side of the target

Until this fix the sequencer left the FLL only on a gate with no count error, as the start-up rules
ask. In the logic bench with the ff_cold parameter set at N = 7 it locked after 20.3 us, over the
20 us limit, because the last three gates read -1, +1 and -1 counts and each gave one acquisition
pulse the other way. One pulse is 16 to 20 mV with the recorded acquisition widths (about 1.0 ns UP
and 1.2 ns DN), which moves the ring by about 1.0 % up and 1.2 % down with the tt ring gain of
0.615 /V, more than the 0.78 % of one count in a 128-cycle gate, so the FLL could pass the target
at every gate. The fix takes an error of one count that has changed sign since the last gate as
zero and goes to ALIGN. Two readings of opposite sign one pulse apart leave the ring within one
pulse of the target, about 1.2 % or 240 ps at N = 14. That is inside the detector's capture range
of 357 ps but above the 0.8 % at which the FLL should hand over. Lock at ff_cold and N = 7 now
takes 15.02 us. Shorter acquisition pulses in pd would make the rule unnecessary. Shown by `python3
-m logic.tb.run --params tests/cases/plant_ff_cold.json --case cold_lock_n7`, model.
