*------------------------------------------------------------------------------
* selcnt.spice   behavioural stand-in for the select counter
*------------------------------------------------------------------------------
* A one-hot ring of 14 flops; the N pins are not read, so N is 14.
.subckt selcnt CKP CKN N3 N2 N1 N0 RSTN INJEN SEL WRAP VDD VSS
.model sc_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model sc_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p)
.model sc_and d_and(rise_delay=20p fall_delay=20p)
.model sc_inv d_inverter(rise_delay=10p fall_delay=10p)
.model sc_dff d_dff(clk_delay=40p set_delay=20p reset_delay=20p rise_delay=40p fall_delay=40p)
aadc [CKP CKN RSTN INJEN] [dck dckn drstn dinj] sc_adc
anot drstn rst sc_inv
a0  q13 dck rst NULL q0  nq0  sc_dff
a1  q0  dck NULL rst q1  nq1  sc_dff
a2  q1  dck NULL rst q2  nq2  sc_dff
a3  q2  dck NULL rst q3  nq3  sc_dff
a4  q3  dck NULL rst q4  nq4  sc_dff
a5  q4  dck NULL rst q5  nq5  sc_dff
a6  q5  dck NULL rst q6  nq6  sc_dff
a7  q6  dck NULL rst q7  nq7  sc_dff
a8  q7  dck NULL rst q8  nq8  sc_dff
a9  q8  dck NULL rst q9  nq9  sc_dff
a10 q9  dck NULL rst q10 nq10 sc_dff
a11 q10 dck NULL rst q11 nq11 sc_dff
a12 q11 dck NULL rst q12 nq12 sc_dff
a13 q12 dck NULL rst q13 nq13 sc_dff
asel [q0 dckn dinj] dsel sc_and
adac [dsel q0] [SEL WRAP] sc_dac
.ends selcnt
