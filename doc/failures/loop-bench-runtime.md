# loop: transistor loop bench runs longer than 10 minutes

The loop bench with every block in transistors runs about 176 000 time points (60 reference cycles
at 200 steps a ring period), and the first full run at tt took 18 min 51 s on this machine, against
a goal of 10 minutes. The time goes into device evaluation: a 120 ns cut of the same deck spent
90 of its 120 s loading about 270 BSIM4 devices, at 2.9 Newton iterations a time point. Three
attempts were recorded on cuts of the deck. `.options bypass=1` changed neither the iteration
count nor the time. `reltol=3e-3` cut the iterations by 8 % and not the time. `abstol=1e-10` with
`vntol=1e-5` cut the iterations by 6 % and the time by 12 %. None reaches 10 minutes, because the
time scales with the device count, so the goal needs the block budgets cut to about 200 devices
in all. The bench's time-out is set above the measured run time and the miss is on the pending list.
