pd_flags: EARLY and LATE thresholds with the loop's edges at N = 14 and 7
*------------------------------------------------------------------------------
* pd_flags.sp   flag thresholds of pd, extracted line edges
*------------------------------------------------------------------------------

.include build/sim/tt.spice
.include build/netlist/pd.spice
.include build/netlist/cp.spice
.include build/extracted/dline_joined.spice

.options method=trap klu

* tap input of selcnt, outbuf and pd
.subckt flags_tap_load IN VDD VSS
XMp out IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436
+ pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
XMn out IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218
+ pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
Cwire_out out VSS 2f
.ends flags_tap_load

*------------------------------------------------------------------------------
* Lock point and comparison schedule
*------------------------------------------------------------------------------
* vring and the band are replaced by the lock search of each N. tdref and
* tdfb are the source-to-pin delays, replaced by the alignment run.
.param nmul     = 14
.param tref     = 20n
.param tring    = {tref/nmul}
.param vring    = 0.85
.param g2 = 1 g1 = 0 g0 = 1
.param famp     = 1
.param tbegin   = 10.25n
.param tena     = 5.25n
.param tdref    = 250p
.param tdfb     = 950p
.param nwarm    = 1
.param emin     = 40p
.param estep    = 10p
.param nsweep   = 28

* Slot k frames one FB edge at tbegin + k*tref. From slot nwarm on, REF
* leads FB by ferr(k): +emin, -emin, +emin+estep, ... SEL opens a quarter
* ring period before the framed FB edge and closes a quarter after it, as
* selcnt places it in the loop.
.func fslot(t)  {floor((t - tbegin + 5n)/tref)}
.func fvalid(k) {(k >= 0)*(k < nwarm + nsweep)}
.func fmag(j)   {emin + estep*floor(j/2)}
.func fsign(j)  {j - 2*floor(j/2) > 0.5 ? -1 : 1}
.func ferr(k)   {k < nwarm ? 0 : fsign(k - nwarm)*fmag(k - nwarm)}
.func framp(x)  {min(1, max(0, x))}
.func fphase(t) {t - tbegin + 5n - tref*fslot(t)}
.func fref(t)   {fvalid(fslot(t))*framp((fphase(t) - 4.75n + ferr(fslot(t)))/0.5n)*framp((15.25n - ferr(fslot(t)) - fphase(t))/0.5n)}
.func fsel(t)   {fvalid(fslot(t))*framp((fphase(t) - 5n - tdref + tring/4 + 50p)/0.1n)*framp((5n + tdref + tring/4 + 50p - fphase(t))/0.1n)}

*------------------------------------------------------------------------------
* Supplies and controls
*------------------------------------------------------------------------------
Vdd     vdd     0       {vdd}
Vhi     hi      0       {vdd}
Vlo     lo      0       0
Vring   vring   0       {vring}
Vb2     b2      0       {g2*vdd}
Vb1     b1      0       {g1*vdd}
Vb0     b0      0       {g0*vdd}
Vrst    rstn    0       PWL(0 0 {tena} 0 {tena + 0.1n} {vdd})
Bsel    selsrc  0       V = {vdd}*fsel(time)
Rsel    selsrc  sel     100

*------------------------------------------------------------------------------
* REF and FB edge shaping
*------------------------------------------------------------------------------
* As in the model's detector run: a 0.5 ns source through 100 ohm and an
* unstarved inverter, then REF through the mux of a dline whose ring runs
* and FB through an open dline (SEL high), both at the lock bias. The
* inverter turns REF, so its source is the complement.
Bref    refsrc  0       V = {vdd}*(1 - fref(time))
Vfb     fbsrc   0       PULSE(0 {famp*vdd} {tbegin - tref - 0.25n + tdref - tdfb} 0.5n 0.5n {tring/2 - 0.5n} {tring})
Rref    refsrc  refin   100
Rfb     fbsrc   fbin    100

XMrp    ref     refin   vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMrn    ref     refin   0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMfp    fbinv   fbin    vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMfn    fbinv   fbin    0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* REF line, whose ring also gives the lock search its frequency
Vena    enasrc  0       PWL(0 0 {tena} 0 {tena + 0.05n} {vdd})
Rena    enasrc  ena     100
Xdlref  ref sel ena hi b2 b1 b0 vring refm fbref tapref tapbref ckoref vdd 0 dline
Xlrtap  tapref  vdd 0 flags_tap_load
Xlrtapb tapbref vdd 0 flags_tap_load
Xlrcko  ckoref  vdd 0 flags_tap_load
Xlrfb   fbref   vdd 0 flags_tap_load

