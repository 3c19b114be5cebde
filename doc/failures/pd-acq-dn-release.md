# pd: DN acquisition pulse ended late

DN acquisition pulses are set from the REF cell through M19, and the first version ended them only through that NMOS path once the REF cell was disarmed.
An NMOS passes a high level poorly, so set_dn_n rose to 0.9 V, DN stayed near 1 V until the next FB rising edge, and the DN pulse was 1.32 ns against 0.81 ns for UP.
The DN set node is now released by the PMOS M21, gated by arm_up and in series with the SEL PMOS M22, so the DN pulse ends when the REF cell is disarmed.
