*------------------------------------------------------------------------------
* cp.spice   behavioural stand-in for the charge pump
*------------------------------------------------------------------------------
.subckt cp UP UPB DN DNB EN REFD ICP VDD VSS
.param icp=190u
bpump VSS ICP i = {icp}*(0.5+0.5*tanh(30*(v(EN)-{vdd/2})))
+ *(tanh(30*(v(UP)-{vdd/2})) - tanh(30*(v(DN)-{vdd/2})))/2
.ends cp