* FB line, taps loaded as in the ring
Xdlfb   fbinv hi hi hi b2 b1 b0 vring refmfb fb tap tapb cko vdd 0 dline
Xltap   tap  vdd 0 flags_tap_load
Xltapb  tapb vdd 0 flags_tap_load
Xlcko   cko  vdd 0 flags_tap_load

*------------------------------------------------------------------------------
* Detector and loads
*------------------------------------------------------------------------------
* The pump's switch drivers load UP, UPB, DN and DNB. Its reference is not
* clocked and ICP is held, which leaves the gate loads as in the loop.
Xpd     refm fb sel hi lo lo rstn up upb dn dnb early late vdd 0 pd
Xcp     up upb dn dnb hi lo icp vdd 0 cp
Vicp    icp     0       {vdd/2}

* mdll_core wire loads
Cwire_ref     ref     0   6f
Cwire_refm    refm    0   6f
Cwire_fb      fb      0   6f
Cwire_sel     sel     0   6f
Cwire_up      up      0   4f
Cwire_upb     upb     0   4f
Cwire_dn      dn      0   4f
Cwire_dnb     dnb     0   4f
Cwire_early   early   0   5f
Cwire_late    late    0   5f

* supply for the measurements
.csparam vs={vdd}

.control
set num_threads=1
option noinit

let tref   = 20n
let fref   = 50e6
let nwarm  = 1
let nsweep = 28
let vmid   = 0.5*vs

* The REF line's ring carries tap inverters only. In the loop selcnt,
* outbuf and the detector slow it to 0.936 of that (the model's loaded-ring
* ratio at tt), so the search aims that much higher.
let ringload = 0.936

foreach nmul 14 7
  setplot const
  let nm = $nmul
  let target = nm*fref/ringload
  let tring = tref/nm
  alterparam nmul=$&nm

*------------------------------------------------------------------------------
* Lock search
*------------------------------------------------------------------------------
* The REF line's ring runs free with SEL low and FB's source held. The band
* is the highest one at or below the target at the preset (half the
* supply, as lf presets VCTRL), as the band search leaves it, then VCTRL
* comes from two secant steps. A VCTRL outside 0.45 to
* 1.25 V moves the band by one, as the frequency loop does.
  alterparam tbegin=1u
  alterparam tena=0.25n
  alterparam famp=0
  let band = 0
  let vtry = 0.5*vs
  let stepsize = 4
  let nrun = 0
  let phase = 0
  let v_lo = 0.85
  let f_lo = 0
  let v_hi = 1.05
  let done = 0
  while done = 0
    if phase = 0
      let bt = band + stepsize
    else
      let bt = band
    end
    let b2v = floor(bt/4)
    let b1v = floor(bt/2) - 2*floor(bt/4)
    let b0v = bt - 2*floor(bt/2)
    alterparam g2=$&b2v
    alterparam g1=$&b1v
    alterparam g0=$&b0v
    alterparam vring=$&vtry
    reset
    save fbref
    let fest = target
    if phase = 0
      let fest = target/2
    end
    let tmax = 1/(50*fest)
    let tstop = 3n + 7/fest
    tran $&tmax $&tstop 0 $&tmax
    let _t1 = -1
    let _t2 = -1
    meas tran _t1 when v(fbref)=$&vmid rise=2 td=3n > /dev/null
    meas tran _t2 when v(fbref)=$&vmid rise=5 td=3n > /dev/null
    if _t1 < 0 | _t2 <= _t1
      echo pd_flags: ring did not run in the lock search
      quit 1
    end
    let fmeas = 3/(_t2 - _t1)
    set fstr = "$&fmeas"
    setplot const
    let f = $fstr
    let nrun = nrun + 1
    if phase = 0
      if f <= target
        let band = bt
      end
      let stepsize = stepsize/2
      if stepsize < 1
        let phase = 1
        let vtry = v_lo
      end
    else
      if phase = 1
        let f_lo = f
        let phase = 2
        let vtry = v_hi
      else
        if phase = 2
          let f_hi = f
        else
          let v_lo = v_hi
          let f_lo = f_hi
          let v_hi = vtry
          let f_hi = f
        end
        let vnew = v_hi + (target - f_hi)*(v_hi - v_lo)/(f_hi - f_lo)
        if phase = 2
          let phase = 3
          let vtry = vnew
        else
          let vlock = vnew
          let done = 1
          if vlock > 1.25 & band < 7
            let band = band + 1
            let done = 0
          end
          if vlock < 0.45 & band > 0
            let band = band - 1
            let done = 0
          end
          if done = 0
            let phase = 1
            let v_lo = 0.85
            let v_hi = 1.05
            let vtry = v_lo
          end
        end
      end
    end
    if nrun > 20
      echo pd_flags: lock search did not settle
      quit 1
    end
  end
  let b2v = floor(band/4)
  let b1v = floor(band/2) - 2*floor(band/4)
  let b0v = band - 2*floor(band/2)
  alterparam g2=$&b2v
  alterparam g1=$&b1v
  alterparam g0=$&b0v
  alterparam vring=$&vlock
  alterparam famp=1
  echo lock_band_n{$nmul} = $&band
  echo lock_vctrl_n{$nmul}_v = $&vlock

