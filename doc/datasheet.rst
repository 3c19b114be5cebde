.. --------------------------------------------------------------------------
.. datasheet.rst   hohmdll datasheet
.. --------------------------------------------------------------------------

=================
hohmdll datasheet
=================

1. Description
==============

hohmdll is a multiplying delay-locked loop for SKY130 at 1.8 V. It multiplies a 50 MHz reference
by N = 7 to 14, for 350 to 700 MHz, and clocks the core clusters of a many-core accelerator. A
ring of five current-starved stages runs at N times the reference, and every Nth rising edge of
the ring is replaced by the reference edge through an injection multiplexer, so the ring's phase
error never accumulates beyond one reference period. The starving current comes from the
addition-based current source of X. Zhang, *Robust Design with Increasing Device Variability in
Sub-Micron CMOS and Beyond*, section 3.3, in which two matched NFETs are summed and the second
is biased through a res_high_po resistor, so that a threshold shift common to both cancels. The
second is weighted beyond first-order cancellation, so the slow corners, where the ring itself is
slowest, get more current. Three band bits set the ring's range, and a charge pump on a 10 pF MIM capacitor
sets VCTRL within a band. A standby state parks the ring and holds the band and VCTRL, so that a
wake relocks within 40 reference cycles with no band search.

The control logic (logic/) calibrates the loop by itself: a successive-approximation band search,
a frequency loop that counts the ring against the reference and moves VCTRL by acquisition
pulses, an aligned start of injection, lock and loss-of-lock detection, and the standby
controller. It is programmed over APB3.

1.1 Block diagram
-----------------

The signal flow is shown below. REFM and FB are taken for the detector at the mux pins.

::

    REFIN -[refrx]- REF -[replica x2]- REFM ---+-------------> dl_mux.REF
                    REFD -> logic, cp         v
          SEL --------------------------> [pd] <------------ FB (at dl_mux.FB)
                                            | UP UPB DN DNB    EARLY LATE -> logic
                             REFD -> [cp] -- ICP --[lf] hold switch, cap_mim_m3_1, preset
    BAND[2:0] -> [dl_bias] <---------------- VCTRL (capacitor node)
                    | VBN VBP
      +-> [dl_mux] -> [dl_stage] x5 -> FB -+      dline = replicas, mux, five stages, bias
      +------------------------------------+
           TAP, TAPB -> [selcnt] divide by N -> SEL, WRAP -> logic
           CKO -> [outbuf] -> CLKOUT, 0.5 pF clock tree
    logic: APB3 registers, sequencer on REFD, WRAP counter -> every control input of the core

The blocks are listed below with their view.

.. list-table::
   :header-rows: 1

   * - block
     - function
     - view
   * - refrx
     - reference receiver, REF for the line and REFD for the logic and the pump
     - schematic
   * - dline
     - bias (dl_bias), two replica stages, injection mux (dl_mux) and five ring stages
     - drawn in Magic, extracted
   * - selcnt
     - select counter (divide by N), select window SEL and WRAP
     - schematic
   * - pd
     - phase detector with its window, EARLY and LATE flags
     - schematic
   * - cp
     - charge pump with a switched-capacitor current reference
     - schematic
   * - lf
     - loop capacitor, preset divider and hold switch
     - schematic
   * - vwin
     - VCTRL window comparators VLO and VHI
     - schematic
   * - outbuf
     - output buffer into 0.5 pF
     - schematic
   * - logic
     - sequencer, frequency loop, band search, registers
     - SystemVerilog, placed and routed by the stock OpenROAD flow on sky130hd

2. Ports
========

2.1 Analog core
---------------

The analog core, mdll_core (spice/mdll_core.spice), has the ports below in SPICE order. Its
control inputs are driven by the logic.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - REFIN
     - in
     - 50 MHz reference from the pad
   * - EN
     - in
     - core enable; low stops the receiver's outputs and all bias current
   * - RINGEN
     - in
     - ring enable; low parks the mux output low (standby, aligned start)
   * - CNTRSTN
     - in
     - select-counter reset, active low; the counter takes N while it is low
   * - PDRSTN
     - in
     - detector reset, active low; low also keeps ACQUP and ACQDN from the pump
   * - INJEN
     - in
     - injection enable; low keeps SEL low and passes the acquisition pulses
   * - N3 N2 N1 N0
     - in
     - start code of the select counter for N (section 3.2)
   * - B2 B1 B0
     - in
     - band code
   * - ACQUP ACQDN
     - in
     - frequency-loop pulse requests, used while INJEN is low and PDRSTN high
   * - PUMPEN
     - in
     - pump enable; low steers the pump current away from VCTRL
   * - PRESET
     - in
     - ties VCTRL to the mid-supply divider
   * - HOLD
     - in
     - isolates the pump from the loop capacitor and drives the pump side to VCTRL
   * - OUTEN
     - in
     - output enable, retimed on the clock's low phase
   * - REFD
     - out
     - buffered reference for the logic
   * - WRAP
     - out
     - one pulse every N ring periods, for the frequency count
   * - EARLY LATE
     - out
     - UP or DN was alone for about 100 ps in the last window
   * - VLO VHI
     - out
     - VCTRL below 0.45 V or above 1.25 V
   * - VCTRL
     - inout
     - control voltage, for observation
   * - CLKOUT
     - out
     - output clock into the 0.5 pF clock tree
   * - VDD VSS
     - supply
     - 1.8 V and ground

