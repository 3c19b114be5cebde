pdcp_charge: net charge of detector and pump comparisons into the loop filter
*------------------------------------------------------------------------------
* pdcp_charge.sp   detector, pump and filter charge testbench
*------------------------------------------------------------------------------

.include build/sim/tt.spice
.include build/netlist/pd.spice
.include build/netlist/cp.spice
.include build/netlist/lf.spice
.include build/netlist/dl_stage.spice
.include build/netlist/dl_bias.spice
.include build/netlist/dl_mux.spice

.temp 27
.options num_threads=1 method=trap

* tdpin is the delay from a source edge to the detector pin. skewlead and
* skewlag are the source offsets of the 200 ps comparisons, which the fine run
* corrects from their skews at the pins.
.param vstart   = 0.9
.param tref     = 20n
.param tring    = {tref/14}
.param tbegin   = 10000.25n
.param tdpin    = 205p
.param nwarm    = 2
.param nrep     = 2
.param nsweep   = 13
.param skew0    = -60p
.param skewstep = 10p
.param skewlead = -214.4p
.param skewlag  = 197.4p
.param nslots   = {nwarm + 2*nrep + nsweep*nrep}

* settled pump reference, refreshed by the coarse run before each fine run
.param ic_vx  = 1.2
.param ic_vg  = 0.6
.param ic_vgf = 0.6
.param ic_vn  = 0.8
.param ic_dmp = 0.9
.param ic_bz  = 0.6

*------------------------------------------------------------------------------
* Comparison schedule
*------------------------------------------------------------------------------
* Slot k holds one framed FB edge at tbegin + k*tref (source 50 % point). REF
* is moved by fskew(k): warm-up slots at zero, then nrep slots with REF 200 ps
* ahead at the pins, nrep with REF 200 ps behind, then the sweep from skew0 in
* steps of skewstep, each point held for nrep slots. SEL opens 350 ps before
* the FB edge at the pin, as selcnt frames it, and closes 350 ps after the
* later of the two edges, so a 200 ps comparison is never cut short by the
* clear at the window's close.
.func fslot(t)  {floor((t - tbegin + 5n)/tref)}
.func fskew(k)  {k < nwarm ? 0 : (k < nwarm + nrep ? skewlead : (k < nwarm + 2*nrep ? skewlag : skew0 + skewstep*floor((k - nwarm - 2*nrep)/nrep)))}
.func framp(x)  {min(1, max(0, x))}
.func fphase(t) {t - tbegin + 5n - tref*fslot(t)}
.func fsel(t)   {(fslot(t) >= 0)*(fslot(t) < nslots)*framp((fphase(t) - 4.6n - tdpin)/0.1n)*framp((5.4n + tdpin + max(0, fskew(fslot(t))) - fphase(t))/0.1n)}
.func fref(t)   {(fslot(t) >= 0)*(fslot(t) < nslots)*framp((fphase(t) - 4.75n - fskew(fslot(t)))/0.5n)*framp((15.25n + fskew(fslot(t)) - fphase(t))/0.5n)}

*------------------------------------------------------------------------------
* Supplies and controls
*------------------------------------------------------------------------------
Vdd     vdd     0       1.8
Vhi     hi      0       1.8
Vlo     lo      0       0
Vbias   vbias   0       0.98
Vrefd   refdsrc 0       PULSE(0 1.8 0 0.5n 0.5n 9.5n {tref})
Rrefd   refdsrc refd    100
Vrst    rstn    0       PWL(0 0 {tbegin - 8n} 0 {tbegin - 7.9n} 1.8)
Bsel    selsrc  0       V = 1.8*fsel(time)
Rsel    selsrc  sel     100

*------------------------------------------------------------------------------
* REF and FB edge shaping
*------------------------------------------------------------------------------
* Both edges come from a 0.5 ns source through 100 ohm, an unstarved inverter
* and a starved stage at the 700 MHz lock bias (band 3, 0.98 V), as in the ring.
Bref    refsrc  0       V = 1.8*fref(time)
Vfb     fbsrc   0       PULSE(0 1.8 {tbegin - 14*tring - 0.25n} 0.5n 0.5n {tring/2 - 0.5n} {tring})
Rref    refsrc  refin   100
Rfb     fbsrc   fbin    100

