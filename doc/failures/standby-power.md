# standby: the pump and the line's bias take 1.97 mW in STANDBY

The standby deck (benches/standby.sp) was run at tt with the loop bench's presets (band 5, VCTRL
1.1026 V, N = 14, extracted dline, the other blocks schematic, the control pins from the logic). The
logic entered STANDBY at 670.4 ns and drove it as specified: HOLD high, PUMPEN, RINGEN and OUTEN low,
EN high and band 5 held, with no FB or CLKOUT edge. Over five reference cycles from two cycles after
the entry (710.4 to 810.4 ns) the supply gave 1.967 mW, against 0.6 mW. The run was a plain ngspice
run of the deck with the header and cells that `signoff sim` wrote for the loop bench at tt, and
its VCTRL step was 0.5 mV.

The table below gives the power of each block from its own supply source in mdll_core.

| block | power (uW) |
|---|---|
| cp | 1114.5 |
| dline | 776.0 |
| vwin | 38.0 |
| refrx | 24.6 |
| lf | 13.1 |
| pd | 0.69 |
| selcnt | 0.015 |
| outbuf | 0.002 |

The pump draws 616 uA with PUMPEN low, more than the 363 uA it draws in WAKE with PUMPEN high, and
its current fell by only 3 uA over the 300 ns of STANDBY. Its disabled state steers the cells'
current to the dump node and keeps the dump buffer running, which the standby budget does not
allow for. The delay line draws 431 uA with the ring parked and 757 uA with it running, so the
bias that standby keeps on takes 0.78 mW by itself, already above the whole 0.6 mW budget.

Neither block has been changed. Meeting the row needs the pump to turn its cells and dump buffer
off when disabled in standby, and the line's bias to stay on at a small fraction of its running
current (the architecture keeps the bias on so that the wake needs no settling).

A later run of the whole bench, `signoff sim` at tt of a scratch copy of signoff/hohmdll.toml with
the bench added (build/scratch/standby_tt), gave the same split: 1.9669 mW in all, cp 1114.5 uW,
dline 776.05 uW, with the hold transient's droop of 0.0002 mV as the VCTRL step, the wake in 18
reference cycles and LOCK at cycle 21. It took 13 min 13 s with other benches running beside it.
