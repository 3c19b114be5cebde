# hohmdll

hohmdll is a multiplying delay-locked loop (MDLL) for SKY130 at 1.8 V. It multiplies a 50 MHz
reference by N = 7 to 14, for 350 to 700 MHz, and clocks the core clusters of a many-core
accelerator. A ring of five current-starved stages and an injection multiplexer runs at N times the
reference, and every Nth rising edge of the ring is replaced by the reference edge, so the ring's
phase error never accumulates beyond one reference period. The starving current comes from the
addition-based current source of X. Zhang, *Robust Design with Increasing Device Variability in
Sub-Micron CMOS and Beyond*, section 3.3, in which two matched NFETs are summed and the second is
biased through a res_high_po resistor, so threshold spread cancels. The second is weighted beyond
first-order cancellation here, so the slow corners, where the ring itself is slowest, get more
current. Every band leg carries a fixed part from that source and a part driven by VCTRL, so the
ring's gain is the same in every band. The pump current comes from a switched-capacitor reference
clocked by the reference, so the loop gain depends on a capacitor ratio, the supply and the ring's
gain.

An integrator's description of the IP, with its ports, registers, modes, figures at every corner,
power, area and plots, is in doc/datasheet.rst. This file covers the project: results by run,
how to run it, and its files.

## 1. Block diagram

The signal flow is shown below. REFM and FB are taken for the detector at the mux pins.

```
 REFIN -[refrx]- REF -[replica x2]- REFM ---+-------------> dl_mux.REF
                 REFD -> logic, cp         v
       SEL --------------------------> [pd] <------------ FB (at dl_mux.FB)
                                         | UP UPB DN DNB    EARLY LATE -> logic
                          REFD -> [cp] -- ICP --[lf] hold switch, cap_mim_m3_1, preset
 BAND[2:0] -> [dl_bias] <---------------- VCTRL (capacitor node)
                 | VBN VBP
   +-> [dl_mux] -> [dl_stage] x5 -> FB -+      dline = replicas, mux, five stages, bias
   +------------------------------------+
        TAP, TAPB -> [selcnt] TSPC divide by N -> SEL, WRAP -> logic
        CKO -> [outbuf] -> CLKOUT, 0.5 pF clock tree
```

## 2. Results

The delay line (dline: bias, replica stages, mux and the five ring stages) is drawn in Magic
(layout/dline.tcl) and signed off alone by `signoff run signoff/dline.toml`. Every bench of
signoff/hohmdll.toml that holds the line, the loop, delay-line, pdcp, model and agree benches,
takes its extracted netlist, with Magic's parallel fingers joined (layout/fingers.py), while the
other blocks are still schematic netlists with junction areas and estimated wire loads. Each
figure below names its view and its run. Every open item, with its reason, is in
signoff/pending.

### 2.1 Drawn delay line

The line is one row of NMOS and one of PMOS with a gate channel between them, the MIM filters and
the resistor bank of the bias at its left and the five ring stages drawn alike on a 7.4 um pitch
at its right (doc/dline_layout.png, `make doc/dline_layout.png`). `signoff run
signoff/dline.toml` finds no DRC error in Magic or in the kit's KLayout deck, an LVS match of 89
devices and 15 ports, and the missing-via fault (tests/faults/stage_via.patch) caught by LVS. Its
one row, range_high, is met on Magic's extraction. The delay-line bench loads the line with
selcnt, pd and outbuf as mdll_core does, and those blocks are not drawn yet, so signoff does not
sign the row off on their schematics. The run therefore ends in SIGNOFF OPEN with that row in
signoff/pending, while signoff/hohmdll.toml judges the same bench's rows in every run.

| figure | tt | ss_hot | ff_cold | limit | run |
|---|---|---|---|---|---|
| area of dline (um2) | 7046.6 | | | none | signoff run signoff/dline.toml |
| wiring capacitance extracted (fF) | 774.3 | | | none | same |
| highest band edge (MHz) | 1003 | 834.2 | 1253 | at least 700 | make doc/benches/dl.CORNER.txt, extracted line, schematic loads |
| ring gain Kn over the window, smallest to largest band (/V) | 0.485 to 0.560 | 0.442 to 0.549 | 0.488 to 0.564 | none | same |
| Kn spread, largest band over smallest | 1.154 | 1.244 | 1.157 | at most 1.439 | same |

