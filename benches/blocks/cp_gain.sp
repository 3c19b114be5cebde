cp_gain: pump gain, UP/DN matching, enable, preset and hold with the loop filter
*------------------------------------------------------------------------------
* cp_gain.sp   charge pump and loop filter block testbench
*------------------------------------------------------------------------------

.include build/sim/tt.spice
.include build/netlist/cp.spice
.include build/netlist/lf.spice


.param vstart    = 0.9
.param en_level  = {vdd}
.param preset_on = 0
.param hold_on   = 0
.param up_dc     = 0
.param rforce    = 1e12
.param t0        = 3u

*------------------------------------------------------------------------------
* Supplies and reference
*------------------------------------------------------------------------------
Vddcp   vddcp   0       {vdd}
Vddlf   vddlf   0       {vdd}
Vrefd   refsrc  0       PULSE(0 {vdd} 0 0.5n 0.5n 9.5n 20n)
Rrefd   refsrc  refd    100

*------------------------------------------------------------------------------
* Detector stand-in
*------------------------------------------------------------------------------
* From t0, UP (500 ps) on even cycles and DN (500 ps) on odd cycles, 20 each,
* so VCTRL stays within 10 mV of its start. Then 20 UP pulses of 100 ps, then
* 20 UP pulses of 500 ps after EN has fallen. Widths are at 50 %.
Vupdc   up      up1     DC {up_dc}
Vup1    up1     up2     PULSE(0 {vdd} {t0} 50p 50p 450p 40n 20)
Vup2    up2     up3     PULSE(0 {vdd} {t0+0.84u} 50p 50p 50p 20n 20)
Vup3    up3     0       PULSE(0 {vdd} {t0+1.3u} 50p 50p 450p 20n 20)
Vupbdc  upb     upb1    DC {vdd-up_dc}
Vupb1   upb1    upb2    PULSE(0 {-vdd} {t0} 50p 50p 450p 40n 20)
Vupb2   upb2    upb3    PULSE(0 {-vdd} {t0+0.84u} 50p 50p 50p 20n 20)
Vupb3   upb3    0       PULSE(0 {-vdd} {t0+1.3u} 50p 50p 450p 20n 20)
Vdn     dn      0       PULSE(0 {vdd} {t0+20n} 50p 50p 450p 40n 20)
Vdnb    dnb     0       PULSE({vdd} 0 {t0+20n} 50p 50p 450p 40n 20)

*------------------------------------------------------------------------------
* Controls
*------------------------------------------------------------------------------
Ven     en      0       PWL(0 {en_level} {t0+1.25u} {en_level} {t0+1.25u+0.1n} 0)
Vpre    preset  0       PWL(0 0 0.2u 0 0.201u {vdd*preset_on} 1.2u {vdd*preset_on} 1.201u 0)
Vhold   hold    0       PWL(0 0 1.4u 0 1.401u {vdd*hold_on} 2.4u {vdd*hold_on} 2.401u 0)

*------------------------------------------------------------------------------
* Blocks and loads
*------------------------------------------------------------------------------
Xcp     up upb dn dnb en refd icp vddcp 0 cp
Xlf     icp vctrl preset hold vddlf 0 lf

* dl_bias VCTRL gates and the route, estimated
Cbias   vctrl   0       0.2p

* Holds ICP in the ripple run only, 1 Tohm in the others
Vforce  force   0       0.9
Rforce  force   icp     {rforce}

.ic v(icp)={vstart} v(vctrl)={vstart}

* supply for the measurements
.csparam vs={vdd}

.control
set num_threads=1
option noinit

* Icp is read from the VCTRL steps and referred to the 10 pF of CMAIN
let c_nom = 10p
let t0 = 3u

