# hohmdll

hohmdll is a multiplying delay-locked loop (MDLL) for SKY130 at 1.8 V. It multiplies a 50 MHz
reference by N = 7 to 14, for 350 to 700 MHz, and clocks the core clusters of a many-core
accelerator. A ring of five current-starved stages and an injection multiplexer runs at N times the
reference, and every Nth rising edge of the ring is replaced by the reference edge, so the ring's
phase error never accumulates beyond one reference period. The starving current comes from the
addition-based current source of X. Zhang, *Robust Design with Increasing Device Variability in
Sub-Micron CMOS and Beyond*, section 3.3, in which two matched NFETs are summed and the second is
biased through a res_high_po resistor, so threshold spread cancels to first order. Every band leg
carries a fixed part from that source and a part driven by VCTRL, so the ring's gain is the same in
every band. The pump current comes from a switched-capacitor reference clocked by the reference, so
the loop gain depends on a capacitor ratio, the supply and the ring's gain.

## 1. Block diagram

The signal flow is shown below. REF and FB are taken for the detector at the mux pins.

```
 REFIN -[refrx]- REF -----------------+-------------------> dl_mux.REF
                 REFD -> logic, cp    v
       SEL --------------------->  [pd] <----------------- FB (at dl_mux.FB)
                                     | UP UPB DN DNB         EARLY LATE -> logic
                          REFD -> [cp] -- VCTRL --[lf]  cap_mim_m3_1, preset, hold
 BAND[2:0] -> [dl_bias] <------------+
                 | VBN VBP
   +-> [dl_mux] -> [dl_stage] x5 -> FB -+      dline = mux, five stages, bias
   +------------------------------------+
        TAP, TAPB -> [selcnt] TSPC divide by N -> SEL, WRAP -> logic
        CKO -> [outbuf] -> CLKOUT, 0.5 pF clock tree
```

## 2. Results

The figures below were measured on the schematic netlists with junction areas and estimated wire
loads. No block is drawn yet, so no figure is extracted, and no figure comes from a model, which is
not built yet. Each names the run that made it; `signoff run` is `signoff run signoff/hohmdll.toml`.

| figure | tt | ss_hot | ff_cold | limit | run |
|---|---|---|---|---|---|
| lock error, last 10 of 60 cycles (ps) | 152 (missed) | no lock | 95.9 (missed) | at most 25 | signoff sim loop, and signoff run |
| CLKOUT TIE in lock, noiseless (ps p-p) | 110.9 (missed) | no lock | 69.2 (missed) | at most 30 | signoff sim loop, and signoff run |
| supply power in lock, 0.5 pF load (mW) | 3.413 | not judged | not judged | at most 12 | signoff sim loop, and signoff run |
| lowest band edge (MHz) | 266.2 | 221.6 | 309.3 | at most 350 | signoff run, dl bench |
| highest band edge (MHz) | 1147 | 962.2 | 1418 | at least 700 | signoff run, dl bench |
| least adjacent band overlap (%) | 37.25 | 39.18 | 30.05 | at least 10 | signoff run, dl bench |

The block benches give the figures below at tt only; each is kept in doc/benches/ by the make
target named.

| figure | value | target of the plan | make target |
|---|---|---|---|
| ring gain Kn in band 4 at 0.9 V | 0.60 /V | 0.45 /V | dl-tune |
| pump current up and down at 0.9 V | 176.2 and 176.6 uA | 190 uA | cp-bench |
| pump mismatch over 0.5 to 1.2 V | +1.2 to -1.2 % | at most 3 % | cp-bench |
| detector width difference at +100 and -100 ps | 106.7 and -104.3 ps | the error, within 10 ps | pd-bench |
| DN pulse with REF outside the window | 300.7 ps | at most 357 ps | pd-bench |
| select window against the framed FB edge, 700 MHz | -424 to +240 ps | -357 to +357 ps | selcnt-bench |
| REF edges, 20-80 % | 44.6 and 36.1 ps | at most 60 ps | io-bench |
| CLKOUT edges into 0.5 pF, 20-80 % | 122.9 and 118.5 ps | at most 150 ps | io-bench |

