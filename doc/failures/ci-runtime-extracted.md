# CI: .ci/run did not finish within two hours on the extracted line

With every bench on the extracted dline, the clean-clone .ci/run ran the hohmdll spec stage for
4340 s (72 min), and its faults stage was still running when the run was stopped at 7200 s. The
spec stage's benches, 8 at a time, took:

| bench | each run (min) | runs | what the time went into |
|---|---|---|---|
| loop | 32 to 37 | 3 | 60 reference cycles at 200 steps a ring period |
| agree | 16 to 45 | 3 | the model's block decks, then a second 60-cycle transistor loop |
| model | 21 to 23 | 3 | block decks (pdcp 8 min 42 s and filter 5 min 1 s alone) |
| pdcp | 5 to 6 | 16 | three sweeps of 160 ns with two delay lines toggling |

agree started last, 20 to 32 minutes into the stage, and set its end. The faults stage runs the
model bench again at three corners (band_legs) and the pdcp bench 16 times (pd_reset_delay).

Changes, each measured on a deck of the last sign-off run with plain ngspice, extracted, tt:

1. KLU in every transient deck (not in the .noise deck, which KLU breaks). It solves the same
   matrix: 12 loop cycles gave the same phase errors to 0.01 ps and the pdcp sample deck the
   same net charges to 0.1 uV of 400 uV. The loop deck ran in 220 s against 269 s and the pdcp
   deck in 4 min 39 s against 5 min 29 s. It also keeps the pump reference's .ic at ff_cold,
   which SPARSE dropped (doc/failures/loop-pump-reference-dropped-ic.md).
2. With that start the loop has settled by the 20th reference cycle at tt, ss_hot and ff_cold,
   so the loop bench runs 40 cycles and judges the last 10 (figures within 0.05 ps of the
   60-cycle run at tt and ss_hot), and the agree bench steps the reference at cycle 25 of 45.
3. The agree bench runs its transistor loop beside its block decks, which it runs one at a
   time, and leaves out the impulse sensitivity and .noise runs, which only random jitter uses.

Listing agree, model and loop first in signoff/hohmdll.toml did not change the order in which
the sign-off run started them (the next clean-clone .ci/run again started loop, dl and pdcp
first, and model and agree after the pdcp samples), so the configuration keeps its order.

After the changes, with the three loop corners, the model at tt and agree at ff_cold side by side
(signoff sim, extracted): loop 12 min 38 s to 13 min 28 s, model 9 min 56 s, agree 15 min 44 s.

Tried and not kept: a pdcp step limit of a hundredth of a ring period in place of a two-hundredth
ran 21 % faster and moved the sample's static phase error by 0.2 ps (11.59 to 11.82 ps), so the
deck keeps 200 steps a period, as for jitter.

The clean-clone .ci/run of these changes passed in 81 min: dline's sign-off about 2 min, the
hohmdll spec stage 2408 s against 4340 s, and the faults stage 2311 s. In the faults stage
pd_reset_delay's 16 pdcp samples ran two at a time, about 5 min each, beside band_legs' three
model runs, so that stage is now the longer part. Running each pdcp sample's three VCTRL sweeps
as three runs side by side would shorten it; it was not tried.

## Faults on short runs, a bracketing pdcp search and cheaper model decks

A clean clone of 995928d, run as CI runs it on another machine, took 132 min (spec stage 4150 s).
In its faults stage signoff stopped pd_reset_delay at its 60-minute time-out, because a
[[fault]] with `fails` reruns its row whole: 16 pdcp samples two at a time. band_legs reran the
model bench at all three corners. The changes below move no row, limit, sample count, corner,
step size or cycle count.

1. pd_reset_delay and band_legs run a short command of their own (`command` and `says` in
   signoff/hohmdll.toml). band_legs runs `signoff sim signoff/hohmdll.toml model --corner tt`,
   which must print "row bandwidth_n7, missed". pd_reset_delay runs the pdcp bench at tt on the
   first two mismatch samples, which must print "row static_phase_error, missed". It cannot use
   the nominal run alone, because `signoff sim ... --samples 0` leaves out every row with samples
   and so judges nothing (the patched copy printed spe_ps = 32.58 ps there and exited 0), and
   `--samples 1` is refused. signoff runs each command on a clean copy and on the patched one.
   Both were tried with `signoff run signoff/hohmdll.toml --only faults`, on the extracted line
   with the other blocks schematic. On the clean copy the pdcp samples gave 5.228 and 9.044 ps (met) and the model bench met every row. On the patched
   copies the pdcp samples gave 31.70 and 32.71 ps, and the model bench gave bw_n7_mhz = 6.824
   and peak_n7_db = 1.566, both missed. That run was stopped once both had caught, because
   with `--only faults` signoff also reran the whole spec stage at two cores to have a clean
   logic row for sar_bit_order.
2. The pdcp bench is a command bench (measure/pdcpbench.py). It runs benches/pdcp.sp once for
   each VCTRL point, each run with its own settling run and edge calibration, up to three side
   by side as the load average leaves cores free. The three runs of a sample take the same
   header and netlist and so hold the same mismatch. The bench refuses runs whose calibration
   edges differ by more than 0.01 ps. Each run takes the offsets in the old order (0, -8, 8,
   -30, 30, -150, 150 ps) and stops after the first pair whose two charges lie beyond the floor
   of 0.5 ps times their slope on either side. The zero is then interpolated between the
   points as before. The pause and resume of ngspice's transient give the same waveform as one
   run. An RC deck gave the same values to seven digits, and the pdcp points below are the same
   to the printed digit.
