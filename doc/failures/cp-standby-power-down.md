# cp: the pump turned off with EN low stops the loop's transient at ff_cold

The pump draws 1.11 mW with PUMPEN low at tt, because its disabled state only steers the cells'
current to the dump node while the switched-capacitor reference, its bias and the dump buffer keep
running (standby-power.md). A pump that turns all of these off with EN low was built and then
taken out again (commit 148d500, reverted by 434f0ff; the schematic and its notes are in that
commit).

With EN low it pulled the cascode gates to the rails, cut the bias branches, the VREF divider and
the dump buffer, tied DUMP to ICP, gated REFD off the switched capacitor, opened XMREF's path to
VX, and cut VGF off from RF until about 2.3 us after EN rose, so that VG, VGF and VX held their
values on their MIM capacitors. Its own block bench (cp_standby.sp, schematic) gave the figures
below.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| supply current with EN low (uA) | 0.548 | 0.564 | 0.567 |
| worst pulse current after 1 ms off (%) | -4.10 | +4.83 | -1.82 |
| pulses within 2 % from cycle | 3 | 169 | 2 |
| cold start within 2 % from cycle | 158 | 220 | 118 |

The running pump kept its current within 0.11 % (cp_gain at the three corners) and the pdcp bench
gave 3.03 and 3.61 ps on mismatch samples 1 and 2 at tt. In the transistor loop with the logic in
it (`signoff sim signoff/hohmdll.toml loop`, extracted line) the loop locked at tt and ss_hot with
the figures of the old pump, but at ff_cold ngspice stopped at 250.6 ns, in ALIGN, with a time
step of 9e-24 s, while VCTRL fell by about 24 mV/ns from its start of 1.125 V. The 1 ms hold
transient of lf and cp (benches/blocks/hold.sp, KLU) did not finish in 8 minutes of CPU time at
any corner, against 29 s before; the same deck with the default solver took 72 s at tt.

The most likely cause is the tie of DUMP to ICP while EN is low: the aligned start enters ALIGN
with HOLD low, so whatever the dump node holds is shared with VCTRL when the pump changes state.
This was not confirmed by a run. The same loop with the pump of a2f2767 and the same logic ran
to its end at ff_cold (lock error 1.196 ps, lock at cycle 21), so the stop lies in the new pump. The fix to try next is a tie that opens while HOLD is low, or
no tie at all with the dump node parked at the preset level, and the same check of the loop at
every corner before the pump is taken in again.
