# loop: transistor loop bench ran longer than 10 minutes

The loop bench with every block in transistors runs about 176 000 time points (60 reference cycles
at 200 steps a ring period). The first full run at tt took 18 min 51 s here, against a goal of 10
minutes. Three attempts were recorded on cuts of the deck.
`.options bypass=1` changed neither the iteration count nor the time. `reltol=3e-3` cut the
iterations by 8 % and not the time. `abstol=1e-10` with `vntol=1e-5` cut the iterations by 6 % and
the time by 12 %, and the deck keeps it. Measured again with the repaired loop, with three corners
side by side on 8 cores, with at most one block bench beside them, one run took 7 min 56 s at tt, 7 min 50 s at ss_hot and
8 min 58 s at ff_cold (plain ngspice runs of the same deck), and `make lock-plot` took 8 min 44 s
at tt. In a clean-clone .ci/run, where signoff runs the loop and delay-line benches at the three
corners side by side, the loop took 9 min 29 s at tt, 9 min 11 s at ss_hot and 10 min 15 s at
ff_cold, a second such run 10 min 14 s, 9 min 24 s and 10 min 21 s, and a third (taken from the
times of the run folder's deck and its waveform file) 10 min 55 s, 10 min 30 s and 11 min 17 s, so
the goal is missed by up to 77 s, at every corner in the third run. The time points are fixed by the bench's 200
steps a ring cycle over 60 reference cycles, so a shorter run needs fewer devices or a cheaper
device evaluation. With vwin in mdll_core, the preset search at the start of the bench, and the
agree, model and pdcp benches running beside it, the sign-off run of a clean-clone .ci/run took
19 min 44 s at tt, 19 min 25 s at ss_hot and 20 min 54 s at ff_cold for the whole loop bench.

Every run time here is of the schematic loop deck.
