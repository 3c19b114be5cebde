*------------------------------------------------------------------------------
* dl_mux.spice   behavioural stand-in for the injection mux
*------------------------------------------------------------------------------
.subckt dl_mux FB REF SEL EN OUT VDD VSS
bsel m0 VSS v = {vdd}*(0.5+0.5*tanh(30*(v(EN)-{vdd/2})))
+ *((0.5+0.5*tanh(30*(v(SEL)-{vdd/2})))*(0.5+0.5*tanh(30*(v(REF)-{vdd/2})))
+ + (0.5-0.5*tanh(30*(v(SEL)-{vdd/2})))*(0.5+0.5*tanh(30*(v(FB)-{vdd/2}))))
rm m0 OUT 1k
cm OUT VSS 30f
.ends dl_mux
