cp_standby: pump supply in standby, its current after a 1 ms standby and after a cold start
*------------------------------------------------------------------------------
* cp_standby.sp   charge pump standby and wake testbench
*------------------------------------------------------------------------------

.include build/sim/tt.spice
.include build/netlist/cp.spice
.include build/netlist/lf.spice

* gmin sits across every junction and would leak a pA from each held node.
* SPARSE, because with KLU the warm run had not ended after 15 minutes.
.options method=trap gmin=1e-15

.param tref   = 20n
.param cold   = 0
.param tramp  = 1u
.param tsleep = {300*tref + 1n}
.param tspan  = 50000*tref
.param twake  = {tsleep + tspan}
.param tcold  = {350*tref + 1n}
.param ton    = {twake*(1 - cold) + tcold*cold}
.param nrun   = 100
.param nwake  = 350

*------------------------------------------------------------------------------
* Supplies and REFD
*------------------------------------------------------------------------------
* The warm run keeps REFD running for 10 us after the entry into standby and
* restarts it 10 us before wake, so the pump sees real edges around both
* transitions and the millisecond in between takes few time points. The cold
* run ramps both supplies from zero with every node at its power-up state.
Vddcp   vddcp   0       PWL(0 {vdd*(1 - cold)} {tramp} {vdd})
Vddlf   vddlf   0       PWL(0 {vdd*(1 - cold)} {tramp} {vdd})
Vrefa   refa    0       PULSE(0 {vdd} 0 0.5n 0.5n {tref/2 - 0.5n} {tref} {(tsleep + 10u)/tref})
Vrefb   refsrc  refa    PULSE(0 {vdd} {twake - 10u} 0.5n 0.5n {tref/2 - 0.5n} {tref})
Rrefd   refsrc  refd    100
Crefd   refd    0       8f

*------------------------------------------------------------------------------
* Sequencer outputs
*------------------------------------------------------------------------------
* STANDBY raises HOLD and lowers PUMPEN 1 ns after one REFD edge, and WAKE
* undoes both 1 ns after another, as the registers give them. The cold run
* holds PUMPEN low and presets VCTRL until shortly before its own start.
Vhold   hold    0       PWL(0 0 {tsleep} 0 {tsleep + 0.1n} {vdd*(1 - cold)}
+                           {twake} {vdd*(1 - cold)} {twake + 0.1n} 0)
Ven     en      0       PWL(0 {vdd*(1 - cold)} {tsleep} {vdd*(1 - cold)} {tsleep + 0.1n} 0
+                           {ton} 0 {ton + 0.1n} {vdd})
Vpre    preset  0       PWL(0 0 {2*tramp} 0 {2*tramp + 1n} {vdd*cold}
+                           {tcold - 0.5u} {vdd*cold} {tcold - 0.5u + 1n} 0)

*------------------------------------------------------------------------------
* Detector stand-in
*------------------------------------------------------------------------------
* UP (500 ps) on even cycles and DN (500 ps) on odd cycles, 4 ns after REFD
* rises: nrun pairs before standby, then from the second cycle after PUMPEN
* rises, as WAKE and the first FLL gate leave the pump without pulses.
Vup1    up      up2     PULSE(0 {vdd*(1 - cold)} {tsleep - 2*nrun*tref + 3n} 50p 50p 450p {2*tref} {nrun})
Vup2    up2     0       PULSE(0 {vdd} {ton + 2*tref + 3n} 50p 50p 450p {2*tref} {nwake/2})
Vupb1   upb     upb2    PULSE(0 {-vdd*(1 - cold)} {tsleep - 2*nrun*tref + 3n} 50p 50p 450p {2*tref} {nrun})
Vupb2   upb2    upbdc   PULSE(0 {-vdd} {ton + 2*tref + 3n} 50p 50p 450p {2*tref} {nwake/2})
Vupbdc  upbdc   0       PWL(0 {vdd*(1 - cold)} {tramp} {vdd})
Vdn1    dn      dn2     PULSE(0 {vdd*(1 - cold)} {tsleep - 2*nrun*tref + tref + 3n} 50p 50p 450p {2*tref} {nrun})
Vdn2    dn2     0       PULSE(0 {vdd} {ton + 3*tref + 3n} 50p 50p 450p {2*tref} {nwake/2})
Vdnb1   dnb     dnb2    PULSE(0 {-vdd*(1 - cold)} {tsleep - 2*nrun*tref + tref + 3n} 50p 50p 450p {2*tref} {nrun})
Vdnb2   dnb2    dnbdc   PULSE(0 {-vdd} {ton + 3*tref + 3n} 50p 50p 450p {2*tref} {nwake/2})
Vdnbdc  dnbdc   0       PWL(0 {vdd*(1 - cold)} {tramp} {vdd})

*------------------------------------------------------------------------------
* Pump, filter and loads
*------------------------------------------------------------------------------
Xcp     up upb dn dnb en refd icp vddcp 0 cp
Xlf     icp vctrl preset hold vddlf 0 lf

* dl_bias VCTRL gates, vwin inputs and the route, estimated
Cbias   vctrl   0       0.2p
Cwire_icp   icp   0 4f

.ic v(icp)={0.9*(1 - cold)} v(vctrl)={0.9*(1 - cold)}

.csparam tref={tref} tsleep={tsleep} twake={twake} tcold={tcold} vs={vdd}
.csparam nrun={nrun} nwake={nwake}

.control
set num_threads=1
option noinit

