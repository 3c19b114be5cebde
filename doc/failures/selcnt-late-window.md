# selcnt: select window centred about 370 ps after the framed FB edge

In the first transistor loop runs at tt, with the window gated by tap s1 through two inverters, a
NAND3 and an inverter, SEL rose 93 ps before the framed FB edge and fell 836 ps after it. The
gate path added 420 to 630 ps to s1's slow starved edges, so the window lagged by about a quarter
period and fell after the injected edge had started back round the ring. Gating with tap s4,
which leads by a third of a period, fixed the phase but left SEL low while the ring is parked, so
the restart edge could not pass. The fix takes the window from the low phase of the mux output
(TAPB), whose edges are sharp and which is low while the ring is parked, through the tap
inverter, one inverter and a NOR2 with the terminal count. The loop then showed SEL from 221 ps
before to 500 ps after the FB edge at 700 MHz. The fall is still later than a quarter period, so
the window is not centred yet.
