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
