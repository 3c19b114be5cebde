.. --------------------------------------------------------------------------
.. design_review.rst   failing cases found in the plan, and their cover
.. --------------------------------------------------------------------------

=====================
hohmdll design review
=====================

1. Scope
========

The plan of hohmdll was read before any design work, and each fault that could be shown with a
concrete failing case was fixed in the plan. Cases R1 to R9 come from the first reading of the
plan, and cases S1 to S6 from a second reading of the plan and the specification, in which nothing
was simulated. Cases F1 to F8 come from a reading of the first transistor loop's netlists and of
its loop bench waveforms at tt, when the loop settled with FB 152 ps ahead of REF, and F9 from the
loop at three corners. Cases F10 to F14, C1 and C2 come from a reading of the loop at three
corners on the drawn line, its netlists and its loop bench waveforms. Cases C3 and C4 come from
running the shipped logic in the transistor loop and through the stock OpenROAD flow, and F15, F16
and F19 from a reading of standby, the flow and the datasheet with the logic in the loop. F17 and
F18 of the same reading are in the table and not fixed yet. F20 comes from driving the transistor
detector with the pins that the sequencer gives it in FLL. The table gives
the case, its severity, the fix and what covers it now. "Not covered yet" means that no test or
run of the project exercises the case today.

2. Findings
===========

