# lf: preset too slow for the frequency loop's settle

After each band step the sequencer presets VCTRL for 8 REFD cycles (160 ns, SETTLE_CYCLES in
logic/mdll_sequencer.sv), and the model takes the preset as immediate. The previous lf had a
20 kohm divider (10 kohm at the tap) and a 4 um NMOS switch. In a transient with the pump enabled
and idle, the line and vwin on VCTRL and PRESET high for 160 ns, VCTRL reached 0.790 V from 0.45 V
and 1.138 V from 1.25 V at tt, against a tap of 0.900 V, and 0.714 and 1.174 V at ss_hot against
0.857 V. The tap's resistance with about 11 pF gives 110 ns, and the NMOS is nearly off when it
passes a level above 1 V down to the tap.

The first fix, a divider of twice 5 kohm with a transmission gate (4 um NMOS, 8 um PMOS) on ICP,
reached 0.891 and 0.917 V at tt and 0.833 and 0.888 V at ss_hot, still 23 and 32 mV away. The
divider is now twice 2.5 kohm (360 uA while PRESET is high, none otherwise) with its footer MPB
widened to 16 um, and the switch is a 16 um LVT NMOS alone (lf-preset-gate-leakage.md). After
160 ns VCTRL lies within 0.06 mV of the tap at tt, 1.8 mV at ss_hot and 0.01 mV at ff_cold (from
0.31 and 0.83 V there, because the operating point drops the start value of VCTRL). Releasing
PRESET then moves VCTRL by -0.9 to -1.4 mV, the switch's channel charge. The preset levels of the
model deck and VCTRL after 160 ns are given below.

| corner | preset_v (V), model/decks/hold.sp | from 0.45 V after 160 ns (V) | from 1.25 V after 160 ns (V) |
|---|---|---|---|
| tt | 0.8999 | 0.8999 | 0.8999 |
| ss_hot | 0.8563 | 0.8558 | 0.8581 |
| ff_cold | 0.9423 | 0.9423 | 0.9423 |

Every figure here comes from the schematic netlists, in plain ngspice runs with the headers of
`make build/sim/<corner>.spice`.
