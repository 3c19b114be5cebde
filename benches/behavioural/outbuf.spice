*------------------------------------------------------------------------------
* outbuf.spice   behavioural stand-in for the output buffer
*------------------------------------------------------------------------------
.subckt outbuf CKI EN CLKOUT VDD VSS
bout o0 VSS v = {vdd}*(0.5+0.5*tanh(30*(v(CKI)-{vdd/2})))*(0.5+0.5*tanh(30*(v(EN)-{vdd/2})))
rout o0 CLKOUT 100
.ends outbuf