*------------------------------------------------------------------------------
* Warm run: running, 1 ms of standby, wake
*------------------------------------------------------------------------------
save v(vctrl) i(vddcp) v(xcp.vg) v(xcp.vgf) v(xcp.vx) v(xcp.vref)
let tend = twake + (nwake + 4)*tref
tran 0.1n $&tend 0 0.2u
if time[length(time)-1] < tend - 1n
  echo cp_standby: warm transient stopped early
  quit 1
end

* supply, running and in standby with REFD still running
let ta = tsleep - 2u
let tb = tsleep - 1n
meas tran irun avg i(vddcp) from=$&ta to=$&tb > /dev/null
let ta = tsleep + 2u
let tb = tsleep + 10u
meas tran isb avg i(vddcp) from=$&ta to=$&tb > /dev/null
let idd_run = -1e6*irun
let idd_sb = -1e6*isb
echo idd_cp_run_ua = $&idd_run
echo idd_cp_standby_ua = $&idd_sb

* held nodes, from 0.5 us after the entry to the wake
let ta = tsleep + 0.5u
let tb = twake - 1n
meas tran va find v(xcp.vg) at=$&ta > /dev/null
meas tran vb find v(xcp.vg) at=$&tb > /dev/null
let drift = 1e3*(vb - va)
echo standby_drift_vg_mv = $&drift
meas tran va find v(xcp.vgf) at=$&ta > /dev/null
meas tran vb find v(xcp.vgf) at=$&tb > /dev/null
let drift = 1e3*(vb - va)
echo standby_drift_vgf_mv = $&drift
meas tran va find v(xcp.vx) at=$&ta > /dev/null
meas tran vb find v(xcp.vx) at=$&tb > /dev/null
let drift = 1e3*(vb - va)
echo standby_drift_vx_mv = $&drift
meas tran va find v(xcp.vref) at=$&ta > /dev/null
meas tran vb find v(xcp.vref) at=$&tb > /dev/null
let drift = 1e3*(vb - va)
echo standby_drift_vref_mv = $&drift

* running steps: VCTRL 14 ns after each REFD rise, 11 ns after its pulse
let n0 = floor(tsleep/tref) - 2*nrun - 1
let sum_up = 0
let sum_dn = 0
let k = 1
while k < nrun - 1
  let tx = (n0 + 2*k)*tref + 14n
  let ty = tx + tref
  let tz = ty + tref
  meas tran vx find v(vctrl) at=$&tx > /dev/null
  meas tran vy find v(vctrl) at=$&ty > /dev/null
  meas tran vz find v(vctrl) at=$&tz > /dev/null
  let sum_up = sum_up + (vy - vx)
  let sum_dn = sum_dn + (vy - vz)
  let k = k + 1
end
let step_up = sum_up/(nrun - 2)
let step_dn = sum_dn/(nrun - 2)
let icp_up = 1e6*10p*step_up/500p
let icp_dn = 1e6*10p*step_dn/500p
echo icp_up_run_ua = $&icp_up
echo icp_dn_run_ua = $&icp_dn
let ref_up = step_up
let ref_dn = step_dn
set ref_up_text = "$&step_up"
set ref_dn_text = "$&step_dn"

* wake: each pulse against the running step, from the second cycle
let nw = floor(twake/tref)
let worst = 0
let last = 0
let k = 2
while k < nwake
  let tx = (nw + k)*tref + 14n
  let ty = tx - tref
  meas tran vx find v(vctrl) at=$&tx > /dev/null
  meas tran vy find v(vctrl) at=$&ty > /dev/null
  if k - 2*floor(k/2) = 0
    let err = 100*((vx - vy)/ref_up - 1)
  else
    let err = 100*((vy - vx)/ref_dn - 1)
  end
  if k = 2
    echo wake_up_err_pct = $&err
  end
  if k = 3
    echo wake_dn_err_pct = $&err
  end
  if abs(err) > abs(worst)
    let worst = err
  end
  if abs(err) > 2
    let last = k
  end
  let k = k + 1
end
let settle = last + 1
if last = 0
  let settle = 2
end
if worst = 0
  echo cp_standby: no wake pulse was measured
  quit 1
end
echo wake_worst_err_pct = $&worst
echo wake_settle_cycles = $&settle

*------------------------------------------------------------------------------
* Cold run: supplies from zero, PUMPEN rises 6 us later
*------------------------------------------------------------------------------
alterparam cold=1
reset
let tend = tcold + (nwake + 4)*tref
tran 0.1n $&tend 0 0.2u
if time[length(time)-1] < tend - 1n
  echo cp_standby: cold transient stopped early
  quit 1
end
* the running steps of the warm run, which a new plot no longer shows
let ref_up = $ref_up_text
let ref_dn = $ref_dn_text
let nw = floor(tcold/tref)
let worst = 0
let last = 0
let k = 2
while k < nwake
  let tx = (nw + k)*tref + 14n
  let ty = tx - tref
  meas tran vx find v(vctrl) at=$&tx > /dev/null
  meas tran vy find v(vctrl) at=$&ty > /dev/null
  if k - 2*floor(k/2) = 0
    let err = 100*((vx - vy)/ref_up - 1)
  else
    let err = 100*((vy - vx)/ref_dn - 1)
  end
  if abs(err) > abs(worst)
    let worst = err
  end
  if abs(err) > 2
    let last = k
  end
  let k = k + 1
end
let settle = last + 1
if last = 0
  let settle = 2
end
if worst = 0
  echo cp_standby: no cold-start pulse was measured
  quit 1
end
echo cold_worst_err_pct = $&worst
echo cold_settle_cycles = $&settle
if last > nwake - 10
  echo cp_standby: cold start not settled within the run
  quit 1
end
.endc
.end
