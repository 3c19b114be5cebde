# hohmdll control logic

## 1. Design

The control logic starts, calibrates, locks and parks mdll_core. It is synthesisable
SystemVerilog, one module a file, with mdll_logic as its top. The sequencer (mdll_sequencer) runs
on REFD, the 50 MHz reference buffered for the logic. The registers (mdll_apb) sit on an APB3 slave
whose PCLK is asynchronous to REFD, and every value crosses between the two clocks by a toggle
handshake. WRAP clocks a 10-bit Gray counter (mdll_wrap_counter) that REFD samples through a
two-flop synchroniser at each end of a gate, so a sample is never more than one count off. EARLY,
LATE, VLO and VHI pass through two-flop synchronisers as well. The detector holds EARLY and LATE
in latches from about 0.3 ns after a REF edge until the next window opens, a quarter of a ring
period before the next edge, so their first flop is clocked on the falling edge of REFD, 10 ns
clear of both, and the second on the rising edge. RINGEN, CNTRSTN, PDRSTN, ACQUP and ACQDN change on
the falling edge of REFD and every other output on its rising edge. Every flop is reset
asynchronously by PRESETn, which is released synchronously in each clock domain.

Flops that only load on a condition get their clock through the kit's clock-gate cell
(section 5.1), and the sequencer's clock stops while the core is parked.

## 2. Ports

The ports of mdll_logic are listed below. The outputs toward the core are the control ports of
mdll_core (README.md, section 4).

| port | direction | function |
|---|---|---|
| PCLK, PRESETn | in | APB clock and the active-low reset of the whole block |
| PSEL, PENABLE, PWRITE, PADDR[7:0], PWDATA[31:0] | in | APB3 request |
| PRDATA[31:0], PREADY, PSLVERR | out | APB3 response |
| REFD | in | buffered reference, the sequencer clock |
| WRAP | in | one pulse every N ring periods, asynchronous |
| EARLY, LATE | in | detector flags, asynchronous |
| VLO, VHI | in | VCTRL window comparators, asynchronous |
| EN, RINGEN, CNTRSTN, PDRSTN, INJEN | out | core enable, ring enable, select-counter reset, detector reset, injection enable |
| N3 N2 N1 N0 | out | start code of the select counter for N |
| B2 B1 B0 | out | band code |
| ACQUP, ACQDN, PUMPEN, PRESET, HOLD, OUTEN | out | frequency-loop pulses, pump, preset, hold and output enables |
| LOCK | out | high in LOCKED only |

## 3. States

The sequencer steps through the states below. A change of N, enable or band override returns it to
RESET from every state but RESET. In STANDBY a change of N is kept instead, and the wake then goes
to RESET. Force-search starts SEARCH from every state but RESET. A standby request made before
lock is held until LOCKED is reached, except in SEARCH_FAIL, where it is taken at once.

Every exit from LOCKED (standby, loss of lock, a restart, a write of N and force-search) passes
through LEAVE. LOCK and OUTEN fall at the first edge of LEAVE, while the ring still runs and is
injected, and the exit's own state follows two cycles later. outbuf takes OUTEN into its retiming
latch only while CKO is low, so OUTEN must fall while CKO toggles for the clock to stop low and
whole. RINGEN then falls 1.5 cycles (30 ns) after OUTEN, and INJEN 2 cycles (40 ns) after it on a
loss of lock. A write arriving during LEAVE changes where it goes (RESET before SEARCH before the
original exit) but never shortens it. OUTEN and LOCK come from the same decode and register, so
OUTEN rises only with LOCK.

