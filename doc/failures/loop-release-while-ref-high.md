# loop: ring released while REF was still high

In the loop bench the ring enable and the counter reset were released at the nominal falling REF
edge. REF reaches the mux 270 ps after that edge, so the mux, with SEL high, passed a REF that was
still high and the ring started before the restart edge, with no window after it. The bench now
releases both 1 ns after the falling REF edge, as REFD's falling edge will in the logic, and the
next REF edge restarts the ring.
