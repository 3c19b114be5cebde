# standby: the transient stops where the logic's own EN rises

The logic now raises EN with the enable write itself (logic/mdll_logic.sv), so the standby deck was
first run without the testbench's EN assist (`+en_assist=0`). At tt (band 5, VCTRL 1.1026 V,
extracted dline, the other blocks schematic) the write ended at 35.000 ns, EN was due 325 ps later,
and ngspice stopped at that instant:

    mdll_logic_cosim: wrote 000000e1 to 00 at 35.000 ns
    doAnalyses: TRAN:  Timestep too small; time = 3.5325e-08, timestep = 8.92857e-24: trouble with node "outen_i"

The step had been cut by a factor of 8 thirteen times from the limit of 7.14 ps, so this is a
failure to converge as the whole core turns on within one 100 ps edge, not a breakpoint that lands
on a time point. Moving the write did not help. With `+pclk_ns=9.7` the write ended at 33.950 ns
and the run stopped at 34.275 ns (trouble with node v.xdut.vsup_outbuf#branch). With
`+config_ns=15` the write still ended at 35.000 ns and the run stopped at 35.325 ns. Every run
used `.options klu abstol=1e-10 vntol=1e-5 itl1=500`, trap and `set xtrtol=7`, as in the loop bench.
The sequencer never reached ALIGN, because the runs ended first.

The standby bench therefore holds the EN pin high from time 0 with `+en_assist=1`, as the loop bench
does, until the deck can follow the logic's EN edge. The fix belongs to the control pins
(benches/cosim/controls_logic.sp) or to the core's start, for example a slower EN edge at the bridge
or a core that is already biased when EN rises. Every other control pin is the logic's own.
