* hohmdll delay-line bench: band edges over the VCTRL window
*------------------------------------------------------------------------------
* dl.sp   lowest and highest frequency of every band
*------------------------------------------------------------------------------

* tap input of selcnt, outbuf and pd
.subckt dl_tap_load IN VDD VSS
XMp out IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436
+ pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
XMn out IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218
+ pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
Cwire_out out VSS 2f
.ends dl_tap_load

* supply, window and codes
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
xtap  tap  vdl 0 dl_tap_load
* selcnt's window tap on TAPB is 2.5/1.2 um, three of these loads
xtapb  tapb vdl 0 dl_tap_load
xtapb2 tapb vdl 0 dl_tap_load
xtapb3 tapb vdl 0 dl_tap_load
xcko  cko  vdl 0 dl_tap_load
xfb   fb   vdl 0 dl_tap_load
xrefm refm vdl 0 dl_tap_load

* KLU solves the same matrix as SPARSE, faster on the extracted line
.options method=trap klu

* Each point settles 10 ns and averages 20 periods of FB, with about 50 time
* steps a period from the last frequency measured.
.control
set num_threads=1
setplot const
let fest = 100e6
foreach b 0 1 2 3 4 5 6 7
  let bb = $b
  alter eb0 gain = bb - 2*floor(bb/2)
  alter eb1 gain = floor(bb/2) - 2*floor(bb/4)
  alter eb2 gain = floor(bb/4)
  foreach edge 0 1
    let kk = $edge
    alter vctrl dc = 0.45 + 0.8*kk
    let fguess = fest*(1 + 0.7*kk)
    let tmax = 1/(50*fguess)
    let tstop = 10e-9 + 23/fest
    set fstr = "0"
    tran $&tmax $&tstop 0 $&tmax
    meas tran t1 when v(fb)=0.9 rise=1 td=10n
    meas tran t2 when v(fb)=0.9 rise=21 td=10n
    let fmeas = 20/(t2 - t1)
    set fstr = "$&fmeas"
    setplot const
    let f = $fstr
    let fmhz = f/1e6
    echo dl_f_b{$b}_v{$edge}_mhz = $&fmhz
    if kk = 0
      let fest = f
    end
  end
end
.endc
.end