2.2 Logic
---------

The logic, mdll_logic (logic/mdll_logic.sv), drives every control input of the core and has the
ports below besides them.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - PCLK, PRESETn
     - in
     - APB clock and the active-low reset of the whole block
   * - PSEL, PENABLE, PWRITE, PADDR[7:0], PWDATA[31:0]
     - in
     - APB3 request
   * - PRDATA[31:0], PREADY, PSLVERR
     - out
     - APB3 response; PREADY is always high
   * - REFD, WRAP, EARLY, LATE, VLO, VHI
     - in
     - from the core, asynchronous but REFD, which clocks the sequencer
   * - LOCK
     - out
     - high in LOCKED only

3. Registers
============

3.1 Map
-------

The registers are 32 bits wide at the offsets below. A write of N outside 7 to 14, of a lock
count of 0, or of a loss count of 0 or above 8, a write to STATUS, and any access to another
offset answer PSLVERR and change nothing. A write crosses to REFD in about 4 REFD and 3 PCLK
cycles. ENABLE raises the core's EN at once, because the receiver gives no REFD while EN is low.

.. list-table::
   :header-rows: 1

   * - offset
     - register
     - field
     - bits
     - access
     - reset
     - function
   * - 0x0
     - CTRL
     - ENABLE
     - 0
     - RW
     - 0
     - core enable
   * - 0x0
     - CTRL
     - N
     - 7:4
     - RW
     - 14
     - multiplication factor, 7 to 14
   * - 0x0
     - CTRL
     - STANDBY
     - 8
     - RW
     - 0
     - enter standby once locked, wake when cleared
   * - 0x0
     - CTRL
     - FORCE_SEARCH
     - 9
     - W1, reads 0
     - 0
     - start the band search again
   * - 0x4
     - CFG
     - LOCK_COUNT
     - 5:0
     - RW
     - 16
     - clean cycles in INJECT for LOCKED, 1 to 63
   * - 0x4
     - CFG
     - LOSS_COUNT
     - 11:8
     - RW
     - 4
     - flagged cycles of the last 8 for loss of lock, 1 to 8
   * - 0x4
     - CFG
     - BAND
     - 18:16
     - RW
     - 0
     - band used when BAND_OVERRIDE is set
   * - 0x4
     - CFG
     - BAND_OVERRIDE
     - 19
     - RW
     - 0
     - skip the band search and never step the band
   * - 0x8
     - STATUS
     - LOCKED
     - 0
     - RO
     - 0
     - state is LOCKED
   * - 0x8
     - STATUS
     - SEARCH_FAIL
     - 1
     - RO
     - 0
     - no band reaches the target
   * - 0x8
     - STATUS
     - BAND
     - 6:4
     - RO
     - 0
     - band in use
   * - 0x8
     - STATUS
     - STATE
     - 11:8
     - RO
     - 0
     - state code (section 4)

3.2 Select-counter codes
------------------------

The logic writes the select counter's start code for N from the table below, and changes it only
while CNTRSTN is low.

.. list-table::
   :header-rows: 1

   * - N
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
   * - N3 N2 N1 N0
     - 0110
     - 0011
     - 1001
     - 0100
     - 0010
     - 0001
     - 1000
     - 1100

4. Modes
========

The logic runs on REFD and takes the core through the modes below (logic/README.md, sections 3
and 4, gives every state and rule). The times at 50 MHz are the sequencer's own, and the lock and
relock times are the model's, from the logic under Icarus closed around the plant measured at each
corner (section 5).

