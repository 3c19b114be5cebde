# pd: flag thresholds 58.5 ps apart in the model's detector run at ss_hot

With the delayed-edge flags, the pd_flags bench puts EARLY and LATE at N = 14 within 28.4 ps of
each other at every corner and crossing (93.4 and 94.8 ps at ss_hot). The model's detector run
at ss_hot, at the loop's own lock point (band 7, VCTRL 1.18 V), gives 90.5 and 149 ps, 58.5 ps
apart, against 30 ps, while tt (93.75 and 106.1 ps) and ff_cold (74.1 and 85.75 ps) meet it
(signoff sim model in the sign-off run of .ci/run at ec87650, extracted line). The zero of net
charge there lies at -8.4 ps, so LATE's threshold sits about 140 ps from it and EARLY's 99 ps.

The two runs differ in their lock point: pd_flags finds its own band and VCTRL for 700 MHz,
while the model deck takes band 7 at the top of the window, where the replica stages shaping REFM
run on a VCTRL near 1.18 V and the ring takes REFM in every window. The cause of the wider LATE
threshold at that point was not analysed.

Not fixed (pd_flag_threshold in signoff/pending). The DN delay that C6 adds, which holds the N = 7
thresholds apart (pd-flag-n7-offset.md), is the first suspect, because it also grows with
slower edges.
