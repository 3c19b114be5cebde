.. --------------------------------------------------------------------------
.. crossings.rst   block benches at the crossing corners
.. --------------------------------------------------------------------------

=====================
hohmdll crossing runs
=====================

1. Runs
=======

The crossings put the process against temperature, supply and passives in the directions that the
three CI corners do not. ``make crossings`` runs the shortest bench of every block once at each of
them, outside CI, on the schematic netlists (the delay line on its extracted netlist), and keeps
each record in doc/benches/ as BENCH.CROSSING.txt. The crossings are defined in the Makefile's corner table.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - supply (V)
     - temperature (C)
     - res and cap
   * - ss_cold
     - ss
     - 1.71
     - -40
     - typical
   * - ff_hot
     - ff
     - 1.71
     - 125
     - typical
   * - ss_lowrc
     - ss
     - 1.71
     - 125
     - low
   * - ff_highrc
     - ff
     - 1.89
     - -40
     - high

Every bench ran to its end at every crossing (28 runs of ``make crossings``, none failed), and
the delay-line bench ran again on the extracted line (section 2.1). The
figures below are copied from those records, with tt from the block records of the same netlists
for comparison. A figure outside its target is marked "missed"; each miss is listed in
signoff/pending.

2. Results
==========

2.1 Delay line (dl, every band over VCTRL 0.45 to 1.25 V)
----------------------------------------------------------

The delay-line bench was rerun on the extracted dline (layout/dline.tcl, Magic's extraction with
the parallel fingers joined, as the loop runs take it) at the three corners and the four
crossings with ``make doc/benches/dl.CORNER.txt``, last with the KLU solver in the deck. The range
holds everywhere. At ff_highrc the lowest two bands overlap by 7.46 % only (band 0 reaches
354.2 MHz and band 1 starts at 347.3 MHz), below the 10 % of the band_overlap row, so that crossing is missed and listed in
signoff/pending. The extracted line's top band reaches 0.82 to 0.84 of the schematic line's with its old
wire loads.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ff_hot
     - ss_lowrc
     - ff_highrc
     - limit
   * - lowest band edge (MHz)
     - 209.8
     - 178.3
     - 263.9
     - 209.3
     - 163.5
     - 216.8
     - 261.7
     - at most 350
   * - highest band edge (MHz)
     - 934.3
     - 780.6
     - 1178
     - 754.3
     - 995.5
     - 856.6
     - 1102
     - at least 700
   * - least band overlap (%)
     - 32.79
     - 41.39
     - 25.49
     - 24.44
     - 37.2
     - 41.48
     - 7.46 (missed)
     - at least 10

2.2 Select window (selcnt_window, shares of a ring period)
-----------------------------------------------------------

SEL must rise 0.20 to 0.30 of a ring period before the framed FB edge and fall 0.20 to 0.30
after it. The window is late at both slow crossings, as at ss_hot, because the gate delays of the
window path do not scale with the ring's period. SEL came once per N periods in every run.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - ss_lowrc
     - ff_highrc
   * - rise before, fall after, 700 MHz
     - 0.241, 0.259
     - 0.184, 0.308 (missed)
     - 0.256, 0.251
     - 0.187, 0.325 (missed)
     - 0.288, 0.201
   * - rise before, fall after, 350 MHz
     - 0.225, 0.256
     - 0.157, 0.304 (missed)
     - 0.255, 0.252
     - 0.197, 0.302 (missed)
     - 0.259, 0.220

2.3 Detector (pd_window, acq_step)
-----------------------------------

UP and UPB, DN and DNB must cross within 5 ps. At ss_cold they are 29 and 21 ps apart on the
rising edge, at ss_lowrc 9 and 8 ps, and at ff_highrc DN and DNB 5.5 ps. Each acquisition pulse moves the ring by at most 0.5 %
at every crossing.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - ss_lowrc
     - ff_highrc
   * - UP and UPB, DN and DNB rising skew (ps)
     - 3.1, 1.6
     - 28.9, 21.2 (missed)
     - -2.2, -2.2
     - 9.3, 8.1 (missed)
     - -4.5, -5.5 (missed)
   * - ring step of one UP and one DN pulse (%)
     - 0.369, 0.355
     - 0.273, 0.317
     - 0.420, 0.376
     - 0.392, 0.417
     - 0.299, 0.269

2.4 Pump (cp_gain)
------------------

The pump's mismatch must stay within 3 % from 0.5 to 1.2 V. At ss_cold its current falls to
125 uA and the switched-capacitor reference ripples by 7.2 %, against 0.03 to 0.07 % elsewhere.

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold
     - ff_hot
     - ss_lowrc
     - ff_highrc
   * - Icp up at 0.9 V (uA)
     - 124.8
     - 169.0
     - 167.6
     - 182.8
   * - mismatch at 0.5, 0.9 and 1.2 V (%)
     - 0.52, -0.70, -1.66
     - 2.92, -0.22, -3.62 (missed)
     - 4.06, -1.03, -4.54 (missed)
     - 1.78, 0.74, -0.59
   * - reference ripple (%)
     - 7.20 (missed)
     - 0.04
     - 0.07
     - 0.03

2.5 Receiver and output buffer (io)
-----------------------------------

REF keeps edges under 60 ps and the receiver at least 100 mV of hysteresis. CLKOUT's edges into
0.5 pF must stay under 150 ps, which the rising edge misses at ss_cold and the falling edge at
ss_lowrc. No runt pulse left the buffer in any run.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - ss_lowrc
     - ff_highrc
   * - REF rise and fall, 20-80 % (ps)
     - 44.6, 36.1
     - 54.1, 38.4
     - 48.8, 38.7
     - 52.3, 45.8
     - 39.5, 31.0
   * - receiver hysteresis (mV)
     - 183
     - 407
     - 108
     - 162
     - 152
   * - CLKOUT rise and fall, 20-80 % (ps)
     - 124.6, 118.8
     - 156.8 (missed), 128.5
     - 121.0, 128.7
     - 148.1, 150.3 (missed)
     - 104.6, 95.7

2.6 Window comparators (vwin)
-----------------------------

Both thresholds hold within 30 mV at every crossing, with 14 mV of hysteresis.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - ss_lowrc
     - ff_highrc
   * - VLO asserts (V)
     - 0.4533
     - 0.4509
     - 0.4493
     - 0.4521
     - 0.4512
   * - VHI asserts (V)
     - 1.255
     - 1.251
     - 1.244
     - 1.251
     - 1.249

3. Not run
==========

The loop, the pdcp bench and the model were not run at the crossings, and no bench was run with
mismatch there.
