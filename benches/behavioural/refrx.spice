*------------------------------------------------------------------------------
* refrx.spice   behavioural stand-in for the reference receiver
*------------------------------------------------------------------------------
.subckt refrx REFIN EN REF REFD VDD VSS
breal r0 VSS v = {vdd}*0.25*(1+tanh(30*(v(REFIN)-{vdd/2})))*(1+tanh(30*(v(EN)-{vdd/2})))
rr r0 REF 1k
cr REF VSS 25f
rd r0 REFD 1k
cd REFD VSS 40f
.ends refrx
