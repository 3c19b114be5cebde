hohmdll io testbench
*------------------------------------------------------------------------------
* io.sp   reference receiver and output buffer testbench
*------------------------------------------------------------------------------

.include build/sim/tt.spice
.include build/netlist/refrx.spice
.include build/netlist/outbuf.spice

.param vsupply = {vdd}
.param tref    = 20n
.param tck     = 1.4286n

*------------------------------------------------------------------------------
* Reference receiver
*------------------------------------------------------------------------------

* driven through the pad model, disabled over the first reference pulse
Vrx_dd   vdd_rx  0  {vsupply}
Vref     ref_src 0  PULSE(0 {vsupply} 10n 0.5n 0.5n 9.5n {tref})
Rpad     ref_src refin  100
Cpad     refin   0      1p
Vrx_en   rx_en   0  PWL(0 0  25n 0  25.05n {vsupply})
Xrx      refin rx_en ref refd vdd_rx 0 refrx
Cref     ref   0  20f
Crefd    refd  0  40f

* slow triangle for the two thresholds
Vhys_dd  vdd_hys 0  {vsupply}
Vhys     refin_hys 0  PWL(0 0  90n {vsupply}  180n 0)
Xhys     refin_hys vdd_hys ref_hys refd_hys vdd_hys 0 refrx
Cref_hys   ref_hys  0  20f
Crefd_hys  refd_hys 0  40f

*------------------------------------------------------------------------------
* Output buffer
*------------------------------------------------------------------------------

* ring-stage-sized inverter as the tap, on its own supply
Vtap_dd  vdd_tap 0  {vsupply}
Vck      ck_src  0  PULSE(0 {vsupply} 0 60p 60p {tck/2-60p} {tck})
Xtap_p   cki ck_src vdd_tap vdd_tap sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
+        ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtap_n   cki ck_src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
+        ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwire_cki cki 0 2f

* EN enabled at 3.1 ns, then toggled at seeded random phases of the clock
Vob_dd   vdd_ob  0  {vsupply}
Vob_en   ob_en   0  PWL(
+ 0 0  3.1n 0  3.15n {vsupply}  47.301n {vsupply}  47.351n 0.0  54.708n 0.0  54.758n {vsupply}  60.295n {vsupply}
+ 60.345n 0.0  68.384n 0.0  68.434n {vsupply}  74.427n {vsupply}  74.477n 0.0  81.784n 0.0
+ 81.834n {vsupply}  87.207n {vsupply}  87.257n 0.0  92.543n 0.0  92.593n {vsupply}  100.312n {vsupply}
+ 100.362n 0.0  106.733n 0.0  106.783n {vsupply}  112.801n {vsupply}  112.851n 0.0  120.206n 0.0
+ 120.256n {vsupply}  128.62n {vsupply}  128.670n 0.0  134.232n 0.0  134.282n {vsupply}  141.536n {vsupply}
+ 141.586n 0.0  148.047n 0.0  148.097n {vsupply}  155.468n {vsupply}  155.518n 0.0  164.038n 0.0
+ 164.088n {vsupply}  169.208n {vsupply}  169.258n 0.0  176.719n 0.0  176.769n {vsupply}  183.013n {vsupply}
+ 183.063n 0.0 )
Xob      cki ob_en clkout vdd_ob 0 outbuf
Cclock_tree clkout 0 0.5p

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------

* supply for the measurements
.csparam vs={vsupply}

.control
set num_threads=1
let v10 = 0.1*vs
let v20 = 0.2*vs
let v50 = 0.5*vs
let v80 = 0.8*vs
tran 2p 190n 0 5p

* receiver edges on the third reference pulse
meas tran ref_r20 when v(ref)=$&v20 rise=1 td=45n
meas tran ref_r80 when v(ref)=$&v80 rise=1 td=45n
meas tran ref_f80 when v(ref)=$&v80 fall=1 td=55n
meas tran ref_f20 when v(ref)=$&v20 fall=1 td=55n
meas tran refd_r20 when v(refd)=$&v20 rise=1 td=45n
meas tran refd_r80 when v(refd)=$&v80 rise=1 td=45n
meas tran refin_mid when v(refin)=$&v50 rise=1 td=45n
meas tran ref_mid when v(ref)=$&v50 rise=1 td=45n
meas tran ref_disabled_max max v(ref) from=0 to=24n
meas tran refd_disabled_max max v(refd) from=0 to=24n
meas tran rx_current avg i(Vrx_dd) from=40n to=80n
let ref_rise_2080_ps = (ref_r80 - ref_r20)*1e12
let ref_fall_2080_ps = (ref_f20 - ref_f80)*1e12
let refd_rise_2080_ps = (refd_r80 - refd_r20)*1e12
let refin_to_ref_ps = (ref_mid - refin_mid)*1e12
let ref_disabled_max_mv = ref_disabled_max*1e3
let refd_disabled_max_mv = refd_disabled_max*1e3
let refrx_supply_ua = -rx_current*1e6