Kn = (1/f)·df/dVCTRL, averaged over a band's 0.45 to 1.25 V window, is ln(f_high/f_low)/0.8 V from
the dl bench's two band edges. Every leg of dl_bias carries a fixed and a VCTRL part in one ratio,
so Kn is nearly the same in every band; the row kn_band_spread holds the spread within the
architecture's ±18 % (1.18/0.82). The band-leg fault (tests/faults/band_legs.patch) gives 1.949,
2.136 and 1.954 there (signoff sim signoff/hohmdll.toml dl on a patched scratch copy, extracted
line).

The stages draw 1.4 times their bias leg's current, and the source's x-driven devices are 0.385 of
its vg-driven ones, so the slow corners get more current than threshold cancellation alone would
give them. Band 7 then reaches 790.7 MHz at ss, 1.71 V, -40 C with high res and cap, the slowest
case of the crossings (doc/crossings.rst, doc/failures/dline-top-band-slow-cold.md).
doc/failures/dline-layout-*.md record the layouts that were tried.

### 2.2 Transistor loop

The loop bench first finds the corner's band and the VCTRL of 700 MHz on mdll_core's own
free-running ring, the way the band search and the frequency loop would leave them, then starts
mdll_core at N = 14 the way the aligned start does: the ring parked and restarted by a REF edge
through the mux 200 ps early, with VCTRL and the pump reference held at their start values by a
switch through the operating point and the first nanosecond. Its control pins come from the shipped
logic under Icarus through d_cosim (section 4 lists the one that does not). The figures below
come from the loop and pdcp benches of the sign-off run of .ci/run at fd5b88c (section 2.7), with
the extracted line and the last 10 of 35 reference cycles judged, except the delay-line figures,
which come from `make doc/benches/dl.CORNER.txt` on the same extracted netlist. The loop locks at
every corner (doc/lock_transient.png, plotted by measure/plot_lock.py from that run's loop
benches; `make lock-plot` makes it again from `signoff sim`), and has settled by the 20th of its
35 reference cycles at each, where LOCK rises at cycle 21. At ff_cold the transient's operating
point fails, and a pump reference set by `.ic` was dropped there, so the reference is held by
switch (doc/failures/loop-pump-reference-dropped-ic.md). The logic samples EARLY and LATE on
REFD's falling edge, and in every run each flag edge lies at least 9.6 ns from such an edge. The
deterministic jitter misses at ss_hot, where the cycle after each injection is 79 ps short
(doc/failures/loop-extracted-deterministic-jitter.md, dline-top-band-slow-cold.md).

| figure | tt | ss_hot | ff_cold | limit | view, bench |
|---|---|---|---|---|---|
| band and VCTRL found for 700 MHz | 3, 1.1382 V | 5, 1.0572 V | 2, 1.0521 V | none | extracted, loop |
| lock error, last 10 of 35 cycles (ps) | 3.270 | 5.469 | 1.382 | at most 25 | extracted, loop |
| CLKOUT TIE in lock, noiseless (ps p-p) | 16.02 | 82.33 (missed) | 7.535 | at most 30 | extracted, loop |
| power in lock, 0.5 pF load: core and routed logic (mW) | 3.865 + 1.613 | 3.663 + 1.288 | 4.120 + 1.875 | at most 12 (tt), 5.478 | extracted and routed, loop |
| REFM and FB edges at the detector, 20-80 % (ps) | 262.3 and 227.6 | 213.8 and 194.2 | 314.6 and 284.9 | within 15 % | extracted, loop |
| VCTRL ripple at the ring's bias in lock (mV p-p) | 0.753 | 0.632 | 0.577 | none (target 3) | extracted, loop |
| least time from a flag edge to REFD's falling edge (ns) | 9.737 | 9.667 | 9.869 | none | extracted, loop |
| static phase error over 16 mismatch samples (ps) | 3.76 to 15.83 | not run | not run | at most 25 | extracted, pdcp |
| lowest band edge (MHz) | 253.4 | 227.6 | 297.5 | at most 350 | extracted, dl |
| highest band edge (MHz) | 1003 | 834.2 | 1253 | at least 700 | extracted, dl |
| least adjacent band overlap (%) | 35.37 | 37.09 | 29.55 | at least 10 | extracted, dl |

