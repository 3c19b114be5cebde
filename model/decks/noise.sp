* hohmdll model bench: noise of the starved stage and of the bias
*------------------------------------------------------------------------------
* noise.sp   .noise of a parked dline at the cycle's bias points
*------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

vdd   vdd   0 {vdd}
vhi   hi    0 {vdd}
vlo   lo    0 0
eb2   b2    0 vdd 0 @B2@
eb1   b1    0 vdd 0 @B1@
eb0   b0    0 vdd 0 @B0@
vctrl vctrl 0 dc @VLOCK@ ac 1

*------------------------------------------------------------------------------
* parked line with its ring nodes held
*------------------------------------------------------------------------------
* EN low parks the ring, and the sources hold the ports against it (the mux
* only pulls TAPB). Stage 1 runs from TAPB to CKO, stage 2 from CKO to TAP,
* and stage 5 drives FB, with its input set through stages 3 and 4 by TAP.
vtapb tapb  0 dc 0
vcko  cko   0 dc {vdd/2}
vtap  tap   0 dc {vdd/2}
vfb   fb    0 dc {vdd/2}
xdl   lo lo lo hi b2 b1 b0 vctrl refm fb tap tapb cko vdd 0 dline

* output currents, and FB's negated for the sums
hcko  scko  0 vcko 1
htap  stap  0 vtap 1
hfb   sfb   0 vfb 1
hfbn  sfbn  0 vfb -1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* Every noise run adds a spectrum plot and an integral plot, so the
* spectrum of run k (from 0) is plot noise(2k+1).
@STAGE_RUNS@
@BIAS_RUNS@

* sign of each point's gain from VCTRL, after the noise runs so that
* their plot numbers stay as above
@GAIN_RUNS@
echo noise_done
.endc
.end
