*------------------------------------------------------------------------------
* dl_stage.spice   behavioural stand-in for the starved stage
*------------------------------------------------------------------------------
.subckt dl_stage IN OUT VBN VBP VDD VSS
.param cout=10f
bcharge VDD OUT i = 100u*v(VBN)*((0.5-0.5*tanh(20*(v(IN)-{vdd/2})))*tanh((v(VDD)-v(OUT))/0.1)
+ - (0.5+0.5*tanh(20*(v(IN)-{vdd/2})))*tanh((v(OUT)-v(VSS))/0.1))
cout OUT VSS {cout}
rhold OUT VSS 10meg
.ends dl_stage