*------------------------------------------------------------------------------
* Gain and matching at three VCTRL values
*------------------------------------------------------------------------------
set tags = ( v0p50 v0p90 v1p20 )
set vals = ( 0.5 0.9 1.2 )
let run = 1
while run <= 3
  set tag = $tags[$&run]
  alterparam vstart=$vals[$&run]
  reset
  if run = 2
    let tstop = 4.72u
  else
    let tstop = 3.81u
  end
  tran 0.25n $&tstop
  if time[length(time)-1] < tstop - 1n
    echo cp_gain: transient stopped early
    quit 1
  end

  let k = 0
  let step_up = 0
  let step_dn = 0
  while k < 20
    let ta = t0 + 40n*k - 5n
    let tb = ta + 20n
    let tc = ta + 40n
    meas tran va find v(vctrl) at=$&ta > /dev/null
    meas tran vb find v(vctrl) at=$&tb > /dev/null
    meas tran vc find v(vctrl) at=$&tc > /dev/null
    let step_up = step_up + vb - va
    let step_dn = step_dn + vb - vc
    let k = k + 1
  end
  let icp_up = 1e6*c_nom*step_up/(20*500p)
  let icp_dn = 1e6*c_nom*step_dn/(20*500p)
  let mismatch = 200*(icp_up - icp_dn)/(icp_up + icp_dn)
  echo icp_up_ua_$tag = $&icp_up
  echo icp_dn_ua_$tag = $&icp_dn
  echo mismatch_pct_$tag = $&mismatch

  if run = 2
    set step_up_mid = "$&step_up"
    meas tran idd avg i(vddcp) from=2.8u to=3u > /dev/null
    let idd_cp = -1e6*idd
    let p_cp = vs*idd_cp/1000
    echo idd_cp_ua = $&idd_cp
    echo p_cp_mw = $&p_cp

    meas tran v100a find v(vctrl) at=3.83u > /dev/null
    meas tran v100b find v(vctrl) at=4.23u > /dev/null
    let dv_cycle = 1e3*(v100b - v100a)/20
    echo dv_per_cycle_mv = $&dv_cycle

    meas tran vena find v(vctrl) at=4.29u > /dev/null
    meas tran venb find v(vctrl) at=4.69u > /dev/null
    let dv_en = 1e3*(venb - vena)
    echo vctrl_step_en_low_mv = $&dv_en
  end
  let run = run + 1
end

*------------------------------------------------------------------------------
* Preset from 0.5 V for 1 us, then 1 us of hold, pump disabled
*------------------------------------------------------------------------------
alterparam vstart=0.5
alterparam en_level=0
alterparam preset_on=1
alterparam hold_on=1
reset
tran 0.25n 2.9u
if time[length(time)-1] < 2.899u
  echo cp_gain: transient stopped early
  quit 1
end
meas tran vpre find v(vctrl) at=1.2u > /dev/null
echo vctrl_preset_v = $&vpre
meas tran cap_before find v(vctrl) at=1.35u > /dev/null
meas tran vhold avg v(icp) from=2.2u to=2.35u > /dev/null
meas tran caphold avg v(vctrl) from=2.2u to=2.35u > /dev/null
meas tran vafter find v(vctrl) at=2.85u > /dev/null
let hold_offset = 1e3*(vhold - caphold)
let hold_cycle = 1e3*(vafter - cap_before)
echo vctrl_hold_offset_mv = $&hold_offset
echo vctrl_hold_cycle_mv = $&hold_cycle
meas tran ihold avg i(vddlf) from=2.2u to=2.35u > /dev/null
meas tran iidle avg i(vddlf) from=2.6u to=2.85u > /dev/null
let idd_lf_hold = -1e6*ihold
let idd_lf_idle = -1e9*iidle
echo idd_lf_hold_ua = $&idd_lf_hold
echo idd_lf_idle_na = $&idd_lf_idle

*------------------------------------------------------------------------------
* UP held on into ICP forced at 0.9 V: DC current and reference ripple
*------------------------------------------------------------------------------
alterparam vstart=0.9
alterparam en_level=$&vs
alterparam preset_on=0
alterparam hold_on=0
alterparam up_dc=$&vs
alterparam rforce=1
reset
tran 0.25n 2.9u
if time[length(time)-1] < 2.899u
  echo cp_gain: transient stopped early
  quit 1
end
meas tran iavg avg i(vforce) from=2.7u to=2.9u > /dev/null
meas tran imax max i(vforce) from=2.7u to=2.9u > /dev/null
meas tran imin min i(vforce) from=2.7u to=2.9u > /dev/null
let icp_dc = 1e6*iavg
let ripple = 100*(imax - imin)/iavg
echo icp_dc_ua_v0p90 = $&icp_dc
echo icp_ripple_pct = $&ripple

* capacitance seen by the pump at 0.9 V, from the DC current and the UP steps
let c_vctrl = 1e12*icp_dc*1e-6*(20*500p)/$step_up_mid
echo c_vctrl_pf = $&c_vctrl
.endc
.end
