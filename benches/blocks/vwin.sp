vwin: VCTRL window thresholds, hysteresis, supply current and kickback
*------------------------------------------------------------------------------
* vwin.sp   VCTRL window comparator block testbench
*------------------------------------------------------------------------------
* Run from the repository root: ngspice -b benches/blocks/vwin.sp

.include build/sim/tt.spice
.include build/netlist/vwin.spice

*------------------------------------------------------------------------------
* Supplies and enable
*------------------------------------------------------------------------------
Vdd     vdd     0       {vdd}
Ven     en      0       PWL(0 0 10u 0 10.05u {vdd} 565u {vdd} 565.05u 0)

*------------------------------------------------------------------------------
* VCTRL ramp on the loop capacitor
*------------------------------------------------------------------------------
* A current into 15 pF, so a kick from the comparators stays on the node as
* it would on the loop filter. From 0.40 V: slowly up through the VLO release,
* fast to 1.2 V, slowly up and down through the VHI taps, fast to 0.5 V,
* slowly down through the VLO threshold, then fast to 1.3 V before EN falls.
* Slow segments are 1 mV/us (15 nA), fast ones 20 mV/us (300 nA).
.param cloop = 15p
.param islow = 15n
.param ifast = 300n

Cloop   vc      0       {cloop}
Vkick   vc      vctrl   0
Iramp   0       vc      PWL(0 0
+ 40u 0 40.01u {islow} 140u {islow} 140.01u {ifast} 175u {ifast}
+ 175.01u {islow} 275u {islow} 275.01u {-islow} 375u {-islow}
+ 375.01u {-ifast} 410u {-ifast} 410.01u {-islow} 510u {-islow}
+ 510.01u {ifast} 555u {ifast} 555.01u 0)

*------------------------------------------------------------------------------
* Block and logic loads
*------------------------------------------------------------------------------
Xvwin   vctrl en vlo vhi vdd 0 vwin
Cvlo    vlo     0       5f
Cvhi    vhi     0       5f

*------------------------------------------------------------------------------
* Enable with VCTRL outside and inside the window
*------------------------------------------------------------------------------
* Four more copies on supplies of their own see EN rise with VCTRL held
* 30 mV outside or inside each threshold. They stay off in the long run and
* are enabled in a second, short one.
.param encases = 0
Ven2    en2     0       PWL(0 0 10u 0 10.05u {encases*vdd})

Vdd1    vdd_below  0    {vdd}
Cvc1    vc_below   0    {cloop}
Xbelow  vc_below en2 lo_below hi_below vdd_below 0 vwin
Clo1    lo_below   0    5f
Chi1    hi_below   0    5f

Vdd2    vdd_above  0    {vdd}
Cvc2    vc_above   0    {cloop}
Xabove  vc_above en2 lo_above hi_above vdd_above 0 vwin
Clo2    lo_above   0    5f
Chi2    hi_above   0    5f

Vdd3    vdd_inlow  0    {vdd}
Cvc3    vc_inlow   0    {cloop}
Xinlow  vc_inlow en2 lo_inlow hi_inlow vdd_inlow 0 vwin
Clo3    lo_inlow   0    5f
Chi3    hi_inlow   0    5f

Vdd4    vdd_inhigh 0    {vdd}
Cvc4    vc_inhigh  0    {cloop}
Xinhigh vc_inhigh en2 lo_inhigh hi_inhigh vdd_inhigh 0 vwin
Clo4    lo_inhigh  0    5f
Chi4    hi_inhigh  0    5f

.ic v(vc)=0.4 v(vc_below)=0.42 v(vc_above)=1.28 v(vc_inlow)=0.48 v(vc_inhigh)=1.22
.options method=trap

.control
set num_threads=1
tran 10n 590u 0 20n

let half = v(vdd)[0]/2
* The .param values are not visible here, so Cloop is repeated
let cloop = 15p
let supply = -i(vdd)

*------------------------------------------------------------------------------
* Thresholds and hysteresis
*------------------------------------------------------------------------------
meas tran vlo_rise_v find v(vctrl) when v(vlo)=$&half fall=1
meas tran vhi_rise_v find v(vctrl) when v(vhi)=$&half rise=1
meas tran vhi_fall_v find v(vctrl) when v(vhi)=$&half fall=1
meas tran vlo_fall_v find v(vctrl) when v(vlo)=$&half rise=2
let vlo_hyst_mv = 1000*(vlo_rise_v - vlo_fall_v)
let vhi_hyst_mv = 1000*(vhi_rise_v - vhi_fall_v)
let vlo_error_mv = 1000*(vlo_fall_v - 0.45)
let vhi_error_mv = 1000*(vhi_rise_v - 1.25)
echo "vlo_hyst_mv = $&vlo_hyst_mv"
echo "vhi_hyst_mv = $&vhi_hyst_mv"
echo "vlo_error_mv = $&vlo_error_mv"
echo "vhi_error_mv = $&vhi_error_mv"

*------------------------------------------------------------------------------
* Levels, enable and supply current
*------------------------------------------------------------------------------
meas tran vlo_off_v find v(vlo) at=9u
let t_ready = -1
meas tran t_ready when v(vlo)=$&half rise=1
if t_ready < 0
  echo vwin: VLO never rose with VCTRL at 0.40 V
  quit 1
