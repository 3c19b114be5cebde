*------------------------------------------------------------------------------
* controls_logic.sp   loop deck control pins from the shipped logic
*------------------------------------------------------------------------------

* The logic leaves reset, takes the configuration written over APB and parks
* the ring for 4 cycles in ALIGN within 11 reference cycles.
.param precycles=11

* logic
* logic/*.sv under Icarus, compiled into the run folder with the testbench
* mdll_logic_cosim.sv. EN is held high from 0.4 ns until the logic's own EN
* rises, so that REFD runs from the first reference edge
* (doc/failures/loop-cosim-refd-enable.md). The configuration is written at
* 10 ns, and ALIGN is entered at trestart - 4.25 tref with REFD low, so the
* ring is released on the falling edge before the restart edge.
acore [drefd dwrap dearly dlate dvlo dvhi]
+     [den dring dcnt dpdrst dinjen dn3 dn2 dn1 dn0 db2 db1 db0
+      dacqup dacqdn dpumpen dpreset dhold douten dlock dst3 dst2 dst1 dst0] logic_cosim
.model logic_cosim d_cosim simulation="ivlng" delay=325p
+ sim_args=["mdll_logic_cosim.vvp" "+band=3" "+n=14" "+en_assist=1"
+           "+config_ns=10" "+align_ns=145"]

* bridges
* Inputs switch at half the supply and outputs swing rail to rail with
* 100 ps edges. The 50 ps input and 325 ps output delays stand for the
* logic's input buffers and clock-to-output. The output delay and the sum of
* both are kept half a step off multiples of the time step limit
* (tring/200), because an output due exactly on a time point stopped the run
* with a time step of 1e-23 s. LOCK and the state code are brought out for
* the waveform files only.
ain   [refd wrap early late vlo vhi] [drefd dwrap dearly dlate dvlo dvhi] core_in
aout  [den dring dcnt dpdrst dinjen dn3 dn2 dn1 dn0 db2 db1 db0
+      dacqup dacqdn dpumpen dpreset dhold douten dlock dst3 dst2 dst1 dst0]
+     [core ring cnt pdrst injen n3 n2 n1 n0 b2 b1 b0
+      acqup acqdn pumpen preset hold outen lock st3 st2 st1 st0] core_out
.model core_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model core_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
