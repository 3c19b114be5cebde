# lf: PMOS preset switch leaked into VCTRL in lock

The transmission gate first tried for the preset (a 16 um pfet_01v8 beside an 8 um NMOS between
the divider tap and ICP) passed the preset quickly, but without PRESET the tap is pulled to VDD by
the upper resistor, so the PMOS sat at a gate-source voltage of zero with about 0.9 V across it,
and its subthreshold current flowed into ICP and so into VCTRL while the loop runs. In cp_gain at
ff_hot lf's idle supply current rose from 1.4 nA to 252 nA, the UP against DN mismatch at 0.5 V
from 2.9 % to 18.7 %, the VCTRL step when EN falls from -0.27 to +6.4 mV and the hold cycle from
-0.81 to +11.4 mV, and at ss_hot the idle current was 8.7 nA. The pump would have to cancel
that current in every reference cycle, which is an offset of about 30 ps at ff_hot (252 nA
against 170 uA over a 20 ns period, an estimate).

The PMOS and its PRESET inverter are gone. The switch is a 16 um nfet_01v8_lvt, whose gate at 0 V
sits at least 0.45 V below its source (ICP) whenever PRESET is low, and which passes a level from
1.25 V down to the tap within 160 ns at every corner (lf-preset-settling.md). With it, cp_gain at
ff_hot gives an idle current of 1.57 nA and a mismatch at 0.5 V of 2.9 %.

Every figure here comes from the schematic netlists in cp_gain runs with the headers of
`make build/sim/<corner>.spice`.
