# hohmdll control logic

## 1. Design

The control logic starts, calibrates, locks and parks mdll_core. It is synthesisable
SystemVerilog, one module a file, with mdll_logic as its top. The sequencer (mdll_sequencer) runs
on REFD, the 50 MHz reference buffered for the logic. The registers (mdll_apb) sit on an APB3 slave
whose PCLK is asynchronous to REFD, and every value crosses between the two clocks by a toggle
handshake. WRAP clocks a 10-bit Gray counter (mdll_wrap_counter) that REFD samples through a
two-flop synchroniser at each end of a gate, so a sample is never more than one count off. EARLY,
LATE, VLO and VHI pass through two-flop synchronisers as well. RINGEN, CNTRSTN, PDRSTN, ACQUP and ACQDN change on
the falling edge of REFD and every other output on its rising edge. Every flop is reset
asynchronously by PRESETn, which is released synchronously in each clock domain.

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
lock is held until LOCKED is reached.

| code | state | outputs | leaves when |
|---|---|---|---|
| 0 | RESET | EN follows enable, all else low, N code loaded while CNTRSTN is low | enabled, after 3 cycles |
| 1 | BIAS | ring free (INJEN low), PRESET, pump off, band 4 | 50 cycles (1 us) |
| 2 | SEARCH | as BIAS | SAR over 3 bits, each 8 cycles to settle and 32 counting WRAP |
| 3 | FLL | PRESET released, PUMPEN, ACQUP or ACQDN pulses | zero count error over a 128-cycle gate (to ALIGN), or a band step that is not possible (to SEARCH_FAIL) |
| 4 | ALIGN | INJEN, ring parked and select counter reset for 4 cycles, then both released on a falling edge, PDRSTN one falling edge later | first window (to INJECT) |
| 5 | INJECT | PDRSTN, INJEN, PUMPEN | lock count of clean cycles (to LOCKED), 64 cycles (to FLL), 64 cycles from a wake (to SEARCH) |
| 6 | LOCKED | as INJECT, with LOCK and OUTEN | loss count of flagged cycles in the last 8 (to FLL), standby (to STANDBY) |
| 7 | STANDBY | HOLD, ring parked, pump off, bias and band held, OUTEN low | standby cleared (to WAKE, or RESET if N was changed) |
| 8 | WAKE | HOLD released, pump on, ring still parked | 2 cycles (to ALIGN) |
| 9 | SEARCH_FAIL | as BIAS | a register write that restarts |

The SAR keeps a trial bit when the 32-cycle count is at most 32, that is when the band at the preset
point is not faster than N times the reference. The first 3 cycles of INJECT are blanked, because
the flags of the first window take that long to pass their synchroniser.

## 4. Frequency loop

Each FLL gate counts WRAP over 128 cycles against 128 expected. After a gate with an error of E
counts, 2|E| acquisition pulses are given on consecutive cycles, at most 120, downwards when the
ring is fast. One pulse moves the ring by 0.27 to 0.47 % over the corners (make acq-step), so two
pulses correct 0.7 to 1.2 of the 0.78 % of one count. The next gate starts 4 cycles after the last pulse. A band step presets VCTRL again
and waits 8 cycles before the next gate.

The band is stepped in the following cases.

- VHI is set at the end of a gate with the ring slow or exact (band up), or VLO with the ring fast
  or exact (band down).
- VHI or VLO is set during a gate or a pulse train, and agrees with the error of the last gate.
  The step is taken at once, to avoid a whole gate spent at the window's edge.
- The error keeps its sign and does not shrink from one gate to the next while it is 2 counts or
  more, which is how VCTRL stuck at a window edge shows without VLO or VHI.

A window flag that disagrees with the error (VLO with a slow ring, as after the reference has been
missing) presets VCTRL again in the same band. A step beyond band 0 or 7, or any step while the
band override is on, ends in SEARCH_FAIL, and injection is then never entered.

An error of one count that changes sign from one gate to the next is taken as zero, because two
pulses can overshoot one count at ss_hot. With the first acquisition pulses, which moved the ring by
1.0 % up and 1.2 % down, the FLL dithered around the target without this rule
(doc/failures/logic-fll-dither.md).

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

