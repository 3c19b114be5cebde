* hohmdll model bench: noise of the starved stage and of the bias
*------------------------------------------------------------------------------
* noise.sp   .noise at the cycle's bias points and of dl_bias
*------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

vdd   vdd   0 {vdd}
vhi   hi    0 {vdd}
eb2   b2    0 vdd 0 @B2@
eb1   b1    0 vdd 0 @B1@
eb0   b0    0 vdd 0 @B0@

* stage with input and output held, output current sensed by hsense
vin   in    0 dc 0.9 ac 1
vout  out   0 dc 0.9
hsense sense 0 vout 1
vbn   vbn   0 @VBN@
vbp   vbp   0 @VBP@
xstage in out vbn vbp vdd 0 dl_stage

* bias, VCTRL as the input
vctrl vctrl 0 dc @VLOCK@ ac 1
xbias hi b2 b1 b0 vctrl vbnb vbpb vdd 0 dl_bias
Cwire_vbnb vbnb 0 @CVBN@
Cwire_vbpb vbpb 0 @CVBP@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* Every noise run adds a spectrum plot and an integral plot, so the
* spectrum of run k (from 0) is plot noise(2k+1).
@STAGE_RUNS@
noise v(vbnb) vctrl dec 5 1k 100meg
setplot @BIAS_N_PLOT@
wrdata bias_vbn.dat inoise_spectrum
setplot const
noise v(vbpb) vctrl dec 5 1k 100meg
setplot @BIAS_P_PLOT@
wrdata bias_vbp.dat inoise_spectrum
echo noise_done
.endc
.end
