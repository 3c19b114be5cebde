hold: standby droop and hold steps of the loop filter with the pump
*------------------------------------------------------------------------------
* hold.sp   loop filter hold and standby testbench
*------------------------------------------------------------------------------

.include build/sim/tt.spice
.include build/netlist/cp.spice
.include build/netlist/lf.spice
.include build/netlist/dl_stage.spice
.include build/netlist/dl_mux.spice
.include build/netlist/dl_bias.spice
.include spice/dline.spice
.include build/netlist/vwin.spice

* gmin sits across every junction and would add a pA per junction on VCTRL
.options method=trap klu gmin=1e-15

* The pump runs locked-like with REFD for thold, HOLD then rises for tspan,
* and the run ends trest after wake.
.param vstart = 0.9
.param tref   = 20n
.param thold  = 4u
.param tspan  = 1.02m
.param twake  = {thold + tspan}
.param trest  = 4u
.param tedge  = 1n

*------------------------------------------------------------------------------
* Supplies and REFD
*------------------------------------------------------------------------------
* REFD stops after the edge that enters standby and restarts with the edge
* that leaves it, because 50 000 reference cycles would take hours. In standby
* the pump is disabled and steers its current to its own dump node, and a
* 40 us hold at ss_hot gave the same VCTRL slope to four digits with REFD
* running throughout.
Vdd     vdd     0       {vdd}
Vhi     hi      0       {vdd}
Vlo     lo      0       0
Vrefa   refa    0       PULSE(0 {vdd} 0 0.5n 0.5n {tref/2 - 0.5n} {tref} {thold/tref + 1})
Vrefb   refsrc  refa    PULSE(0 {vdd} {twake} 0.5n 0.5n {tref/2 - 0.5n} {tref})
Rrefd   refsrc  refd    100
Crefd   refd    0       8f

*------------------------------------------------------------------------------
* Sequencer outputs
*------------------------------------------------------------------------------
* STANDBY raises HOLD and drops the pump's enable on one REFD edge, and WAKE
* undoes both on one edge, 1 ns after the edge as a register gives them.
Vhold   hold    0       PWL(0 0 {thold + 1n} 0 {thold + 1n + tedge} {vdd}
+                           {twake + 1n} {vdd} {twake + 1n + tedge} 0)
Ven     en      0       PWL(0 {vdd} {thold + 1n} {vdd} {thold + 1n + tedge} 0
+                           {twake + 1n} 0 {twake + 1n + tedge} {vdd})

*------------------------------------------------------------------------------
* Pump, filter and the loads on VCTRL
*------------------------------------------------------------------------------
* UP and DN stay idle, as in lock with no phase error. The line is parked with
* its bias on (band 4), as standby leaves it, and loads VCTRL with dl_bias's
* gates, and vwin adds its comparator inputs, as in mdll_core.
Xcp     lo hi lo hi en refd icp vdd 0 cp
Xlf     icp vctrl lo hold vdd 0 lf
Xdl     lo lo lo hi hi lo lo vctrl refm fb tap tapb cko vdd 0 dline
Xvw     vctrl hi vlo vhi vdd 0 vwin
Cwire_icp   icp   0 4f
Cwire_vctrl vctrl 0 8f

.ic v(icp)={vstart} v(vctrl)={vstart}

* times for the control section
.csparam twake={twake} tend={twake + trest}

.control
set num_threads=1

* One data file per corner: the corner runs swap this header name.
set header = build/sim/tt.spice
set data = build/blocks/hold.dat
foreach corner ss_hot ff_cold ss_cold ff_hot ss_lowrc ff_highrc
  strcmp other $header build/sim/{$corner}.spice
  if $other = 0
    set data = build/blocks/{$corner}/hold.dat
  end
end

* Time step
* VCTRL moves by millivolts in the millisecond of hold, so the step may grow
* to 0.2 us there, and the sources' breakpoints give the edges fine steps.
* A limit of 0.05 us gave the same figures to 0.1 uV at tt.
save v(vctrl) v(hold) v(icp)
tran 0.1n $&tend 0 0.2u
if time[length(time)-1] < tend - 1n
  echo hold: transient stopped early
  quit 1
end

set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata $data v(vctrl) v(hold)
echo hold_data $data

* ICP against VCTRL late in hold, the buffer's offset
let ta = twake - 100u
let tb = twake - 10u
meas tran vicp avg v(icp) from=$&ta to=$&tb > /dev/null
meas tran vcap avg v(vctrl) from=$&ta to=$&tb > /dev/null
let offset = 1e3*(vicp - vcap)
echo hold_buffer_offset_mv = $&offset
.endc
.end