## 6. Bench

The logic bench (`make logic-bench`, which runs `python3 -m logic.tb.bench`) simulates mdll_logic
on Icarus with cocotb and closes its loops around model/plant.py, a per-edge model of the core that
reads a parameter set from tests/cases/plant_*.json. Each case below runs once with each set (tt,
ss_hot and ff_cold). Every case also checks that the N code changed only while CNTRSTN was low and
that no core control was ever X or Z.

| case | what is checked |
|---|---|
| cold_lock_n7, cold_lock_n14 | band leaving SEARCH against the band the set predicts, lock within 20 us of the enable write, phase within 25 ps of the detector offset, STATUS; at N = 7 also the PSLVERR answers and that refused writes change nothing |
| relock_n14 | lock, 1 ms of STANDBY with its outputs and band held, LOCKED within 64 cycles of the wake, relock within 40 cycles |
| search_fail_slow, search_fail_fast | bands scaled by 0.45 at N = 14 and by 3 at N = 7 reach SEARCH_FAIL with INJEN, LOCK and OUTEN never high |
| loss_of_lock | a 10 % step of ring frequency drops LOCK within 16 cycles, returns to the FLL and locks again within 20 us |
| n_written_standby | N written in STANDBY is held, and the wake goes through RESET to lock at the new N |
| n_written_fll | N written during the FLL goes to RESET and locks at the new N |
| standby_in_search | standby requested in SEARCH is taken after lock, and the wake relocks |
| reference_stop | REFD stopped for 5 us while locked, LOCK falls once it returns and the loop locks again within 20 us |
| band_override | lock with the band override, release of the override through RESET, force-search through SEARCH without RESET |

The bench prints `failures` (failed checks counted), one line for each case with a failed check, and
`reset_unknown_outputs`, the number of top-level outputs that hold X or Z
(logic/tb/test_reset.py). The outputs are sampled once with PRESETn low before any clock edge and
once 500 ns after its release with both clocks running, and an output counts if either sample is
unknown. It exits non-zero only when a simulation cannot run. One case can be run
alone, and this is how the model times cold lock and relock on this logic.

    python3 -m logic.tb.run --params PLANT.json --case CASE --workdir DIR

It prints `case_failures` and, for the cold-lock cases, `lock_time_us` and `band`, and for
relock_n14 `relock_cycles`, counted in reference cycles from the wake write until the detector
error stays within 20 ps of its settled value.

The figures below are the per-case lines that `python3 -m logic.tb.bench` writes to standard error
(model), with the parameter sets as committed.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| cold lock at N = 7 (us) | 15.18 | 19.32 | 15.66 |
| band from SEARCH at N = 7 | 0 | 0 | 0 |
| cold lock at N = 14 (us) | 9.66 | 9.82 | 6.82 |
| band from SEARCH at N = 14 | 3 | 4 | 2 |
| relock after 1 ms of standby at N = 14 (cycles) | 14 | 15 | 13 |

At ss_hot and N = 7 band 0 tops out at 340 MHz, so the FLL steps to band 1 on the way. With the SAR bit order reversed (tests/faults/sar_bit_order.patch, `make logic-fault`) the
bench counts 3 failed checks against none. The reversed search still finds the right band with the
tt and ff_cold sets at N = 7 and 14, so every miss is at ss_hot, where it leaves band 3 for 700 MHz
instead of band 4 or 5 (standby_in_search and band_override).

## 7. Known limits

The parameter sets are typed in from recorded runs of the schematic, and each names its runs in
its source field. The ss_hot and ff_cold tuning curves are the tt curves scaled to the band edges of
the dl bench at those corners, because no per-band curves are recorded there. The logic runs on
REFD, so while the reference is missing it is frozen and LOCK stays high. The bench checks that
LOCK falls within 20 cycles once the reference returns.

`make logic-synth` reads the sources into Yosys with its built-in slang front end and runs a generic
synthesis, which must finish with no error and no latch. The OpenROAD flow is not run on the logic.
