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

RESULTS_TABLE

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
| N3 N2 N1 N0 | in | multiplication factor, 7 to 14 in binary |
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

The leaf cells keep the ports of the plan, and dline has one port more than the plan lists: BEN,
the bias enable, follows EN, so that EN alone parks the ring while the bias stays on.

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