The pdcp bench (measure/pdcpbench.py) runs benches/pdcp.sp once for each VCTRL point, the three
side by side where cores are free. Each run compares REF with FB at offsets of 0, -8, 8, -30, 30,
-150 and 150 ps, in that order, and stops after the first pair whose two comparisons charge
VCTRL either way, so that the zero of net charge is interpolated between them. Its 16 mismatch
samples at tt (extracted line, the other blocks schematic) gave 3.76 to 15.83 ps, worst at sample
15, with the detector's inputs and output stages sized by the mismatch budget
(doc/failures/pdcp-nfet-geometry-mismatch.md). The heavier inputs load FB, a ring node, with
7.7 fF in place of 2.8 fF, so the ring is slower and the found VCTRL higher than before.

### 2.3 Model

The model (model/README.md) measures the blocks at the corner, with the extracted line for
tuning, .noise and the impulse sensitivity function, runs the per-edge loop and times cold lock
and relock on the logic under Icarus with the measured parameters, the window comparator's
start among them. The random jitter is an estimate from .noise and the impulse sensitivity
function. The figures come from the model and agree benches of the sign-off run of .ci/run at
fd5b88c (section 2.7), with the extracted line. Every figure is measured at every corner. Cold
lock at tt takes 19.18 us, within the 20 us of the row but over the architecture's 12 us budget.
The loop at tt now locks in band 3 at 1.138 V, where it locked in band 5 at 1.1026 V with the
earlier bias, and what lengthens the cold lock was not looked into. The flag
thresholds at N = 14 come from the model's detector run at its lock point, where the edges are the
loop's, and miss at ss_hot. Those at N = 7 come from the same run at the N = 7 lock point in the
sign-off run of 3ac68d0, which the model bench no longer makes (doc/failures/ci-runtime-detector-runs.md;
`make pd-flags` measures them on the block bench), and miss at every corner (pd_flag_threshold in
signoff/pending).

| figure | tt | ss_hot | ff_cold | limit | view, bench |
|---|---|---|---|---|---|
| loop bandwidth at N = 7 and 14 (MHz) | 1.67 and 1.88 | 2.26 and 1.57 | 1.90 and 2.01 | 0.8 to 4 | model |
| jitter-transfer peaking at N = 7 and 14 (dB) | 0.55 and 0.66 | 0.70 and 0.57 | 0.61 and 0.70 | at most 1 | model |
| random jitter, 10 kHz to 25 MHz (ps rms, estimate) | 3.91 | 3.10 | 4.06 | at most 10 | model |
| cold lock including band search (us) | 19.18 | 9.98 | 15.98 | at most 20 | model and logic |
| relock after 1 ms standby (reference cycles) | 13 | 14 | 13 | at most 40 | model and logic |
| reference spur (dBc) | -81.4 | -41.7 | -63.7 | at most -35 (stretch) | model |
| step response against the transistor loop (%) | 12.08 | 11.61 | 15.54 | at most 20 | model and extracted, agree |
| EARLY and LATE thresholds at N = 14 (ps) | 92.85 and 106.85 | 89.1 and 150.05 (missed) | 73.55 and 86.35 | 50 to 160, within 30 | model and extracted, model |
| EARLY and LATE thresholds at N = 7 (ps) | 75.25 and 119.2 (missed) | 38.45 and 134.2 (missed) | 49.55 and 88 (missed) | 50 to 160, within 30 | model and extracted, model bench of 3ac68d0 |
| detector offset at N = 14 (ps) | -0.12 | -11.63 | -0.92 | none | model and extracted, model |
| VLO and VHI valid after EN (us) | 1.37 | 1.66 | 1.14 | at most 2 | schematic vwin, model |

### 2.4 Logic

