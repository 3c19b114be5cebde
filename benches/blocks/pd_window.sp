pd_window: detector widths, window clearing, flags and acquisition pulses
*------------------------------------------------------------------------------
* pd_window.sp   window, flag and acquisition bench of pd
*------------------------------------------------------------------------------

.include build/sim/tt.spice
.include build/netlist/pd.spice
.include build/netlist/cp.spice

.param tring = 1.43n
.param tfb   = 0.5n
.options num_threads=1

*------------------------------------------------------------------------------
* Supplies
*------------------------------------------------------------------------------
VDD  VDD  0  {vdd}
VSS  VSS  0  0

*------------------------------------------------------------------------------
* Ring clock, reference and window
*------------------------------------------------------------------------------
* FB rises every tring with its 50 % point at tfb+20p. The window is tring/2
* wide, centred on FB edge 1, and repeats every 14 ring periods. REF repeats
* 200 ps slower, so the first window sees 200 ps more lead than the measured
* second one and the flags must clear in between. The control block moves REF
* for each case.
VFB   fbs   0  PULSE(0 {vdd} {tfb}              40p 40p {tring/2-40p} {tring})
VREF  refs  0  PULSE(0 {vdd} {tfb+tring}        40p 40p {10n-40p}     {14*tring+200p})
VSEL  sels  0  PULSE(0 {vdd} {tfb+0.75*tring}   40p 40p {tring/2-40p} {14*tring})
RFB   fbs   FB   100
RREF  refs  REF  100
RSEL  sels  SEL  100

*------------------------------------------------------------------------------
* Mode and reset
*------------------------------------------------------------------------------
VINJ  INJEN  0  {vdd}
VAU   ACQUP  0  PULSE(0 0 1.2n 40p 40p 22n 100n)
VAD   ACQDN  0  PULSE(0 0 1.2n 40p 40p 22n 100n)
VRST  RSTN   0  PWL(0 0 1n 0 1.04n {vdd})

XPD REF FB SEL INJEN ACQUP ACQDN RSTN UP UPB DN DNB EARLY LATE VDD VSS pd

*------------------------------------------------------------------------------
* Loads
*------------------------------------------------------------------------------
* The pump's switch drivers load UP, UPB, DN and DNB as in the loop. Its
* current reference is not clocked, which leaves the gate loads unchanged.
XCP     UP UPB DN DNB VDDCP VSS ICP VDDCP VSS cp
VDDCP   VDDCP  0  {vdd}
VICP    ICP    0  {vdd/2}
CUP     UP     0  4f
CUPB    UPB    0  4f
CDN     DN     0  4f
CDNB    DNB    0  4f
CEARLY  EARLY  0  15f
CLATE   LATE   0  15f

* supply for the measurements
.csparam vs={vdd}

.control
set num_threads=1
let v50 = 0.5*vs

* window 1 is measured, window 0 warms the detector up
let tc0   = 0.5e-9 + 20e-12 + 1.43e-9
let tc1   = tc0 + 14*1.43e-9
let ta    = tc1 - 0.9e-9
let tb    = tc1 + 1.2e-9
let tflag = tc1 + 10e-9
let tstop = tc1 + 10.3e-9

*------------------------------------------------------------------------------
* Phase error cases
*------------------------------------------------------------------------------
* Measured names start with an underscore, so the printed measure lines are
* not taken for figures.
foreach case 1 2 3 4 5 6 7
  if $case = 1
    let lead = 0
    set tag = zero_error
  end
  if $case = 2
    let lead = 100e-12
    set tag = ref_lead_100
  end
  if $case = 3
    let lead = -100e-12
    set tag = ref_lag_100
  end
  if $case = 4
    let lead = 600e-12
    set tag = outside
  end
  if $case = 5
    let lead = -600e-12
    set tag = outside_after
  end
  if $case = 6
    let lead = 300e-12
    set tag = ref_lead_300
  end
  if $case = 7
    let lead = -300e-12
    set tag = ref_lag_300
  end
  let tdref = tc0 - lead - 220e-12
  alter @vref[pulse] = [ 0 $&vs $&tdref 40p 40p 9.96n 20.22n ]
  tran 1p $&tstop 0 10p

* pulses wider than 20 ps and the first width
  foreach sig up dn
    let _r1 = 1
    let _f1 = 1
    let _r2 = 1
    let _f2 = 1
    meas tran _r1 when v($sig)=$&v50 rise=1 td=$&ta
    meas tran _f1 when v($sig)=$&v50 fall=1 td=$&ta
    meas tran _r2 when v($sig)=$&v50 rise=2 td=$&ta
    meas tran _f2 when v($sig)=$&v50 fall=2 td=$&ta
    let _n = 0
    let _w = 0
    if _r1 lt tb
      let _w = (_f1 - _r1)*1e12
      if _w gt 20
        let _n = _n + 1
      end
    end
    if _r2 lt tb
      if (_f2 - _r2)*1e12 gt 20
        let _n = _n + 1
      end
    end
    let _w_$sig = _w
    let _n_$sig = _n
  end

