* hohmdll model bench: acquisition step in the frequency loop
*------------------------------------------------------------------------------
* acq.sp   one ACQUP and one ACQDN request of the shipped logic in FLL
*------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/mdll_core.spice

* mdll_core at the N = 14 lock point of the corner, every control pin from
* the shipped logic under d_cosim. The logic is placed in FLL at 145 ns with
* the band of the lock point and its first gate counting, so that every pin
* (EN, RINGEN, CNTRSTN, PDRSTN, INJEN, N, band, PUMPEN, PRESET, HOLD, OUTEN)
* takes the level that the sequencer's decode gives in FLL. The ring restarts
* at the REF edge at 170 ns. A train of one ACQUP request is loaded at 195 ns
* and one ACQDN request at 315 ns, each as if on the rising edge of REFD
* before it, as the FLL's decision loads a train; the request pin is then
* high over the REF edges at 210 ns and 330 ns.
.param vctrl_lock=@VLOCK@
.param tref=20n
.param tfirst=10n
.param tstop=346n

* supply
vdd vdd 0 {vdd}

* reference through 100 ohm and 1 pF, 0.5 ns edges, as in the loop bench
vref  refsrc 0     pulse(0 {vdd} {tfirst - 0.25n} 0.5n 0.5n {tref/2 - 0.5n} {tref})
rref  refsrc refin 100
cref  refin  0     1p

* logic
* Inputs switch at half the supply, outputs swing rail to rail with 100 ps
* edges, with the loop bench's 50 ps and 325 ps delays for the logic's
* input buffers and clock-to-output (benches/cosim/controls_logic.sp).
acore [drefd dwrap dearly dlate dvlo dvhi]
+     [den dring dcnt dpdrst dinjen dn3 dn2 dn1 dn0 db2 db1 db0
+      dacqup dacqdn dpumpen dpreset dhold douten dlock dst3 dst2 dst1 dst0] logic_cosim
.model logic_cosim d_cosim simulation="ivlng" delay=325p
+ sim_args=["mdll_logic_cosim.vvp" "+fll" "+band=@BAND@" "+n=14" "+en_assist=1"
+           "+config_ns=10" "+fll_ns=145" "+acqup_ns=195" "+acqdn_ns=315"]
ain   [refd wrap early late vlo vhi] [drefd dwrap dearly dlate dvlo dvhi] core_in
aout  [den dring dcnt dpdrst dinjen dn3 dn2 dn1 dn0 db2 db1 db0
+      dacqup dacqdn dpumpen dpreset dhold douten dlock dst3 dst2 dst1 dst0]
+     [core ring cnt pdrst injen n3 n2 n1 n0 b2 b1 b0
+      acqup acqdn pumpen preset hold outen lock st3 st2 st1 st0] core_out
.model core_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model core_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* control pins through 100 ohm, as in the loop bench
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
vhold  vhold 0 {vctrl_lock}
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
* The time step limit is 16.67 ps, so that the bridges' output delay (325 ps)
* and the sum of both delays (375 ps) lie half a step off its multiples, as
* the loop bench keeps them (benches/cosim/controls_logic.sp).
.options klu abstol=1e-10 vntol=1e-5 itl1=500
.tran 7p {tstop} 0 16.6667p

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(vctrl) v(xdut.up) v(xdut.dn) v(acqup_i) v(acqdn_i) v(pdrst_i) v(injen_i)
save v(pumpen_i) v(st3) v(st2) v(st1) v(st0)
run
wrdata acq.dat v(vctrl) v(xdut.up) v(xdut.dn) v(acqup_i) v(acqdn_i) v(pdrst_i) v(injen_i) v(pumpen_i) v(st3) v(st2) v(st1) v(st0)
.endc
.end