The logic bench (`python3 -m logic.tb.bench`, bench logic) closes the logic's loops around
model/plant.py with the plant sets of tests/cases/, which `make plant-cases` writes from the
model bench's runs at tt, ss_hot and ff_cold on the extracted line: cold lock at N = 7 and 14,
wake after 1 ms of standby, a calibration that cannot succeed both ways, VHI and VLO stuck high,
loss of lock, N written in standby and in the frequency loop, standby during the search, the
reference stopping, the band override, WRAP stopped and VHI set in LOCKED, standby in
SEARCH_FAIL and a disable in LOCKED. The frequency loop steps the band only on a window flag,
sizes its pulse trains by a secant on the last two gates and ends in SEARCH_FAIL after 16 gates
(logic/README.md). Every exit from LOCKED passes through LEAVE, where LOCK and OUTEN fall while
the ring still runs, and the bench checks on every exit that RINGEN or INJEN falls at least 30 ns
after them. In INJECT and LOCKED a WRAP monitor counts WRAP against REFD, so that LOCK falls 10
cycles after WRAP stops and 8 cycles after VHI is set, at every plant set. In STANDBY the band
pins go to 000 while the band register keeps the code, and seven sky130_fd_sc_hd__dlclkp gates
stop the clocks of the sequencer and the registers. A run of the bench on the final logic counted
0 failed checks over 18 cases at the three plant sets, and the reset test 0 outputs unknown or
floating after reset (model); the relock after 1 ms of standby takes 13 cycles. With the SAR's
bit order reversed (tests/faults/sar_bit_order.patch) the logic bench fails in the faults stage
of the sign-off run (section 2.7). The logic synthesises with Yosys without latches (`make logic-synth`).

The stock OpenROAD flow runs once in the build (`make flow`, build/flow) and the flow bench reads
that run. `make logic-power` then simulates the routed netlist under Icarus with the kit's cell
models around the plant, over a window of 100 REFD cycles in LOCKED and one in STANDBY, and has
OpenSTA's report_power read each window's VCD with the routed parasitics, at tt_025C_1v80 for tt
and the kit's nearest Liberty for the other corners (flow/README.md). The loop bench and its standby run
add its figures, with PCLK running and the bus idle, to the core's supply power.

| figure | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| logic power in lock, PCLK running (mW) | 1.613 | 1.288 | 1.875 | make logic-power in the run of af75b70, routed |
| logic power in standby, PCLK running (mW) | 0.297 | 0.256 | 0.344 | make logic-power in the run of af75b70, routed |
| logic power in standby, PCLK stopped (mW) | 0.193 | 0.172 | 0.223 | make logic-power in the run of af75b70, routed |

### 2.5 Standby

The standby run (measure/standbybench.py) runs the 1 ms hold transient of lf and cp for the droop,
and then mdll_core with the logic in the loop through lock, a standby request, the droop step and
the wake, to two cycles after OUTEN rises again. It was the standby bench of its own until af75b70;
since then the loop bench (measure/loopstandby.py) finds the corner's band and lock VCTRL once and
runs the standby run beside its lock transient, so that the longest deck of the sign-off starts
with the first benches. The figures below come from the loop bench of the sign-off run of .ci/run
at fd5b88c (section 2.7; extracted line, the other blocks schematic). CLKOUT stops low and whole
at every corner, with its last fall 1.27 ring periods after OUTEN at ss_hot, and the standby power
misses at tt because the pump keeps its reference running with PUMPEN low (signoff/pending).

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| standby power, core and logic (mW) | 1.746 | 1.621 | 1.888 | at most 0.6 (tt) |
| of which the pump and the line's bias (uW) | 1114.2, 258.7 | 1100.0, 202.2 | 1128.2, 320.1 | none |
| VCTRL droop over 1 ms of hold (mV) | 0.0002 | 1.804 | 0.0002 | at most 5 |
| wake to within 20 ps of the settled phase (cycles) | 19 | 18 | 19 | at most 40 |
| wake to LOCK and CLKOUT (cycles) | 35 | 35 | 35 | none |
| CLKOUT's last fall after OUTEN (ring periods) | 0.272 | 1.270 | 0.215 | at most 1 |
| CLKOUT's level through standby (mV) | 0.6 | 0.9 | 0.5 | at most 180 |
| shortest CLKOUT high and low phase (ring periods) | 0.475, 0.511 | 0.454, 0.480 | 0.480, 0.513 | at least 0.45 |

### 2.6 Block benches

