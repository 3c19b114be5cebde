# logic: the FLL's pulse request misses setup at the slow corner

The first run of the stock OpenROAD flow on the logic (`signoff sim signoff/hohmdll.toml flow
--out build/scratch/flow/run1`, sky130hd, routed and extracted) met every row but
setup_slack_slow, at -38.107 ns against a 20 ns REFD period. The worst path runs from the
synchronised WRAP count (wrap_sync.q[9]) to sequencer.pulse_count[3], and the five worst
endpoints are the bits of pulse_count and previous_pulses. The data takes 57.6 ns from the clock
pin with the ss_100C_1v60 Liberty and the 5 % derate, through about 145 cells, 52 of them full or
half adders. With the tt_025C_1v80 Liberty on the same layout it takes 29.3 ns (slack -9.626 ns,
own OpenSTA run of flow/sta.tcl, not a bench), and with ff_n40C_1v95 the path meets with
1.787 ns. The repair added buffers and sizes to the path and gained less than 1 ns.

The path is one REFD cycle at the last cycle of an FLL gate (mdll_sequencer.sv). The Gray count
is decoded and subtracted from count_start, the error and `moved` are formed, measured_ratio
divides (previous_pulses << 2) by a 17-bit divisor, and pulse_request multiplies the error by the
clamped ratio, all before pulse_count loads. The count changes on almost every REFD cycle, so no
multicycle exception is true for it.

The fix registers the gate's count error and VLO and VHI on the gate's last cycle (phase P_DECIDE
of mdll_sequencer.sv) and takes the decision from those registers one cycle later. A restoring
divider then gives the ratio one quotient bit a cycle, MSB first, from registered operands, and the
product is accumulated from the same bits as they come. Nine quotient bits are enough, because the
quotient never exceeds 508. The train is loaded on the 11th rising edge after the gate ends, and
the first pulse request rises half a cycle later (logic/README.md, section 4). A step, preset or
ALIGN comes one cycle later than before. The rounding, the clamps and the 17-bit product are those
of the single-cycle decision, so the product still wraps when |E| times the ratio reaches 2^17 (an
error of 273 counts or more at the top ratio of 480 quarters), as it did before. A scratch
Icarus testbench (build/scratch/logic-timing/arith) loaded 39440 random operand sets into the
changed sequencer and compared the train, the ratio and the kept error after the 11 cycles with
the single-cycle expressions, with no mismatch. It counted 1324 mismatches on a copy that added a
quarter of the divisor to the numerator instead of a half.

The flow bench on the changed logic (`signoff sim signoff/hohmdll.toml flow --out
build/scratch/logic-timing/run1`, 17 min 36 s) met every row. Its figures are listed below against
the first run.

| figure | build/scratch/flow/run1 | build/scratch/logic-timing/run1 |
|---|---|---|
| route_violations | 0 | 0 |
| setup_slack_slow_ns | -38.107 | 0.261 |
| hold_slack_slow_ns | 0.182 | 0.179 |
| setup_slack_fast_ns | 1.555 | 1.600 |
| hold_slack_fast_ns | 0.123 | 0.100 |
| cell_count | 3071 | 2549 |
| design_area_um2 | 28524.9 | 25300.5 |
| core_area_um2 | 73454.2 | 74446.4 |
| die_area_um2 | 75776.3 | 76468.8 |

The worst setup path at the slow corner is now an APB path (PADDR[6] to PRDATA[10]), which the
change did not touch. The worst REFD path keeps 2.940 ns. It runs from sequencer.ratio_bits[8]
through one quotient step and its product step to sequencer.product[16], and arrives 17.8 ns after
the clock edge. The next REFD path, from wrap_sync.q[9] through the SAR's count compare to
sequencer.band[1], keeps 3.253 ns.

`make logic-bench` then counted no failed check and no unknown output (its case results are kept in
build/scratch/logic-timing/bench-final). Against a run of the unchanged logic with the same plant
sets (build/scratch/logic-timing/bench-before), most lock and search-fail times moved by 0.02 to
0.7 us, the added cycles of each gate. Three cases changed by a whole gate. Cold lock at tt and
N = 7 and at ff_cold and N = 14 took one gate fewer (12.36 to 9.90 us and 12.54 to 9.90 us), and the
ff_cold loss relocked after one more (9.48 to 12.88 us). The decision's latency moves every later
gate against WRAP, and a gate resolves one count, so the train of 10 pulses at tt and N = 7 left the
next gate reading zero instead of one count. `make logic-fault` counted 15 failed checks.

A scratch sweep of cold_lock_n7 and cold_lock_n14 with the three committed sets, each with its
bands scaled by 0.96 to 1.04 (54 runs, model, build/scratch/logic-timing/sweep-orig and sweep-new),
gave the figures below. The two ss_hot runs at N = 14 with the bands scaled by 0.96 and 0.97 do not
lock with either logic, and the 135 stuck-flag, search-fail and loss runs gave the same outcomes.

| logic | locked | over 20 us | max (us) | mean (us) |
|---|---|---|---|---|
| decision in the gate's last cycle | 52 | 0 | 19.46 | 12.66 |
| decision over 11 cycles | 52 | 2 | 20.16 | 12.54 |

The two runs over 20 us are ff_cold at N = 7 with the bands scaled by 1.01 and 1.02, which took
19.46 and 19.34 us before. The band choice's burst leaves band 1 below the target, and three trains
of two to six pulses, each with its gate, follow before ALIGN, so the runs carry the added cycles of
three gates. Copies of the logic that loaded the same single-cycle result after 8 and after 5
cycles, which do not meet timing and were run only for this comparison, gave 19.98 and 19.80 us for
the run scaled by 1.01, and no run of the ss_hot and ff_cold sets over 20 us (their tt runs read a
plant_tt.json that `make plant-cases` had rewritten by then and are left out). A faster divider
would therefore leave that run only 0.02 to 0.2 us inside the limit. Its margin is set by
the slow approach in band 1, which is not changed here.