end
let ready_main_us = 1e6*(t_ready - 10u)
set ready_main_us = "$&ready_main_us"
meas tran vlo_on_v find v(vlo) at=39u
meas tran vhi_on_v find v(vhi) at=560u
meas tran vhi_off_v find v(vhi) at=585u
meas tran idd_off avg supply from=5u to=9u
meas tran idd_on avg supply from=155u to=160u
let idd_off_na = 1e9*idd_off
let idd_on_ua = 1e6*idd_on
echo "idd_off_na = $&idd_off_na"
echo "idd_on_ua = $&idd_on_ua"

*------------------------------------------------------------------------------
* Edge count
*------------------------------------------------------------------------------
* The run expects four edges on each flag. VLO rises at enable, falls and
* rises on the slow ramps and falls on the last fast ramp. VHI rises and falls
* on the slow ramps, rises on the last fast ramp and falls with EN.
let last = length(time) - 1
let before_last = last - 1
let lo_state = v(vlo) gt half
let hi_state = v(vhi) gt half
let vlo_edges = last*mean(abs(lo_state[1,$&last] - lo_state[0,$&before_last]))
let vhi_edges = last*mean(abs(hi_state[1,$&last] - hi_state[0,$&before_last]))
echo "vlo_edges = $&vlo_edges"
echo "vhi_edges = $&vhi_edges"

*------------------------------------------------------------------------------
* Kickback on the 15 pF node
*------------------------------------------------------------------------------
* Charge through Vkick in 4 us after each slow toggle, less that of the 4 us
* before it, which removes the gate's own share of the ramp current.
meas tran t_lo_rise when v(vlo)=$&half fall=1
meas tran t_hi_rise when v(vhi)=$&half rise=1
meas tran t_hi_fall when v(vhi)=$&half fall=1
meas tran t_lo_fall when v(vlo)=$&half rise=2
let kick_max_fc = 0
foreach edge t_lo_rise t_hi_rise t_hi_fall t_lo_fall
  let t_edge = $edge
  let t_a = t_edge - 5u
  let t_b = t_edge - 1u
  let t_c = t_edge + 3u
  meas tran q_before integ i(vkick) from=$&t_a to=$&t_b
  meas tran q_after integ i(vkick) from=$&t_b to=$&t_c
  let q_kick = abs(q_after - q_before)*1e15
  if q_kick > kick_max_fc
    let kick_max_fc = q_kick
  end
end
let kick_step_uv = 1e6*kick_max_fc*1e-15/cloop
echo "kick_max_fc = $&kick_max_fc"
echo "kick_step_uv = $&kick_step_uv"

*------------------------------------------------------------------------------
* Ready time and false edges after EN
*------------------------------------------------------------------------------
* Each flag that VCTRL calls for must rise once and stay up to 20 us after
* EN, and the other must not move. ready_us is the latest of the three rises,
* and the outputs count as valid from it only while all three false-edge
* figures are 0.
alterparam encases=1
reset
tran 5n 30u 0 5n

let half = v(vdd)[0]/2
let last = length(time) - 1
let before_last = last - 1
let t_vlo_valid = -1
let t_vhi_valid = -1
meas tran t_vlo_valid when v(lo_below)=$&half rise=1
meas tran t_vhi_valid when v(hi_above)=$&half rise=1
if t_vlo_valid < 0
  echo vwin: VLO never rose with VCTRL at 0.42 V
  quit 1
end
if t_vhi_valid < 0
  echo vwin: VHI never rose with VCTRL at 1.28 V
  quit 1
end
let vlo_valid_us = 1e6*(t_vlo_valid - 10u)
let vhi_valid_us = 1e6*(t_vhi_valid - 10u)
let ready_us = $ready_main_us
if vlo_valid_us > ready_us
  let ready_us = vlo_valid_us
end
if vhi_valid_us > ready_us
  let ready_us = vhi_valid_us
end

let state = v(lo_below) gt half
let flag_edges = last*mean(abs(state[1,$&last] - state[0,$&before_last]))
let state = v(hi_below) gt half
let other_edges = last*mean(abs(state[1,$&last] - state[0,$&before_last]))
let vlo_case_false_edges = floor(flag_edges - 1 + other_edges + 0.5)

let state = v(hi_above) gt half
let flag_edges = last*mean(abs(state[1,$&last] - state[0,$&before_last]))
let state = v(lo_above) gt half
let other_edges = last*mean(abs(state[1,$&last] - state[0,$&before_last]))
let vhi_case_false_edges = floor(flag_edges - 1 + other_edges + 0.5)

let window_false_edges = 0
foreach flag lo_inlow hi_inlow lo_inhigh hi_inhigh
  let state = v($flag) gt half
  let window_false_edges = window_false_edges + last*mean(abs(state[1,$&last] - state[0,$&before_last]))
end
let window_false_edges = floor(window_false_edges + 0.5)

echo "ready_us = $&ready_us"
echo "vlo_valid_us = $&vlo_valid_us"
echo "vhi_valid_us = $&vhi_valid_us"
echo "vlo_case_false_edges = $&vlo_case_false_edges"
echo "vhi_case_false_edges = $&vhi_case_false_edges"
echo "window_false_edges = $&window_false_edges"
.endc
.end
