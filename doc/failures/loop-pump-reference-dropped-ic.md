# loop: at ff_cold the pump reference started away from its .ic

On the extracted line the loop bench at ff_cold pulled the wrong way first: VCTRL fell from
1.0583 V to 1.0416 V over 0.8 us while FB drifted to 164 ps behind REF, and the loop only turned
after cycle 35 and settled near cycle 52 of 60. The lock row held over the last 10 cycles, but
the deterministic jitter there (33.00 ps) and the agree step (100.1 %) were taken on a loop that
was still settling.

Cause: the deck's `.ic` sets the pump's switched-capacitor reference (VG, VGF, VN, VX). With
ngspice's default SPARSE solver the transient's operating point at ff_cold failed and the
transient then started without the `.ic`: VG started at 1.736 V instead of 0.681 V and VX at
1.891 V instead of 1.207 V. The reference then took about a microsecond to come back, and the
pump's UP/DN balance with it, which is the slow wrong-way drift. VCTRL itself was held by the
start switch, so the check on VCTRL's start did not see it. With KLU the same deck's operating
point converges and keeps the `.ic` (VG 0.681 V, VX 1.207 V at t = 0 at tt, ss_hot and ff_cold).

Fix: the transient decks use KLU (`.options klu`), and measure.loopbench now refuses a loop run
whose pump reference does not start within 10 mV of the deck's `.ic` (benches/loop.sp prints
`pump_ref_start VG VX`; tests/test_loopbench.py holds the check to the dropped start seen here,
to each node 20 mV off, to the two swapped, and to missing or garbled lines).

Shown by plain ngspice runs of the ff_cold loop deck of the last sign-off run, extracted, 40
cycles, saving the pump reference nodes:

| run | VG at t = 0 (V) | error at REF edge 10 (ps) | at edge 35 (ps) | lock error, last 10 (ps) | DJ, last 10 (ps p-p) |
|---|---|---|---|---|---|
| SPARSE, as in the sign-off run | 1.736 | 70.6 | 164.5 | 164.7 | 173.6 |
| KLU | 0.681 | 0.5 | -3.7 | 3.668 | 26.08 |
| KLU, `.ic` at ff_cold's own settled reference | 0.687 | 0.4 | -3.7 | 3.668 | 26.08 |

The last row set VG, VGF, VN and VX to the values that a 600 ns settling run of cp at ff_cold
gives (0.687, 0.687, 0.755 and 1.165 V); it changed only the first cycles, so the deck keeps the
tt values.

## Again with the new detector, lf and vwin

With the delayed-edge detector and the preset on the pump side, the loop bench at ff_cold found
band 3 at 1.1147 V, and the transient's operating point failed again with KLU: gmin and source
stepping failed, ngspice fell back to its transient operating point, and VG started at 1.736 V,
so measure.loopbench refused the run (`signoff sim signoff/hohmdll.toml loop --corner ss_hot,ff_cold`).
Short runs of the same deck showed that the failure followed the third digit of VCTRL's start
(it failed at 1.1147 V and passed at 1.0483, 1.08, 1.10, 1.12 and 1.13 V), and that neither the
old pd, cp, lf or vwin alone nor all four together removed it at 1.1147 V. More iterations or
gmin and source steps (itl1 up to 2000, 50 steps) did not help.

Fix: the pump reference's four nodes are held by the same 1 ohm switch as VCTRL through the
operating point and the first nanosecond, in place of the `.ic`, and measure.loopbench reads the
held VG and VX from the deck. The fallback operating point then keeps them: VG starts at 0.681 V
whether or not the stepping converges. The ff_cold loop then locked 0.25 ps off with 23.51 ps p-p
of DJ (`signoff sim signoff/hohmdll.toml loop --corner ff_cold`, extracted line).
