dl_tune delay-line tuning curves at tt
*------------------------------------------------------------------------------
* dl_tune.sp   delay-line tuning curves, Kn and mux skew
*------------------------------------------------------------------------------
* Run from the repository root: ngspice -b benches/blocks/dl_tune.sp

.include build/sim/tt.spice
.include build/netlist/dl_stage.spice
.include build/netlist/dl_mux.spice
.include build/netlist/dl_bias.spice
.include spice/dline.spice

* tap input of selcnt, outbuf and pd
.subckt tap_load IN VDD VSS
XMp out IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436
+ pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
XMn out IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218
+ pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
Cload out VSS 2f
.ends tap_load

*------------------------------------------------------------------------------
* bench
*------------------------------------------------------------------------------
* REF and SEL stay low in the tuning runs. The start tests move their edges
* with alterparam, and a time of 1 s keeps an edge out of the run.
.param tref=1 tsel=1 sel0=0 sel1=0 ten=0.2n

Vdd    vdd   0 1.8
Vload  vdl   0 1.8
Vref   refs  0 pwl(0 0 {tref} 0 {tref+80p} 1.8)
Rref   refs  ref 100
Vsel   sel   0 pwl(0 {sel0} {tsel} {sel0} {tsel+50p} {sel1})
Ven    en    0 pwl(0 0 {ten} 0 {ten+50p} 1.8)
Vb2    b2    0 0
Vb1    b1    0 0
Vb0    b0    0 0
Vctrl  vctrl 0 dc 0.9 ac 1

Xdl    ref sel en vdd b2 b1 b0 vctrl refm fb tap tapb cko vdd 0 dline
Xtap   tap  vdl 0 tap_load
Xtapb  tapb vdl 0 tap_load
Xcko   cko  vdl 0 tap_load
Xpdfb  fb   vdl 0 tap_load
Xpdref refm vdl 0 tap_load

.options method=trap

.control
set num_threads=1

*------------------------------------------------------------------------------
* tuning grid, 8 bands x 5 VCTRL points
*------------------------------------------------------------------------------
* Each run settles 10 ns and averages 20 FB periods. The step limit follows
* the last measured frequency, so every cycle gets about 50 steps.
setplot const
compose vgrid values 0.45 0.7 0.9 1.1 1.25
let ftab = vector(40)*0
let fest = 250e6
let flow = 250e6

foreach b 0 1 2 3 4 5 6 7
  let bb = $b
  alter vb0 dc = 1.8*(bb - 2*floor(bb/2))
  alter vb1 dc = 1.8*(floor(bb/2) - 2*floor(bb/4))
  alter vb2 dc = 1.8*floor(bb/4)
  let j = 0
  foreach vlab 0p45 0p70 0p90 1p10 1p25
    let vv = vgrid[j]
    alter vctrl dc = vv
    if j = 0
      let fslow = flow
    else
      let fslow = fest
    end
    let tmax = 1/(50*1.15*fest)
    let tstop = 10e-9 + 23/fslow
    set fstr = "0"
    tran $&tmax $&tstop 0 $&tmax
    meas tran t1 when v(fb)=0.9 rise=1 td=10n
    meas tran t2 when v(fb)=0.9 rise=21 td=10n
    let fmeas = 20/(t2 - t1)
    set fstr = "$&fmeas"
    setplot const
    let f = $fstr
    let ftab[bb*5 + j] = f
    if f > 0
      let fest = f
    end
    if j = 0
      let flow = f
    end
    let fm = f/1e6
    echo f_b{$b}_v{$vlab}_mhz = $&fm
    let j = j + 1
  end
end

*------------------------------------------------------------------------------
* Kn in band 4 at 0.9 V, from 0.85 and 0.95 V
*------------------------------------------------------------------------------
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 1.8
let fkn = vector(2)*0
let j = 0
foreach vlab 0.85 0.95
  alter vctrl dc = $vlab
  let tmax = 1/(50*1.15*ftab[22])
  let tstop = 10e-9 + 23/ftab[21]
  set fstr = "0"
  tran $&tmax $&tstop 0 $&tmax
  meas tran t1 when v(fb)=0.9 rise=1 td=10n
  meas tran t2 when v(fb)=0.9 rise=21 td=10n
  let fmeas = 20/(t2 - t1)
  set fstr = "$&fmeas"
  setplot const
  let fkn[j] = $fstr
  let j = j + 1
end
let kn = ln(fkn[1]/fkn[0])/0.1
echo kn_b4_per_v = $&kn

