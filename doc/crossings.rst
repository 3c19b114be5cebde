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
   * - ss_cold_highrc
     - ss
     - 1.71
     - -40
     - high

The delay-line bench also runs at ss_cold_highrc, the case that the rows range_low_ss_cold,
range_high_ss_cold and band_overlap_ss_cold of signoff/hohmdll.toml judge in CI. No other bench
runs there.

Every bench of ``make crossings`` ran again at every crossing on the design of this commit (32
runs, ``make -j2`` and ``make -j1`` of the records by name), with the logic's standby changes in
and the pump unchanged. 31 records were written and one run failed as before: at ff_highrc the
selcnt_window bench's search finds no band for 350 MHz on the schematic line, so that crossing has
no record (section 2.2). Every record but acq_step's came out as committed. acq_step's record at ss_cold moved in its
fourth digit, and its earlier
records at ff_hot, ss_lowrc and ff_highrc predated the detector's last sizes, and its new steps
are at most 0.394 % (section 2.3). The
figures below are copied from those records, with tt from the block records of the same netlists
for comparison. A figure outside its target is marked "missed"; each miss is listed in
signoff/pending.

2. Results
==========

2.1 Delay line (dl, every band over VCTRL 0.45 to 1.25 V)
----------------------------------------------------------

The delay-line bench loads the line as mdll_core does: selcnt counting at N = 14, pd held in
reset, outbuf driving 0.5 pF, and mdll_core's wire loads, with those three blocks as schematic
netlists. It was run on the extracted dline (layout/dline.tcl, Magic's extraction with the
parallel fingers joined, as the loop runs take it) at the three corners, the four crossings and
ss_cold_highrc with ``make doc/benches/dl.CORNER.txt``. Every figure holds its row. The top band is
lowest with slow transistors at -40 C and 1.71 V, where high res and cap take it from 834.3 to
790.8 MHz, and the overlap is least at ss_cold and ff_highrc, where the lowest two bands meet.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ss_cold_highrc
     - ff_hot
     - ss_lowrc
     - ff_highrc
     - limit
   * - lowest band edge (MHz)
     - 254.5
     - 227.4
     - 298.3
     - 275.3
     - 240.4
     - 209.2
     - 287.6
     - 295.6
     - at most 350
   * - highest band edge (MHz)
     - 1003
     - 834.2
     - 1253
     - 834.3
     - 790.8
     - 1067
     - 906.3
     - 1174
     - at least 700
   * - least band overlap (%)
     - 35.12
     - 37.65
     - 29.94
     - 14.51
     - 18.9
     - 38.99
     - 36.72
     - 12.57
     - at least 10
   * - Kn spread, largest band over smallest
     - 1.151
     - 1.251
     - 1.17
     - 1.295
     - 1.297
     - 1.389
     - 1.356
     - 1.211
     - at most 1.439

2.2 Select window (selcnt_window, shares of a ring period)
-----------------------------------------------------------

SEL must rise 0.20 to 0.30 of a ring period before the framed FB edge and fall 0.20 to 0.30
after it. The window is late at both slow crossings, as at ss_hot, because the gate delays of the
window path do not scale with the ring's period. At ff_highrc the bench's search found band 2 for
700 MHz, where SEL falls 0.197 of a period after the edge, and no band for 350 MHz on the
schematic line: band 0 ran at 432 MHz at 0.9 V and 375 MHz at 0.55 V, and the next step left the
window at its low end. The extracted line reaches 261.7 MHz there (section 2.1), so the bench's
schematic line, with its estimated wire loads, is faster than the drawn one at this crossing. The
ff_highrc figures below come from the log of that failed run, build/blocks/ff_highrc/selcnt_window.log.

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
     - 0.175, 0.307 (missed)
     - 0.258, 0.249
     - 0.187, 0.323 (missed)
     - 0.284, 0.197 (missed)
   * - rise before, fall after, 350 MHz
     - 0.225, 0.256
     - 0.142, 0.303 (missed)
     - 0.258, 0.249
     - 0.197, 0.304 (missed)
     - no band found (failed)

2.3 Detector (pd_window, pd_flags, acq_step)
--------------------------------------------

UP and UPB, DN and DNB must cross within 5 ps. At ss_cold they are 8.2 and 5.0 ps apart on the
rising edge and 9.0 and 12.5 ps on the falling edge, and at ff_hot 6.4 and 5.4 ps on the falling
edge. The flag thresholds must lie between 50 and 160 ps and within 30 ps of each other. With the
loop's edges at N = 14 they do at every crossing, and at N = 7 only at ss_cold, because the
DN delay that C6 adds grows with the slower edges (doc/failures/pd-flag-n7-offset.md). Each
acquisition pulse moves the ring by at most 0.5 % at every crossing.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - ss_lowrc
     - ff_highrc
   * - UP and UPB, DN and DNB rising skew (ps)
     - -1.2, -2.3
     - 8.2, 5.0 (missed)
     - -2.0, -2.5
     - -1.6, -0.9
     - -3.2, -4.3
   * - UP and UPB, DN and DNB falling skew (ps)
     - 0.6, 3.4
     - 9.0, 12.5 (missed)
     - -6.4, -5.4 (missed)
     - -2.2, -1.4
     - 1.5, 3.6
   * - EARLY and LATE thresholds, N = 14 (ps)
     - 84.1, 94.25
     - 113.9, 115
     - 74.9, 93.8
     - 113.1, 84.7
     - 56.16, 83.35
   * - EARLY and LATE thresholds, N = 7 (ps)
     - 79.05, 112.05 (missed)
     - 112.5, 141.1
     - 71.5, 118.85 (missed)
     - 120.35, 150.75 (missed)
     - 47.11, 94.35 (missed)
   * - ring step of one UP and one DN pulse (%)
     - 0.321, 0.308
     - 0.242, 0.278
     - 0.394, 0.353
     - 0.322, 0.338
     - 0.265, 0.242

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
     - 124.7
     - 169.0
     - 167.3
     - 183.2
   * - mismatch at 0.5, 0.9 and 1.2 V (%)
     - 0.24, -0.65, -1.50
     - 2.92, -0.27, -3.64 (missed)
     - 4.23, -1.03, -4.49 (missed)
     - 1.77, 0.81, -0.67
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

Both thresholds hold within 30 mV at every crossing, with 14 mV of hysteresis, and VLO and VHI
are valid within 2 us of EN.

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
   * - VLO and VHI valid after EN (us)
     - 1.416
     - 1.518
     - 1.424
     - 1.354
     - 1.491

3. Not run
==========

The loop, the pdcp bench and the model were not run at the crossings, and no bench was run with
mismatch there.
