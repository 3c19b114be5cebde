* hohmdll source bench: free-running ring under one bias source
*------------------------------------------------------------------------------
* ring.sp   ring frequency at one band code and VCTRL
*------------------------------------------------------------------------------
* measure/source.py fills the markers and runs this once for each source,
* corner and mismatch sample.

.include @HEADER@
.include @BIAS@
.include @LINE@

* Every kit device draws its mismatch as its instance is expanded, so the
* loads come before the line and the bias is the line's last instance. The
* ring then holds the same mismatch under either source for one seed.
.options seed=@SEED@

* tap input of selcnt, outbuf and pd
.subckt source_tap_load IN VDD VSS
XMp out IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436
+ pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
XMn out IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218
+ pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
Cwire_out out VSS 2f
.ends source_tap_load

* loads as in the delay-line bench
xtap   tap  vdl 0 source_tap_load
xtapb  tapb vdl 0 source_tap_load
xtapb2 tapb vdl 0 source_tap_load
xtapb3 tapb vdl 0 source_tap_load
xcko   cko  vdl 0 source_tap_load
xfb    fb   vdl 0 source_tap_load
xrefm  refm vdl 0 source_tap_load

* supply, code and VCTRL
vdd   vdd   0 {vdd}
vload vdl   0 {vdd}
vref  ref   0 0
vsel  sel   0 0
ven   ens   0 pwl(0 0 0.2n 0 0.25n {vdd})
ren   ens   en 100
eb2   b2    0 vdd 0 @B2@
eb1   b1    0 vdd 0 @B1@
eb0   b0    0 vdd 0 @B0@
vctrl vctrl 0 @VCTRL@

xdl   ref sel en vdd b2 b1 b0 vctrl refm fb tap tapb cko vdd 0 @LINE_CELL@

.options method=trap klu

* The bias current is the VBP diode's at the operating point, with the ring
* parked, and vg is the gate node of the fixed legs in either source. The run then settles 10 ns and averages 20 periods of FB. A 10 ps
* step limit gives at least 100 steps a period up to 1 GHz, and the stop
* time holds 20 periods down to 450 MHz, below which the measurement fails
* the run.
.control
set num_threads=1
op
let ibias = 1e6*abs(@m.xdl.xbias.xmpd.msky130_fd_pr__pfet_01v8[id])
let vg = v(xdl.xbias.vg)
echo ibias_ua = $&ibias
echo vg_v = $&vg
tran 10p 60n 0 10p
meas tran t1 when v(fb)=0.9 rise=1 td=10n
meas tran t2 when v(fb)=0.9 rise=21 td=10n
let fring = 20/(t2 - t1)/1e6
echo f_ring_mhz = $&fring
.endc
.end
