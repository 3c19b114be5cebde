* hohmdll model bench: detector and pump offset and flags
*------------------------------------------------------------------------------
* pdcp.sp   detector and pump transfer at the lock point
*------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

* KLU solves the same matrix as SPARSE, faster on the extracted line
.options method=trap klu

* tap input of selcnt, outbuf and pd
.subckt model_tap_load IN VDD VSS
XMp out IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436
+ pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
XMn out IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218
+ pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
Cwire_out out VSS 2f
.ends model_tap_load

* tdref and tdfb are the delays from a source edge to the detector pin,
* refreshed by the alignment run
.param vstart   = @VLOCK@
.param tref     = 20n
.param tring    = {tref/@RATIO@}
.param tbegin   = 10000.25n
.param tdref    = 250p
.param tdfb     = 950p
.param nwarm    = 2
.param nsweep   = @NSWEEP@
.param skew0    = @SKEW0@
.param skewstep = @SKEWSTEP@
.param nslots   = {nwarm + nsweep}

* settled pump reference, refreshed by the coarse run
.param ic_vx  = 1.2
.param ic_vg  = 0.6
.param ic_vgf = 0.6
.param ic_vn  = 0.8
.param ic_dmp = 0.9
.param ic_bz  = 0.6

*------------------------------------------------------------------------------
* comparison schedule
*------------------------------------------------------------------------------
* Slot k holds one framed FB edge at tbegin + k*tref. REF is moved by
* fskew(k): warm-up slots at zero, then one slot a sweep point. SEL opens
* 350 ps before the earlier edge at the pins and closes 350 ps after the
* later one. The acquisition steps come from decks/acq.sp, with the pins
* that the logic drives in FLL.
.func fslot(t)  {floor((t - tbegin + 5n)/tref)}
.func fskew(k)  {k < nwarm ? 0 : (k < nwarm + nsweep ? skew0 + skewstep*(k - nwarm) : 0)}
.func framp(x)  {min(1, max(0, x))}
.func fphase(t) {t - tbegin + 5n - tref*fslot(t)}
.func fsel(t)   {(fslot(t) >= 0)*(fslot(t) < nwarm + nsweep)*framp((fphase(t) - 4.6n - tdref - min(0, fskew(fslot(t))))/0.1n)*framp((5.4n + tdref + max(0, fskew(fslot(t))) - fphase(t))/0.1n)}
.func fref(t)   {(fslot(t) >= 0)*(fslot(t) < nslots)*framp((fphase(t) - 4.75n - fskew(fslot(t)))/0.5n)*framp((15.25n + fskew(fslot(t)) - fphase(t))/0.5n)}

*------------------------------------------------------------------------------
* supplies and controls
*------------------------------------------------------------------------------
Vdd     vdd     0       {vdd}
Vhi     hi      0       {vdd}
Vlo     lo      0       0
Vbias   vbias   0       {vstart}
Eb2     b2      0       vdd 0 @B2@
Eb1     b1      0       vdd 0 @B1@
Eb0     b0      0       vdd 0 @B0@
Vrefd   refdsrc 0       PULSE(0 {vdd} 0 0.5n 0.5n 9.5n {tref})
Rrefd   refdsrc refd    100
Vrst    rstn    0       PWL(0 0 {tbegin - 8n} 0 {tbegin - 7.9n} {vdd})
Vinj    injen   0       {vdd}
Vacqu   acqup   0       0
Vacqd   acqdn   0       0
Bsel    selsrc  0       V = {vdd}*fsel(time)
Rsel    selsrc  sel     100

*------------------------------------------------------------------------------
* REF and FB edge shaping
*------------------------------------------------------------------------------
* Both edges come from a 0.5 ns source through 100 ohm and an unstarved
* inverter. REF then passes the replica stages of a dline, and FB an open
* dline (SEL high), which gives it the ring's mux and five stages. The
* inverter turns REF, so its source is the complement.
Bref    refsrc  0       V = {vdd}*(1 - fref(time))
Vfb     fbsrc   0       PULSE(0 {vdd} {tbegin - tref - 0.25n + tdref - tdfb} 0.5n 0.5n {tring/2 - 0.5n} {tring})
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

* REF line on the loop's VCTRL, as in mdll_core. Its ring runs and takes
* REFM in every window, so REFM carries the mux's load with its Miller part,
* to which the detector's offset is sensitive. The ring starts 5 ns before
* the first slot, so the long settling run has no ring to follow.
Vena    enasrc  0       PWL(0 0 {tbegin - 5n} 0 {tbegin - 4.95n} {vdd})
Rena    enasrc  ena     100
Xdlref  ref sel ena hi b2 b1 b0 vctrl refm fbref tapref tapbref ckoref vdd 0 dline
Xlrtap  tapref  vdd 0 model_tap_load
Xlrtapb tapbref vdd 0 model_tap_load
Xlrcko  ckoref  vdd 0 model_tap_load
Xlrfb   fbref   vdd 0 model_tap_load