* flags in the middle of the following reference period
  meas tran _e find v(early) at=$&tflag
  meas tran _l find v(late) at=$&tflag
  let _eb = _e gt v50
  let _lb = _l gt v50

  if $case lt 4
    let _diff = _w_up - _w_dn
    echo up_width_{$tag}_ps = $&_w_up
    echo dn_width_{$tag}_ps = $&_w_dn
    echo width_diff_{$tag}_ps = $&_diff
  end
  if $case = 1
    meas tran _a when v(up)=$&v50 rise=1 td=$&ta
    meas tran _b when v(upb)=$&v50 fall=1 td=$&ta
    meas tran _c when v(up)=$&v50 fall=1 td=$&ta
    meas tran _d when v(upb)=$&v50 rise=1 td=$&ta
    let _skr = (_b - _a)*1e12
    let _skf = (_d - _c)*1e12
    echo up_upb_skew_rise_ps = $&_skr
    echo up_upb_skew_fall_ps = $&_skf
    meas tran _a when v(dn)=$&v50 rise=1 td=$&ta
    meas tran _b when v(dnb)=$&v50 fall=1 td=$&ta
    meas tran _c when v(dn)=$&v50 fall=1 td=$&ta
    meas tran _d when v(dnb)=$&v50 rise=1 td=$&ta
    let _skr = (_b - _a)*1e12
    let _skf = (_d - _c)*1e12
    echo dn_dnb_skew_rise_ps = $&_skr
    echo dn_dnb_skew_fall_ps = $&_skf
    meas tran _t0 when v(fb)=$&v50 rise=1 td=$&ta
    meas tran _t1 when v(dn)=$&v50 rise=1 td=$&ta
    let _dly = (_t1 - _t0)*1e12
    echo fb_to_dn_delay_ps = $&_dly
* charge into REF and FB over their rising edge, as a capacitance
    let _t0 = tc1 - 0.3e-9
    let _t1 = tc1 + 0.3e-9
    meas tran _q integ i(vref) from=$&_t0 to=$&_t1
    let _cin = abs(_q)/vs*1e15
    echo ref_cin_ff = $&_cin
    meas tran _q integ i(vfb) from=$&_t0 to=$&_t1
    let _cin = abs(_q)/vs*1e15
    echo fb_cin_ff = $&_cin
    let _t0 = tflag - 2*1.43e-9
    meas tran _ia avg i(vdd) from=$&_t0 to=$&tflag
    let _ia = -_ia*1e6
    echo idd_window_closed_ua = $&_ia
    meas tran _ib avg i(vdd) from=$&ta to=$&tflag
    let _ib = -_ib*1e6
    echo idd_average_ua = $&_ib
    meas tran _ic avg i(vrst) from=$&ta to=$&tflag
    let _ic = -_ic*1e6
    echo irstn_average_ua = $&_ic
  end
  if $case = 4
    echo dn_pulses_outside = $&_n_dn
    echo up_pulses_outside = $&_n_up
    echo dn_width_outside_ps = $&_w_dn
  end
  if $case = 5
    echo dn_pulses_outside_after = $&_n_dn
    echo up_pulses_outside_after = $&_n_up
    echo dn_width_outside_after_ps = $&_w_dn
  end
  if $case = 1
    echo early_at_0 = $&_eb
    echo late_at_0 = $&_lb
  end
  if $case = 2
    echo early_at_p100 = $&_eb
    echo late_at_p100 = $&_lb
  end
  if $case = 6
    echo early_at_p300 = $&_eb
    echo late_at_p300 = $&_lb
  end
  if $case = 7
    echo early_at_m300 = $&_eb
    echo late_at_m300 = $&_lb
  end
  destroy all
end

*------------------------------------------------------------------------------
* Acquisition pulses, INJEN low and no window
*------------------------------------------------------------------------------
* ACQUP and then ACQDN stay high over the REF edges of windows 0 and 1.
alter vinj dc = 0
alter @vsel[pulse] = [ 0 0 1n 40p 40p 1n 20.02n ]
let tdref = tc0 - 220e-12
alter @vref[pulse] = [ 0 $&vs $&tdref 40p 40p 9.96n 20.22n ]
let tacq = tc1 + 3e-9
foreach acq 1 2
  if $acq = 1
    alter @vau[pulse] = [ 0 $&vs 1.2n 40p 40p $&tacq 100n ]
    alter @vad[pulse] = [ 0 0 1.2n 40p 40p $&tacq 100n ]
  else
    alter @vau[pulse] = [ 0 0 1.2n 40p 40p $&tacq 100n ]
    alter @vad[pulse] = [ 0 $&vs 1.2n 40p 40p $&tacq 100n ]
  end
  tran 1p $&tstop 0 10p
  foreach out up dn
    let _r1 = 1
    let _f1 = 1
    let _r2 = 1
    let _f2 = 1
    let _r3 = 1
    meas tran _r1 when v($out)=$&v50 rise=1 td=1n
    meas tran _f1 when v($out)=$&v50 fall=1 td=1n
    meas tran _r2 when v($out)=$&v50 rise=2 td=1n
    meas tran _f2 when v($out)=$&v50 fall=2 td=1n
    meas tran _r3 when v($out)=$&v50 rise=3 td=1n
    let _n = 0
    if _r1 lt tstop
      if _f1 - _r1 gt 20e-12
        let _n = _n + 1
      end
    end
    if _r2 lt tstop
      if _f2 - _r2 gt 20e-12
        let _n = _n + 1
      end
    end
    if _r3 lt tstop
      let _n = _n + 1
    end
    let _w = (_f1 - _r1 + _f2 - _r2)/2*1e9
    let _w_$out = _w
    let _n_$out = _n
  end
  if $acq = 1
    echo acq_up_width_ns = $&_w_up
    echo acq_up_pulses = $&_n_up
    echo acq_up_dn_pulses = $&_n_dn
  else
    echo acq_dn_width_ns = $&_w_dn
    echo acq_dn_pulses = $&_n_dn
    echo acq_dn_up_pulses = $&_n_up
  end
  destroy all
end
.endc

.end