XMrp    refinv  refin   vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMrn    refinv  refin   0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMfp    fbinv   fbin    vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMfn    fbinv   fbin    0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

Xbias   hi lo hi hi vbias vbn vbp vdd 0 dl_bias
Xsref   refinv  ref     vbn vbp vdd 0 dl_stage
Xsfb    fbinv   fb      vbn vbp vdd 0 dl_stage
Xmux    fb ref sel hi muxout vdd 0 dl_mux

*------------------------------------------------------------------------------
* Detector, pump and filter
*------------------------------------------------------------------------------
* Each comparison's charge is 10 pF times the VCTRL step over its reference
* period. The integral of the current in Vicp is logged beside it only, because
* trapezoidal ringing in capacitor currents biases it.
Xpd     ref fb sel hi lo lo rstn up upb dn dnb early late vdd 0 pd
Xcp     up upb dn dnb hi refd icpp vdd 0 cp
Vicp    icpp    icp     0
Xlf     icp vctrl lo lo vdd 0 lf

*------------------------------------------------------------------------------
* Wire loads
*------------------------------------------------------------------------------
Cwire_ref     ref     0   6f
Cwire_fb      fb      0   6f
Cwire_refinv  refinv  0   2f
Cwire_fbinv   fbinv   0   2f
Cwire_sel     sel     0   6f
Cwire_vbn     vbn     0   10f
Cwire_vbp     vbp     0   10f
Cwire_muxout  muxout  0   2f
Cwire_up      up      0   4f
Cwire_upb     upb     0   4f
Cwire_dn      dn      0   4f
Cwire_dnb     dnb     0   4f
Cwire_early   early   0   5f
Cwire_late    late    0   5f
Cwire_icp     icp     0   4f
Cwire_vctrl   vctrl   0   8f
* dl_bias VCTRL gates of the ring, estimated
Cbias         vctrl   0   0.2p

.ic v(vctrl)={vstart} v(icp)={vstart} v(icpp)={vstart}
+   v(xcp.vx)={ic_vx} v(xcp.vg)={ic_vg} v(xcp.vgf)={ic_vgf} v(xcp.vn)={ic_vn}
+   v(xcp.dump)={ic_dmp} v(xcp.bz)={ic_bz}

.control
set num_threads=1
option noinit

let tref   = 20n
let tring  = tref/14
let nwarm  = 2
let nrep   = 2
let nsweep = 13
let nslots = nwarm + 2*nrep + nsweep*nrep
let tfine  = 300.25n
let tstop  = tfine + nslots*tref

* Source offsets of the 200 ps comparisons, carried from run to run. Vectors
* made after an analysis belong to its plot and are lost with the next, so
* every vector that a fine run carries to the next is made here.
let lead     = -214.4p
let lag      = 197.4p
let skewtrim = 0.5p
let nfine    = 3
let pass     = 0
let aligned  = 0
let misslead = 0
let misslag  = 0

set tags = ( v0p50 v0p90 v1p20 )
set vals = ( 0.5 0.9 1.2 )
let run = 1
while run <= 3
  set tag = $tags[$&run]

*------------------------------------------------------------------------------
* Coarse run: pump reference settles, detector idle
*------------------------------------------------------------------------------
  alterparam vstart=$vals[$&run]
  alterparam tbegin=10000.25n
  reset
  save xcp.vx xcp.vg xcp.vgf xcp.vn xcp.dump xcp.bz vctrl
  tran 0.25n 3u
  meas tran _vx  find v(xcp.vx)   at=3u > /dev/null
  meas tran _vg  find v(xcp.vg)   at=3u > /dev/null
  meas tran _vgf find v(xcp.vgf)  at=3u > /dev/null
  meas tran _vn  find v(xcp.vn)   at=3u > /dev/null
  meas tran _dmp find v(xcp.dump) at=3u > /dev/null
  meas tran _bz  find v(xcp.bz)   at=3u > /dev/null
  alterparam ic_vx=$&_vx
  alterparam ic_vg=$&_vg
  alterparam ic_vgf=$&_vgf
  alterparam ic_vn=$&_vn
  alterparam ic_dmp=$&_dmp
  alterparam ic_bz=$&_bz

