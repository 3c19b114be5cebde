# CI: the clean-clone run of 3ac68d0 passed the 2-hour limit

The clean-clone .ci/run of 3ac68d0 (a fresh mktemp -d folder with nothing beside it, HOME unset,
CI=true) ended with exit 2 after 8755 s: flow 869 s, spec stage 5683 s, faults stage 1948 s. The
standby bench reached its 40-minute time-out at tt and ss_hot, so its rows there had no value. The
run used 684 CPU-minutes, against 293 for the run of 54a60d4, which took 64 minutes.

## Where the time goes

Runs of `signoff sim signoff/hohmdll.toml BENCH --corner tt` on this machine, extracted dline,
the loop, model, agree and standby benches side by side, each timed with /usr/bin/time:

| bench | wall | CPU | where the time went |
|---|---|---|---|
| loop | 20.4 min | 20.1 min | presets, then 35 reference cycles with the logic under d_cosim |
| model | 17.2 min | 31.7 min | tuning 4.5 min, then the detector runs at N = 14 and N = 7 side by side, 9 to 10 min each |
| agree | 21.5 min | 37.5 min | its 45-cycle transistor loop (19.4 min) beside the block decks, detector run included |
| standby | 32.5 min | 32.1 min | presets 125 s, hold transient 58 s, standby deck 1764 s (1630 ns of mdll_core with the logic) |
| pdcp, 2 samples | 2.4 min | 12.9 min | three runs a sample side by side |

The standby deck is the longest single run. It comes last in the spec stage's order, so the spec
stage lasts until it ends.

The model's detector deck (model/decks/pdcp.sp) ran in 10 min alone: its fine run has 96 489
time points, at the 7 ps limit of 200 steps a ring period over 640 ns, and 322 695 iterations.
doc/failures/ci-runtime-extracted.md gave 163 s for it at c32dfcf. The detector has grown since
(892f1de), but a short version of the deck (3 sweep points) with the detector of c32dfcf ran in
102.5 s against 114.7 s with today's detector, so the detector explains only about a tenth.
The rest was not found.

## Changes

1. The model bench no longer runs the detector at the N = 7 lock point. Its flag thresholds
   fed no row. The pd_flags block bench (`make pd-flags`) measures them, and the pending row
   pd_flag_threshold keeps the model's last N = 7 figures with their run.
2. The agree bench's detector run sweeps FB − REF from −120 to +120 ps (13 points) in place of
   −240 to +240 ps (25 points). That holds the lines that the transfer fits, 15 to 100 ps either
   side of an offset of up to 20 ps, and no flag, which agree does not use. At tt the run took
   7.6 min against 12 min for the full sweep in the model bench beside it, and step_err_pct was
   8.5872 % against 8.1649 % with the full sweep.
3. The standby bench has 60 minutes in place of 40.
4. make test runs pytest and dline's sign-off beside the flow, which takes two cores
   (flow/config.mk).

Tried and taken out again: band_legs rerunning spec:bandwidth_n7 in place of its own command. In
the faults stage signoff ran the patched model bench at tt and ss_hot side by side and ff_cold
after them, 33 minutes in all (bw_n7_mhz 5.026 to 8.734 MHz, missed at every corner), no shorter
than the command's clean and patched runs at tt one after the other, and with a model run more.
The fault runs its command again.

## The run of af75b70

The clean-clone .ci/run of af75b70 (fresh mktemp -d folder, nothing beside it, HOME unset,
CI=true) exited 0 after 7691 s (2 h 8 min) and 658 CPU-minutes: install 2 s, build 8 s, flow
967 s, with pytest (100 s, 691 passed) and dline's sign-off (114 s, SIGNOFF PASS) beside it,
logic-power 76 s, hohmdll's sign-off 6638 s (spec stage 4642 s, faults stage 1995 s, SIGNOFF OPEN
with the three pending misses and all three faults caught). That is still past the 2-hour limit.
The flow alone took 967 s against 514 s in the run of 54a60d4 with the same settings, so the
machine ran slower than then. In the spec stage the pdcp samples took 6 to 9 minutes each (2.4
minutes for two when alone), the model benches 21 to 26 minutes, the agree benches 31 to 33
minutes, and the standby benches started 31 to 40 minutes into the stage and took 37 to 42
minutes; from 17:02 to 17:19 only the three standby decks ran.

