# logic: ideal-core cosim testbench never locked once WRAP was watched

The WRAP monitor counts one WRAP a reference cycle in INJECT and LOCKED and flags a cycle when the
balance of counts against cycles reaches two. The ideal-core testbench of the cosim wrapper
(benches/cosim/mdll_logic_cosim_tb.sv) held WRAP low, because the logic had never looked at it
outside the FLL. With the monitor in place the sequencer stayed in INJECT: every cycle after the
first two was a slip, the clean count never reached 16, and test_bench_aligned_start in
tests/test_loopbench.py failed with no entry to LOCKED. The testbench now gives a 1 ns WRAP at
each falling edge of REF while RINGEN and CNTRSTN are high, as a locked ring does, and LOCKED is
entered at 630 ns as before. Shown by `python3 -m pytest -q tests/test_loopbench.py`, logic on
Icarus.
