* hohmdll model bench: impulse sensitivity of the ring from small charge kicks
*------------------------------------------------------------------------------
* isf.sp   kicked ring against an unkicked twin at the lock point
*------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

* tap input of selcnt, outbuf and pd
.subckt model_tap_load IN VDD VSS
XMp out IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436
+ pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
XMn out IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218
+ pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
Cwire_out out VSS 2f
.ends model_tap_load

vdd   vdd   0 {vdd}
vload vdl   0 {vdd}
vlo   lo    0 0
ven   ens   0 pwl(0 0 0.2n 0 0.25n {vdd})
ren   ens   en 100
eb2   b2    0 vdd 0 @B2@
eb1   b1    0 vdd 0 @B1@
eb0   b0    0 vdd 0 @B0@
vctrl vctrl 0 @VLOCK@

* kicked ring, charge into TAP
xdl1  lo lo en vdd b2 b1 b0 vctrl refm1 fb1 tap1 tapb1 cko1 vdd 0 dline
xl11  tap1  vdl 0 model_tap_load
xl12  tapb1 vdl 0 model_tap_load
xl13  cko1  vdl 0 model_tap_load
xl14  fb1   vdl 0 model_tap_load
xl15  refm1 vdl 0 model_tap_load
ikick 0 tap1 pwl(@KICK_PWL@)

* twin without kicks
xdl2  lo lo en vdd b2 b1 b0 vctrl refm2 fb2 tap2 tapb2 cko2 vdd 0 dline
xl21  tap2  vdl 0 model_tap_load
xl22  tapb2 vdl 0 model_tap_load
xl23  cko2  vdl 0 model_tap_load
xl24  fb2   vdl 0 model_tap_load
xl25  refm2 vdl 0 model_tap_load

* KLU solves the same matrix as SPARSE, faster on the extracted line
.options method=trap klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(fb1) v(fb2) v(tap2) v(cko2)
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
wrdata isf.dat v(fb1) v(fb2) v(tap2) v(cko2)
echo isf_done
.endc
.end
