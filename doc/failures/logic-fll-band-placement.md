# logic: stepped band placed at the window edge overshot the target

After a band step the sequencer first pulsed VCTRL from the preset all the way toward the window
edge the band was entered from (80 acquisition pulses, stopped by the flag of that edge). The
measured tuning curves overlap by about 25 %, so after a step up from band 0 the target lies near
0.68 to 0.70 V in band 1, and after a step up caused by the SAR's count resolution it lies near the
preset point. A burst to VLO therefore overshot by 0.2 to 0.4 V and cost one or two gates. In a
scratch sweep of cold_lock_n7 and cold_lock_n14 with the model bench's tt and ff_cold sets and the
three typed-in sets, each with its bands scaled by 0.96 to 1.04 (90 runs, model), 12 runs took
longer than 20 us, against 4 with no placement at all.

The burst is now 48 pulses less four for every count of error that the last gate measured, because
a large error means that the target lies far past the old band's edge and so close to the preset in
the new band. The same sweep then gave 2 runs over 20 us (20.42 and 25.86 us, both at N = 7 with
the ff_cold bands scaled by 0.96 and 0.97, where band 0 tops out within 1 % of 350 MHz and the loop
reaches VHI after three gates). A burst of 24 fixed pulses gave 3 and a first guess of three pulses
a count instead of two gave 8. A second preset level in lf would place VCTRL without pulses.
