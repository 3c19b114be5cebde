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

The benches that hold no part of the delay line (io, pd_window, cp_gain and vwin) come from the
last full set of crossing runs, 32 runs of ``make crossings`` made with the logic's standby
changes in and the pump unchanged, in which every record of those benches came out as committed.
The benches that hold the line (dl, selcnt_window, pd_flags and acq_step) were run again at the
three corners and every crossing on the drawn line with the source's present weights and its
1:1.4 mirror, ``make -j8`` of the records by name, and every run wrote its record. The figures
below are copied from those records, with tt from the block records of the same netlists for
comparison. A figure outside its target is marked "missed"; each miss is listed in
signoff/pending.

2. Results
==========

2.1 Delay line (dl, every band over VCTRL 0.45 to 1.25 V)
----------------------------------------------------------

The delay-line bench loads the line as mdll_core does: selcnt counting at N = 14, pd held in
reset, outbuf driving 0.5 pF, and mdll_core's wire loads, with those three blocks as schematic
netlists. It was run on the extracted dline (layout/dline.tcl, Magic's extraction with the
parallel fingers joined, as the loop runs take it) at the three corners, the four crossings and
ss_cold_highrc with ``make doc/benches/dl.CORNER.txt``, averaging 10 ring periods a point; the
sign-off run of .ci/run at fd5b88c, with 20 periods, gave band edges within 0.43 % of these and
overlaps and Kn spreads within 1.5 % of them, at the three corners and at ss_cold_highrc. Every figure holds its row. The top band is
lowest with slow transistors at -40 C and 1.71 V, where high res and cap take it from 834.3 to
790.7 MHz, and the overlap is least at ss_cold and ff_highrc, where the lowest two bands meet.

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
     - 253.4
     - 227.6
     - 297.5
     - 275.1
     - 240.4
     - 209.1
     - 287.6
     - 295.3
     - at most 350
   * - highest band edge (MHz)
     - 1003
     - 834.2
     - 1253
     - 834.3
     - 790.7
     - 1067
     - 906.3
     - 1174
     - at least 700
   * - least band overlap (%)
     - 35.37
     - 37.09
     - 29.55
     - 14.72
     - 19.06
     - 38.3
     - 36.93
     - 13.36
     - at least 10
   * - Kn spread, largest band over smallest
     - 1.154
     - 1.244
     - 1.157
     - 1.293
     - 1.313
     - 1.383
     - 1.358
     - 1.21
     - at most 1.439

2.2 Select window (selcnt_window, shares of a ring period)
-----------------------------------------------------------

SEL must rise 0.20 to 0.30 of a ring period before the framed FB edge and fall 0.20 to 0.30
after it. The bench runs the extracted dline, because the schematic line, with no wiring, runs
band 0 above 350 MHz at tt. The window is late at both slow crossings, as at ss_hot, because the
gate delays of the window path do not scale with the ring's period, and it holds at the fast
ones.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - ss_lowrc
     - ff_highrc
   * - rise before, fall after, 700 MHz
     - 0.217, 0.278
     - 0.164, 0.331 (missed)
     - 0.234, 0.271
     - 0.167, 0.346 (missed)
     - 0.268, 0.214
   * - rise before, fall after, 350 MHz
     - 0.205, 0.267
     - 0.129, 0.317 (missed)
     - 0.238, 0.264
     - 0.171, 0.319 (missed)
     - 0.240, 0.227

2.3 Detector (pd_window, pd_flags, acq_step)
--------------------------------------------

UP and UPB, DN and DNB must cross within 5 ps. At ss_cold they are 8.2 and 5.0 ps apart on the
rising edge and 9.0 and 12.5 ps on the falling edge, and at ff_hot 6.4 and 5.4 ps on the falling
edge. The flag thresholds must lie between 50 and 160 ps and within 30 ps of each other. With the
loop's edges at N = 14 they do at every crossing, and at N = 7 at none, because the DN delay that
C6 adds grows with the slower edges (doc/failures/pd-flag-n7-offset.md). Each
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
     - 83.05, 95.05
     - 102.65, 115.8
     - 74.3, 94.35
     - 111.75, 85.25
     - 56.13, 84.15
   * - EARLY and LATE thresholds, N = 7 (ps)
     - 75.85, 113.2 (missed)
     - 108.65, 143.9 (missed)
     - 71.25, 120.85 (missed)
     - 116.75, 151.75 (missed)
     - 41.91, 98.8 (missed)
   * - ring step of one UP and one DN pulse (%)
     - 0.287, 0.276
     - 0.180, 0.207
     - 0.313, 0.281
     - 0.247, 0.259
     - 0.270, 0.246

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
