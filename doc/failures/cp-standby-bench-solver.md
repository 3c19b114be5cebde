# cp_standby: the bench stalled with KLU

The first cp_standby deck used `.options method=trap klu gmin=1e-15`, as hold.sp does. At tt its
warm run (6 us running, 1 ms of standby, 7 us after wake) had not finished after more than
15 minutes of CPU time, its saved data growing by about 60 time points a second. The same deck
with 60 us of standby instead of 1 ms ended in 37 s with ngspice's default SPARSE solver, and had
not ended after 3 minutes with KLU, with or without gmin=1e-15. The deck now uses SPARSE and keeps
gmin at 1e-15.
