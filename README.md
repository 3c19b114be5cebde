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

The figures below were measured on the schematic netlists with junction areas and estimated wire
loads. No block is drawn yet, so no figure is extracted, and no figure comes from a model, which is
not built yet. Each names the run that made it; `signoff run` is `signoff run signoff/hohmdll.toml`.

| figure | tt | ss_hot | ff_cold | limit | run |
|---|---|---|---|---|---|
| lock error, last 10 of 60 cycles (ps) | 5.796 | no lock (missed) | 4.716 | at most 25 | signoff run, loop bench |
| CLKOUT TIE in lock, noiseless (ps p-p) | 3.779 | no lock (missed) | 3.117 | at most 30 | signoff run, loop bench |
| supply power in lock, 0.5 pF load (mW) | 3.483 | not judged | not judged | at most 12 | signoff run, loop bench |
| REF and FB edges at the detector, 20-80 % (ps) | 263.7 and 230.4 | no lock | 298.4 and 266.0 | none | signoff run, loop bench |
| VCTRL ripple at the ring's bias in lock (mV p-p) | 0.337 | no lock | 0.079 | none (target 3) | signoff run, loop bench |
| lowest band edge (MHz) | 261.2 | 223.4 | 308.8 | at most 350 | signoff run, dl bench |
| highest band edge (MHz) | 1143 | 958.6 | 1413 | at least 700 | signoff run, dl bench |
| least adjacent band overlap (%) | 33.62 | 39.67 | 28.63 | at least 10 | signoff run, dl bench |

The loop bench starts mdll_core at N = 14 the way the aligned start does, with the ring parked and
restarted by a REF edge through the mux 200 ps early, and with VCTRL 10 mV above its lock value.
At tt it comes within 25 ps in four reference cycles and settles with FB 5.8 ps ahead of REF at
the detector
(doc/lock_transient.png, made from the `signoff sim signoff/hohmdll.toml loop --corner tt` run by
measure/plot_lock.py). The deck presets band 3 and VCTRL 1.078 V, the lock point of tt, at every
corner. At ff_cold the loop still captures and locks from that point, and at ss_hot the ring is too
slow there to come within the capture range, so the lock and jitter rows are open at ss_hot. In
.ci/run, with the three corners side by side on 8 cores, one loop run took 9 min 11 s to 11 min
17 s over three runs, so every corner can go over the goal of 10 minutes
(doc/failures/loop-bench-runtime.md). Every open item, each with its reason, is in signoff/pending.

The block benches give the figures below at tt only, on the schematic netlists. Each is kept in
doc/benches/ by the make target named.

| figure | value | target of the plan | make target |
|---|---|---|---|
| ring gain Kn in band 4 at 0.9 V | 0.615 /V | 0.45 /V | dl-tune |
| mux skew, REFM against FB with the loop's edges | +0.78 ps | at most 5 ps | dl-tune |
| REFM and FB edges at the mux, 20-80 % | 259.3 and 272.6 ps | within 15 % | dl-tune |
| pump current up and down at 0.9 V | 176.4 and 176.5 uA | 190 uA | cp-bench |
| pump mismatch over 0.5 to 1.2 V | +1.6 to -1.6 % | at most 3 % | cp-bench |
| zero of net charge, detector and pump, at 0.5, 0.9 and 1.2 V | -0.2, -4.9 and -7.4 ps | at most 15 ps | pdcp-charge |
| charge of a 200 ps UP against a 200 ps DN comparison | 16.7 to 21.8 % apart (missed) | within 2 % | pdcp-charge |
| UP and UPB, DN and DNB crossing skew | at most 5.4 and 6.7 ps (missed) | at most 5 ps | pd-bench |
| DN pulse with REF outside the window | 263.3 ps | at most 357 ps | pd-bench |
| select window against the framed FB edge, 700 MHz | -424 to +240 ps (not centred) | -357 to +357 ps | selcnt-bench |
| REF edges at the receiver, 20-80 % | 44.6 and 36.1 ps | at most 60 ps | io-bench |
| CLKOUT edges into 0.5 pF, 20-80 % | 124.6 and 118.8 ps | at most 150 ps | io-bench |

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
| HOLD | in | isolates the pump from the loop capacitor and drives the pump side to VCTRL |
| OUTEN | in | output enable, retimed on the clock's low phase |
| REFD | out | buffered reference for the logic |
| WRAP | out | one pulse every N ring periods, for the frequency count |
| EARLY LATE | out | UP or DN was alone for about 100 ps in the last window |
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
