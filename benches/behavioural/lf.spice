*------------------------------------------------------------------------------
* lf.spice   behavioural stand-in for the loop filter
*------------------------------------------------------------------------------
.subckt lf VCTRL PRESET HOLD VDD VSS
cmain VCTRL VSS 10p
.ends lf
