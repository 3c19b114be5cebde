* hohmdll model bench: free-running ring frequency over bands and VCTRL
*------------------------------------------------------------------------------
* tune.sp   delay-line tuning curves for the phase-domain model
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

* supply, parked REF and SEL, codes
vdd   vdd   0 {vdd}
vload vdl   0 {vdd}
vref  ref   0 0
vsel  sel   0 0
ven   ens   0 pwl(0 0 0.2n 0 0.25n {vdd})
ren   ens   en 100
eb2   b2    0 vdd 0 0
eb1   b1    0 vdd 0 0
eb0   b0    0 vdd 0 0
vctrl vctrl 0 0.45

xdl   ref sel en vdd b2 b1 b0 vctrl refm fb tap tapb cko vdd 0 dline
xtap  tap  vdl 0 model_tap_load
xtapb tapb vdl 0 model_tap_load
xcko  cko  vdl 0 model_tap_load
xfb   fb   vdl 0 model_tap_load
xrefm refm vdl 0 model_tap_load

* KLU solves the same matrix as SPARSE, faster on the extracted line
.options method=trap klu
* Each point settles 8 ns and averages 16 FB periods, with about 50 steps a
* period from the frequency of the point below it.
.control
set num_threads=1
setplot const
compose vgrid values @GRID@
let npoints = length(vgrid)
let fest = 200e6
foreach b @BANDS@
  let bb = $b
  alter eb0 gain = bb - 2*floor(bb/2)
  alter eb1 gain = floor(bb/2) - 2*floor(bb/4)
  alter eb2 gain = floor(bb/4)
  let j = 0
  while j < npoints
    let vv = vgrid[j]
    alter vctrl dc = vv
    let tmax = 1/(50*1.2*fest)
    let tstop = 8e-9 + 19/fest
    set fstr = "0"
    tran $&tmax $&tstop 0 $&tmax
    meas tran t1 when v(fb)=@VMID@ rise=1 td=8n
    meas tran t2 when v(fb)=@VMID@ rise=17 td=8n
    let fmeas = 16/(t2 - t1)
    set fstr = "$&fmeas"
    setplot const
    let f = $fstr
    if j = 0
      let fband = f
    end
    let fest = f
    echo tune_point $&bb $&vv $&f
    let j = j + 1
  end
  let fest = fband
end
.endc
.end