.. list-table::
   :header-rows: 1

   * - mode
     - states
     - what the core does
     - time
   * - start-up
     - RESET, BIAS
     - EN rises with the enable write; bias on, VCTRL preset to mid-supply, ring free
     - 3 cycles, then 50 cycles (1 us)
   * - search
     - SEARCH, FLL
     - a 3-bit band search counting WRAP against REFD, then the frequency loop, which counts
       128-cycle gates and moves VCTRL by acquisition pulses and the band on a window flag
     - 120 cycles (2.4 us) for the search; 128 cycles a gate and 11 cycles for each decision
   * - lock
     - ALIGN, INJECT, LOCKED
     - the ring is parked, then restarted by a REF edge through the mux; the detector runs and
       LOCK rises after 16 clean cycles (CFG.LOCK_COUNT); 4 flagged cycles of 8 return to the
       frequency loop
     - cold lock in 9.9 to 16.6 us (logic bench on the measured plant sets)
   * - leave
     - LEAVE
     - on every exit from LOCKED, LOCK and OUTEN fall while the ring still runs and is injected,
       so that outbuf stops CLKOUT low after a whole pulse; RINGEN falls 1.5 cycles later (STANDBY,
       RESET) or INJEN 2 cycles later (loss of lock)
     - 2 cycles
   * - standby
     - STANDBY
     - pump frozen, HOLD on, ring parked, band pins at 000 with the band held in the logic, the
       logic's clocks gated, CLKOUT stopped low
     - as long as CTRL.STANDBY is set; VCTRL droops by at most 1.80 mV in 1 ms (ss_hot)
   * - wake
     - WAKE, then ALIGN
     - HOLD released, the held band on the pins and the pump on for 2 cycles, then the aligned
       start; OUTEN rises only with LOCK
     - relock in 13 reference cycles (model); on transistors 19 cycles to within 20 ps and LOCK
       and CLKOUT after 35 cycles (standby bench)

The order of the outputs on entering STANDBY and on the wake is given below in rising edges of
REFD, from the edge at which the sequencer takes the request (logic/README.md, section 3.2).

.. list-table::
   :header-rows: 1

   * - edge
     - entering STANDBY
     - wake
   * - 1
     - LOCK and OUTEN low
     - state WAKE
   * - 2
     - state STANDBY
     - band pins, PUMPEN high, HOLD low
   * - 2.5 (falling)
     - RINGEN, CNTRSTN and PDRSTN low
     -
   * - 3
     - band pins 000, PUMPEN low, HOLD high
     - state ALIGN, ring still parked
   * - 7.5 (falling)
     -
     - RINGEN and CNTRSTN high
   * - 9
     -
     - state INJECT; LOCK and OUTEN after 16 clean cycles

A write of N, of ENABLE or of the band override returns the sequencer to RESET from every state,
except that N written in STANDBY is taken at the wake, which then goes through RESET. A search that
cannot reach the target ends in SEARCH_FAIL (STATUS.SEARCH_FAIL) and never starts injection.

5. Performance
==============

The table below gives every row of the specification at the three corners (tt at 1.8 V and
27 C; ss_hot at 1.71 V and 125 C with high resistance and capacitance; ff_cold at 1.89 V and
-40 C with low). Every figure comes from one run, the sign-off run (`signoff run
signoff/hohmdll.toml`) of .ci/run on a clean clone of fd5b88c, which ended in SIGNOFF OPEN with
three misses, all in signoff/pending: deterministic_jitter at ss_hot, standby_power at tt and
clock_stop at ss_hot. The table holds the project's tuning, range, standby and acquisition rows
after the specification's. Its delay-line rows averaged 20 ring periods a point; the bench now
averages 10, with band edges within 0.43 % of them (doc/crossings.rst). The delay line is the extracted one (Magic's
extraction with the parallel fingers joined) and the other analog blocks are schematics with
junction areas and estimated wire loads; the last column names the view and the bench. The
static phase error comes from 16 mismatch samples at tt, and random jitter is an estimate from
the model's .noise and impulse sensitivity runs. `make rows-table` (measure/rows_table.py) wrote
the table, doc/rows_table.rst, from the run's values.csv; the file is generated and names its
run in its first line.

.. include:: rows_table.rst

With the logic in the loop, LOCK rose at reference cycle 21 at every corner, and the last 10 of
35 cycles are judged. The loop bench of the same run gave a supply power in lock of 3.865 mW at
tt, 3.663 mW at ss_hot and 4.12 mW at ff_cold (0.5 pF on CLKOUT), to which it adds the routed
logic's power in lock (section 6): 5.478 mW at tt (1.613 mW logic), 4.951 mW at ss_hot and
5.995 mW at ff_cold. The routed logic (bench flow) has 2760 cells.

6. Power
========

