* hohmdll pdcp bench: static phase error of detector and pump
*------------------------------------------------------------------------------
* pdcp.sp   zero of net charge at one VCTRL, loop edges and window
*------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

*------------------------------------------------------------------------------
* Ring bias and timing
*------------------------------------------------------------------------------
* the extracted line's lock point at tt (loop bench preset search)
.param band2=1 band1=0 band0=1
.param vring=1.061
.param vstart=0.9
.param tref=20n
.param tring={tref/14}

* source-to-pin delays of REFM and FB, replaced by the calibration run
.param dref=0.45n
.param dfb=0.25n

* SEL opens and closes about the framed FB edge as selcnt does in the loop
* at 700 MHz, not as in the selcnt bench, whose taps are sharper
.param tsel_open=221p
.param tsel_close=500p
.param tbegin=1
.param nwarm=1
.param nsweep=7
.param nslots={nwarm + nsweep}

* pump reference nodes, replaced by the settling run
.param ic_vx=1.2 ic_vg=0.68 ic_vgf=0.68 ic_vn=0.75

*------------------------------------------------------------------------------
* Comparison schedule
*------------------------------------------------------------------------------
* Slot k frames the FB edge that reaches the detector at tbegin + k*tref, and
* REF is moved by fskew(k): zero in the warm-up slot, then 0, -8, 8, -30, 30,
* -150 and 150 ps. The outer pair brackets a dead zone of up to about 150 ps.
* Large offsets come last, so that the points near the zero follow only small
* comparisons, as they do in lock. The run stops after the first pair whose
* two comparisons charge either way, because the zero then lies between them.
* Outside the slots REF keeps running at zero skew, so REFD clocks the pump's
* reference all along.
.func fslot(t)  {floor((t - tbegin + tref/4)/tref)}
.func fvalid(k) {(k >= 0)*(k < nslots)}
.func fpoint(k) {k - nwarm}
.func fstep(n)  {n < 0.5 ? 0 : (n < 1.5 ? 8p : (n < 2.5 ? 30p : 150p))}
.func fsign(j)  {j - 2*floor(j/2) > 0.5 ? -1 : 1}
.func fskew(k)  {fvalid(k)*(k >= nwarm)*fsign(fpoint(k))*fstep(floor((fpoint(k) + 1)/2))}
.func fphase(t) {t - tbegin - tref*fslot(t)}
.func framp(x)  {min(1, max(0, x))}
.func fref(t)   {framp((fphase(t) + dref - fskew(fslot(t)) + 0.25n)/0.5n)*framp((tref/2 - dref + fskew(fslot(t)) + 0.25n - fphase(t))/0.5n)}
.func fsel(t)   {fvalid(fslot(t))*framp((fphase(t) + tsel_open + 50p)/0.1n)*framp((tsel_close + 50p - fphase(t))/0.1n)}

*------------------------------------------------------------------------------
* Supplies and controls
*------------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vhi   hi    0 {vdd}
vlo   lo    0 0
vring vring 0 {vring}
vb2   b2    0 {band2*vdd}
vb1   b1    0 {band1*vdd}
vb0   b0    0 {band0*vdd}

* The REF line's ring starts from a parked state 5 ns before the first
* framed edge, so the long settling run of the pump reference has no ring.
vens  ens   0 pwl(0 0 {tbegin - 5n} 0 {tbegin - 4.95n} {vdd})
rens  ens   en 100

* tap input of selcnt, outbuf and pd
.subckt pdcp_tap_load IN VDD VSS
XMp out IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436
+ pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
XMn out IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218
+ pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
Cwire_out out VSS 2f
.ends pdcp_tap_load

*------------------------------------------------------------------------------
* REF line
*------------------------------------------------------------------------------
* REFIN as in the loop bench, then refrx and a whole dline, whose replicas
* give REFM. Its ring runs and takes REFM through the mux in every window,
* so REFM carries the mux input load of the loop, Miller part included.
bref  refsrc 0 v = {vdd}*fref(time)
rref  refsrc refin 100
cref  refin  0     1p
xrx   refin hi ref refd vdd 0 refrx

xlref ref sel en hi b2 b1 b0 vring refm fb_ref tap_ref tapb_ref cko_ref vdd 0 dline
xrtap   tap_ref  vdd 0 pdcp_tap_load
xrtapb1 tapb_ref vdd 0 pdcp_tap_load
xrtapb2 tapb_ref vdd 0 pdcp_tap_load
xrtapb3 tapb_ref vdd 0 pdcp_tap_load
xrcko   cko_ref  vdd 0 pdcp_tap_load
xrfb    fb_ref   vdd 0 pdcp_tap_load

