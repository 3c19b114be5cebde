# logic: band stepped on a stalled error without a window flag

The sequencer stepped the band whenever an error of two counts or more failed to shrink from one
gate to the next, with VLO and VHI both clear, and gave a fixed two pulses a count. With the
ff_cold set of the model bench (python3 -m model.bench model at ff_cold, extracted line), 350 MHz
lies in band 0 at about 1.18 V, where one pulse moves the ring by about 0.25 counts. Five gates
read -15, -7, -3, -1 and -2 counts, the last two were taken for a stall, the band was stepped to 1
with VCTRL at 1.16 V, where 350 MHz lies near 0.61 V, and the FLL was still searching when the case
ended: `python3 -m logic.tb.run --params build/scratch/plants/ff_cold.json --case cold_lock_n7` on
that sequencer did not lock within 30 us, and cold_lock_n14 took 23.66 us (model). With VHI held
high the same sequencer preset VCTRL again after every gate and was still in FLL 4000 cycles after
the enable write, so STATUS never showed the fault.

The fix steps the band only on a window flag, sets the pulse count from the step that the last two
gates measured (a secant, section 4 of logic/README.md) and limits a search to 16 gates. The same
runs now lock in 13.22 us at N = 7 and 15.32 us at N = 14, and both stuck-flag cases end in
SEARCH_FAIL after 6.3 to 49.0 us with every set. Because a step now waits for VLO or VHI, vwin must
be ready before the first gate ends. With the typed-in ss_hot set and VLO and VHI held low for 19.6
us after EN (the vwin bench's ready_us at ss_hot before its repair), cold lock at N = 7 took 26.58
us against 16.76 us with 2 us (scratch runs of logic.tb.run with vwin_ready_s set, model).