The supply power in lock with 0.5 pF on CLKOUT is the loop bench's figure (section 5). Each
block's share at tt comes from its block bench on the schematic netlists, and the table below
gives them with the bench that measured each. The block benches drive each block alone with its
loads, so their sum is not the loop's figure, and the loop's own split by block is not measured
yet (mdll_core feeds every block through its own 0 V source for that).

.. list-table::
   :header-rows: 1

   * - block
     - power at tt (mW)
     - condition
     - bench
   * - outbuf
     - 1.493
     - 700 MHz into 0.5 pF
     - io
   * - dline
     - 0.965
     - ring at 700 MHz, taps loaded by inverters (record older than the drawn line)
     - dl_tune
   * - cp
     - 0.666
     - pump on, reference clocked by REFD
     - cp_gain
   * - pd
     - 0.081
     - 45.2 uA averaged over the detector's windows
     - pd_window
   * - vwin
     - 0.037
     - both comparators on
     - vwin
   * - refrx
     - 0.023
     - 50 MHz reference
     - io
   * - lf
     - 0.018
     - HOLD buffer on, in standby
     - cp_gain

In standby the ring is parked, the band pins are at 000 so that the line's bias keeps its base leg,
the pump is disabled, the HOLD buffer drives the pump side to VCTRL and the logic's clocks are
gated. The loop bench's standby run (measure/standbybench.py) of the sign-off run of .ci/run at fd5b88c (the
extracted line and the other blocks schematic, the control pins from the logic under d_cosim)
gives the core's power from each block's own supply source in mdll_core over 5 reference cycles
of STANDBY, and adds the routed logic's power from OpenSTA's report_power with activity from a
standby window on the plant (`make logic-power`, with PCLK running and the bus idle). It misses
the 0.6 mW target at tt, because the pump still steers its cells' current to the dump node with
PUMPEN low and keeps its switched-capacitor reference and dump buffer running; a pump that turns
them off was taken out again (doc/failures/cp-standby-power-down.md, standby_power in section 10).

.. list-table::
   :header-rows: 1

   * - part
     - tt (uW)
     - ss_hot (uW)
     - ff_cold (uW)
   * - cp
     - 1114.2
     - 1100.0
     - 1128.2
   * - dline
     - 258.7
     - 202.2
     - 320.1
   * - vwin
     - 38.8
     - 28.2
     - 45.4
   * - refrx
     - 24.6
     - 22.1
     - 28.5
   * - lf
     - 12.1
     - 12.1
     - 20.2
   * - pd, selcnt and outbuf
     - 0.7
     - 0.7
     - 2.2
   * - mdll_core
     - 1449
     - 1365
     - 1545
   * - logic, PCLK running (PCLK stopped)
     - 297 (193)
     - 256 (172)
     - 344 (223)
   * - all
     - 1746
     - 1621
     - 1888

The logic's Liberty at ss_hot and ff_cold is the kit's nearest, ss_100C_1v60 and ff_n40C_1v95.
Before the band pins were parked the line's bias took 776 uW at tt, and before the logic's clocks
were gated the logic took 1.47 mW in standby with PCLK running (doc/failures/standby-power.md,
logic-standby-clock-power.md). In lock the routed logic takes 1.59 mW at tt with PCLK running
(1.49 mW stopped), which the loop bench adds to the core's supply power for the power row.

7. Area
=======

The delay line is drawn, and its area is its bounding box in build/layout/dline.gds. The logic's
area comes from the stock OpenROAD flow (bench flow). The other blocks are not drawn yet, so their
areas are estimates from their schematic devices (`make area-estimate`, measure/area.py,
doc/benches/area.txt): each transistor is given its active area with a 0.75 um halo, each
resistor, PNP and MIM capacitor its footprint at its array pitch, and the transistor part is scaled
by the ratio that the drawn line shows between its area and its own devices' footprint (3.78).

.. list-table::
   :header-rows: 1

   * - block
     - area (um2)
     - how it was found
   * - dline
     - 7046.6
     - drawn (225.13 by 31.3 um)
   * - logic
     - 27194 (cells), 77594 (core)
     - stock OpenROAD flow on sky130hd at 30 % utilisation, 2760 cells with seven clock gates
       (flow bench of the sign-off run of .ci/run at af75b70; die 79603 um2)
   * - cp
     - 13406
     - estimate, two MIM capacitors of the reference dominate
   * - lf
     - 7152
     - estimate, the 70 by 70 um loop capacitor dominates
   * - vwin
     - 15199
     - estimate, the PNP reference and its long resistors dominate
   * - selcnt
     - 4381
     - estimate
   * - pd
     - 2439
     - estimate
   * - outbuf
     - 732
     - estimate
   * - refrx
     - 425
     - estimate
   * - analog blocks together
     - 50779
     - drawn and estimated, before the routing between blocks

