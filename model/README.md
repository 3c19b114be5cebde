# hohmdll phase-domain model

## 1. Design

The model follows the loop one reference cycle at a time. Each reference edge restarts the ring
through the mux, the ring runs N periods at the frequency that VCTRL sets in the locked band, and
its Nth edge meets the next reference edge at the detector with the error
e = N·T_ring − T_ref. The pump then moves VCTRL by Icp·(e − e0)/C, with the UP or DN current
by the sign and e0 the detector and pump offset, and nothing when |e| is beyond T_ring/4. In the
linear limit this is e_{k+1} = (1 − G)·e_k with G = Kn·Icp·T_ref/C. Every parameter is measured
at the corner by `python3 -m model.bench model`, which signoff runs as the bench model, and is
written to plant.json in the run folder for the logic bench.

Every figure comes from the netlists that signoff gives through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, which hold dline's schematic until its layout key is set and its extracted
netlist after. The random jitter is an estimate from .noise and the impulse sensitivity function,
because ngspice's devices are silent in a transient.

## 2. Block runs

The bench runs the decks below, two at a time, in the run folder, with ngspice's KLU solver except
the .noise deck, which KLU breaks. The agree bench runs the same decks but isf.sp, noise.sp and acq.sp,
one at a time, with the detector run's short sweep, beside its transistor loop (benches/loop.sp with a 200 ps reference step at cycle
25 of 45), which needs nothing from them. Every deck takes the delay
line whole, as the dline subcircuit of $SIGNOFF_NETLIST, and probes only its ports, so the same
decks serve the schematic and the flat extracted netlist.

| deck | circuit | gives |
|---|---|---|
| decks/tune.sp | dline with one tap inverter on each tap, 8 bands, VCTRL 0.45 to 1.25 V in 0.1 V steps | tuning curves |
| decks/tune_load.sp | mdll_core, INJEN low, VCTRL held at 0.85 V, every band | the loop's load on the ring, which scales each curve |
| decks/filter.sp | cp into a held node, lf with a parked dline on VCTRL | held-node Icp over VCTRL, C from an ideal 1 pC charge |
| decks/hold.sp | lf in HOLD and lf in PRESET, each with a disabled cp and a parked dline on VCTRL, operating points only | HOLD leakage over VCTRL, preset voltage |
| decks/pdcp.sp | REF through the replica stages of a dline on the loop's VCTRL whose ring takes REFM in every window, FB through an open dline at the lock bias, pd, cp, lf; run at the lock point of N = 14 | net charge against FB − REF from −240 to +240 ps in 20 ps steps, EARLY and LATE thresholds; the agree bench sweeps −120 to +120 ps, which holds the transfer's fitted lines and neither flag |
| decks/acq.sp | mdll_core at the N = 14 lock point, every control pin from the shipped logic under d_cosim, placed in FLL with its first gate counting; one train of one ACQUP request, then one of one ACQDN request | pump pulses of each request and outside both, VCTRL step of each request (the plant's acquisition steps) |
| decks/vwin.sp | two vwin, VCTRL 150 mV below and above the window, EN rising at 1 µs | time from EN to the right window flag |
| decks/isf.sp | two free-running dline at the lock point, 30 kicks of 1 fC into TAP of one | ISF of a ring node |
| decks/noise.sp | a parked dline with TAPB, CKO, TAP and FB held, stage 2 at 24 bias points of the cycle, stages 1 and 5 in pairs with one switch on | stage output noise current, bias noise referred to VCTRL |

The detector run starts with a short alignment run, which measures the delay from each source to
its detector pin and moves the FB source, so that the framed FB edge meets REF with no skew. FB is
a 700 MHz clock through the open line, as the ring gives it. The REF line's ring must run, because
the mux's Miller load slows REFM and the detector's offset follows the shape of its inputs.

In the noise run the sources hold the ring's ports against the parked mux. Stage 2 (CKO to TAP)
takes the ISF run's voltages at 24 points of one cycle, and its current into TAP is the output.
That current carries the bias noise as well as the stage's own. To separate them, stages 1 and 5
are held at one point, input at a rail and output at VDD/2, so that their currents carry the same
bias noise and independent noise of their own. The sum of the two currents then holds four times
one stage's bias part and the difference none, and the sum's gain from VCTRL refers that part to
VCTRL. This is done once with the NMOS switches on and once with the PMOS switches on. At each of
the 24 points the bias part, the point's gain from VCTRL times the referred noise of the side that
carries the current (PMOS where the gain is positive), is taken off the stage noise.

## 3. Figures

The lock point is the band that the band search leaves, the highest band at or below N·f_ref at
the preset VCTRL, stepped by one where N·f_ref lies outside the VCTRL window, and the VCTRL at
which that band settles. The bench model prints the figures below, with the block figures ahead
of them. A measurement that fails is named on stderr and its figures are left out, so that their
rows fail, while every other figure is still printed; the bench exits non-zero only when a run
cannot run.

| figure | meaning |
|---|---|
| bw_n7_mhz, bw_n14_mhz | −3 dB point of G·z⁻¹/(1 − (1 − G)·z⁻¹) at the lock point |
| peak_n7_db, peak_n14_db | largest CLKOUT TIE over reference phase modulation, all edges, 10 kHz to 25 MHz |
| rj_ps | CLKOUT TIE rms, 10 kHz to 25 MHz, N = 14, estimate |
| cold_lock_us | longer of the logic bench's cold locks at N = 7 and 14 |
| relock_cycles | the logic bench's relock after 1 ms of standby at N = 14 |
| ref_spur_dbc | sideband at f_ref of the locked TIE pattern, N = 14 |
| flag_early_n14_ps, flag_late_n14_ps | least FB − REF (EARLY) and REF − FB (LATE) that sets the flag, midpoint of the 20 ps sweep points either side |
| vwin_ready_us | time from EN to valid VLO and VHI, the later of the two; the plant holds both flags low for that long |
| step_err_pct | agree bench, change of N·T_ring after a 200 ps reference step, transistor loop against model, over the peak of the change |

The ring noise takes the white floor of the stage noise weighted by the mean of h², and the
excess at low frequency weighted by the square of the mean of h·√S, for six ring nodes. The bias
noise is referred to VCTRL through the NMOS and through the PMOS side, taken as fully correlated,
and scaled by Kn. The
per-edge loop is then run for 2¹⁷ reference cycles with that noise from the seed of the run.