| code | state | outputs | leaves when |
|---|---|---|---|
| 0 | RESET | EN follows enable, all else low, N code loaded while CNTRSTN is low | enabled, after 3 cycles |
| 1 | BIAS | ring free (INJEN low), PRESET, pump off, band 4 | 50 cycles (1 us) |
| 2 | SEARCH | as BIAS | SAR over 3 bits, each 8 cycles to settle and 32 counting WRAP |
| 3 | FLL | PRESET released, PDRSTN, PUMPEN, ACQUP or ACQDN pulses | zero count error over a 128-cycle gate (to ALIGN), a band step that is not possible or a gate beyond the 16th (to SEARCH_FAIL) |
| 4 | ALIGN | INJEN, ring parked and select counter reset for 4 cycles, then both released on a falling edge, PDRSTN one falling edge later | first window (to INJECT) |
| 5 | INJECT | PDRSTN, INJEN, PUMPEN | lock count of clean cycles, with no flagged cycle (to LOCKED), 64 cycles (to FLL), 64 cycles from a wake (to SEARCH) |
| 6 | LOCKED | as INJECT, with LOCK and OUTEN | loss count of flagged cycles in the last 8, or standby (to LEAVE) |
| 7 | STANDBY | HOLD, ring parked, pump off, band pins low with the band held in the sequencer, OUTEN low | standby cleared (to WAKE, or RESET if N was changed) |
| 8 | WAKE | HOLD released, pump on, band pins driven again, ring still parked | WAKE_CYCLES, 2 cycles (to ALIGN) |
| 9 | SEARCH_FAIL | ring free, PRESET and pump off; with standby requested, as STANDBY | a register write that restarts |
| 10 | LEAVE | as INJECT, LOCK and OUTEN low | 2 cycles (to FLL, STANDBY, RESET or SEARCH, as the exit) |

A flagged cycle is one with EARLY, LATE, VLO or VHI set, or with a WRAP slip (section 3.1).

The core's EN pin is the OR of the sequencer's EN and CTRL.ENABLE itself. refrx gives no REFD while
EN is low, so the enable write raises EN at once, on PCLK, and a disable lowers it only once the
sequencer, still clocked, has taken it. EN is held high while LEAVE lasts, so that a disable
parks the ring before the core is turned off.

The SAR keeps a trial bit when the 32-cycle count is at most 32, that is when the band at the preset
point is not faster than N times the reference. Its last rejected trial is always the band above the
one it keeps, and that trial's count is held for the first FLL gate (section 4). The first 3 cycles
of INJECT are blanked, because the flags of the first window take that long to pass their
synchroniser. A window flag in INJECT also restarts the clean count, so that a ring aligned at the
window edge whose target lies just beyond it returns to the FLL instead of declaring lock with VCTRL
pinned outside the window.

### 3.1 WRAP monitor

In INJECT after its blanking and in LOCKED the sequencer counts WRAP against REFD, one WRAP
expected a reference cycle. The count is read through the Gray counter and its synchroniser, so a
WRAP edge next to REFD's sampling edge can move one count into the next cycle. The monitor
therefore keeps a balance of counts minus cycles. A balance of +2 or -2 is a slip: the cycle is
flagged and the balance pulled back to +1 or -1. The balance is cleared on entering INJECT. A WRAP
that stops, or a second WRAP a cycle, gives a slip every cycle after the first, while a count that
moves by one between cycles never does. A single lost or extra WRAP leaves the balance at -1 or
+1, and the next one-count shift in the same direction is then flagged. The slip is registered, so
it is acted on one cycle after the count that shows it.

With WRAP stopped in LOCKED (the select counter stopped, so no window and no flag) LOCK falls
10 cycles after the stop, and with VHI set 8 cycles after it, for every plant set (section 6).
After such a loss the FLL counts no WRAP or sees VHI. In the bench it reached SEARCH_FAIL within
230 cycles at tt and ss_hot and was still in the FLL after 600 cycles at ff_cold, and LOCK stayed
low throughout. A return to INJECT would count no clean cycle either.

### 3.2 Standby

On a standby request in LOCKED the outputs change at the REFD edges below, counted from the edge
at which the sequencer takes the request (edge 0).

| edge | state after it | outputs |
|---|---|---|
| 0 | LEAVE | unchanged |
| 1 | LEAVE | LOCK and OUTEN low |
| 2 | STANDBY | unchanged |
| 2.5 (falling) | STANDBY | RINGEN, CNTRSTN and PDRSTN low (ring parked) |
| 3 | STANDBY | B2 to B0 low, PUMPEN low, HOLD high (INJEN, EN stay high) |
| 4 on | STANDBY | the sequencer's clock stopped |