The block benches give the figures below on the schematic netlists. Each is kept in doc/benches/
by the make target named, and doc/crossings.rst gives the same benches at the four crossings.
The flag bench (pd_flags) takes REF and FB through the extracted dline at its own N = 14 and
N = 7 lock points, so its edges are the loop's, and the select-window bench (selcnt_window) runs
the extracted dline too, because the schematic line, with no wiring, runs band 0 above 350 MHz
at tt. The pdcp-charge record predates the detector of
892f1de, because the bench's fixed comparison delays no longer meet the new detector's edges
(pdcp_charge_bench in signoff/pending).

| figure | tt | ss_hot | ff_cold | target of the plan | make target |
|---|---|---|---|---|---|
| ring gain Kn in band 3 near 0.8 V (/V) | 0.556 | 0.488 | 0.634 | 0.45 | acq-step |
| mux skew, REFM against FB with the loop's edges (ps) | +0.78 | not run | not run | at most 5 | dl-tune |
| pump current up and down at 0.9 V (uA) | 176.5, 176.6 | 168.8, 170.5 | 182.9, 181.4 | 190 | cp-bench, cp_gain.CORNER |
| pump mismatch, 0.5 to 1.2 V (%) | +1.6 to -1.6 | +5.1 to -4.0 (missed) | +1.6 to -0.5 | at most 3 | cp-bench, cp_gain.CORNER |
| UP and UPB, DN and DNB rising skew (ps) | -1.2 and -2.3 | -1.1 and -0.3 | -3.3 and -4.8 | at most 5 | pd-bench, pd_window.CORNER |
| EARLY and LATE thresholds at N = 14 (ps) | 83.05 and 95.05 | 92.15 and 95.6 | 64.45 and 83.9 | 50 to 160, within 30 | pd-flags, pd_flags.CORNER |
| EARLY and LATE thresholds at N = 7 (ps) | 75.85 and 113.2 (missed) | 105.35 and not set at 175 (missed) | 53.85 and 86.2 (missed) | 50 to 160, within 30 | pd-flags, pd_flags.CORNER |
| ring step of one acquisition pulse, UP and DN (%) | 0.287 and 0.276 | 0.324 and 0.310 | 0.229 and 0.243 | at most 0.5 | acq-step |
| select window from the framed FB edge, 700 MHz (period) | 0.217 and 0.278 | 0.166 and 0.347 (missed) | 0.268 and 0.214 | 0.20 to 0.30 | selcnt-window |
| select window from the framed FB edge, 350 MHz (period) | 0.205 and 0.267 | 0.151 and 0.326 (missed) | 0.262 and 0.210 | 0.20 to 0.30 | selcnt-window |
| VLO and VHI thresholds (V) | 0.4533 and 1.255 | 0.4507 and 1.247 | 0.4514 and 1.250 | 0.45 and 1.25 within 0.03 | vwin-bench, vwin.CORNER |
| VLO and VHI valid after EN (us) | 1.416 | 1.692 | 1.160 | at most 2 | vwin-bench, vwin.CORNER |
| VCTRL droop over 1 ms in HOLD (mV) | +0.0003 | +1.81 | +0.0004 | at most 5 | hold-bench, hold.CORNER |
| VCTRL step on entering and leaving HOLD (mV) | -0.56 and +0.14 | -0.70 and -0.29 | -0.80 and +0.55 | half of the old lf's 8.1 to 9.1 | hold-bench, hold.CORNER |
| REF edges at the receiver, 20-80 % (ps) | 44.6 and 36.1 | 52.3 and 45.8 | 39.5 and 31.0 | at most 60 | io-bench, io.CORNER |
| CLKOUT edges into 0.5 pF, 20-80 % (ps) | 124.6 and 118.8 | 148.1 and 150.3 (missed) | 104.6 and 95.7 | at most 150 | io-bench, io.CORNER |

### 2.7 Sign-off run

