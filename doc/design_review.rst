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
its loop bench waveforms at tt, when the loop settled with FB 152 ps ahead of REF. The table gives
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
       loop bench starts from an aligned start with 200 ps of error. The frequency loop's exit and cold_lock
       are not covered yet (logic and model not built).
   * - R3
     - INJEN reached only the detector, so the mux injected during the search and the frequency
       loop, and the pump was off during the frequency loop.
     - blocks cold lock
     - selcnt's INJEN holds SEL low; the pump is on from the frequency loop onward.
     - selcnt bench (SEL stays low with INJEN low). The logic's pump enable per state is not
       covered yet (logic not built).
   * - R4
     - A WRAP pulse one ring period wide is caught by a 20 ns sampling clock about 7 % of the time.
     - blocks cold lock
     - WRAP clocks a Gray-coded counter in the logic instead of being sampled (see also S6).
     - Not covered yet (logic and flow not built).
   * - R5
     - From the preset point a band reaches only part of its span, so the frequency loop can stall
       at a window edge while the next band would lock.
     - blocks lock
     - The band steps by one when the count error stops shrinking at a window edge; SEARCH_FAIL
       only when band 0 is too fast or band 7 too slow.
     - Not covered yet (logic not built).
   * - R6
     - Bias start-up after standby spends up to 25 of the 40 relock cycles.
     - misses relock margin
     - The bias stays on in standby and the ring is parked by the mux's EN; relock is counted
       from the wake request.
     - Not covered yet (standby and model not built). The dline has separate enables for the
       mux and the bias.
   * - R7
     - A write of N while locked reaches selcnt mid-count and leaves no path back to lock.
     - blocks lock
     - A write of N, enable or band override returns to RESET; N reaches selcnt only while its
       RSTN is low.
     - Not covered yet. selcnt reloads its start code at every terminal count, so the code must
       change only while RSTN is low, which the logic must ensure; the logic is not built.
   * - R8
     - A pump current set by a resistor and a MIM capacitor spreads about 2:1 over corners, so the
       loop gain leaves its window at ss_hot.
     - misses bandwidth
     - Pump current from a switched-capacitor reference clocked by REFD.
     - cp bench (``make cp-bench``, doc/benches/cp_gain.txt) at tt. The bandwidth and peaking rows
       are not covered yet (model not built).
   * - R9
     - A band plan set at tt cannot cover the corners, because the source cancels threshold but
       not mobility.
     - misses range
     - Range designed at ff_cold (bottom) and extracted ss_hot (top), band span of at least 1.45
       and a base leg of 2.5 to 3 units.
     - range_low, range_high and band_overlap rows of the dl bench (benches/dl.sp) at tt, ss_hot
       and ff_cold on the schematic; the extracted top band and the crossings are not covered yet.
   * - S1
     - EARLY and LATE defined as "still high 100 ps after the reset" are either never set or set
       every cycle, so lock detection cannot work.
     - blocks lock detection
     - EARLY or LATE is set when UP or DN has been high alone for about 100 ps before its
       partner rises, and is held until the next window opens.
     - pd bench at 0, 100 and 300 ps of error (the flags set at about 70 ps). The logic's use of
       the flags is not covered yet.
   * - S2
     - N written from 7 to 14 in standby gives a false lock at half the frequency, because the
       band and VCTRL still give 350 MHz and SEL opens on every second REF edge.
     - blocks lock
     - A write of N restarts from RESET in every active state, and the next wake goes to RESET
       when N was written in standby.
     - Not covered yet (logic not built); the case is on the pending list.
   * - S3
     - The aligned start is not timed by the REF edge: a counter reset to zero holds SEL low and
       the ring restarts from FB as soon as EN rises.
     - blocks lock
     - selcnt resets to its terminal count, so SEL follows the gating tap and is high while the
       ring is parked; EN and the counter are released while REF is low, and the detector is
       held in reset until the restart edge has passed.
     - selcnt bench (the first window after reset frames FB edge N); the loop bench starts this
       way, releasing the ring 1 ns after the falling REF edge. The logic's release on REFD's
       falling edge is not covered yet.
   * - S4
     - The logic cannot see VCTRL, so the frequency loop can settle outside the pump's
       compliance.
     - blocks lock at ff_cold
     - Two comparator outputs that show VCTRL below 0.45 V or above 1.25 V; the band steps when
       one is set.
     - Not covered yet (comparators and logic not built); the case is on the pending list.
   * - S5
     - The model-agreement row passes with the loop gain wrong by three times, because the
       injected edge moves CLKOUT by the whole step in both.
     - misses bandwidth unseen
     - Compare the change of N·T_ring per reference cycle after the step, normalised to its
       peak.
     - Not covered yet (model and agree bench not built); the case is on the pending list.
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
       LVT. UP and UPB (DN and DNB) come from equal paths in pd.
     - pdcp_charge bench (``make pdcp-charge``): zero of net charge within 7 ps at VCTRL 0.5,
       0.9 and 1.2 V. The charges of 200 ps UP and DN pulses differ by 16 to 21 %, against the
       2 % asked, so the balance is not covered yet (doc/failures/pd-edge-shape-balance.md).
       The static_phase_error row (16 mismatch samples) is not built yet.
   * - F2
     - The detector compared a 46 ps REF edge with a 170 ps FB edge, about 60 ps of the offset.
     - blocks lock
     - REF reaches the mux and the detector as REFM, through two replicas of the starved stage
       on the ring's filtered bias.
     - Loop bench: ref_rise_ps and fb_rise_ps (20 to 80 %) at every corner. lock_typical row.
   * - F3
     - The mux passed a sharp REF 30 ps faster than the starved FB, so the injected cycle was
       short even at zero offset.
     - misses deterministic jitter
     - The same REFM shaping as F2.
     - dl_tune mux skew circuit with the loop's real edges (``make dl-tune``, mux_skew_ps), and
       the deterministic_jitter row.
   * - F4
     - The ring's bias read the pump side of the hold switch, which moved 24 mV within each
       comparison.
     - adds ripple
     - lf has ports ICP and VCTRL. The hold switch isolates the pump alone, and dl_bias reads
       the capacitor node.
     - Loop bench: vctrl_ripple_mv at every corner (no limit of its own; the target is 3 mV).
   * - F5
     - The select window came too late at ss_hot, because SEL drives about 70 fF in the loop
       and the selcnt bench drove it with 40 ps tap edges.
     - blocks lock at ss_hot
     - Not fixed yet. The window path must be timed for the real taps and load at every corner.
     - Not covered yet. The selcnt bench still runs at tt with ideal taps, and the lock row is
       open at ss_hot.
   * - F6
     - One acquisition pulse moves the ring by about 1.1 to 1.3 %, as much as the frequency
       loop's zero bin.
     - blocks cold lock
     - Not fixed yet. Acquisition pulses must each move the ring by at most 0.5 %.
     - Not covered yet (logic and frequency loop not built).
   * - F7
     - Block benches ran plain ngspice through the kit's .lib section, and the same loop settled
       1.3 % of frequency apart from the sign-off run. The .lib section names the same model
       files; the difference lies in ngspice's settings (ngbehavior=hsa in the sign-off runs).
     - misleads design
     - ``make build/sim/tt.spice`` writes the continuous models, corner and passive files that
       the sign-off runs include, every block bench includes it, and a .spiceinit in the
       project's root gives plain ngspice runs the sign-off runs' settings
       (doc/failures/bench-ngspice-settings.md).
     - Every bench record in doc/benches/ names its make target; the loop presets come from
       runs with these models.
   * - F8
     - ``make lock-plot`` stopped before the plot when a row was missed, and a pending row
       overstated the loop bench's run time.
     - misleads users
     - The plot is written whatever the verdict, and the target then exits with it. The run time
       is stated as measured.
     - ``make lock-plot`` on a fresh clone; the run time in doc/failures/loop-bench-runtime.md.
