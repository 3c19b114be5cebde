# lf: hold switch resistance in series with the main capacitor

The first hold switch (2 um NMOS and 4 um PMOS) had 0.7 to 4 kohm in series with CMAIN. In cp_gain
at tt the 500 ps UP pulses then gave 156 uA at 0.9 V and 139 uA at 1.2 V, because VCTRL on the
pump side jumped by Icp times the switch resistance and the charge held on the steering node CUP
was lost to DUMP after each pulse. A 40 um pfet_01v8 still left 700 ohm at 0.9 V, where body
effect weakens both devices. A 300 um pfet_01v8_lvt brought the switch under 110 ohm but added
about 0.9 pF of gate capacitance (W L Cox) that grows with VCTRL, and the 0.9 V gain fell to 167
uA referred to 10 pF. The switch is now a 12 um NMOS with a 120 um pfet_01v8_lvt, 60 to 120 ohm
over 0.45 to 1.25 V, and the bench reports the capacitance the pump sees (c_vctrl_pf).
