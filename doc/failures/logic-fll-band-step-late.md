# logic: band step at the window edge waited for the end of a gate

At ss_hot and N = 7 the SAR picks band 0 at the preset point, but band 0 reaches only 340 MHz at
the top of the VCTRL window, so the FLL must step to band 1. The first sequencer looked at VHI only
at the end of a 128-cycle gate and waited 64 cycles after each pulse train, and in the logic bench
with the ss_hot parameter set it had not locked 30 us after the enable write. The fix checks VLO
and VHI on every cycle of a gate or pulse train and steps the band at once when the flag agrees
with the sign of the last gate's error. It also starts the next gate 4 cycles after the last
acquisition pulse instead of after a fixed 64 cycles. Lock at ss_hot and N = 7 now takes 18.32 us.
Shown by `python3 -m logic.tb.run --params tests/cases/plant_ss_hot.json --case cold_lock_n7`,
model.
