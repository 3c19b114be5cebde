# pd: UP led UPB by 38 ps into the pump

UP was one inverter from the set node and UPB two, the second stage sized for a 15 fF load. In
`make pdcp-charge` with the pump's drivers as load, UP rose 38 ps before UPB fell and DN 35 ps
before DNB fell, both pairs crossing at about 0.85 V. The pump's DN driver fed by DN then turned
its switch off before the one fed by DNB turned the other on, which undid the make-before-break
overlap inside cp. UP and UPB (DN and DNB) now both come two stages after up_inner (dn_inner), one
path through an inverter and the other through an always-on pass gate (M57 to M64), with equal
output inverters. pd_window now gives 5.2 and 1.7 ps for UP against UPB and 0.2 and 6.6 ps for DN
against DNB, and the pdcp run about 5 ps.

Every figure here comes from the schematic netlists at tt.