*------------------------------------------------------------------------------
* FB line
*------------------------------------------------------------------------------
* A second dline runs open (SEL high), fed at the ring rate, so every stage
* toggles as in the locked ring and FB comes through the mux, the five
* stages and FB's own load. The line inverts, so the source falls where FB
* is to rise.
vfb   fbsrc 0 pulse({vdd} 0 {tbegin - dfb - 75p - 3*tring} 150p 150p {tring/2 - 150p} {tring})
xlfb  fbsrc hi hi hi b2 b1 b0 vring refm_fb fb tap_fb tapb_fb cko_fb vdd 0 dline
xftap   tap_fb   vdd 0 pdcp_tap_load
xftapb1 tapb_fb  vdd 0 pdcp_tap_load
xftapb2 tapb_fb  vdd 0 pdcp_tap_load
xftapb3 tapb_fb  vdd 0 pdcp_tap_load
xfcko   cko_fb   vdd 0 pdcp_tap_load
xfrefm  refm_fb  vdd 0 pdcp_tap_load

*------------------------------------------------------------------------------
* Window
*------------------------------------------------------------------------------
bsel  selsrc 0 v = {vdd}*fsel(time)
rsel  selsrc sel 100

*------------------------------------------------------------------------------
* Detector, pump and filter
*------------------------------------------------------------------------------
xpd   refm fb sel hi lo lo hi up upb dn dnb early late vdd 0 pd
xcp   up upb dn dnb hi refd icp vdd 0 cp
xlf   icp vctrl lo lo vdd 0 lf

*------------------------------------------------------------------------------
* Wire loads
*------------------------------------------------------------------------------
* routes of mdll_core, and an estimate of the ring bias gates on VCTRL
Cwire_ref    ref    0 6f
Cwire_refm   refm   0 6f
Cwire_fb     fb     0 6f
Cwire_sel    sel    0 6f
Cwire_refd   refd   0 8f
Cwire_up     up     0 4f
Cwire_upb    upb    0 4f
Cwire_dn     dn     0 4f
Cwire_dnb    dnb    0 4f
Cwire_early  early  0 5f
Cwire_late   late   0 5f
Cwire_icp    icp    0 4f
Cwire_vctrl  vctrl  0 8f
Cload_bias   vctrl  0 0.2p

.ic v(vctrl)={vstart} v(icp)={vstart}
+   v(xcp.vx)={ic_vx} v(xcp.vg)={ic_vg} v(xcp.vgf)={ic_vgf} v(xcp.vn)={ic_vn}
* KLU solves the same matrix as SPARSE, faster on the extracted line
.options method=trap klu

.control
set num_threads=1
option noinit

let tref   = 20n
let tring  = tref/14
let tlead  = 6.25n
let nwarm  = 1
let nsweep = 7
let nslots = nwarm + nsweep
let tsettle = 600n
alterparam nwarm=$&nwarm
alterparam nsweep=$&nsweep

*------------------------------------------------------------------------------
* Settling run of the pump reference
*------------------------------------------------------------------------------
* REF runs at zero skew and the first window lies past the end, so only the
* switched-capacitor reference moves. Its nodes are taken at the phase at
* which every later run starts.
let tb = tsettle + tlead
let tend = tsettle + 0.5n
alterparam tbegin=$&tb
reset
save xcp.vx xcp.vg xcp.vgf xcp.vn vdd
tran 0.25n $&tend
meas tran _vx  find v(xcp.vx)  at=$&tsettle > /dev/null
meas tran _vg  find v(xcp.vg)  at=$&tsettle > /dev/null
meas tran _vgf find v(xcp.vgf) at=$&tsettle > /dev/null
meas tran _vn  find v(xcp.vn)  at=$&tsettle > /dev/null
meas tran _vdd find v(vdd)     at=$&tsettle > /dev/null
alterparam ic_vx=$&_vx
alterparam ic_vg=$&_vg
alterparam ic_vgf=$&_vgf
alterparam ic_vn=$&_vn
set supply = "$&_vdd"

* levels kept in the const plot, which every later run can read
setplot const
let vhalf = $supply/2
let v20   = 0.2*$supply
let v80   = 0.8*$supply
let tmax  = tring/200
let tcal  = tlead + 1n
let tpin  = tlead - tring/2
let tstop = tlead + nslots*tref - 4n

