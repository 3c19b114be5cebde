# outbuf: shared clock NMOS shorted the latch during EN edges

An SR version of the enable latch used one clock NMOS under both the EN and en_b NMOS. In the
700 MHz EN sweep, EN rising 90 to 200 ps after the clock source edge, when the latch should
already be shut, still produced a pulse in that cycle, starting up to 300 ps late (412 ps wide).
During an EN edge both the EN and en_b devices conduct, and with the clock NMOS off the shared
node joined en_latch and en_latch_b, which settled near 0.6 V and then resolved slowly. The set
and reset stacks now have their own clock devices (M7 and M9), and an EN edge after the close no
longer reaches the latch.