* thresholds read off the triangle where REF crosses mid-supply
meas tran hys_up when v(ref_hys)=$&v50 rise=1
meas tran hys_down when v(ref_hys)=$&v50 fall=1
meas tran vth_up find v(refin_hys) at=hys_up
meas tran vth_down find v(refin_hys) at=hys_down
let threshold_rise_mv = vth_up*1e3
let threshold_fall_mv = vth_down*1e3
let hysteresis_mv = (vth_up - vth_down)*1e3

* buffer, enabled and settled: cycles 10 to 20
meas tran out_r20 when v(clkout)=$&v20 rise=10
meas tran out_r80 when v(clkout)=$&v80 rise=10
meas tran out_f80 when v(clkout)=$&v80 fall=10
meas tran out_f20 when v(clkout)=$&v20 fall=10
meas tran out_up when v(clkout)=$&v50 rise=10
meas tran out_next when v(clkout)=$&v50 rise=11
meas tran out_end when v(clkout)=$&v50 rise=20
meas tran out_down when v(clkout)=$&v50 fall=1 td=$&out_up
let window = out_up - 1n
meas tran cki_up when v(cki)=$&v50 rise=1 td=$&window
meas tran cki_next when v(cki)=$&v50 rise=1 td=$&cki_up
meas tran cki_down when v(cki)=$&v50 fall=1 td=$&cki_up
meas tran ob_current avg i(Vob_dd) from=$&out_up to=$&out_end
let clkout_rise_2080_ps = (out_r80 - out_r20)*1e12
let clkout_fall_2080_ps = (out_f20 - out_f80)*1e12
let cki_to_clkout_ps = (out_up - cki_up)*1e12
let outbuf_power_mw = -ob_current*vs*1e3
let duty_pct = (out_down - out_up)/(out_next - out_up)*100
let cki_duty_pct = (cki_down - cki_up)/(cki_next - cki_up)*100

echo
print ref_rise_2080_ps ref_fall_2080_ps refin_to_ref_ps hysteresis_mv refrx_supply_ua
print threshold_rise_mv threshold_fall_mv refd_rise_2080_ps
print ref_disabled_max_mv refd_disabled_max_mv
print clkout_rise_2080_ps clkout_fall_2080_ps cki_to_clkout_ps outbuf_power_mw duty_pct
print cki_duty_pct

* runt count over the whole run, EN toggles included
* Pulses are timed at mid-supply. An excursion above a tenth of the supply
* that never reaches mid-supply also counts as a runt.
linearize v(clkout)
let high = v(clkout) gt v50
let above = v(clkout) gt v10
let points = length(high)
let high_rises = floor(mean((high[1,points-1] - high[0,points-2]) gt 0.5)*(points-1) + 0.5)
let above_rises = floor(mean((above[1,points-1] - above[0,points-2]) gt 0.5)*(points-1) + 0.5)
let runt_pulses = above_rises - high_rises
let clkout_min_high_ps = 1e6
let index = 1
repeat $&high_rises
  meas tran pulse_up when v(clkout)=$&v50 rise=$&index
  let pulse_down = 0
  meas tran pulse_down when v(clkout)=$&v50 fall=1 td=$&pulse_up
  let width = pulse_down - pulse_up
  if width gt 0
    if width lt 0.4*1.4286e-9
      let runt_pulses = runt_pulses + 1
    end
    if width*1e12 lt clkout_min_high_ps
      let clkout_min_high_ps = width*1e12
    end
  end
  let index = index + 1
end
let clkout_pulses = high_rises

echo
print clkout_pulses clkout_min_high_ps runt_pulses
.endc

.end
