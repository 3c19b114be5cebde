# pd: RC taps slowed the dynamic set nodes

The first version took the reset delay, the flag timing and the 1 ns acquisition delay from resistor-capacitor taps on the set nodes set_up_n and set_dn_n.
In the window transient the set node fell from 1.31 V to 0.58 V only 450 ps after the clock edge, and UP and DN never reached mid-supply.
The set node is discharged by a three-transistor stack behind a 0.84 um input device, and the taps added tens of femtofarads to it.
The taps now hang on the buffered nodes up_inner and dn_inner, and the reset request reads those nodes directly.
