* hohmdll standby bench: mdll_core and its logic at N = 14, lock, standby, droop and wake
*------------------------------------------------------------------------------
* standby.sp   transistor loop through standby and wake
*------------------------------------------------------------------------------

.include spice/mdll_core.spice

* codes and presets for tt
.param band2=1 band1=0 band0=1
.param vctrl_lock=1.1026
.param vctrl_start={vctrl_lock + 0.010}

* VCTRL step that stands for 1 ms of hold, from the corner's hold transient
.param droop=0

* control pins from the logic; measure.standbybench inlines this file and
* adds the standby and wake times to the logic's settings
.include benches/cosim/controls_logic.sp

* timing
* The logic is asked for standby before lock and holds the request until
* LOCKED, so LEAVE follows LOCK by one cycle and STANDBY two cycles later.
* The droop step comes after the power span and before the wake request,
* while HOLD is on. The run stops endcycles reference cycles after OUTEN
* rises again after the wake request, so that the clock's restart is seen,
* and after cycles reference cycles from the restart at the latest;
* measure.standbybench sets both.
.param tref=20n
.param tring={tref/14}
.param tfirst=10n
.param trestart={tfirst + precycles*tref}
.param tearly=200p
.param standby_ns=550
.param tstep=877n
.param wake_ns=910
.param cycles=106
.param endcycles=2
.param tstop={trestart + cycles*tref + 2n}

* supply
vdd vdd 0 {vdd}

* reference through 100 ohm and 1 pF, 0.5 ns edges; the restart edge comes
* tearly before the regular grid, as in the loop bench
vrefa refa   0    pulse(0 {vdd} {tfirst - 0.25n} 0.5n 0.5n {tref/2 - 0.5n} {tref} {precycles})
vrefb refb   refa pulse(0 {vdd} {trestart - tearly - 0.25n} 0.5n 0.5n {tref/2 - 0.5n} {tref} 1)
vrefc refsrc refb pulse(0 {vdd} {trestart + tref - 0.25n} 0.5n 0.5n {tref/2 - 0.5n} {tref})
rref  refsrc refin 100
cref  refin  0     1p

rcore   core    en_i     100
rring   ring    ringen_i 100
rcnt    cnt     cntrst_i 100
rpdrst  pdrst   pdrst_i  100
rinjen  injen   injen_i  100
rn3     n3      n3_i     100
rn2     n2      n2_i     100
rn1     n1      n1_i     100
rn0     n0      n0_i     100
rb2     b2      b2_i     100
rb1     b1      b1_i     100
rb0     b0      b0_i     100
racqup  acqup   acqup_i  100
racqdn  acqdn   acqdn_i  100
rpumpen pumpen  pumpen_i 100
rpreset preset  preset_i 100
rhold   hold    hold_i   100
routen  outen   outen_i  100

xdut refin en_i ringen_i cntrst_i pdrst_i injen_i n3_i n2_i n1_i n0_i b2_i b1_i b0_i
+ acqup_i acqdn_i pumpen_i preset_i hold_i outen_i
+ refd wrap early late vlo vhi vctrl clkout vdd 0 mdll_core

* clock tree and logic loads
cclk  clkout 0 0.5p
crefd refd   0 20f
cwrap wrap   0 10f
cvlo  vlo    0 10f
cvhi  vhi    0 10f

* VCTRL and the pump reference held through the operating point and the
* first nanosecond by switches, as in the loop bench
vhold  vhold 0 {vctrl_start}
shold  vhold vctrl hctl 0 holdsw
vhctl  hctl  0 pwl(0 1 1n 1 1.01n 0)
.model holdsw sw vt=0.5 vh=0 ron=1 roff=1e12
vhvg   hvg   0 0.681
shvg   hvg   xdut.xcp.vg  hctl 0 holdsw
vhvgf  hvgf  0 0.681
shvgf  hvgf  xdut.xcp.vgf hctl 0 holdsw
vhvn   hvn   0 0.749
shvn   hvn   xdut.xcp.vn  hctl 0 holdsw
vhvx   hvx   0 1.207
shvx   hvx   xdut.xcp.vx  hctl 0 holdsw

* droop stimulus
* VCTRL is sampled until tstep, then tied for 1 ns to the sample plus the
* droop and let go. The sense source draws no current, so VCTRL sees only
* the open switch's 1e12 ohm outside that nanosecond.
esense vsense  0 vctrl 0 1
ssamp  vsense  vsamp sctl 0 holdsw
csamp  vsamp   0 1p
bdroop vtarget 0 v = v(vsamp) + {droop}
sdroop vtarget vctrl dctl 0 holdsw
vsctl  sctl    0 pwl(0 1 {tstep} 1 {tstep + 10p} 0)
vdctl  dctl    0 pwl(0 0 {tstep + 20p} 0 {tstep + 30p} 1 {tstep + 1n} 1 {tstep + 1.01n} 0)

* run end
* runend climbs 1 V in endcycles reference cycles of OUTEN high after the
* wake request; it loads no node of the core.
brun 0 runend i = (time > {wake_ns*1n} && v(outen_i) > {vdd/2}) ? {1u/endcycles} : 0
crun runend 0 {tref*1u}
rrun runend 0 1e12

.options klu abstol=1e-10 vntol=1e-5 itl1=500
.tran 7p {tstop} 0 {tring/200}

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(xdut.refm) v(xdut.fb) v(clkout) i(vdd) v(vctrl) v(xdut.xcp.vg) v(xdut.xcp.vx)
save v(en_i) v(ringen_i) v(lock) v(st3) v(st2) v(st1) v(st0) v(hold_i) v(pumpen_i)
save v(outen_i) v(b2_i) v(b1_i) v(b0_i) v(xdut.cko)
save i(v.xdut.vsup_refrx) i(v.xdut.vsup_dline) i(v.xdut.vsup_selcnt) i(v.xdut.vsup_pd)
save i(v.xdut.vsup_cp) i(v.xdut.vsup_lf) i(v.xdut.vsup_vwin) i(v.xdut.vsup_outbuf)
save v(runend)
stop when v(runend) > 1
run
* where the pump reference started, which a failed operating point drops
meas tran vg_start find v(xdut.xcp.vg) at=0
meas tran vx_start find v(xdut.xcp.vx) at=0
echo pump_ref_start $&vg_start $&vx_start
let stopped = time[length(time) - 1]
echo run_end_s $&stopped
wrdata standby.dat v(xdut.refm) v(xdut.fb) v(clkout) i(vdd)
wrdata vctrl.dat v(vctrl)
wrdata logic.dat v(en_i) v(ringen_i) v(lock) v(st3) v(st2) v(st1) v(st0) v(hold_i) v(pumpen_i) v(outen_i) v(b2_i) v(b1_i) v(b0_i)
wrdata clock.dat v(xdut.cko) v(clkout) v(outen_i) v(ringen_i) v(lock)
wrdata supply.dat i(vdd) i(v.xdut.vsup_refrx) i(v.xdut.vsup_dline) i(v.xdut.vsup_selcnt) i(v.xdut.vsup_pd) i(v.xdut.vsup_cp) i(v.xdut.vsup_lf) i(v.xdut.vsup_vwin) i(v.xdut.vsup_outbuf)
.endc
.end