The findings and their cover are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A divide-by-N clocked on one tap edge holds SEL for a whole ring period, so the injected
       edge comes back to FB while the mux still passes REF and the injected cycle stretches by
       about 357 ps at 700 MHz.
     - blocks lock
     - SEL is the terminal count gated by the opposite tap phase, about T_ring/2 wide and centred
       on the Nth FB rising edge.
     - selcnt bench (``make selcnt-bench``, doc/benches/selcnt_sel.txt) at 350 and 700 MHz at
       tt, and the deterministic_jitter row of the loop bench. In the bench the window opens 424 ps
       before the framed edge and closes 240 ps after it, so it is not centred yet. No committed
       bench measures the window inside the loop.
   * - R2
     - The frequency loop admits a 3.1 % error at its exit, 625 ps at the first window, outside
       the gated detector's capture range, and an unpaired edge leaves DN on for a whole
       reference period.
     - blocks lock
     - Aligned start (ring parked, select counter reset, restart by a REF edge), exit at zero
       error over a 128-cycle gate, detector cleared when SEL falls.
     - pd bench (``make pd-bench``, doc/benches/pd_window.txt) with REF outside the window; the
       loop bench starts from an aligned start with 200 ps of error. The frequency loop's exit at zero
       error: the logic bench (bench logic, cold_lock_n7 and cold_lock_n14 at every parameter
       set) and the cold_lock row of the model bench.
   * - R3
     - INJEN reached only the detector, so the mux injected during the search and the frequency
       loop, and the pump was off during the frequency loop.
     - blocks cold lock
     - selcnt's INJEN holds SEL low; the pump is on from the frequency loop onward.
     - selcnt bench (SEL stays low with INJEN low). The logic's outputs per state are checked
       by the logic bench (search_fail cases: injection never entered).
   * - R4
     - A WRAP pulse one ring period wide is caught by a 20 ns sampling clock about 7 % of the time.
     - blocks cold lock
     - WRAP clocks a Gray-coded counter in the logic instead of being sampled (see also S6).
     - Logic bench (every frequency-loop gate counts WRAP through the Gray counter), and the
       flow bench in every sign-off run, which times WRAP as a clock at the top band's ff_cold
       rate over 7 (5.94 ns) with only the synchronisers' first stages excepted (rows
       setup_slack_slow to hold_slack_fast).
   * - R5
     - From the preset point a band reaches only part of its span, so the frequency loop can stall
       at a window edge while the next band would lock.
     - blocks lock
     - The band steps by one when the count error stops shrinking at a window edge; SEARCH_FAIL
       only when band 0 is too fast or band 7 too slow.
     - Logic bench: search_fail_slow and search_fail_fast, and band steps in the cold-lock
       cases.
   * - R6
     - Bias start-up after standby spends up to 25 of the 40 relock cycles.
     - misses relock margin
     - The bias stays on in standby and the ring is parked by the mux's EN; relock is counted
       from the wake request.
     - relock row of the model bench (logic timed under Icarus after 1 ms of standby with the
       corner's droop). Standby on transistors is not covered yet. The dline has separate
       enables for the mux and the bias.
   * - R7
     - A write of N while locked reaches selcnt mid-count and leaves no path back to lock.
     - blocks lock
     - A write of N, enable or band override returns to RESET; N reaches selcnt only while its
       RSTN is low.
     - Logic bench: n_written_fll and n_written_standby at every parameter set. selcnt reloads
       its start code at every terminal count, and the logic changes the code only while
       CNTRSTN is low.
   * - R8
     - A pump current set by a resistor and a MIM capacitor spreads about 2:1 over corners, so the
       loop gain leaves its window at ss_hot.
     - misses bandwidth
     - Pump current from a switched-capacitor reference clocked by REFD.
     - cp bench (``make cp-bench``, doc/benches/cp_gain.txt) at tt and the crossings. The
       bandwidth and peaking rows of the model bench at every corner.
   * - R9
     - A band plan set at tt cannot cover the corners, because the source cancels threshold but
       not mobility.
     - misses range
     - Range designed at ff_cold (bottom) and extracted ss_hot (top), band span of at least 1.45
       and a base leg of 2.5 to 3 units.
     - range_low, range_high and band_overlap rows of the dl bench (benches/dl.sp) at tt, ss_hot
       and ff_cold on the extracted line, in signoff/hohmdll.toml and, for range_high, in
       signoff/dline.toml on Magic's own extraction (835.4 MHz at ss_hot against the plan's
       760 MHz), and the dl bench at the crossings on the extracted line (doc/crossings.rst).
   * - S1
     - EARLY and LATE defined as "still high 100 ps after the reset" are either never set or set
       every cycle, so lock detection cannot work.
     - blocks lock detection
     - EARLY or LATE is set when UP or DN has been high alone for about 100 ps before its
       partner rises, and is held until the next window opens.
     - pd bench at 0, 100 and 300 ps of error (the flags set at about 70 ps); the model's
       detector run puts the flag threshold at 27 ps at the pins. The logic bench's loss_of_lock
       case at every parameter set.
   * - S2
     - N written from 7 to 14 in standby gives a false lock at half the frequency, because the
       band and VCTRL still give 350 MHz and SEL opens on every second REF edge.
     - blocks lock
     - A write of N restarts from RESET in every active state, and the next wake goes to RESET
       when N was written in standby.
     - Logic bench: n_written_standby at every parameter set.
   * - S3
     - The aligned start is not timed by the REF edge: a counter reset to zero holds SEL low and
       the ring restarts from FB as soon as EN rises.
     - blocks lock
     - selcnt resets to its terminal count, so SEL follows the gating tap and is high while the
       ring is parked; EN and the counter are released while REF is low, and the detector is
       held in reset until the restart edge has passed.
     - selcnt bench (the first window after reset frames FB edge N); the loop bench starts this
       way, releasing the ring 1 ns after the falling REF edge. The logic releases RINGEN,
       CNTRSTN and PDRSTN on REFD's falling edge (logic bench, every cold-lock case).
   * - S4
     - The logic cannot see VCTRL, so the frequency loop can settle outside the pump's
       compliance.
     - blocks lock at ff_cold
     - Two comparator outputs that show VCTRL below 0.45 V or above 1.25 V; the band steps when
       one is set.
     - vwin bench (``make vwin-bench`` and doc/benches/vwin.CORNER.txt) at the three corners and
       the crossings; the logic bench's cold-lock cases step the band on VLO and VHI.
   * - S5
     - The model-agreement row passes with the loop gain wrong by three times, because the
       injected edge moves CLKOUT by the whole step in both.
     - misses bandwidth unseen
     - Compare the change of N·T_ring per reference cycle after the step, normalised to its
       peak.
     - Bench agree compares exactly this change, and a test of the model code shows that a loop
       gain off by a factor of 2 fails the row (tests/test_model_agree.py). The row itself
       misses, see signoff/pending.
   * - S6
     - WRAP toggling once a count gives one rising edge every 2N ring periods, so a counter
       clocked by it counts at half rate.
     - blocks cold lock
     - WRAP is one pulse, with one rising edge, every N ring periods.
     - selcnt bench (WRAP period of 20.0 ns at N = 14).
   * - F1
     - The pump's steering pairs had a moment in each crossing with neither switch on, so CUP
       charged to 1.48 V and released that charge into VCTRL, and CDN fell to 0.47 V while DN
       was on. The loop settled with DN 88 ps wider than UP.
     - blocks lock
     - Each steering gate has its own inverter inside cp, strong on the edge that turns its
       switch on, so both switches of a pair conduct through the crossing. The DN switches are
       LVT and 2 um wide, so their channel charge no longer grows at low VCTRL. UP and UPB (DN
       and DNB) come from equal paths in pd. The charge bench had opened the window while FB was
       still falling, which set DN early (doc/failures/pd-window-open-droop.md).
     - pdcp_charge bench (``make pdcp-charge``, schematic at tt): 200 ps UP and DN charges
       +1.20, -0.87 and -0.12 % apart at VCTRL 0.5, 0.9 and 1.2 V, zero of net charge at +3.2,
       +1.7 and 0.0 ps. The static_phase_error row (pdcp bench, 16 mismatch samples) misses,
       see signoff/pending.
   * - F2
     - The detector compared a 46 ps REF edge with a 170 ps FB edge, about 60 ps of the offset.
     - blocks lock
     - REF reaches the mux and the detector as REFM, through two replicas of the starved stage
       on the ring's filtered bias.
     - Loop bench at every corner on the extracted line: ref_rise_ps and fb_rise_ps (20 to 80 %),
       13.7 % and 15.0 % apart at ss_hot and ff_cold and 18 % at tt (detector_edge_match in
       signoff/pending), and the lock and lock_typical rows. In the layout REFM's track carries as
       much wiring as FB's return (doc/failures/dline-layout-window-close.md).
   * - F3
     - The mux passed a sharp REF 30 ps faster than the starved FB, so the injected cycle was
       short even at zero offset.
     - misses deterministic jitter
     - The same REFM shaping as F2.
     - dl_tune mux skew circuit with the loop's real edges (``make dl-tune``, mux_skew_ps, tt,
       schematic), and the deterministic_jitter row at every corner on the extracted line, which
       misses at ss_hot (doc/failures/loop-extracted-deterministic-jitter.md).
   * - F4
     - The ring's bias read the pump side of the hold switch, which moved 24 mV within each
       comparison.
     - adds ripple
     - lf has ports ICP and VCTRL. The hold switch isolates the pump alone, and dl_bias reads
       the capacitor node.
     - Loop bench: vctrl_ripple_mv at every corner, below 1 mV against the 3 mV target (README,
       section 2).
   * - F5
     - The select window came too late at ss_hot, because SEL drives about 70 fF in the loop
       and the selcnt bench drove it with 40 ps tap edges.
     - blocks lock at ss_hot
     - SEL is a NAND3 of the delayed tap, the terminal count and INJEN with a 32/13 um driver,
       the terminal count is faster, and the tap delay is set from the start code by two
       switched MIM capacitors, so the window keeps its share of the period from 350 to
       700 MHz.
     - selcnt_window bench (``make selcnt-window``, ring-shaped taps, real pd and dl_mux loads,
       350 and 700 MHz): within 0.20 to 0.30 of a period at tt and ff_cold; at ss_hot SEL rises
       0.187 and falls 0.325 of a period from the framed edge at 700 MHz, still late, and the
       miss is on the pending list. The loop locks at ss_hot (lock row).
   * - F6
     - One acquisition pulse moves the ring by about 1.1 to 1.3 %, as much as the frequency
       loop's zero bin.
     - blocks cold lock
     - Matched acquisition pulses of 0.22 to 0.43 ns, the DN pulse ended by its own pull-up, and
       the logic gives two pulses a count of error, with the requests changed on REFD's falling
       edge.
     - acq_step bench (``make acq-step``): 0.369 and 0.355 % at tt, 0.469 and 0.459 % at ss_hot,
       0.266 and 0.277 % at ff_cold, and at most 0.42 % at the crossings (doc/crossings.rst).
       The logic bench's cold-lock cases at every parameter set.
   * - F7
     - Block benches ran plain ngspice through the kit's .lib section, and the same loop settled
       1.3 % of frequency apart from the sign-off run. The .lib section names the same model
       files; the difference lies in ngspice's settings (ngbehavior=hsa in the sign-off runs).
     - misleads design
     - ``make build/sim/CORNER.spice`` writes the continuous models, corner and passive files,
       temperature and supply that the sign-off runs use, for the three corners and the four
       crossings. Every block bench includes the tt header, ``make doc/benches/NAME.CORNER.txt``
       swaps it, and a .spiceinit in the project's root gives plain ngspice runs the sign-off
       runs' settings (doc/failures/bench-ngspice-settings.md). The loop and model benches run
       through $SIGNOFF_HEADER.
     - Every bench record in doc/benches/ names its make target and corner; the loop presets
       come from the loop bench's own run at the corner.
   * - F8
     - ``make lock-plot`` stopped before the plot when a row was missed, and a pending row
       overstated the loop bench's run time.
     - misleads users
     - The plot is written whatever the verdict, and the target then exits with it. The run time
       is stated as measured.
     - ``make lock-plot`` on a fresh clone; the run time in doc/failures/loop-bench-runtime.md.
   * - F9
     - At ff_cold the loop deck's operating point failed with ngspice's SPARSE solver and the
       transient started without the pump reference's .ic (VG 1.736 V for 0.681 V), so the
       loop pulled the wrong way for 35 cycles and the jitter and agree figures there were
       taken while it settled.
     - misleads design
     - The transient decks use KLU, which keeps the .ic, and measure.loopbench refuses a run
       whose pump reference starts more than 10 mV from it
       (doc/failures/loop-pump-reference-dropped-ic.md).
     - Loop bench at every corner (pump_ref_start in its log) and tests/test_loopbench.py.
   * - F10
     - The lock flags come from an RC race in pd, so their thresholds follow the corner: 46 and
       88 ps at tt, and at ss_hot EARLY is never set on the extracted line, so the model and
       agree benches stop and no model figure exists there.
     - blocks rows
     - Fixed in pd: each inner node drives two plain inverters, and EARLY is set when UP's
       delayed edge finds DN idle (LATE the mirror), into a latch cleared once when SEL opens
       and held off once REF has armed the detector. The logic samples the flags on REFD's
       falling edge. With the loop's edges the thresholds at N = 14 lie between 56 and 115 ps
       and within 28.4 ps of each other at the three corners and the four crossings (pd_flags
       bench, schematic pd with the extracted line's edges), and the model bench now measures
       every model figure at ss_hot. Two parts stay open (pd_flag_threshold in
       signoff/pending): at N = 7 the DN delay that C6 adds grows with the 650 to 760 ps edges
       and holds the thresholds apart at five of seven corners (doc/failures/pd-flag-n7-offset.md),
       and at ss_hot the model's detector run at the loop's lock point (band 7, 1.18 V) puts
       them 58.5 ps apart at N = 14 (model bench in the sign-off run of .ci/run at ec87650,
       extracted line; doc/failures/pd-flag-model-ss-hot.md).
     - The model bench's detector runs at N = 14 and 7 at every corner in every sign-off run
       (flag_early_n14_ps and its kin), the pd_flags bench at every corner and crossing
       (``make crossings``, outside CI), and the loop bench's flag_margin_ns, the least time
       from a flag edge to REFD's falling edge.
   * - F11
     - dl_mux hands the ring back break-before-make, so OUT falls on na when the window closes
       late, and REFM couples into the weakly held na. The injected cycle is 38 ps short at
       ss_hot, and the period in which REF falls 12 to 22 ps short at every corner.
     - misses a row
     - Not fixed yet. The planned fix is a make-before-break hand-back, a firmly held na and a
       window taken from the ring through a starved replica stage (deterministic_jitter,
       select_window_slow_corners and mux_ref_level_drift in signoff/pending).
     - Not covered yet. The loop bench's deterministic_jitter at ss_hot shows the miss today.
   * - F12
     - The frequency loop steps the band on a stalled error without a window flag, with a fixed
       pulse count, so the cold lock at N = 7 does not end within 30 us at ff_cold, and with a
       window flag stuck high it never reaches SEARCH_FAIL.
     - misses a row
     - Fixed in mdll_sequencer: a band step only on VLO or VHI, a pulse count taken as a secant
       from the last two gates, a burst of pulses towards the window edge the new band was
       entered from, a one-count error at a window edge settled by one more gate before the
       band steps, lock counted only with VLO and VHI low, and SEARCH_FAIL after 16 gates
       (logic/README.md, doc/failures/logic-fll-stall-step.md, logic-fll-band-placement.md,
       logic-fll-edge-check.md). vwin releases VLO and
       VHI 1.16 to 1.69 us after EN at every corner and crossing (``make
       doc/benches/vwin.CORNER.txt``, schematic; doc/failures/vwin-ready-delay.md), and the
       first gate waits 2 us after EN.
     - The logic bench's cases with the plant sets that ``make plant-cases`` writes from the
       model bench's runs at tt, ss_hot and ff_cold, the cases vhi_stuck_high and
       vlo_stuck_high, and cold_lock at every corner in every sign-off run.
   * - F13
     - The detector's 0.84/0.15 um LVT inputs carry most of the static phase error's mismatch,
       about 14 ps at 3 sigma before the pump adds its own (an estimate from the kit's
       parameters).
     - misses a row
     - Fixed in pd: LVT inputs of 2.7/0.3 um, the inverters after the set cells and the output
       stages in LVT at L = 0.2 um, and the drivers of the pump's DN switches in LVT, each sized from
       20 mV gate-offset runs against one budget written beside the devices. The kit's
       nfet_01v8 model scales its mismatch by a geometry factor, 1.8 times the area rule at
       2/0.15 um, so nfet_01v8 inputs missed (doc/failures/pdcp-nfet-geometry-mismatch.md).
       UP and UPB, DN and DNB cross within 5 ps at the three corners, and the 16 samples give
       3.42 to 12.54 ps (sign-off run of .ci/run at ec87650). The heavier inputs made the
       deterministic jitter at ss_hot worse (F11).
     - The pdcp bench's 16 samples at tt, in every sign-off run.
   * - F14
     - The preset switch's drain junction leaks onto VCTRL in HOLD, 7.8 mV over 1 ms at ss_hot
       against 5 mV, and entering HOLD lifts VCTRL by 17 to 19 mV (scratch runs, an estimate).
     - misses a row
     - Fixed in lf: the preset ties the pump side (ICP) to the divider and reaches VCTRL through
       the closed hold switch, and a dummy the size of the hold PMOS, driven by HOLDB, takes back
       its charge. The hold bench gives a droop of +1.81 mV over 1 ms at ss_hot (was -6.78 mV on
       the same bench) and steps of -0.70 and -0.29 mV on entering and leaving HOLD (was 9.12 and
       -9.95 mV), schematic (doc/failures/lf-preset-leakage.md, lf-hold-charge.md).
     - The hold transient of lf and cp at the lock VCTRL in the model bench at every corner of
       every sign-off run (measure/holdrun.py), whose droop the model's relock row uses, and the
       hold bench at tt, ss_hot and ff_cold (``make doc/benches/hold.CORNER.txt``), and the
       standby run with the wake on transistors in the loop bench (measure/standbybench.py, row
       standby_droop), every corner of every sign-off run.
   * - C1
     - The faults pd_reset_delay and band_legs reran whole rows at every corner, so one clean
       clone's .ci/run took 132 min and signoff stopped pd_reset_delay at its time-out.
     - stops CI
     - pd_reset_delay runs a short check of its own, the pdcp bench at tt on two mismatch
       samples. band_legs ran the model bench at tt twice (17 min a run); it now reruns the dl
       bench's kn_band_spread row, under a minute at three corners
       (doc/failures/ci-runtime-extracted.md, ci-runtime-detector-runs.md).
     - The faults stage of ``signoff run signoff/hohmdll.toml`` in every .ci/run.
   * - C2
     - The dl bench loads the line's taps with minimum inverters, so range_high's margin at
       ss_hot is likely nearer 7 % than the 11.5 % it prints.
     - misleads design
     - Not fixed yet.
     - Not covered yet.
   * - C3
     - With the shipped logic driving the transistor loop through d_cosim, the enable write never
       reached the sequencer: refrx gives no REFD while EN is low, and EN came from the
       sequencer, which runs on REFD (doc/failures/loop-cosim-refd-enable.md).
     - blocks start-up
     - EN is the OR of CTRL.ENABLE and the sequencer's EN, so the write raises it at once and a
       disable lowers it once the sequencer has taken it.
     - Logic bench case enable_gated_reference, whose REFD runs only while EN is high (one
       failed check with the logic before the fix, none after).
   * - C4
     - The frequency loop's gate-end decision (WRAP decode, count error, division and product)
       took 57.6 ns in one 20 ns REFD cycle at the slow corner, -38.107 ns of setup slack in the
       first flow run (doc/failures/logic-fll-ratio-timing.md).
     - misses a row
     - The count error is registered at the gate's end, and a restoring divider and the product
       take 11 cycles before the train starts, with the same arithmetic.
     - The flow bench's setup_slack_slow row in every sign-off run, and the logic bench.
   * - F15
     - The sequencer parked the ring half a cycle before OUTEN fell. A parked ring leaves CKO high
       and outbuf takes OUTEN only while CKO is low, so CLKOUT stayed at VDD through standby
       (1.80, 1.71 and 1.89 V at tt, ss_hot and ff_cold in the standby bench on a2f2767), and a
       park near a TAPB edge could cut CLKOUT's last phase short while LOCK was high.
     - glitches the cores' clock
     - Fixed in mdll_sequencer: every exit from LOCKED passes through LEAVE, where LOCK and OUTEN
       fall while the ring still runs and is injected, and the ring is parked 1.5 cycles later
       (or injection stops 2 cycles later on a loss of lock). OUTEN and LOCK come from one
       register, so the clock returns only with LOCK (logic/README.md, section 3;
       doc/failures/standby-clock-stops-high.md).
     - The loop bench's standby run at every corner in every sign-off run (rows clock_stop,
       clock_phase_high, clock_phase_low and clock_standby_level, from two cycles before the
       entry to two cycles after OUTEN's return), and the logic bench's check of OUTEN and LOCK
       against RINGEN and INJEN on every exit from LOCKED (exit_margin_ns, 30 ns at least).
   * - F16
     - The logic's 365 flops had no clock gating and no figure counted the logic's power, which
       alone takes about the standby budget; the pump and the line's bias took 1.97 mW of core
       power in standby against 0.6 mW.
     - misses a row
     - The sequencer, the flag and WRAP synchronisers and the registers get their clocks through
       seven sky130_fd_sc_hd__dlclkp gates, closed in STANDBY (logic/README.md, section 5.1), and
       the band pins go to 000 in STANDBY while the band register keeps the code, so the line's
       bias keeps only its base leg. The logic's power comes from OpenSTA's report_power on the
       routed netlist with activity from a lock and a standby window on the plant
       (``make logic-power``) and is added to the power and standby_power rows. A pump that turns
       itself off with EN low was built and taken out again, because the loop's transient stopped
       at ff_cold with it (doc/failures/cp-standby-power-down.md), so the pump still takes about
       1.1 mW in standby and standby_power is open (signoff/pending).
     - The standby run's standby_power row at tt and the loop bench's power row, each with the
       logic's part printed (standby_power_logic_mw, power_logic_mw), in every sign-off run.
   * - F17
     - The make-before-break hand-back of F11 alone leaves most of the short injected cycle,
       because the extracted line's window closes near 0.36 of a period, after FB's slow falling
       edge has begun (62.94 ps p-p at ss_hot in the sign-off run of 54a60d4).
     - misses a row
     - Not fixed yet (deterministic_jitter and select_window_slow_corners in signoff/pending).
     - Not covered yet by a hand-back bench. The loop bench's deterministic_jitter at ss_hot
       shows the miss in every sign-off run.
   * - F18
     - At ss_hot the top band locks 700 MHz at 1.160 V, 87 mV below VHI, whose spread is about
       36 mV sigma, so a part whose VHI falls below its lock point ends in SEARCH_FAIL.
     - yield
     - Not fixed yet (vwin_mismatch in signoff/pending).
     - Not covered yet. No mismatch run of vwin is part of the project.
   * - F19
     - In LOCKED the sequencer watched only EARLY and LATE, so with the select counter stopped
       (no WRAP, no window, no flag) LOCK and OUTEN stayed high for 200 cycles while the ring ran
       free.
     - false lock indication
     - A WRAP monitor in INJECT and LOCKED keeps a balance of WRAP counts against REFD cycles and
       flags a cycle when it reaches two either way; a flagged cycle is one with EARLY, LATE, VLO,
       VHI or such a slip. A standby request in SEARCH_FAIL parks the core, and PRESET is off in
       SEARCH_FAIL (logic/README.md, sections 3 and 3.1).
     - The logic bench's cases wrap_stop_locked (LOCK falls 10 cycles after WRAP stops and stays
       low), vhi_locked (8 cycles) and search_fail_standby at tt, ss_hot and ff_cold, in every
       sign-off run.
   * - F20
     - The sequencer held PDRSTN low in FLL, so ACQUP and ACQDN moved no charge.
     - no lock
     - PDRSTN high in FLL.
     - The model bench's acquisition run (acq_* rows), every corner.
   * - C5
     - The clean-clone .ci/run of af75b70 took 2 h 8 min here and was stopped at 2 h on CI:
       the standby bench, the longest deck, started 31 to 40 minutes into the spec stage
       because signoff starts benches in the order of their rows; band_legs ran two model
       benches of 17 minutes; the flow took two cores while six stood idle.
     - stops CI
     - The loop bench runs the standby run beside its lock transient from one preset search
       (measure/loopstandby.py); band_legs reruns kn_band_spread on the dl bench; the flow
       takes six cores, with the same routed result as at two
       (doc/failures/ci-runtime-detector-runs.md).
     - The stage times that every .ci/run prints: 2625 s in the clean-clone run of c6842d7,
       spec stage 2180 s, faults stage 122 s.
   * - C6
     - The ring gain Kn of each band had no row, so a bias leg whose VCTRL part is wrong in one
       band showed only through the model's bandwidth rows, two benches later.
     - misleads design
     - Row kn_band_spread: the largest band's Kn over the smallest's, from the dl bench's band
       edges, at most 1.439 from the architecture's ±18 % (measure/dl.py).
     - The dl bench at every corner of every sign-off run, and the band_legs fault
       (tests/faults/band_legs.patch), which it catches at every corner.
   * - C7
     - Light tap loads put the dl bench's band 7 8 % high; in mdll_core it reached 654.1 MHz
       slow and cold.
     - no lock
     - mdll_core's loads in the bench; stronger threshold compensation; 1:1.4 mirrors.
     - Rows range_high_ss_cold and band_overlap_ss_cold.