*------------------------------------------------------------------------------
* band and VCTRL for 700 MHz, closest to mid-window
*------------------------------------------------------------------------------
let ftarget = 700e6
let bbest = -1
let vbest = 0.9
let dbest = 10
let bb = 0
while bb < 8
  let j = 0
  while j < 4
    let fa = ftab[bb*5 + j]
    let fz = ftab[bb*5 + j + 1]
    if fa <= ftarget
      if fz >= ftarget
        let va = vgrid[j]
        let vz = vgrid[j + 1]
        let vx = va + (vz - va)*(ln(ftarget) - ln(fa))/(ln(fz) - ln(fa))
        if abs(vx - 0.9) < dbest
          let dbest = abs(vx - 0.9)
          let bbest = bb
          let vbest = vx
        end
      end
    end
    let j = j + 1
  end
  let bb = bb + 1
end
echo band_700 = $&bbest
echo vctrl_700_v = $&vbest

* supply current of the delay line alone (loads have their own supply)
alter vb0 dc = 1.8*(bbest - 2*floor(bbest/2))
alter vb1 dc = 1.8*(floor(bbest/2) - 2*floor(bbest/4))
alter vb2 dc = 1.8*floor(bbest/4)
alter vctrl dc = vbest
let tmax = 1/(50*1.15*ftarget)
let tstop = 10e-9 + 23/ftarget
set fstr = "0"
set istr = "0"
tran $&tmax $&tstop 0 $&tmax
meas tran t1 when v(fb)=0.9 rise=1 td=10n
meas tran t2 when v(fb)=0.9 rise=21 td=10n
meas tran iavg avg i(vdd) from=t1 to=t2
let fmeas = 20/(t2 - t1)
set fstr = "$&fmeas"
set istr = "$&iavg"
setplot const
let f700 = $fstr/1e6
let idd = -1e6*$istr
let p700 = 1.8e-3*idd
echo f_700_mhz = $&f700
echo idd_700_ua = $&idd
echo p_700_mw = $&p700

*------------------------------------------------------------------------------
* start tests at the 700 MHz point
*------------------------------------------------------------------------------
* EN rises at 2 ns with SEL low: first FB period against a settled one.
alterparam ten=2n
reset
alter vb0 dc = 1.8*(bbest - 2*floor(bbest/2))
alter vb1 dc = 1.8*(floor(bbest/2) - 2*floor(bbest/4))
alter vb2 dc = 1.8*floor(bbest/4)
alter vctrl dc = vbest
set pfstr = "0"
set psstr = "0"
tran $&tmax 20n 0 $&tmax
meas tran r1 when v(fb)=0.9 rise=1
meas tran r2 when v(fb)=0.9 rise=2
meas tran r10 when v(fb)=0.9 rise=10
meas tran r11 when v(fb)=0.9 rise=11
let pfirst = 1e12*(r2 - r1)
let psettled = 1e12*(r11 - r10)
set pfstr = "$&pfirst"
set psstr = "$&psettled"
setplot const
let pfirst = $pfstr
let psettled = $psstr
let perr = 100*(pfirst - psettled)/psettled
echo start_first_period_ps = $&pfirst
echo start_settled_period_ps = $&psettled
echo start_period_err_pct = $&perr

* Ring parked by SEL high and REF low. REF rises at 2 ns and must pass,
* then SEL falls a quarter period after REFM, while REFM and FB are high.
* OUT has to stay high for half a period, with no glitch at the hand-back.
* A first run with SEL held high gives the delay of the REF shaping.
alterparam ten=0.2n
alterparam tref=2n
alterparam sel0=1.8
alterparam sel1=1.8
reset
alter vb0 dc = 1.8*(bbest - 2*floor(bbest/2))
alter vb1 dc = 1.8*(floor(bbest/2) - 2*floor(bbest/4))
alter vb2 dc = 1.8*floor(bbest/4)
alter vctrl dc = vbest
set dstr = "0"
tran $&tmax 4n 0 $&tmax
meas tran dshape trig v(ref) val=0.9 rise=1 targ v(refm) val=0.9 rise=1
set dstr = "$&dshape"
setplot const
let dshape = $dstr
let tq = 2.06e-9 + dshape + 0.25/ftarget
let tqa = tq - 0.1e-9
let tqb = tq + 0.3e-9
alterparam tsel=$&tq
alterparam sel1=0
reset
alter vb0 dc = 1.8*(bbest - 2*floor(bbest/2))
alter vb1 dc = 1.8*(floor(bbest/2) - 2*floor(bbest/4))
alter vb2 dc = 1.8*floor(bbest/4)
alter vctrl dc = vbest
set r1str = "0"
set r2str = "0"
set r3str = "0"
set r4str = "0"
set r5str = "0"
tran $&tmax 20n 0 $&tmax
meas tran dref trig v(ref) val=0.9 rise=1 targ v(tapb) val=0.9 rise=1
meas tran thigh trig v(tapb) val=0.9 rise=1 targ v(tapb) val=0.9 fall=1
meas tran omin min v(tapb) from=$&tqa to=$&tqb
meas tran q1 when v(fb)=0.9 rise=1 td=2n
meas tran q2 when v(fb)=0.9 rise=2 td=2n
meas tran q10 when v(fb)=0.9 rise=10 td=2n
meas tran q11 when v(fb)=0.9 rise=11 td=2n
let dref_ps = 1e12*dref
let thigh_ps = 1e12*thigh
let pinj = 1e12*(q2 - q1)
let pset = 1e12*(q11 - q10)
set r1str = "$&dref_ps"
set r2str = "$&thigh_ps"
set r3str = "$&pinj"
set r4str = "$&pset"
set r5str = "$&omin"
setplot const
let dref_ps = $r1str
let thigh_ps = $r2str
let pinj = $r3str
let pset = $r4str
let omin = $r5str
echo ref_to_out_ps = $&dref_ps
echo ref_out_high_ps = $&thigh_ps
echo ref_handback_min_v = $&omin
echo ref_first_period_ps = $&pinj
echo ref_settled_period_ps = $&pset

