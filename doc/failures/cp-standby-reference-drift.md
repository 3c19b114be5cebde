# cp: reference gate drifted through the OTA in standby

The first standby version took VCN to VSS, which turns off the OTA's tails, pulled OTAD to VDD and
left RD between TAILA and TAILB. A scratch transient at tt (the pump alone, ICP forced at 0.9 V
through 1 ohm, 2 ns UP and DN pulses, 20 us of EN low) gave a standby supply of 2.1 uA, but VG
rose by 6.6 mV over the 20 us, about 0.33 mV/us. With the tails off, MA (gate at VX, 1.2 V) still
conducted from OTAD through RD into TAILB, and MB (gate at VREF) passed that current into VG.
Without the OTAD pull-up, OTAD floated towards VDD and MLB leaked about 0.26 nA into VG instead.

RD now opens in standby (MRDS) and OTAD is pulled to VDD (MOTO), so neither side of the OTA feeds
VG. In the same deck VG then moved by 0.01 mV over 10 us.

A DC check of the switches at tt, ss_hot and ff_cold showed that a minimum-length PMOS with its
gate at its source leaks 13.6 pA/um at tt and 1.1 nA/um at ss_hot, against 0.13 pA/um at
L = 0.5 um. The switches that hold VX, VREF, OTAD and DUMP are therefore 0.5 um long.