The last .ci/run on a clean clone (commit fd5b88c cloned into a fresh folder from mktemp -d, with
nothing beside it, on 8 cores, HOME unset and CI=true) exited 0 in 54 min 33 s (3273 s) of wall
time and 327 min of CPU time, over the project's 50 minutes. Two block-bench runs of ngspice
(make doc/benches/*.txt, at nice 10) shared the machine with it for the whole run. The stage times
that it printed are listed below; pytest and dline's sign-off ran beside the flow.

| stage | wall time | result |
|---|---|---|
| install | 1 s | every package was already present |
| build: netlists, layout and extraction | 5 s | |
| flow: the logic through the stock OpenROAD flow, six cores | 382 s | routed |
| logic-power: the routed logic's power | 31 s | written |
| tests: pytest | 67 s | 702 passed |
| signoff run signoff/dline.toml | 239 s | SIGNOFF OPEN: range_high met with loads not drawn |
| signoff run signoff/hohmdll.toml | 2854 s | SIGNOFF OPEN: spec stage 2461 s, faults stage 393 s |

In the spec stage the benches ran side by side, the loop bench's lock transient and standby run
with the logic in the loop through d_cosim. 37 of the 40 rows were met at every corner;
deterministic_jitter at ss_hot (82.33 ps), standby_power at tt (1.746 mW) and clock_stop at
ss_hot (1.270 ring periods) were missed and are listed in signoff/pending. All three faults were
caught. The loop benches took 29 to 31 minutes each, and the last bench to end was agree at
ff_cold, which started when the loop benches ended. Against the run of c6842d7 (2625 s) the
delay-line bench, now with selcnt, pd and outbuf as loads, took 3 to 4 minutes a corner in place
of under one, in the spec stage, in dline's sign-off beside the flow and in the band-leg fault.
After that run the bench was cut from 20 to 10 ring periods a point, which moved its band edges by
at most 0.43 % and its overlaps and Kn spreads by at most 1.5 % (doc/benches/dl.CORNER.txt gives
them as they are now; the dl rows of doc/rows_table.rst are those of the run above). The same machine ran the flow of af75b70 on two
cores in 967 s and that of 54a60d4 in 514 s, so its speed varies by up to two times between runs.

## 3. Getting started

The project needs the sign-off command `signoff`, OpenROAD with the stock OpenROAD flow under
`$FLOW_HOME` (sky130hd), ngspice, xschem, Magic, netgen, KLayout (with
the klayout module of `$PYTHON_EXE` for the layout picture), Icarus Verilog, Yosys and the
SKY130 kit under `$PDK_ROOT` (sky130A), and from PyPI NumPy, SciPy 1.17.1, cocotb 2.1.0 and pytest. `signoff run` judges every row of the specification, and its last line is
the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the
open list, signoff/pending, which says why for each.

On a fresh machine, the first command runs the loop bench at the three corners through signoff
and writes the lock-transient plot, and the second passes the tests:

    make lock-plot
    make test

Other targets run one part: `make block-benches` (every block bench at tt), `make acq-step` and
`make selcnt-window` (at the three corners), `make crossings` (the shortest bench of every block
at the four crossings, outside CI), `make logic-bench`, `make logic-synth` and `make model-sim`.

`make layout` draws dline from layout/dline.tcl into build/layout/dline.gds, and `make extract`
has signoff extract it and joins its parallel fingers. `make flow` routes the logic into
build/flow and `make logic-power` measures its power there; the loop bench and its standby run read
that figure and fail without it, so `make lock-plot` makes it first when it is missing. `make
test` netlists every schematic, draws and extracts the line, routes the logic and measures its
power, runs the measurement tests and then `signoff run signoff/dline.toml` and
`signoff run signoff/hohmdll.toml`, each whole, and writes the wall time of each stage to
build/stage_times.txt. `bash .ci/run` installs what it needs, does the same and prints the stage
times and the CPU time of the whole run at its end.

## 4. Ports

The loop's top level, mdll_core in spice/mdll_core.spice, has the ports below, in SPICE order.
Its control inputs come from the logic (logic/README.md gives its ports, states and registers).
The loop bench and its standby run drive them from logic/*.sv under Icarus through ngspice's
d_cosim (benches/cosim/mdll_logic_cosim.sv, a testbench that starts the sequencer in ALIGN with
the corner's band). The controls that stay sources are listed below with their reason.

| control | source | reason |
|---|---|---|
| EN | held high from time 0 until the logic's own EN rises | the whole core turning on within one 100 ps bridge edge stops ngspice's transient (doc/failures/standby-enable-write-timestep.md) |
| PCLK and the APB | driven by the testbench | the system's register writes |
| every control pin, in the agree bench | sources with the levels of the aligned start (benches/cosim/controls_sources.sp) | the step response is the loop's linear one, the logic stayed in LOCKED through the 200 ps step in a run at ff_cold, and d_cosim doubles the deck's run time |
| VCTRL and the pump reference | held by a 1 ohm switch through the operating point and the first nanosecond | the preset that the frequency loop leaves, which the aligned start takes over |

The block benches (benches/blocks/) drive their blocks' controls with sources.

| port | direction | function |
|---|---|---|
| REFIN | in | 50 MHz reference from the pad |
| EN | in | core enable; low stops the receiver's outputs and all bias current (disable) |
| RINGEN | in | ring enable; low parks the mux output low (standby, aligned start) |
| CNTRSTN | in | select-counter reset, active low; holds the terminal count and takes N |
| PDRSTN | in | detector reset, active low; low also keeps ACQUP and ACQDN from the pump |
| INJEN | in | injection enable; low keeps SEL low and gives the detector's ACQ pulses |
| N3 N2 N1 N0 | in | start code of the select counter for N (table below) |
| B2 B1 B0 | in | band code |
| ACQUP ACQDN | in | frequency-loop pulse requests, used while INJEN is low and PDRSTN high |
| PUMPEN | in | pump enable; low steers the pump current away from VCTRL |
| PRESET | in | ties VCTRL to the mid-supply divider |
| HOLD | in | isolates the pump from the loop capacitor and drives the pump side to VCTRL |
| OUTEN | in | output enable, retimed on the clock's low phase |
| REFD | out | buffered reference for the logic |
| WRAP | out | one pulse every N ring periods, for the frequency count |
| EARLY LATE | out | UP or DN was alone for about 100 ps in the last window |
| VLO VHI | out | VCTRL below 0.45 V or above 1.25 V (vwin), for the frequency loop |
| VCTRL | inout | control voltage, for observation |
| CLKOUT | out | output clock into the 0.5 pF clock tree |
| VDD VSS | supply | 1.8 V and ground |

The leaf cells keep the ports of the plan, with three differences. dline has two ports more. BEN
is the bias enable, so that EN alone parks the ring while the bias stays on. REFM is REF after two
replicas of the starved stage, and it feeds both the mux and the detector, so that each compares
two edges of the same shape. TAPB is the mux output and CKO is s1, because the select window is
taken from the mux output's low phase, which is sharp and is low while the ring is parked. selcnt's N3 to N0 carry the start code of a four-bit shift
register with feedback from its two top bits, which counts from that code to its terminal count
1111; the logic writes the code for N from the table below, and changes it only while RSTN is low.
The same code sets the delay of the window tap: no extra capacitor for N = 12 to 14, one MIM
capacitor for N = 9 to 11, and two for N = 7 and 8, so that the window keeps its share of the
ring period from 700 down to 350 MHz.

| N | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 |
|---|---|---|---|---|---|---|---|---|
| N3 N2 N1 N0 | 0110 | 0011 | 1001 | 0100 | 0010 | 0001 | 1000 | 1100 |

## 5. Files

The sources are laid out as follows.

| path | contents |
|---|---|
| xschem/ | leaf cells as xschem schematics, one block a file |
| spice/ | dline and mdll_core, the levels above the leaf cells |
| layout/ | Magic script of dline, the finger-joining of its extraction and the layout picture |
| benches/loop.sp, benches/dl.sp, benches/pdcp.sp | transistor decks of the loop, delay-line and static-phase-error benches |
| benches/blocks/ | block benches run by make, with their figures in doc/benches/ |
| benches/behavioural/ | behavioural stand-ins with the leaf cells' ports, with which the loop was first closed |
| measure/ | the loop bench's preset search, measurements of the bench waveforms, and the lock-transient plot |
| logic/ | SystemVerilog control logic and its cocotb bench (logic/tb/) |
| flow/ | the logic's settings, constraints and bench for the stock OpenROAD flow |
| benches/cosim/ | the testbench that runs logic/ under d_cosim in the transistor decks |
| benches/standby.sp, benches/source/ | standby and wake deck; ring fed by either bias source |
| model/ | phase-domain model, its block decks and the model-against-loop comparison |
| mk/ | make targets of the logic, the model and the layout |
| tests/ | tests of the measurements, the plant and the model; parameter sets (tests/cases/) and planted faults (tests/faults/) |
| signoff/ | configuration, the locked limits and the open items |
| doc/ | design review, design failures, block bench results at every corner, crossing runs |