*------------------------------------------------------------------------------
* Edge calibration
*------------------------------------------------------------------------------
* One framed edge at zero skew gives the source-to-pin delays at this corner,
* so the sweep is centred on the pins.
alterparam tbegin=$&tlead
reset
save refm fb
tran 2p $&tcal 0 $&tmax
let _tr = -1
let _tf = -1
meas tran _tr when v(refm)=$&vhalf rise=1 td=$&tpin > /dev/null
meas tran _tf when v(fb)=$&vhalf rise=1 td=$&tpin > /dev/null
if _tr < 0 | _tf < 0
  echo pdcp: no framed edge in the calibration run
  quit 1
end

* Edge times start a quarter ring period ahead of each crossing, because
* the FB line's delay can put the pin edge right at tpin.
let tr0 = _tr - tring/4
let tf0 = _tf - tring/4
let _r20 = -1
let _r80 = -1
let _f20 = -1
let _f80 = -1
meas tran _r20 when v(refm)=$&v20 rise=1 td=$&tr0 > /dev/null
meas tran _r80 when v(refm)=$&v80 rise=1 td=$&tr0 > /dev/null
meas tran _f20 when v(fb)=$&v20 rise=1 td=$&tf0 > /dev/null
meas tran _f80 when v(fb)=$&v80 rise=1 td=$&tf0 > /dev/null
let _rise = 1e12*(_r80 - _r20)
let _fall = 1e12*(_f80 - _f20)
if _r20 < 0 | _f20 < 0 | _rise <= 0 | _fall <= 0
  echo pdcp: no whole edge in the calibration run
  quit 1
end
echo refm_rise_ps = $&_rise
echo fb_rise_ps = $&_fall
let dref = 0.45n + _tr - tlead
let dfb = 0.25n + _tf - tlead
alterparam dref=$&dref
alterparam dfb=$&dfb

*------------------------------------------------------------------------------
* Sweep at one VCTRL
*------------------------------------------------------------------------------
* The step of VCTRL over each slot, from 5 ns before its framed edge to 15 ns
* after, is the net charge of that comparison. The transient pauses after
* each pair of offsets, and goes on only while the pair's two charges are
* not both beyond the floor of DEAD_PS times their slope, each on its side.
setplot const
set tag = @TAG@
let dead = @DEAD_PS@
alterparam vstart=@VCTRL@
reset
save refm fb vctrl
let pair = 1
let npairs = (nslots - 1)/2
let tcheck = tlead + (2*pair + 1)*tref + 15.5n
stop when time > $&tcheck
tran 2p $&tstop 0 $&tmax

echo pdcp_run $tag vctrl @VCTRL@ warm $&nwarm sweep $&nsweep
let k = 0
let more = 1
while more > 0
  let tlast = time[length(time)-1]
  if tlast < tcheck - 1p
    echo pdcp: transient stopped early at $tag
    quit 1
  end
  let klast = 2*pair + 1
  while k <= klast
    let tk = tlead + k*tref
    let ta = tk - 5n
    let tz = tk + 15n
    let tr = tk - 5n
    let tf = tk - tring/2
    let _va = -1
    let _vb = -1
    let _tr = -1
    let _tf = -1
    meas tran _va find v(vctrl) at=$&ta > /dev/null
    meas tran _vb find v(vctrl) at=$&tz > /dev/null
    meas tran _tr when v(refm)=$&vhalf rise=1 td=$&tr > /dev/null
    meas tran _tf when v(fb)=$&vhalf rise=1 td=$&tf > /dev/null
    if _va < 0 | _vb < 0 | _tr < 0 | _tf < 0
      echo pdcp: no edge or level in slot $&k of $tag
      quit 1
    end
    let _skew = 1e12*(_tr - _tf)
    let _dv = 1e6*(_vb - _va)
    echo slot $&k skew $&_skew dv $&_dv
    if k = klast - 1
      let xa = _skew
      let qa = _dv
    end
    if k = klast
      let xb = _skew
      let qb = _dv
    end
    let k = k + 1
  end

  let slope = (qa - qb)/(xb - xa)
  let floor = dead*slope
  let more = 1
  if slope > 0 & qa >= floor & qb <= -floor
    let more = 0
  end
  if pair >= npairs
    let more = 0
  end
  if more > 0
    let pair = pair + 1
    let tcheck = tlead + (2*pair + 1)*tref + 15.5n
    delete all
    if pair < npairs
      stop when time > $&tcheck
    end
    resume
  end
end
.endc
.end
