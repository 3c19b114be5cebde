# logic: a 16-cycle WAKE for a bias filter ten times faster than assumed

With the band pins parked at 000 in STANDBY, the line's bias steps back to the band's level at
WAKE, and the replica stages that shape REFM see that step through their RC filter (res_high_po
W = 0.35 um, L = 20 um, and a 20 by 20 um MIM capacitor). WAKE_CYCLES was first set to 16 cycles
(320 ns) for a filter taken to be about 90 ns. The logic bench's relock then rose from 14 to 27
cycles (model), and a scratch standby run at tt took 33 cycles to within 20 ps.

A transient of the filter alone at tt gave a time constant of 17 ns, because res_high_po is about
0.35 kohm a square, not 2 kohm. WAKE_CYCLES is back at 2: the ring restarts 5.5 cycles after the
band pins return, more than six time constants. The logic bench's relock is 13 cycles and the
standby bench's wake 19 cycles at every corner (sign-off run of 54a60d4).