*------------------------------------------------------------------------------
* Fine run: one comparison each reference period
*------------------------------------------------------------------------------
* The REF stage's delay moves with REF's place against the FB edges and with
* the detector's input load, so the 200 ps source offsets are not 200 ps. A run
* whose 200 ps comparisons miss 200 ps at the pins by more than skewtrim is
* repeated with both offsets moved by their misses, at most nfine runs in all.
  alterparam tbegin=300.25n
  let pass = 0
  let aligned = 0
  while aligned = 0
    let pass = pass + 1
    alterparam skewlead=$&lead
    alterparam skewlag=$&lag
    reset
    save ref fb up upb dn dnb sel vctrl icp vicp#branch xcp.cup xcp.cdn xcp.dump
    tran 2p $&tstop 0 7p
    if time[length(time)-1] < tstop - 1n
      echo pdcp_charge: transient stopped early
      quit 1
    end

    let misslead = 0
    let misslag = 0
    let k = nwarm
    while k < nwarm + 2*nrep
      let tr = tfine + k*tref - 2n
      let tf = tfine + k*tref + 250p - tring/2
      meas tran _tr when v(ref)=0.9 rise=1 td=$&tr > /dev/null
      meas tran _tf when v(fb)=0.9 rise=1 td=$&tf > /dev/null
      if k < nwarm + nrep
        let misslead = misslead + (-200p - (_tr - _tf))/nrep
      else
        let misslag = misslag + (200p - (_tr - _tf))/nrep
      end
      let k = k + 1
    end
    let _ml = 1e12*misslead
    let _mg = 1e12*misslag
    echo pdcp_charge: $tag run $&pass misses 200 ps by $&_ml and $&_mg ps
    if abs(misslead) < skewtrim
      if abs(misslag) < skewtrim
        let aligned = 1
      end
    end
    if pass >= nfine
      let aligned = 1
    end
    if aligned = 0
      let lead = lead + misslead
      let lag = lag + misslag
    end
  end
  let _sl = 1e12*lead
  let _sg = 1e12*lag
  echo source_lead200_ps_$tag = $&_sl
  echo source_lag200_ps_$tag = $&_sg
  echo fine_runs_$tag = $&pass

* charge and pin skew of every slot, reduced by measure/pdcp.py
  echo pdcp_run $tag warm $&nwarm repeat $&nrep sweep $&nsweep
  let q = vector(nslots)
  let d = vector(nslots)
  let k = 0
  while k < nslots
    let tk = tfine + k*tref
    let ta = tk - 6n
    let tb = tk + 14n
    let tr = tk - 2n
    let tf = tk + 250p - tring/2
    meas tran _va find v(vctrl) at=$&ta > /dev/null
    meas tran _vb find v(vctrl) at=$&tb > /dev/null
    meas tran _q integ i(vicp) from=$&ta to=$&tb > /dev/null
    meas tran _tr when v(ref)=0.9 rise=1 td=$&tr > /dev/null
    meas tran _tf when v(fb)=0.9 rise=1 td=$&tf > /dev/null
    let q[k] = 10p*(_vb - _va)
    let d[k] = _tr - _tf
    let _qf = 1e15*q[k]
    let _qi = 1e15*_q
    let _dp = 1e12*d[k]
    echo slot $&k skew $&_dp charge $&_qf integral $&_qi
    let k = k + 1
  end

  if run = 2
    meas tran _r20 when v(ref)=0.36 rise=1 td=$&tr > /dev/null
    meas tran _r80 when v(ref)=1.44 rise=1 td=$&tr > /dev/null
    meas tran _f20 when v(fb)=0.36 rise=1 td=$&tf > /dev/null
    meas tran _f80 when v(fb)=1.44 rise=1 td=$&tf > /dev/null
    let _ref_rise = 1e12*(_r80 - _r20)
    let _fb_rise  = 1e12*(_f80 - _f20)
    echo ref_rise_2080_ps = $&_ref_rise
    echo fb_rise_2080_ps = $&_fb_rise
  end

  let run = run + 1
end

.endc
.end