*------------------------------------------------------------------------------
* parked current at the 700 MHz point, VCTRL input capacitance
*------------------------------------------------------------------------------
* EN stays low in the operating point, so the ring is parked and the bias on.
alterparam tref=1
alterparam tsel=1
alterparam sel0=0
reset
alter vb0 dc = 1.8*(bbest - 2*floor(bbest/2))
alter vb1 dc = 1.8*(floor(bbest/2) - 2*floor(bbest/4))
alter vb2 dc = 1.8*floor(bbest/4)
alter vctrl dc = vbest
set qstr = "0"
op
let ipark = -1e6*i(vdd)
set qstr = "$&ipark"
setplot const
let ipark = $qstr
echo idd_parked_ua = $&ipark

alter vctrl dc = 0.9
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
set cstr = "0"
ac lin 1 1meg 1meg
let cin = 1e15*abs(imag(i(vctrl)))/(2*pi*1e6)
set cstr = "$&cin"
setplot const
let cin0 = $cstr
echo cin_vctrl_b0_ff = $&cin0
alter vb0 dc = 1.8
alter vb1 dc = 1.8
alter vb2 dc = 1.8
set cstr = "0"
ac lin 1 1meg 1meg
let cin = 1e15*abs(imag(i(vctrl)))/(2*pi*1e6)
set cstr = "$&cin"
setplot const
let cin7 = $cstr
echo cin_vctrl_b7_ff = $&cin7

*------------------------------------------------------------------------------
* mux skew with the loop's edges, REF->OUT minus FB->OUT
*------------------------------------------------------------------------------
* A second circuit at the 700 MHz point holds three delay lines. The first has
* SEL high and takes REF from refrx (driven through 100 ohm and 1 pF), the
* second has SEL low and runs free, and each mux input carries a detector
* input. The third runs free but takes REF, so its FB edges against the
* second's show how far REF pulls the ring.
circbyline dl_tune mux skew
circbyline .include build/sim/tt.spice
circbyline .include build/netlist/dl_stage.spice
circbyline .include build/netlist/dl_mux.spice
circbyline .include build/netlist/dl_bias.spice
circbyline .include build/netlist/refrx.spice
circbyline .include spice/dline.spice
circbyline .temp 27
circbyline .subckt pd_load IN VDD VSS
circbyline XMn VSS IN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
circbyline XMp VDD IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
circbyline Cwire_in IN VSS 4f
circbyline .ends pd_load
circbyline .subckt tap_load IN VDD VSS
circbyline XMp out IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
circbyline XMn out IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
circbyline Cload out VSS 2f
circbyline .ends tap_load
circbyline Vdd    vdd    0 1.8
circbyline Vload  vdl    0 1.8
circbyline Vhi    hi     0 1.8
circbyline Vlo    lo     0 0
circbyline Ven    en     0 pwl(0 0 0.2n 0 0.25n 1.8)
circbyline Vb2    b2     0 0
circbyline Vb1    b1     0 0
circbyline Vb0    b0     0 0
circbyline Vctrl  vctrl  0 0.9
circbyline Vrefin refsrc 0 pulse(0 1.8 8n 0.5n 0.5n 9.5n 20n)
circbyline Rpad   refsrc refin 100
circbyline Cpad   refin  0 1p
circbyline Xrx    refin hi ref refd vdd 0 refrx
circbyline Crefd  refd   0 20f
circbyline Xref   ref hi hi hi b2 b1 b0 vctrl refm fb_idle taps taps_b ckos vdd 0 dline
circbyline Xfb    lo lo en hi b2 b1 b0 vctrl refm_idle fb tapf tapf_b ckof vdd 0 dline
circbyline Xl1    refm      vdl 0 pd_load
circbyline Xl2    fb_idle   vdl 0 pd_load
circbyline Xl3    refm_idle vdl 0 pd_load
circbyline Xl4    fb        vdl 0 pd_load
circbyline Xl5    taps      vdl 0 tap_load
circbyline Xl6    taps_b    vdl 0 tap_load
circbyline Xl7    ckos      vdl 0 tap_load
circbyline Xl8    tapf      vdl 0 tap_load
circbyline Xl9    tapf_b    vdl 0 tap_load
circbyline Xl10   ckof      vdl 0 tap_load
circbyline Rpad2  refsrc refin2 100
circbyline Cpad2  refin2 0 1p
circbyline Xrx2   refin2 hi ref2 refd2 vdd 0 refrx
circbyline Crefd2 refd2  0 20f
circbyline Xcouple ref2 lo en hi b2 b1 b0 vctrl refm2 fb2 tapc tapc_b ckoc vdd 0 dline
circbyline Xl11   refm2     vdl 0 pd_load
circbyline Xl12   fb2       vdl 0 pd_load
circbyline Xl13   tapc      vdl 0 tap_load
circbyline Xl14   tapc_b    vdl 0 tap_load
circbyline Xl15   ckoc      vdl 0 tap_load
circbyline .options method=trap
circbyline .end
alter vb0 dc = 1.8*(bbest - 2*floor(bbest/2))
alter vb1 dc = 1.8*(floor(bbest/2) - 2*floor(bbest/4))
alter vb2 dc = 1.8*floor(bbest/4)
alter vctrl dc = vbest
set s1str = "0"
set s2str = "0"
set s3str = "0"
set s4str = "0"
set s5str = "0"
set s6str = "0"
set s7str = "0"
set s8str = "0"
tran 0.5p 22n 0 0.5p

