# refrx: stacked Schmitt trigger too slow for REF

The first receiver was the six-transistor Schmitt trigger, with the EN foot under its NMOS stack
and one inverter to REF. Driven through 100 ohm and 1 pF with 0.5 ns edges, as in
benches/blocks/io.sp, it gave 248 ps from REFIN to REF and a 62 ps REF rise at tt. Widening the
stacks to 6 um NMOS and 10 um PMOS still left 181 ps, and moving the load behind three inverters
made it 320 ps. The node between the two stacked NMOS had to be discharged against the feedback
NMOS while REFIN was ramping, so with a light load sense_b crossed mid-supply only when REFIN
reached about 1.4 V, against a static threshold of 1.02 V. The receiver is now a wide input
inverter held by a weak feedback inverter, with REF and REFD driven straight from its output,
which gives 122 ps, a 45 ps REF rise and 178 mV of hysteresis.