* FB line at the lock bias, with the taps loaded as in the ring
Xdlfb   fbinv hi hi hi b2 b1 b0 vbias refmfb fb tap tapb cko vdd 0 dline
Xltap   tap  vdd 0 model_tap_load
Xltapb  tapb vdd 0 model_tap_load
Xlcko   cko  vdd 0 model_tap_load

*------------------------------------------------------------------------------
* detector, pump and filter
*------------------------------------------------------------------------------
Xpd     refm fb sel injen acqup acqdn rstn up upb dn dnb early late vdd 0 pd
Xcp     up upb dn dnb hi refd icp vdd 0 cp
Xlf     icp vctrl lo lo vdd 0 lf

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
Cwire_icp     icp     0   4f
Cwire_vctrl   vctrl   0   8f

.ic v(vctrl)={vstart} v(icp)={vstart}
+   v(xcp.vx)={ic_vx} v(xcp.vg)={ic_vg} v(xcp.vgf)={ic_vgf} v(xcp.vn)={ic_vn}
+   v(xcp.dump)={ic_dmp} v(xcp.bz)={ic_bz}

.control
set num_threads=1
option noinit

let tref   = 20n
let tring  = tref/@RATIO@
let nwarm  = 2
let nsweep = @NSWEEP@
let nslots = nwarm + nsweep
let tfine  = 100.25n
let tstop  = tfine + nslots*tref

* alignment run: source-to-pin delays of both lines, so that the framed FB
* edge meets REF at the pins with no skew
let talign = 40.25n
let tdref0 = 250p
let tdfb0  = 950p
alterparam tbegin=40.25n
alterparam tdref=$&tdref0
alterparam tdfb=$&tdfb0
reset
save refm fb
tran 2p 43n 0 7p
let tr = talign - 2n
meas tran _t0r when v(refm)=@VMID@ rise=1 td=$&tr
let tf = _t0r - tring/2
meas tran _t0f when v(fb)=@VMID@ rise=1 td=$&tf
* The delays go to variables, because the next analysis leaves the
* vectors of this plot behind.
let _tdref = _t0r - talign
let _tdfb  = _t0f - talign - tdref0 + tdfb0
echo pdcp_align $&_tdref $&_tdfb
set tdref_run = "$&_tdref"
set tdfb_run = "$&_tdfb"
alterparam tdref=$tdref_run
alterparam tdfb=$tdfb_run

* coarse run: pump reference settles, detector idle
alterparam tbegin=10000.25n
reset
save xcp.vx xcp.vg xcp.vgf xcp.vn xcp.dump xcp.bz vctrl
tran 0.25n 3u
meas tran _vx  find v(xcp.vx)   at=3u
meas tran _vg  find v(xcp.vg)   at=3u
meas tran _vgf find v(xcp.vgf)  at=3u
meas tran _vn  find v(xcp.vn)   at=3u
meas tran _dmp find v(xcp.dump) at=3u
meas tran _bz  find v(xcp.bz)   at=3u
alterparam ic_vx=$&_vx
alterparam ic_vg=$&_vg
alterparam ic_vgf=$&_vgf
alterparam ic_vn=$&_vn
alterparam ic_dmp=$&_dmp
alterparam ic_bz=$&_bz

* fine run: one comparison each reference period, from five reference
* periods after the start, because the pump reference starts settled
alterparam tbegin=100.25n
reset
save refm fb up dn sel vctrl early late
tran 2p $&tstop 0 7p
if time[length(time)-1] < tstop - 1n
  echo pdcp: transient stopped early
  quit 1
end

let k = 0
while k < nslots
  let tk = tfine + k*tref
  let ta = tk - 6n
  let tb = tk + 14n
  let tr = tk - 2n
  let tf = tk + $tdref_run - tring/2
  let tg = tk + 8n
  meas tran _va find v(vctrl) at=$&ta
  meas tran _vb find v(vctrl) at=$&tb
  meas tran _ea find v(early) at=$&tg
  meas tran _la find v(late) at=$&tg
  let _dv = _vb - _va
  meas tran _tr when v(refm)=@VMID@ rise=1 td=$&tr
  meas tran _tf when v(fb)=@VMID@ rise=1 td=$&tf
  let _e = _tf - _tr
  echo pdcp_slot $&k $&_e $&_dv $&_ea $&_la
  let k = k + 1
end
.endc
.end
