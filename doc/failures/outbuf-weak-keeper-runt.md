# outbuf: weak-keeper latch let EN through after the clock rose

The first enable latch was a clocked inverter (NMOS side on clk_b, PMOS side on clk) held by a
1 um long keeper. A sweep of EN edges in 10 ps steps around the rising CKI edge at 700 MHz gave a
158 ps CLKOUT pulse, and a 2 ps sweep showed the first pulse after EN rose shrinking from 640 to
190 ps as EN moved later. The keeper was too weak to settle the latch node while the clock NMOS
was only partly off, so the latch output rose hundreds of ps after the gate had opened. The latch
now switches only through NMOS stacks clocked by clk_b, which shut before clk rises, and a
cross-coupled pair sized for fast regeneration holds it. The weak clk pull-up (M3) opens the gate
later still, and M15 is slowed to keep the duty at 50 %.
