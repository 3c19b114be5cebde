# outbuf: clocked PMOS header over the latch pair kept its first state

A version that removed the ratio fight by feeding the cross-coupled PMOS from a header gated by
clk_b never changed state in the 700 MHz transient. Started disabled, it ignored EN rising, and
started enabled, it kept CLKOUT running after EN fell. While the latch was open the header node
drained to 0.65 V through the en_latch_b PMOS, and at the close both PMOS turned on together. The
lightly loaded en_latch_b side then won the race against en_latch, which carries the NAND foot,
so a set was undone every cycle. The header was dropped in favour of a static ratioed pair whose
set and reset stacks overpower it.
