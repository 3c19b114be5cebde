# standby: CLKOUT stops high, because the ring is parked before OUTEN falls

The standby bench saves CKO, CLKOUT and OUTEN at mdll_core's pins. It was run at tt with
`signoff sim signoff/hohmdll.toml standby --corner tt --out build/scratch/standby_tt` (band 5,
VCTRL 1.1026 V, N = 14, extracted dline, the other blocks schematic, the logic of a2f2767 in the
loop). The sequencer entered STANDBY at 670.42 ns. RINGEN fell at the pin at 680.81 ns, on
REFD's falling edge, and OUTEN and LOCK fell half a reference cycle later, at 690.79 ns. CKO
parked high, CLKOUT made its last fall at 681.20 ns, rose at 681.89 ns and stayed at 1.80 V until
the ring restarted after the wake. CLKOUT fell only at 1111.19 ns, on the first low phase of CKO
after RINGEN rose again at 1100.81 ns, and stayed low to the end of the run.

The table below gives the clock-stop figures of that run (ring period 1429.3 ps).

| figure | value | limit |
|---|---|---|
| clkout_standby_max_v | 1.80 V | at most 0.18 V |
| clkout_stop_periods | 104.39 | at most 1 |
| clkout_min_high_periods | 0.475 | at least 0.45 |
| clkout_min_low_periods | 0.486 | at least 0.45 |

CLKOUT was still high at the wake request (840 ns), so clkout_stop_periods is the span from
OUTEN's fall to the request, a lower bound. The same bench at ss_hot and ff_cold (`--out
build/scratch/standby_ss_hot` and `standby_ff_cold`) held CLKOUT at 1.71 V and 1.89 V through
standby, with clkout_stop_periods 104.25 and 104.46. At ss_hot CLKOUT gave one more pulse when
the ring restarted after the wake, high for 0.450 of a ring period with OUTEN low, before the
latch took OUTEN at 1112.66 ns; that pulse is the run's shortest high phase (0.4501, met by
0.0001). At tt the park did not cut a phase of CLKOUT, but
where the park lands against a TAPB edge moves with N, the corner and the logic's
clock-to-output.

The cause is the order of the exit from LOCKED. outbuf takes OUTEN into its retiming latch only
while CKO is low, and the parked ring holds CKO high, so the late OUTEN is not taken until the
ring runs again. The fix belongs to the logic: on every exit from LOCKED, OUTEN and LOCK fall at
least one reference cycle before RINGEN, so the latch takes OUTEN while CKO still toggles. The
rows clock_stop, clock_standby_level, clock_phase_high and clock_phase_low of the standby bench
judge the repair at every corner.
