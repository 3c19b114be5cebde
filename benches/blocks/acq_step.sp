acq_step: VCTRL and frequency step of one acquisition pulse
*------------------------------------------------------------------------------
* acq_step.sp   acquisition pulse step testbench
*------------------------------------------------------------------------------

.include build/sim/tt.spice
.include build/netlist/pd.spice
.include build/netlist/cp.spice
.include build/netlist/lf.spice
.include build/netlist/dl_bias.spice
.include build/netlist/dl_stage.spice
.include build/netlist/dl_mux.spice
.include spice/dline.spice

.options num_threads=1 method=trap

.param vstart = 0.8
.param vring  = 0.8
.param tref   = 20n
.param tbegin = 10u
.param ringon = 1

* settled pump reference, refreshed by the settling run
.param ic_vx  = 1.2
.param ic_vg  = 0.6
.param ic_vgf = 0.6
.param ic_vn  = 0.8
.param ic_dmp = 0.9
.param ic_bz  = 0.6

*------------------------------------------------------------------------------
* Supplies, reference and ring clock
*------------------------------------------------------------------------------
* REF rises at tbegin + k*tref (50 % point at the source). ACQUP is high over
* the REF edges k = 1..3 and ACQDN over k = 5..7. Both change only while REF
* is low, because a cell that has not fired in this cycle fires at once when
* its ACQ input rises with REF high.
Vdd     vdd     0       {vdd}
Vhi     hi      0       {vdd}
Vlo     lo      0       0
Vrefd   refdsrc 0       PULSE(0 {vdd} 0 0.5n 0.5n 9.5n {tref})
Rrefd   refdsrc refd    100
Vref    refsrc  0       PULSE(0 {vdd} {tbegin - 0.1n} 0.2n 0.2n {tref/2 - 0.2n} {tref})
Rref    refsrc  ref     100
Vfb     fbsrc   0       PULSE(0 {vdd} 0.3n 0.2n 0.2n {tref/28 - 0.2n} {tref/14})
Rfb     fbsrc   fb      100
Vacqup  acqup   0       PWL(0 0 {tbegin + 0.75*tref} 0 {tbegin + 0.75*tref + 0.1n} {vdd}
+                           {tbegin + 3.75*tref} {vdd} {tbegin + 3.75*tref + 0.1n} 0)
Vacqdn  acqdn   0       PWL(0 0 {tbegin + 4.75*tref} 0 {tbegin + 4.75*tref + 0.1n} {vdd}
+                           {tbegin + 7.75*tref} {vdd} {tbegin + 7.75*tref + 0.1n} 0)

*------------------------------------------------------------------------------
* Detector, pump and filter
*------------------------------------------------------------------------------
* INJEN low, SEL low as selcnt holds it then, and RSTN high as the sequencer
* holds PDRSTN in FLL.
Xpd     ref fb lo lo acqup acqdn hi up upb dn dnb early late vdd 0 pd
Xcp     up upb dn dnb hi refd icp vdd 0 cp
Xlf     icp vctrl lo lo vdd 0 lf

Cwire_ref     ref     0   6f
Cwire_fb      fb      0   6f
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

.ic v(vctrl)={vstart} v(icp)={vstart}
+   v(xcp.vx)={ic_vx} v(xcp.vg)={ic_vg} v(xcp.vgf)={ic_vgf} v(xcp.vn)={ic_vn}
+   v(xcp.dump)={ic_dmp} v(xcp.bz)={ic_bz}

*------------------------------------------------------------------------------
* Ring for Kn
*------------------------------------------------------------------------------
* The injection ring runs free in band 3 with VCTRL from its own source, so
* the pulses above do not move it. It is parked in the pump runs.
Vring   vring   0       {vring}
Ven     ringen  0       PWL(0 0 0.2n 0 0.25n {ringon*vdd})
Xdl     lo lo ringen hi lo hi hi vring refm ringfb tap tapb cko vdd 0 dline

.control
set num_threads=1
option noinit

let tref   = 20n
let tfine  = 200.25n
let tstop  = tfine + 9*tref

*------------------------------------------------------------------------------
* Kn of the ring in band 3, from 0.75 and 0.85 V
*------------------------------------------------------------------------------
* Scalars pass between runs as shell variables, because each transient makes
* a new current plot.
alterparam tbegin=1
alterparam vring=0.75
reset
save ringfb vdd
tran 25p 40n 0 25p
meas tran _vdd find v(vdd) at=1n > /dev/null
let vmid = _vdd/2
meas tran _t1 when v(ringfb)=$&vmid rise=1 td=10n > /dev/null
meas tran _t2 when v(ringfb)=$&vmid rise=16 td=10n > /dev/null
let fr = 15/(_t2 - _t1)
set flow = "$&fr"