With the band pins low the line's bias keeps only its base leg (at tt, band 5 and 1.10 V, 782 uW
against 258 uW with 000, scratch operating point of the extracted dl_bias). The ring is parked, so
its frequency does not matter there. The wake is taken at the edge below, counted from the edge
at which the write reaches the sequencer (edge 0, about 5.5 cycles after the APB write).

| edge | state after it | outputs |
|---|---|---|
| 0 | STANDBY | clock running again |
| 1 | WAKE | unchanged |
| 2 | WAKE | the held band on B2 to B0, PUMPEN high, HOLD low |
| 3 | ALIGN | ring still parked |
| 7.5 (falling) | ALIGN | RINGEN and CNTRSTN high |
| 8.5 (falling) | ALIGN | PDRSTN high |
| 9 | INJECT | unchanged |

WAKE lasts WAKE_CYCLES = 2 cycles. The band pins return at its second edge, and the ring restarts
5.5 cycles (110 ns) later. The replica stages' bias follows the line's bias through an RC filter
of 17 ns (a scratch transient of its res_high_po and MIM capacitor at tt), so it has settled to
well under 1 % of its step by then, and the pump's held reference needs no settling either (cp,
doc/benches/cp_standby.txt). The loop bench's standby run gives the wake on transistors (README.md).

A standby request in SEARCH_FAIL parks the core as STANDBY does (ring parked, pump and PRESET
off, HOLD high, band pins low) without leaving SEARCH_FAIL, and its clear restores the free ring.
A search that failed is never resumed by the wake. PRESET is low in SEARCH_FAIL with or without
standby, because lf's preset divider draws about 0.65 mW.

## 4. Frequency loop

Each FLL gate counts WRAP over 128 cycles against 128 expected, so one count is 0.78 % of
frequency. The first gate starts no earlier than 100 cycles (2 us) after EN rises, because VLO and
VHI are not valid before vwin is ready. After a gate with an error of E counts, acquisition pulses
are given on consecutive cycles, downwards when the ring is fast, at most 120 in one train. The next
gate starts 4 cycles after the last pulse.

The number of pulses is |E| times a ratio of pulses per count, kept in quarters. The ratio starts
at two whenever the FLL is entered or a band is preset, and is then taken from the last two gates
as a secant, the pulses of the last train divided by the counts that the error moved toward zero. A
gate resolves one count only, so the ratio is kept when the train was expected to move the error by
less than two counts and moved it by less than two. A move of zero or of the wrong sign is taken as
half a count, which raises the ratio fast where the ring's gain is low, as near the top of a band.
One pulse moves the ring by 0.06 to 0.48 counts over the bands and corners of the measured plant
sets.

The WRAP decode, the division and the product do not fit one REFD cycle at the slow corner, so the
decision is taken over the cycles below, counted in rising edges of REFD from the edge that ends
the gate. The ratio is rounded to the nearest quarter and held between 0.5 and 120 pulses a count,
and the train is rounded to the nearest pulse, at least one. A restoring divider gives the ratio
one quotient bit a cycle, MSB first, and the product is accumulated from the same bits as they
come. Nine quotient bits give it exactly, because the quotient never exceeds 508 quarters.

| edge | step |
|---|---|
| 0 | count error, VLO and VHI of the gate registered |
| 1 | band step, band choice, preset or ALIGN taken, otherwise the divider loaded |
| 2 to 10 | one quotient bit and one product step a cycle |
| 11 | ratio clamped, train loaded |

The first pulse request (ACQUP or ACQDN) rises on the falling edge that follows edge 11, 11.5
cycles (230 ns) after the gate ends. A step, preset or ALIGN starts one cycle after the gate ends.
The window flags are not watched during the decision, and a flag that sets then is acted on once
the train starts.

The first gate after the SAR can take the band above the SAR's choice. The count held from the SAR
gives that band's error at the preset point, in steps of four gate counts. VCTRL is preset about
0.3 V below VHI and 0.5 V above VLO, and with the measured plant sets a band reaches 1.3 to
2.1 times as many counts down from the preset as up. The band above is therefore taken when the
first gate reads the ring slow by more than half of that band's error. It is preset and then pulsed
down by two pulses for every count of its error, at most 120, and the burst stops and backs off at
VLO like the placing burst below. With the acquisition steps measured with the logic's own FLL
pins, two pulses a count gave a lower mean and worst lock time than three and two and a half in the
sweep of section 6 (doc/failures/logic-fll-detector-reset.md).

