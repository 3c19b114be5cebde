*------------------------------------------------------------------------------
* pd.spice   behavioural stand-in for the gated detector
*------------------------------------------------------------------------------
* ACQ pulses and the EARLY and LATE flags are not modelled here.
.subckt pd REF FB SEL INJEN ACQUP ACQDN RSTN UP UPB DN DNB EARLY LATE VDD VSS
.model pd_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model pd_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p)
.model pd_and d_and(rise_delay=10p fall_delay=10p)
.model pd_or d_or(rise_delay=10p fall_delay=10p)
.model pd_inv d_inverter(rise_delay=10p fall_delay=10p)
.model pd_delay d_buffer(rise_delay=150p fall_delay=150p)
.model pd_dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
.model pd_one d_pullup(load=1f)
aadc [REF FB SEL INJEN RSTN] [dref dfb dsel dinj drstn] pd_adc
aone one pd_one
agref [dref dsel dinj] gref pd_and
agfb  [dfb dsel dinj] gfb pd_and
aboth [dup ddn] both pd_and
adel both bothd pd_delay
anots dsel nsel pd_inv
anotr drstn nrst pd_inv
aclr [bothd nsel nrst] clr pd_or
aup one gref NULL clr dup dupb pd_dff
adn one gfb NULL clr ddn ddnb pd_dff
adac [dup dupb ddn ddnb] [UP UPB DN DNB] pd_dac
rearly EARLY VSS 1meg
rlate LATE VSS 1meg
.ends pd
