*------------------------------------------------------------------------------
* lf.spice   behavioural stand-in for the loop filter
*------------------------------------------------------------------------------
.subckt lf ICP VCTRL PRESET HOLD VDD VSS
rhold ICP VCTRL 100
cmain VCTRL VSS 10p
.ends lf
