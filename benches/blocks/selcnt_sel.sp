selcnt_sel select window against the framed FB edge at tt
*------------------------------------------------------------------------------
* selcnt_sel.sp   select window at 350 and 700 MHz, and INJEN low
*------------------------------------------------------------------------------
* Run from the repository root: ngspice -b benches/blocks/selcnt_sel.sp
* The taps are pulse sources timed as the ring's: FB rises at 2 ns + k*T, the
* mux output (CKN) 78 ps later, and s2 (CKP) two stage delays after that.
* RSTN rises at 1 ns with the taps static as in a parked ring, so the edge at
* 2 ns is the restart edge and the first window must frame FB edge N.
* Its ideal taps and 15 fF check the count and the gating only. The window's
* timing with the ring's own edges and the loop's load is selcnt_window.sp.

.include build/sim/tt.spice
.include build/netlist/selcnt.spice

.param tper=1.4286n
.param tmux=78p
.param tstage={(tper/2 - tmux)/5}
.param injen=1.8

vdd   vdd 0 1.8
vfb   fbs 0 pulse(0 1.8 {2n - 20p} 40p 40p {tper/2 - 40p} {tper})
vckn  ckns 0 pulse(0 1.8 {2n + tmux - 20p} 40p 40p {tper/2 - 40p} {tper})
vckp  ckps 0 pulse(0 1.8 {2n + tmux + 2*tstage - 20p} 40p 40p {tper/2 - 40p} {tper})
rfb   fbs fb 100
rckn  ckns ckn 100
rckp  ckps ckp 100
vrst  rstn 0 pwl(0 0 1n 0 1.05n 1.8)
vinj  inj 0 {injen}
vn3   n3 0 1.8
vn2   n2 0 1.8
vn1   n1 0 0
vn0   n0 0 0
x1    ckp ckn n3 n2 n1 n0 rstn inj sel wrap vdd 0 selcnt
csel  sel 0 15f
cwrap wrap 0 10f
cfb   fb 0 5f

.control
set num_threads=1

* 700 MHz, N = 14 (start code 1100)
tran 2p 50n 0 5p
meas tran r1 when v(sel)=0.9 rise=1
meas tran f1 when v(sel)=0.9 fall=2
meas tran r2 when v(sel)=0.9 rise=2
meas tran w1 when v(wrap)=0.9 rise=1
meas tran w2 when v(wrap)=0.9 rise=2
let first_window_edge = floor((r1 - 2n)/1.4286e-9 + 0.5)
let framed = 2n + 14*1.4286e-9
let sel_rise_700_ps = (r1 - framed)*1e12
let sel_fall_700_ps = (f1 - framed)*1e12
let sel_width_700_ps = (f1 - r1)*1e12
let window_period_700 = (r2 - r1)/1.4286e-9
let wrap_period_700_ns = (w2 - w1)*1e9
echo sel_rise_700_ps = $&sel_rise_700_ps
echo sel_fall_700_ps = $&sel_fall_700_ps
echo sel_width_700_ps = $&sel_width_700_ps
echo sel_window_period_700_cycles = $&window_period_700
echo wrap_period_700_ns = $&wrap_period_700_ns
echo first_window_edge = $&first_window_edge

* 350 MHz, N = 7 (start code 0110)
alterparam tper=2.8571n
reset
alter vn3 dc = 0
alter vn2 dc = 1.8
alter vn1 dc = 1.8
alter vn0 dc = 0
tran 2p 60n 0 10p
meas tran r1 when v(sel)=0.9 rise=1
meas tran f1 when v(sel)=0.9 fall=2
meas tran r2 when v(sel)=0.9 rise=2
let framed = 2n + 7*2.8571e-9
let sel_rise_350_ps = (r1 - framed)*1e12
let sel_fall_350_ps = (f1 - framed)*1e12
let sel_width_350_ps = (f1 - r1)*1e12
let window_period_350 = (r2 - r1)/2.8571e-9
echo sel_rise_350_ps = $&sel_rise_350_ps
echo sel_fall_350_ps = $&sel_fall_350_ps
echo sel_width_350_ps = $&sel_width_350_ps
echo sel_window_period_350_cycles = $&window_period_350

* INJEN low at 700 MHz: SEL stays low
alterparam tper=1.4286n
alterparam injen=0
reset
alter vn3 dc = 1.8
alter vn2 dc = 1.8
alter vn1 dc = 0
alter vn0 dc = 0
tran 2p 50n 0 5p
meas tran sel_max_injen_low_v max v(sel) from=3n to=50n
echo sel_max_injen_low_v = $&sel_max_injen_low_v
.endc
.end