8. Plots
========

The tuning curves of the eight bands at the three corners (doc/tuning_curves.png) come from the
model bench's ring runs on the extracted line, with the loop's loads on the ring, in the sign-off
run of .ci/run at fd5b88c. At ss_hot bands 5 to 7 reach 700 MHz, band 7 with 18 % of headroom at
VHI (827.2 MHz), and at ff_cold 350 MHz lies in band 0 alone (band 1 starts at 393.8 MHz).

.. image:: tuning_curves.png

The output phase noise at 700 MHz (N = 14) at tt, by source (doc/phase_noise.png), is an estimate
from .noise and the impulse sensitivity function (model, model/phase_noise.py): the loop's linear
response to the ring's white and flicker noise and to the bias noise through VCTRL. Over 10 kHz
to 25 MHz the sources give 1.56 ps (ring white), 0.64 ps (ring flicker) and 3.53 ps (bias),
3.92 ps rms together, which agrees with the model bench's rj_ps (3.91 ps) to 0.1 %. Both plots
come from the model bench of the sign-off run of .ci/run at fd5b88c, named in their titles, and
`make model-plots` draws them again from a `signoff sim` run.

.. image:: phase_noise.png

The lock transient (doc/lock_transient.png) gives the phase error per reference cycle and VCTRL of
the loop bench at the three corners, extracted line.

.. image:: lock_transient.png

The delay line's layout (doc/dline_layout.png, `make doc/dline_layout.png`) shows the NMOS and PMOS
rows with the gate channel between them, the MIM filters and the bias resistors at the left and the
five ring stages at the right.

.. image:: dline_layout.png

9. The addition-based source
============================

The table below sets the addition-based source against a single-transistor source of the same
current at tt, measured side by side in one run of `make source-compare` (doc/benches/source_compare.txt).
The ring is the extracted line at band 5 and VCTRL 1.1026 V, the loop's 700 MHz point at tt, with
its bias replaced by either source as a schematic (dl_bias, or benches/source/dl_bias_single.spice,
one NFET a leg sized for the same current at tt). The mismatch samples use seeds 1 to 16 for both.
The comparison predates the present weights of the source and its 1:1.4 mirror: it was run with M2
at a quarter of M1 and a 1:1 mirror, against which dl_bias_single.spice is sized, and has not been
run again.

.. list-table::
   :header-rows: 1

   * - figure
     - addition-based (dl_bias)
     - single transistor
   * - ring at tt, ss_hot, ff_cold (MHz)
     - 786.6, 665.5, 970.7
     - 786.7, 649.3, 1026.1
   * - spread over the three corners, (max - min) / f(tt) (%)
     - 38.8
     - 47.9
   * - bias current spread over the three corners (%)
     - 34.8
     - 50.0
   * - ring over 16 mismatch samples at tt, sigma and max - min (% of mean)
     - 1.50 and 5.22
     - 1.70 and 6.44
   * - bias current over the samples, sigma (%)
     - 0.67
     - 1.13

The source's own current spreads by 34.8 % over the corners against 50.0 %, because the
resistor-biased second device gives back the current that a threshold shift adds to the first.
The rest of the ring's spread comes from what the first-order cancellation does not reach: the
supply, the temperature's effect on mobility, the resistor corner, the VCTRL part of each leg and
the ring stages themselves. Under local mismatch the two sources give 1.50 % and 1.70 % sigma over
16 samples, which that sample count cannot tell apart, because the cancellation needs a threshold
shift shared by the matched devices.

10. Open items
==============

Every item that is not met or not built is listed in signoff/pending with its reason and its
figures, and the sign-off run prints that list. Those that an integrator should know are these.

- The deterministic jitter misses at ss_hot on the extracted line (section 5). A make-before-break
  hand-back in the mux and a select window timed from the ring are the planned repair.
- The standby power is 1.75 mW at tt with the logic counted, against 0.6 mW (section 6), most of
  it in the pump, which still runs its reference with PUMPEN low.
- CLKOUT stops low and whole at every corner, but at ss_hot its last fall comes 1.27 ring periods
  after OUTEN falls, against one period (section 4).
- The select window is late at the slow corners and crossings, and the pump's up and down
  currents differ by up to 5.1 % at ss_hot.
- The detector's EARLY and LATE thresholds are not balanced at N = 7, so loss of lock is judged
  with unequal margins there.
- The transistor decks hold the core's EN pin high until the logic's own EN rises, because the
  whole core turning on within one bridge edge stops ngspice's transient.
