*------------------------------------------------------------------------------
* dl_bias.spice   behavioural stand-in for the band and VCTRL bias
*------------------------------------------------------------------------------
* VBN carries the stage current in units of 100 uA; VBP is unused.
.subckt dl_bias EN B2 B1 B0 VCTRL VBN VBP VDD VSS
.param unit=0.1
bunits VBN VSS v = {unit}*(2.75 + 4*u(v(B2)-{vdd/2}) + 2*u(v(B1)-{vdd/2}) + u(v(B0)-{vdd/2}))
+ *(1 + 0.5*(v(VCTRL)-0.9))*u(v(EN)-{vdd/2})
rvbp VBP VDD 1meg
.ends dl_bias