* REF path, from the REF edge at 8 ns
meas tran dshape trig v(ref) val=0.9 rise=1 targ v(refm) val=0.9 rise=1
meas tran rr20 when v(refm)=0.36 rise=1
meas tran rr80 when v(refm)=1.44 rise=1
meas tran dref_r trig v(refm) val=0.9 rise=1 targ v(taps_b) val=0.9 rise=1
meas tran dref_f trig v(refm) val=0.9 fall=1 targ v(taps_b) val=0.9 fall=1

* FB path, from a low phase of FB after 8 ns
meas tran tlow when v(fb)=0.9 fall=1 td=8n
meas tran fr20 when v(fb)=0.36 rise=1 td=$&tlow
meas tran fr80 when v(fb)=1.44 rise=1 td=$&tlow
meas tran fp1 when v(fb)=0.9 rise=1 td=$&tlow
meas tran fp2 when v(fb)=0.9 rise=2 td=$&tlow
meas tran dfb_r trig v(fb) val=0.9 rise=1 td=$&tlow targ v(tapf_b) val=0.9 rise=1 td=$&tlow
meas tran dfb_f trig v(fb) val=0.9 fall=1 td=$&fr80 targ v(tapf_b) val=0.9 fall=1 td=$&fr80

* REF coupling into the ring, over the nine FB edges after the REF edge
let kmax = 0
foreach k 1 2 3 4 5 6 7 8 9
  meas tran kref when v(fb2)=0.9 rise=$k td=8n
  meas tran kfree when v(fb)=0.9 rise=$k td=8n
  let kshift = abs(kref - kfree)
  if kshift > kmax
    let kmax = kshift
  end
end

let skew = 1e12*(dref_r - dfb_r)
let skewf = 1e12*(dref_f - dfb_f)
let drp = 1e12*dref_r
let redge = 1e12*(rr80 - rr20)
let fedge = 1e12*(fr80 - fr20)
let dsh = 1e12*dshape
let fring = 1e-6/(fp2 - fp1)
let coupling = 1e12*kmax
set s1str = "$&skew"
set s2str = "$&skewf"
set s3str = "$&drp"
set s4str = "$&redge"
set s5str = "$&fedge"
set s6str = "$&dsh"
set s7str = "$&fring"
set s8str = "$&coupling"
setplot const
let skew = $s1str
let skewf = $s2str
let drp = $s3str
let redge = $s4str
let fedge = $s5str
let dsh = $s6str
let fring = $s7str
let coupling = $s8str
let eratio = redge/fedge
echo skew_ring_mhz = $&fring
echo ref_to_refm_ps = $&dsh
echo ref_edge_ps = $&redge
echo fb_edge_ps = $&fedge
echo edge_ratio = $&eratio
echo mux_delay_ps = $&drp
echo mux_skew_ps = $&skew
echo mux_skew_fall_ps = $&skewf
echo ref_coupling_ps = $&coupling
.endc

.end
