# pd: a master-slave flag flop missed its clear and sampled late

The first delayed-edge flags used a static master-slave flip-flop for each flag, clocked by the
inner edge through four minimum inverters and fed with the other side's idle state, a NOR of its
inner node and its own delayed copy. The slave was cleared through a NAND in its keeper loop by a
three-inverter pulse after SEL rose. With a 2 fF wire load on every new net, each inverter took
about 60 ps, so the clock came 240 ps after up_inner, and the 190 ps clear pulse raised the slave
node only to 0.5 V before it ended, so EARLY and LATE stayed set from the start. The master node
also fell too slowly through its minimum transmission gate to follow the idle state, and with
20 ps of error the master still held a one at the clock edge.

The flags now set a latch node through two series NMOS (the delayed edge and the other side's
idle state) with keepers that are switched off while the node is set or cleared, and the clear
is a level (SEL high with neither side fired), not a pulse. The delay chain is two inverters.

Shown by `make doc/benches/pd_window.txt` and a scratch transient of its zero-error case on the
schematic netlists at tt (early_at_0 = 1 and late_at_0 = 1).
