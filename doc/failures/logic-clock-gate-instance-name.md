# logic: clock-gate cell instance refused by the slang front end

A scratch build of mdll_clock_gate named its instance of sky130_fd_sc_hd__dlclkp_1 `cell`. Icarus
built it, but Yosys's slang front end stopped with "expected a declaration name", because `cell`
is a keyword of SystemVerilog configurations. The instance is now `gate_cell`. `make logic-synth`
reads the kit's tt Liberty as black boxes first, so that the cell resolves as it does in the stock
flow, and fails unless at least one dlclkp_1 is placed and no latch is inferred. Shown by
`make logic-synth`, Yosys.