At ff_cold and N = 7, band 0 tops out at 349.0 MHz, 0.27 % below the target, while band 1 holds
350 MHz at about 0.68 V. The first gate reads band 0 about 19 counts slow against 24 counts fast for
band 1, so the loop moves to band 1 at once instead of climbing band 0 to VHI.

Apart from that first gate, the band is stepped only on a window flag, in the following cases.

- VHI is set at the end of a gate with the ring slow or exact (band up), or VLO with the ring fast
  or exact (band down).
- VHI or VLO is set during a gate or a pulse train, and agrees with the error of the last gate,
  which was two counts or more. The step is taken at once, to avoid a whole gate spent at the
  window's edge.

A gate resolves one count, so after a gate that read one count the target can lie between the ring
and the window edge, as it does after a loss at ff_cold, where band 3 reaches 700 MHz 5 mV below
VHI. A flag that agrees with such an error therefore does not step the band. The train is cut and
the next gate, taken at the edge, decides: a slow ring (fast for VLO) steps the band, a zero error
goes to ALIGN, and a ring past the target is pulsed back with no preset
(doc/failures/logic-fll-edge-check.md). A zero error there can still hide a target up to one count
beyond the edge, and INJECT then never counts a clean cycle and returns to the FLL (section 3).

An error that does not shrink with both flags clear is answered with more pulses in the same band
(doc/failures/logic-fll-stall-step.md). A window flag that disagrees with the error (VLO with a
slow ring, as after the reference has been missing) presets VCTRL again in the same band. A step
beyond band 0 or 7, any step while the band override is on, and a gate beyond the 16th since
SEARCH or since the loss of lock end in SEARCH_FAIL, and injection is then never entered. The gate
limit ends a search whose window comparator is stuck at one level, which would otherwise preset or
step without end.

After a band step VCTRL is preset for 8 cycles and then pulsed toward the window edge the band was
entered from (down after a step up), at most 48 pulses less four for every count of error that the
last gate measured. With the SAR's choice the target lies between the preset point and that edge,
close to the preset when the old band missed it by many counts. The burst stops when the flag of
that edge is seen and then backs off by 8 pulses, so that the next gate does not end on a flag
that disagrees with its error. lf has one preset level, which is why the placement is made of
acquisition pulses (doc/failures/logic-fll-band-placement.md).

An error of one count that changes sign from one gate to the next is taken as zero. With the first
acquisition pulses, which moved the ring by 1.0 % up and 1.2 % down, the FLL dithered around the
target without this rule (doc/failures/logic-fll-dither.md).

## 5. Registers

The registers are 32 bits wide at the offsets below. A write of N outside 7 to 14, of a lock count
of 0, or of a loss count of 0 or above 8, a write to STATUS, and any access to another offset answer
PSLVERR and change nothing. PREADY is always high, so a write never waits, even while REFD is
stopped. Writes made while an earlier one is still crossing to REFD are sent together once it is
acknowledged, which takes about 4 REFD and 3 PCLK cycles, and a force-search among them is kept.
Status is copied to PCLK continuously by the same kind of handshake.

| offset | register | field | bits | access | reset | function |
|---|---|---|---|---|---|---|
| 0x0 | CTRL | ENABLE | 0 | RW | 0 | core enable, EN |
| 0x0 | CTRL | N | 7:4 | RW | 14 | multiplication factor, 7 to 14 |
| 0x0 | CTRL | STANDBY | 8 | RW | 0 | enter standby once locked, wake when cleared |
| 0x0 | CTRL | FORCE_SEARCH | 9 | W1, reads 0 | 0 | start the band search again |
| 0x4 | CFG | LOCK_COUNT | 5:0 | RW | 16 | clean cycles in INJECT for LOCKED, 1 to 63 |
| 0x4 | CFG | LOSS_COUNT | 11:8 | RW | 4 | flagged cycles of the last 8 for loss of lock, 1 to 8 |
| 0x4 | CFG | BAND | 18:16 | RW | 0 | band used when BAND_OVERRIDE is set |
| 0x4 | CFG | BAND_OVERRIDE | 19 | RW | 0 | skip the SAR and never step the band |
| 0x8 | STATUS | LOCKED | 0 | RO | 0 | state is LOCKED |
| 0x8 | STATUS | SEARCH_FAIL | 1 | RO | 0 | state is SEARCH_FAIL |
| 0x8 | STATUS | BAND | 6:4 | RO | 0 | band in use |
| 0x8 | STATUS | STATE | 11:8 | RO | 0 | state code of section 3 |