*------------------------------------------------------------------------------
* Alignment run
*------------------------------------------------------------------------------
* One framed edge at zero error gives both source-to-pin delays. FB is
* periodic, so its edge nearest REFM is the framed one.
  let talign = 10.25n
  let tdref0 = 250p
  let tdfb0  = 950p
  alterparam tbegin=10.25n
  alterparam tena=5.25n
  alterparam tdref=$&tdref0
  alterparam tdfb=$&tdfb0
  let tmax = tring/200
  reset
  save refm fb
  tran 2p 13n 0 $&tmax
  let _t0r = -1
  let _t0f = -1
  let tr = talign - 2n
  meas tran _t0r when v(refm)=$&vmid rise=1 td=$&tr > /dev/null
  let tf = _t0r - tring/2
  meas tran _t0f when v(fb)=$&vmid rise=1 td=$&tf > /dev/null
  if _t0r < 0 | _t0f < 0
    echo pd_flags: no framed edge in the alignment run
    quit 1
  end
  let tr0 = _t0r - tring/4
  let tf0 = _t0f - tring/4
  let _tdref = _t0r - talign
  let _tdfb  = _t0f - talign - tdref0 + tdfb0
  set tdref_run = "$&_tdref"
  set tdfb_run = "$&_tdfb"
  let v20 = 0.2*vs
  let v80 = 0.8*vs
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
  echo refm_rise_n{$nmul}_ps = $&_rise
  echo fb_rise_n{$nmul}_ps = $&_fall
  alterparam tdref=$tdref_run
  alterparam tdfb=$tdfb_run

*------------------------------------------------------------------------------
* Sweep
*------------------------------------------------------------------------------
* Each flag is read 8 ns after its comparison. The threshold lies midway
* between the largest error that left the flag clear and the smallest that
* set it, and a flag that is set below an error that left it clear fails.
  setplot const
  let nslots = nwarm + nsweep
  let tstop = 10.25n + nslots*tref
  let tmax = tring/200
  reset
  save refm fb early late
  tran 2p $&tstop 0 $&tmax
  let e_clear = 0
  let e_set = 1
  let l_clear = 0
  let l_set = 1
  let k = nwarm
  while k < nslots
    let tk = 10.25n + k*tref + $tdref_run
    let tr = tk - tring/2
    let tg = tk + 8n
    let _tr = -1
    let _tf = -1
    meas tran _tr when v(refm)=$&vmid rise=1 td=$&tr > /dev/null
    meas tran _tf when v(fb)=$&vmid rise=1 td=$&tr > /dev/null
    meas tran _ea find v(early) at=$&tg > /dev/null
    meas tran _la find v(late) at=$&tg > /dev/null
    if _tr < 0 | _tf < 0
      echo pd_flags: no edge in slot $&k
      quit 1
    end
    let _e = _tf - _tr
    echo flag_slot $&k $&_e $&_ea $&_la
    if _e > 0
      if _ea > vmid & _e < e_set
        let e_set = _e
      end
      if _ea <= vmid & _e > e_clear
        let e_clear = _e
      end
      if _la > vmid
        echo pd_flags: LATE set with REF ahead in slot $&k
      end
    else
      if _la > vmid & -_e < l_set
        let l_set = -_e
      end
      if _la <= vmid & -_e > l_clear
        let l_clear = -_e
      end
      if _ea > vmid
        echo pd_flags: EARLY set with FB ahead in slot $&k
      end
    end
    let k = k + 1
  end
  if e_set < 1 & e_clear > 0 & e_clear < e_set
    let thr = 0.5e12*(e_clear + e_set)
    echo flag_early_n{$nmul}_ps = $&thr
  else
    echo pd_flags: EARLY threshold not bracketed at N = $nmul
  end
  if l_set < 1 & l_clear > 0 & l_clear < l_set
    let thr = 0.5e12*(l_clear + l_set)
    echo flag_late_n{$nmul}_ps = $&thr
  else
    echo pd_flags: LATE threshold not bracketed at N = $nmul
  end
  destroy all
end
.endc

.end