3. In the model bench's detector run (model/decks/pdcp.sp) the fine run starts its first slot
   100 ns after its start instead of 300 ns, because the pump reference already starts from the
   coarse run's settled state. In plain ngspice runs of the model bench's detector deck at tt
   (extracted line, the model run's own header and netlist) a 40 ns start moved pd_offset_ps by
   0.064 ps and the model's ref_spur_dbc by 0.100 dB, so 100 ns was kept.
4. The filter deck's two hold circuits (lf in HOLD, lf in PRESET, each with a cp and a parked
   dline) gave only operating points, but were simulated through the whole 4.8 us transient.
   They now form decks/hold.sp, which runs only those operating points. In plain ngspice runs of
   the model run's filter deck at tt (extracted line) the transient alone ran in 19 s against
   57 s, with every pump point and c_f the same to the printed digit.
5. The loaded-ring tuning run, the longest of the three that the detector run waits for, starts
   first.

The figures at tt before (a copy of 995928d) and after (this change), each from `signoff sim
signoff/hohmdll.toml BENCH --corner tt` with the extracted line, are listed below. The nominal
pdcp run and samples 1 to 3 are compared. The model and agree runs ran alone, one after another,
and each pdcp run had one model or agree bench beside it.

| bench | figure | before | after |
|---|---|---|---|
| pdcp, nominal | spe_ps (0.5, 0.9, 1.2 V) | 8.541 (8.541, 6.235, 5.319) | 8.541 (8.541, 6.235, 5.319) |
| pdcp, nominal | refm_rise_ps, fb_rise_ps | 244.09, 204.74 | 244.1, 204.7 |
| pdcp, sample 1 | spe_ps | 5.228 | 5.228 |
| pdcp, sample 2 | spe_ps | 9.044 | 9.044 |
| pdcp, sample 3 | spe_ps | 4.500 | 4.502 |
| model | icp_up_ua, icp_dn_ua | 194.54, 209.31 | 194.38, 209.37 |
| model | pd_offset_ps, flag_ps | -5.5458, 70 | -5.5781, 70 |
| model | acq_up_mv, acq_dn_mv | 5.3903, 5.2487 | 5.3907, 5.2490 |
| model | c_f_pf, leak_fa, preset_v | 10.562, 1323.2, 0.9003 | 10.562, 1323.2, 0.9003 |
| model | bw_n7_mhz, bw_n14_mhz | 2.5090, 1.8615 | 2.5082, 1.8609 |
| model | peak_n7_db, peak_n14_db | 0.76516, 0.65365 | 0.76488, 0.65338 |
| model | rj_ps (estimate) | 3.2097 | 3.2097 |
| model | ref_spur_dbc | -48.146 | -48.095 |
| model | cold_lock_us, relock_cycles | 9.496, 13 | 9.496, 13 |
| agree | step_err_pct | 13.719 | 13.747 |
| agree | step_peak_ps, step_peak_model_ps | 38.327, 43.585 | 38.327, 43.596 |

The pdcp samples needed 5 comparisons at 0.5 V and 3 at 0.9 and 1.2 V, and the nominal run 5 at
each point. The patched detector needs all 7, as its dead zone reaches past 30 ps.

The run times at tt are listed below, from the same runs.

| bench | before | after | where the time went |
|---|---|---|---|
| pdcp, nominal | 1 min 59 s wall, 1 min 59 s CPU | 39 s wall, 1 min 52 s CPU | three runs side by side, each about 7 s of settling and calibration and 5 s a comparison |
| pdcp, samples 1 to 3 | 2 min 16 s wall, 6 min 41 s CPU | 58 s wall, 5 min 31 s CPU | the three samples at once |
| model | 4 min 42 s | 4 min 1 s | detector run 193 s before, 163 s after; filter deck 67 s before, 20 s and 1 s (hold deck) after; logic cases about 15 s |
| agree | 6 min 11 s | 5 min 51 s | transistor loop 306 s and 297 s after 41 s and 52 s of preset search; block decks one at a time, 367 s before and 302 s after |

The model bench's critical path is now the tuning runs (about 60 s), the detector run and the
logic cases. The agree bench is now set by its transistor loop, whose 45 cycles at 200 steps a
ring period are kept.

The clean-clone .ci/run of c32dfcf (8 cores, an empty HOME, shared/ beside it) was green in
22 min 51 s, with 126 min 22 s of CPU time. dline's sign-off took 41 s, the hohmdll spec stage
867 s and its faults stage 446 s. A second one, of eee4592 (the same benches, with the pdcp
bench reading its environment through model.blocks.Corner) cloned into a folder from mktemp -d,
was green in 23 min 36 s with 131 min 8 s of CPU time (spec stage 892 s, faults stage 464 s),
and every figure of its spec stage equalled the first's. The times below are the first run's. Every bench there took the extracted line and the other
blocks' schematics. In the spec stage the loop benches took 328 to 403 s, the 16 pdcp samples
66 to 223 s each (4.502 to 32.8 ps, sample 13 over the limit, the same range as in the run
before these changes), the model benches 319 to 356 s and the agree benches 430 to 477 s.
The agree benches started 366 to 425 s into the stage, after the pdcp samples, and set its end.
In the faults stage band_legs' model bench took 221 s on the clean copy and 221 s on the patched
one, one after the other, which set the stage's length. pd_reset_delay took 47 s and 95 s, and
sar_bit_order's logic bench 45 s. The loop, dl and logic benches did not change, and their
figures in that run equal those of README.md before it (lock error 3.526, 12.51 and 3.668 ps,
deterministic jitter 18.44, 35.87 and 26.08 ps, power 4.013 mW at tt, band edges 209.8 to 934.3,
178.3 to 780.6 and 263.9 to 1178 MHz, and 0 failed logic checks).
