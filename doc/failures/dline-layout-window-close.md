# dline: the select window's close reached TAPB before FB's falling edge on the extracted line

With the first two layouts of the mux, the loop on the extracted line settled, but every injected
reference cycle was cut short: at ss_hot CLKOUT ran 1434 ps periods and one 1356 ps period per
reference cycle, 74.9 ps p-p of deterministic jitter against 28.4 ps of lock error (`signoff sim
signoff/hohmdll.toml loop --corner ss_hot`, extracted). A six-cycle run of the same deck that
saved the mux nodes showed the cause. SEL fell 520 ps after REFM, and na, pulled up through the
SEL PMOS, rose 175 ps later, just as FB fell. nb was still held high from the window, because
selb, which hands the mux back to FB, carried 14.2 fF of wiring from the select inverter at the far
end of the mux, and its 3-device pull-down had not started. TAPB therefore fell with na 93 ps before
FB's own falling edge would have pulled it down, and the ring ran that much early once per
reference cycle. Matching REFM's wiring to FB's (a track run on over the ring) brought the lock
error at ss_hot to 15.6 ps but left the jitter at 72.7 ps, and the loop at tt then did not settle
within 60 cycles. The mux is now placed in four groups, REFM half, output pair, FB half and select
inverter, so that na, nb and selb each join two neighbouring groups (8.9, 9.4 and 7.5 fF of wiring,
against 13.6, 13.3 and 14.2 fF).
