# selcnt: internal nets n3 to n0 shorted to the N3 to N0 ports

The first netlist of the hand-written selcnt schematic never raised SEL in the selcnt bench, while
the same circuit written as a SPICE prototype worked. The pull-down nodes of the load gates were
labelled n3 to n0, and ngspice folds case, so each was the N3 to N0 port of the same bit: the
start code drove the middle of the gate's NMOS stack. The nodes were renamed k3 to k0, and the
bench then gave a window every 14 ring periods at 700 MHz. This is the second time a net name
differing only in case from a port broke a block (see loop-behavioural-net-names.md).