## What would shorten it further (not done)

- The standby bench starts last, because signoff starts benches in the order of their rows and
  the standby rows are the project's, after the locked ones; its deck of about 80 reference
  cycles then sets the spec stage's end. A shorter deck (the logic started in LOCKED at the lock
  point, so that standby is entered after a few cycles rather than after 25) or a deck split at
  the standby state would cut that tail.
- The spec stage is bound by CPU: about 460 CPU-minutes at tt-run rates (pdcp 16 samples about
  100, agree 3 x 37, model 3 x 30, standby 3 x 32, loop 3 x 20). A step limit of a hundredth of a
  ring period ran the pdcp deck 21 % faster but moved a sample's static phase error by 0.2 ps
  (doc/failures/ci-runtime-extracted.md). The loop deck with that limit (a scratch copy of
  benches/loop.sp, `signoff sim signoff/hohmdll.toml loop --corner tt`, alone on the machine) ran
  in 12.7 min and 12.6 CPU-minutes and gave dj_pp_ps 17.12 and lock_err_ps 3.192, against 16.88
  and 3.304 with a two-hundredth in the run of af75b70; its time was not compared with a
  two-hundredth run under the same load, and the limit was not changed.

## CI stopped the run of af75b70's successors at 2 hours

CI ran the commits up to 1d19e9a and stopped `make test` at its 2-hour limit, in hohmdll's
sign-off, as the local run of af75b70 (7691 s) foretold. Three causes of that run's length were
not in the transistor decks' CPU time:

1. The standby bench started 31 to 40 minutes into the spec stage. signoff submits a bench's
   runs in the order of the rows that use it, locked rows first, so the standby rows, which are
   the project's, came last, and their deck, the longest of the sign-off, set the stage's end.
2. band_legs ran the model bench at tt on the clean copy and again on the patched one, 17
   minutes each, one after the other, while the other two faults were long done.
3. The flow ran on two cores for 16 minutes while the unit tests and dline's sign-off, about
   two minutes of two cores, were all that ran beside it.

Changes:

1. The loop bench (measure/loopstandby.py) finds the corner's presets once and runs the lock
   transient in its folder and the hold transient and standby deck beside it in standby/. The
   standby rows read loop.* figures, and the standby bench is gone. The loop rows are the
   second of the locked rows, so the standby deck now starts with the first runs, and the
   preset search of 2 minutes a corner runs once instead of twice.
2. The row kn_band_spread (the largest band's Kn over the smallest's, from the dl bench) catches
   band_legs at every corner: 1.89 to 2.07 against 1.14 to 1.26 clean, at most 1.439 (signoff sim
   dl on a patched copy and on a clean one). The fault reruns that row, under a minute.
3. The flow takes six cores: 256 s against 462 s at two, each alone on the machine, with the
   same 6_final.def and 6_final.v byte for byte.

The clean-clone .ci/run of c6842d7 (fresh mktemp -d folder, nothing beside it, HOME unset,
CI=true, 8 cores) exited 0 in 2625 s (43 min 44 s) and 279 CPU-minutes: build 4 s, flow 288 s
with pytest (52 s, 702 passed) and dline's sign-off (55 s, SIGNOFF PASS) beside it, logic-power
28 s, hohmdll's sign-off 2303 s (spec stage 2180 s, 34 of 37 rows met and the three misses
pending, every figure as in the run of af75b70; faults stage 122 s, three of three caught). The
loop benches took 1652 to 1690 s (standby decks 1507 to 1536 s) and ended 28 minutes into the
spec stage. The last bench was agree at ff_cold (733 s), which signoff submits last among the
transistor benches; it ran alone for its last 4 minutes. The run took 279 CPU-minutes against 658 for af75b70;
the two model runs of band_legs and the second preset search account for about 70 of them, and
the flow's 967 s against 514 s for 54a60d4 at the same settings suggests that the machine ran
slower in the run of af75b70 for the rest.

