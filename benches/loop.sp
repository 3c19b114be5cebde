* hohmdll loop bench: mdll_core and its logic at N = 14, 700 MHz, aligned start
*------------------------------------------------------------------------------
* loop.sp   closed transistor loop from an aligned start
*------------------------------------------------------------------------------

.include spice/mdll_core.spice

* codes and presets for tt
.param band2=0 band1=1 band0=1
.param vctrl_lock=1.068
.param vctrl_start={vctrl_lock + 0.010}

* control pins from the logic; measure.loopbench inlines this file, or
* controls_sources.sp beside it in its place, and each sets the reference
* cycles run with the ring parked (precycles)
.include benches/cosim/controls_logic.sp

* timing
* The reference runs with the ring parked for precycles cycles; the next edge
* restarts the ring, and the windows follow from the edge after it.
.param tref=20n
.param tring={tref/14}
.param tfirst=10n
.param trestart={tfirst + precycles*tref}
.param tearly=200p
* the loop has settled by cycle 20 at tt, ss_hot and ff_cold, LOCK rises
* after 21 cycles, and the last 10 of 35 cycles are judged, from cycle 25
.param cycles=35
.param tstop={trestart + cycles*tref + 2n}

* reference phase step, none unless a run sets it: from edge step_cycle on,
* REF comes step_shift late
.param step_cycle=1000 step_shift=0

* supply
vdd vdd 0 {vdd}

* reference through 100 ohm and 1 pF, 0.5 ns edges; the restart edge comes
* tearly before the regular grid, which starts the loop with that phase error
vrefa refa   0    pulse(0 {vdd} {tfirst - 0.25n} 0.5n 0.5n {tref/2 - 0.5n} {tref} {precycles})
vrefb refb   refa pulse(0 {vdd} {trestart - tearly - 0.25n} 0.5n 0.5n {tref/2 - 0.5n} {tref} 1)
vrefc refc   refb pulse(0 {vdd} {trestart + tref - 0.25n} 0.5n 0.5n {tref/2 - 0.5n} {tref} {step_cycle - 1})
vrefd refsrc refc pulse(0 {vdd} {trestart + step_cycle*tref + step_shift - 0.25n} 0.5n 0.5n {tref/2 - 0.5n} {tref})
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

* VCTRL held at its start through the operating point and the first
* nanosecond by a switch, not by .ic: at ff_cold the operating point with
* .ic fails and ngspice's transient start then drops it
vhold  vhold 0 {vctrl_start}
shold  vhold vctrl hctl 0 holdsw
vhctl  hctl  0 pwl(0 1 1n 1 1.01n 0)
.model holdsw sw vt=0.5 vh=0 ron=1 roff=1e12
* The pump reference starts where it settles at tt, held by the same switch.
* An .ic of these nodes was dropped whenever the operating point failed and
* ngspice fell back to its transient operating point, which at ff_cold
* depended on the third digit of VCTRL's start. measure.loopbench refuses a
* run whose reference starts elsewhere.
vhvg   hvg   0 0.681
shvg   hvg   xdut.xcp.vg  hctl 0 holdsw
vhvgf  hvgf  0 0.681
shvgf  hvgf  xdut.xcp.vgf hctl 0 holdsw
vhvn   hvn   0 0.749
shvn   hvn   xdut.xcp.vn  hctl 0 holdsw
vhvx   hvx   0 1.207
shvx   hvx   xdut.xcp.vx  hctl 0 holdsw
* more operating-point iterations, which ff_cold needs; KLU solves the
* same matrix as SPARSE, faster on the extracted line
.options klu abstol=1e-10 vntol=1e-5 itl1=500
.tran 7p {tstop} 0 {tring/200}

.control
set num_threads=1
* XSPICE devices lower trtol to 1 for the whole circuit; keep the default
* of the loop runs without them
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(xdut.refm) v(xdut.fb) v(clkout) i(vdd) v(vctrl) v(xdut.xcp.vg) v(xdut.xcp.vx)
save v(refd) v(early) v(late)
save v(ringen_i) v(lock) v(st3) v(st2) v(st1) v(st0)
run
* where the pump reference started, which a failed operating point drops
meas tran vg_start find v(xdut.xcp.vg) at=0
meas tran vx_start find v(xdut.xcp.vx) at=0
echo pump_ref_start $&vg_start $&vx_start
wrdata loop.dat v(xdut.refm) v(xdut.fb) v(clkout) i(vdd)
wrdata vctrl.dat v(vctrl)
wrdata flags.dat v(refd) v(early) v(late)
wrdata logic.dat v(ringen_i) v(lock) v(st3) v(st2) v(st1) v(st0)
.endc
.end