alterparam vring=0.85
reset
save ringfb vdd
tran 25p 40n 0 25p
meas tran _vdd find v(vdd) at=1n > /dev/null
let vmid = _vdd/2
meas tran _t1 when v(ringfb)=$&vmid rise=1 td=10n > /dev/null
meas tran _t2 when v(ringfb)=$&vmid rise=16 td=10n > /dev/null
let fr = 15/(_t2 - _t1)
set fhigh = "$&fr"

let kn = 0
let kn = ln($fhigh/$flow)/0.1
if kn <= 0
  echo acq_step: no Kn from the ring
  quit 1
end
let f_ring_mhz = 1e-6*sqrt($fhigh*$flow)
set knv = "$&kn"
echo kn_per_v = $&kn
echo f_ring_mhz = $&f_ring_mhz

*------------------------------------------------------------------------------
* Settling run: pump reference settles, no acquisition pulse
*------------------------------------------------------------------------------
alterparam ringon=0
alterparam tbegin=10u
reset
save xcp.vx xcp.vg xcp.vgf xcp.vn xcp.dump xcp.bz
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
* Pulse run: three UP and three DN acquisition pulses
*------------------------------------------------------------------------------
alterparam tbegin=200.25n
reset
save ref up dn vctrl vdd
tran 2p $&tstop 0 5p
if time[length(time)-1] < tstop - 1n
  echo acq_step: transient stopped early
  quit 1
end
meas tran _vdd find v(vdd) at=1n > /dev/null
let vmid = _vdd/2

* pulses in each REF cycle, counted by rising edges at mid-supply
let nup = vector(9)*0
let ndn = vector(9)*0
let k = 0
while k < 9
  let ta = tfine + (k - 0.4)*tref
  let tb = ta + tref
  let c = 1
  while c <= 3
    let _r = tstop
    meas tran _r when v(up)=$&vmid rise=$&c td=$&ta > /dev/null
    if _r < tb
      let nup[k] = nup[k] + 1
    end
    let _r = tstop
    meas tran _r when v(dn)=$&vmid rise=$&c td=$&ta > /dev/null
    if _r < tb
      let ndn[k] = ndn[k] + 1
    end
    let c = c + 1
  end
  let k = k + 1
end
let up_per_ref = nup[2]
let dn_per_ref = ndn[6]
let up_total = nup[1] + nup[2] + nup[3]
let dn_total = ndn[5] + ndn[6] + ndn[7]
let stray = nup[0] + nup[4] + nup[5] + nup[6] + nup[7] + nup[8]
let stray = stray + ndn[0] + ndn[1] + ndn[2] + ndn[3] + ndn[4] + ndn[8]
echo acq_up_pulses_per_ref = $&up_per_ref
echo acq_dn_pulses_per_ref = $&dn_per_ref
echo acq_up_pulses = $&up_total
echo acq_dn_pulses = $&dn_total
echo acq_stray_pulses = $&stray
if up_total <> 3 or dn_total <> 3
  echo acq_step: expected three UP and three DN pulses
  quit 1
end

* width and VCTRL step of the second pulse of each kind
let _r = tstop
let _f = 0
let ta = tfine + 1.7*tref
let tb = ta + 0.6*tref
meas tran _r when v(up)=$&vmid rise=1 td=$&ta > /dev/null
meas tran _f when v(up)=$&vmid fall=1 td=$&_r > /dev/null
meas tran _va find v(vctrl) at=$&ta > /dev/null
meas tran _vb find v(vctrl) at=$&tb > /dev/null
if _f <= _r
  echo acq_step: no width for the UP pulse
  quit 1
end
let width_up = 1e9*(_f - _r)
let dv_up = 1e3*(_vb - _va)

let _r = tstop
let _f = 0
let ta = tfine + 5.7*tref
let tb = ta + 0.6*tref
meas tran _r when v(dn)=$&vmid rise=1 td=$&ta > /dev/null
meas tran _f when v(dn)=$&vmid fall=1 td=$&_r > /dev/null
meas tran _va find v(vctrl) at=$&ta > /dev/null
meas tran _vb find v(vctrl) at=$&tb > /dev/null
if _f <= _r
  echo acq_step: no width for the DN pulse
  quit 1
end
let width_dn = 1e9*(_f - _r)
let dv_dn = 1e3*(_vb - _va)

let width_diff = 1e3*(width_up - width_dn)
let df_up = 0.1*$knv*dv_up
let df_dn = 0.1*$knv*dv_dn
echo acq_width_up_ns = $&width_up
echo acq_width_dn_ns = $&width_dn
echo acq_width_diff_ps = $&width_diff
echo acq_dv_up_mv = $&dv_up
echo acq_dv_dn_mv = $&dv_dn
echo acq_df_up_pct = $&df_up
echo acq_df_dn_pct = $&df_dn
.endc
.end