### 5.1 Clock gating

Each gate is an instance of mdll_clock_gate, which places sky130_fd_sc_hd__dlclkp_1 when SYNTHESIS
is defined (the stock flow defines it, and `make logic-synth` passes it with the kit's tt Liberty
read as black boxes). Simulators get a latch open while the clock is low and an AND, with
blocking updates, so that the gated clock moves in the same time step as its source and before
any flop's update. The cell's latch takes the enable only while its clock is low, so a gated
clock carries no shortened pulse whatever the enable does. The gates are listed below.

| gate | clock | flops | enable |
|---|---|---|---|
| sequencer_gate | REFD | sequencer, WRAP, flag and window synchronisers (267 in the flow's synthesis) | not parked, or config_load |
| config_gate | REFD | configuration word and its acknowledge | a request toggle waiting |
| status_send_gate | REFD | status word and its request | the last status acknowledged |
| ctrl_gate, cfg_gate | PCLK | CTRL and CFG fields | a write to that register |
| xfer_gate | PCLK | transfer word and its request | a write pending and no transfer crossing |
| status_take_gate | PCLK | status copy and its acknowledge | a new status waiting |

The sequencer's gate closes one cycle after its outputs have taken STANDBY or SEARCH_FAIL and
the state has nowhere to go without a write. The reset synchroniser, the request synchroniser and
config_load keep the free REFD, so the write that ends standby opens the gate for exactly the
cycle in which the sequencer would have taken it without gating, and the sequence is the same
cycle for cycle.

## 6. Bench

The logic bench (`make logic-bench`, which runs `python3 -m logic.tb.bench`) simulates mdll_logic
on Icarus with cocotb and closes its loops around model/plant.py, a per-edge model of the core that
reads a parameter set from tests/cases/plant_*.json. Each case below runs once with each set (tt,
ss_hot and ff_cold). Every case also checks that the N code changed only while CNTRSTN was low and
that no core control was ever X or Z. The plant drives EARLY and LATE as the detector's latches do,
from 0.3 ns after the REF edge until the next window opens, and holds VLO and VHI low for
vwin_ready_s after EN rises. Every set must give vwin_ready_s, and a set without it fails to load.

| case | what is checked |
|---|---|
| cold_lock_n7, cold_lock_n14 | band leaving SEARCH against the band the set predicts, lock within 20 us of the enable write, phase within 25 ps of the detector offset, STATUS; at N = 7 also the PSLVERR answers and that refused writes change nothing |
| relock_n14 | lock, 1 ms of STANDBY with its outputs and band held, LOCKED within 64 cycles of the wake, relock within 40 cycles |
| search_fail_slow, search_fail_fast | bands scaled by 0.45 at N = 14 and by 3 at N = 7 reach SEARCH_FAIL with INJEN, LOCK and OUTEN never high |
| vhi_stuck_high, vlo_stuck_high | VHI held high at N = 14, or VLO at N = 7, from the start: SEARCH_FAIL within 4000 cycles, STATUS, and INJEN, LOCK and OUTEN low at every cycle |
| loss_of_lock | a 10 % step of ring frequency at N = 14 drops LOCK within 16 cycles and returns to the FLL. If a band of the slowed table reaches 700 MHz between VLO and VHI, the loop must lock again within 20 us, and otherwise reach SEARCH_FAIL within 4000 cycles with LOCK never high after the loss |
| n_written_standby | N written in STANDBY is held, and the wake goes through RESET to lock at the new N |
| n_written_fll | N written during the FLL goes to RESET and locks at the new N |
| standby_in_search | standby requested in SEARCH is taken after lock, and the wake relocks |
| reference_stop | REFD stopped for 5 us while locked, LOCK falls once it returns and the loop locks again within 20 us |
| band_override | lock with the band override, release of the override through RESET, force-search through SEARCH without RESET |
| enable_gated_reference | REFD runs only while EN is high, as refrx gives it: REFD starts within 2 us of the enable write and the loop locks at N = 14 |
| wrap_stop_locked | WRAP, EARLY and LATE stopped 50 cycles after lock at N = 14: LOCK falls within 16 cycles, and stays low for 600 cycles |
| vhi_locked | VHI held high 50 cycles after lock at N = 14: LOCK falls within 16 cycles, and stays low for 600 cycles |
| search_fail_standby | the bands scaled by 0.45 at N = 14, then standby requested in SEARCH_FAIL: STANDBY's outputs with the band pins low and the sequencer's clock stopped for 200 cycles, then the free ring again on the clear, STATUS |
| disable_locked | a disable write in LOCKED goes to RESET and lowers EN |

Every case also checks that OUTEN is never high without LOCK, and, on every exit from LOCKED, that
LOCK and OUTEN fall at least one reference cycle before the first fall of RINGEN, INJEN or EN
after it; it prints the smallest such interval as `exit_margin_ns`. The search-fail cases check that
PRESET is low in SEARCH_FAIL, relock_n14 checks the band register held with the band pins low in
STANDBY and that the sequencer's clock stops there, and STANDBY's outputs are checked with the band
pins low.

The bench prints `failures` (failed checks counted), one line for each case with a failed check, and
`reset_unknown_outputs`, the number of top-level outputs that hold X or Z
(logic/tb/test_reset.py). The outputs are sampled once with PRESETn low before any clock edge and
once 500 ns after its release with both clocks running, and an output counts if either sample is
unknown. It exits non-zero only when a simulation cannot run. One case can be run
alone, and this is how the model times cold lock and relock on this logic.

    python3 -m logic.tb.run --params PLANT.json --case CASE --workdir DIR

It prints `case_failures` and, for the cold-lock cases, `lock_time_us` and `band`, for the cases
that end in SEARCH_FAIL `search_fail_us`, and for relock_n14 `relock_cycles`, counted in reference
cycles from the wake write until the detector error stays within 20 ps of its settled value.
loss_of_lock prints `relock_expected` (1 when a band reaches the target after the loss, 0 when
none does) and then `relock_us` or `search_fail_us`, both counted from the loss. wrap_stop_locked
and vhi_locked print `lock_fall_cycles`, the reference cycles from the fault to the first cycle
with LOCK low, and every case that leaves LOCKED prints `exit_margin_ns` (section 6).

The figures below come from one run of `python3 -m logic.tb.bench` (model) with the parameter sets
as committed. They are the per-case lines that `python3 -m logic.tb.bench` writes to standard error,
except the lock band and the locks after an N write, which are read from the transitions and checks
in the result.json of the same run's cases. `make plant-cases` writes the sets from the model
bench's block runs on the extracted line (python3 -m model.bench model at each corner), vwin_ready_s
included. The bench counts no failed check. The lock band is the band in use when LOCK rises, after
the band choice of section 4. At ss_hot no band reaches 700 MHz after the loss, so the case expects
SEARCH_FAIL (doc/failures/logic-loss-relock-measured.md).

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| cold lock at N = 7 (us) | 9.90 | 12.72 | 16.56 |
| band from SEARCH, lock band at N = 7 | 1, 1 | 1, 2 | 0, 1 |
| cold lock at N = 14 (us) | 12.72 | 13.38 | 12.72 |
| band from SEARCH, lock band at N = 14 | 6, 7 | 7, 7 | 3, 4 |
| lock at N = 7 after an N write in the FLL (us) | 9.90 | 12.72 | 16.56 |
| lock at N = 7 after an N write in STANDBY (us) | 9.91 | 9.84 | 16.57 |
| relock after 1 ms of standby at N = 14 (cycles) | 13 | 13 | 13 |
| LOCK low after WRAP stops in LOCKED (cycles) | 10 | 10 | 10 |
| LOCK low after VHI is set in LOCKED (cycles) | 8 | 8 | 8 |
| smallest LOCK and OUTEN fall to ring stop, every exit (ns) | 30 | 30 | 30 |
| SEARCH_FAIL with the bands scaled by 0.45 at N = 14 (us) | 7.98 | 7.64 | 8.10 |
| SEARCH_FAIL with the bands scaled by 3 at N = 7 (us) | 8.40 | 7.66 | 8.72 |
| SEARCH_FAIL with VHI stuck high (us) | 9.80 | 6.34 | 47.68 |
| SEARCH_FAIL with VLO stuck high (us) | 47.60 | 48.18 | 47.94 |
| after the loss | lock, 12.76 us | SEARCH_FAIL, 3.38 us | lock, 9.98 us |

The loss of lock and the exits toward FLL give 40 ns from LOCK and OUTEN falling to INJEN falling, and
those toward STANDBY and RESET 30 ns to RINGEN falling.

In a sweep of cold_lock_n7 and cold_lock_n14 with the three committed sets, each with its bands
scaled by 0.96 to 1.04 (54 runs, model, a scratch script around logic.tb.run), 52 runs locked, all
within 20 us, with a mean of 12.65 us and a worst of 16.68 us. The two runs that did not lock are
ss_hot at N = 14 with the bands scaled by 0.96 and 0.97, where band 7 reaches only 690 and
697 MHz at VHI and the loop ends in SEARCH_FAIL. An earlier sweep of the stuck-flag, search-fail
and loss cases with such scaled sets (135 runs, model), on the sequencer before LEAVE, the WRAP
monitor and PDRSTN in FLL, gave the expected outcome with every set except the same two, whose
loss case cannot lock before the loss; it has not been repeated.

With the SAR bit order reversed (tests/faults/sar_bit_order.patch, `make logic-fault`) the bench
counts 19 failed checks against none. At tt the reversed search leaves band 3 instead of 6 at
N = 14, and the cases lock there after 27.18 us from cold (20.64 us after the loss). At ff_cold
the cases at N = 7 lock after 21.16 to 27.04 us, because the last rejected trial is then not the
band above and the band choice is not made.

## 7. Known limits

The committed parameter sets are written by `make plant-cases`. It runs `signoff sim
signoff/hohmdll.toml model --corner tt,ss_hot,ff_cold --out build/plant-cases/run` once, goes on
past a missed row, converts the plant.json of each corner's run folder
(build/plant-cases/run/spec/model/CORNER/) with model/plant_case.py, which names the command and the
run in the source field, and fails after the last corner if a run left no new plant.json.

The band choice of section 4 rests on the shape of the measured tuning curves, the preset point and
the acquisition step. A delay line whose bands reach much less far down from the preset than up
would make it pick a band that ends short of the target, and the FLL would then step back down on
VLO.

The logic runs on REFD, so while the reference is missing it is frozen and LOCK stays high. The
bench checks that LOCK falls within 20 cycles once the reference returns.

`make logic-synth` reads the sources into Yosys with its built-in slang front end and SYNTHESIS
defined, with the kit's tt Liberty as black boxes, and runs a generic synthesis, which must finish
with no error and no latch and place the clock-gate cell. The bench flow (`signoff sim
signoff/hohmdll.toml flow`, flow/run.sh) places and routes the logic with the stock OpenROAD flow
on sky130hd and times it with the ss_100C_1v60 and ff_n40C_1v95 Liberty and a 5 % derate. With
the clock gates (`signoff sim signoff/hohmdll.toml flow --out build/scratch/flow`) it routed 2779
cells (27 569 um2 of cells, die 81 083 um2) with no violation, and measured a worst setup slack of
0.365 ns at the slow corner (the bound from PRESETn to REFD's reset synchroniser), 0.369 ns on
PCLK (PADDR to PRDATA) and 4.305 ns on REFD there, and 1.619 ns at the fast corner, and a worst
hold slack of 0.288 and 0.098 ns. The tree after the sequencer's gate has 267 sinks.