The transistor loop at tt settles within 30 reference cycles from the aligned start with 200 ps of
phase error (doc/lock_transient.png, made from the `signoff sim signoff/hohmdll.toml loop --corner
tt` run by measure/plot_lock.py), but it settles with FB 152 ps ahead of REF at the mux pins, so
the lock and jitter rows are missed at tt. The bench still uses the presets of tt at the other
corners: at ff_cold the loop settles 95.9 ps off, and at ss_hot the ring does not come within the
capture range. The loop bench takes 19 to 30 minutes
a corner on this machine, against a goal of 10 minutes
(doc/failures/loop-bench-runtime.md). Every open item, each with its reason, is in
signoff/pending.

## 3. Getting started

The project needs the sign-off command `signoff`, ngspice, xschem and the SKY130 kit under
`$PDK_ROOT` (sky130A). `signoff run` judges every row of the specification, and its last line is
the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the
open list, signoff/pending, which says why for each.

On a fresh machine, the first command runs the loop bench at the typical corner through signoff
and writes the lock-transient plot, and the second passes the tests:

    make lock-plot
    make test

`make test` netlists every schematic, runs the measurement tests and then
`signoff run signoff/hohmdll.toml`, whole. `bash .ci/run` installs what it needs and does the same.

## 4. Ports

The loop's top level, mdll_core in spice/mdll_core.spice, has the ports below, in SPICE order.
Its control inputs come from the logic, which is not built yet, so the benches drive them.

| port | direction | function |
|---|---|---|
| REFIN | in | 50 MHz reference from the pad |
| EN | in | core enable; low stops the receiver's outputs and all bias current (disable) |
| RINGEN | in | ring enable; low parks the mux output low (standby, aligned start) |
| CNTRSTN | in | select-counter reset, active low; holds the terminal count and takes N |
| PDRSTN | in | detector reset, active low |
| INJEN | in | injection enable; low keeps SEL low and gives the detector's ACQ pulses |
| N3 N2 N1 N0 | in | start code of the select counter for N (table below) |
| B2 B1 B0 | in | band code |
| ACQUP ACQDN | in | frequency-loop pulse requests, used while INJEN is low |
| PUMPEN | in | pump enable; low steers the pump current away from VCTRL |
| PRESET | in | ties VCTRL to the mid-supply divider |
| HOLD | in | isolates the loop capacitor and drives VCTRL from its buffer |
| OUTEN | in | output enable, retimed on the clock's low phase |
| REFD | out | buffered reference for the logic |
| WRAP | out | one pulse every N ring periods, for the frequency count |
| EARLY LATE | out | UP or DN was alone for about 100 ps in the last window |
| VCTRL | inout | control voltage, for observation |
| CLKOUT | out | output clock into the 0.5 pF clock tree |
| VDD VSS | supply | 1.8 V and ground |

The leaf cells keep the ports of the plan, with three differences. dline has one port more, BEN,
the bias enable, so that EN alone parks the ring while the bias stays on. TAPB is the mux output
and CKO is s1, because the select window is taken from the mux output's low phase, which is sharp
and is low while the ring is parked. selcnt's N3 to N0 carry the start code of a four-bit shift
register with feedback from its two top bits, which counts from that code to its terminal count
1111; the logic writes the code for N from the table below, and changes it only while RSTN is low.

| N | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 |
|---|---|---|---|---|---|---|---|---|
| N3 N2 N1 N0 | 0110 | 0011 | 1001 | 0100 | 0010 | 0001 | 1000 | 1100 |

## 5. Files

The sources are laid out as follows.

| path | contents |
|---|---|
| xschem/ | leaf cells as xschem schematics, one block a file |
| spice/ | dline and mdll_core, the levels above the leaf cells |
| benches/loop.sp, benches/dl.sp | signoff decks of the loop and delay-line benches |
| benches/blocks/ | block benches run by make, with their figures in doc/benches/ |
| benches/behavioural/ | behavioural stand-ins with the leaf cells' ports, with which the loop was first closed |
| measure/ | measurements of the bench waveforms, and the lock-transient plot |
| tests/ | tests of the measurements |
| signoff/ | configuration, the locked limits and the open items |
| doc/ | design review, design failures, block bench results |
