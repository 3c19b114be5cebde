# vwin: flags held low for up to 20 us after EN

The ready timer charged CRDY (1.8 pF MIM) from MRC, a W = 0.42, L = 4 copy of vg, so VLO and
VHI came up 5.6 us (ff_cold) to 19.6 us (ss_hot) after EN. The frequency loop now steps a band
only on a flag, so they must be right within 2 us of EN. The comparators themselves are right
0.63 to 1.21 us after EN with VCTRL 17 to 53 mV from a threshold, and the top tap is within
5 mV of its final value at 0.90 to 1.24 us. The start-up overshoot and the slow tail of the
reference loop take that time, while start itself falls 0.13 to 0.34 us after EN.

The attempts are listed in the table below. Each was a 4 or 5 us transient of four copies of
vwin with VCTRL at 0.40, 0.47, 1.23 and 1.30 V, schematic, at ss_hot and ff_cold at least and at
all seven corners for the last two rows.

| Attempt | Figures | Outcome |
|---|---|---|
| CO1 at 1.8 pF in series with 40 um of res_high_po | start toggled for 0.5 us at ff_cold, top tap within 2 mV only at 1.70 us (0.95 us before) | loop too fast for its second pole, dropped |
| CO1 at 2.4 pF | within 5 mV at 1.21 us at ff_cold (0.90 us before), because the undershoot took va below MSN and start fired again | slower, dropped |
| start lifts o1 to a diode replica of its working point | o1 stops 50 mV above it, but the loop took over only after 0.5 us, within 5 mV at 1.40 us at ss_hot (1.24 us before) | slower, dropped |
| MSN 4 and 16 times wider | within 5 mV at 1.25 and 1.29 us at ss_hot | no gain |
| MRC at W = 2, L = 2 into 0.4 pF MIM | ready at 0.25 us (ff_cold) to 0.93 us (ss_hot), false VLO with VCTRL at 0.47 V and false VHI at 1.23 V at ff_cold | mirror follows the overshoot, fails |
| RC timer from start, 650 um res_high_po, 2.45 pF MIM, minimum inverter | ready 0.89 to 1.93 us, flags right | 2.2 times spread, no size meets both ff_cold and ss_hot with margin |

An AC run of the reference loop gives a crossover of 0.68 MHz at ss_hot and 1.8 MHz at ff_cold,
with 73 and 59 degrees of margin. At ss_hot the phase falls through -180 degrees between 2 and
3 MHz, which fits the vb side (R1 with the gate of MOA) rolling off ahead of the va side, though
the two were not separated. A faster loop at ss_hot would lose margin at ff_cold, where the
crossover is 2.7 times higher, and a smaller pair would add to the mismatch of the
reference-mismatch note. The loop was therefore left as it is and the timer was made to spread
less.

Fix: the timer is RRDY (610 um of res_high_po, driven from EN through MBP and MBN) into the gate
of MCRDY, a W = 30, L = 20 PMOS of 3.8 pF. MRS still holds ready low until start falls. The hold
inverter has a weak pull-up (MRP) and a W = 2 pull-down (MRN), so it switches near the NMOS
threshold. The gate oxide is thinner at ff (4.05 pF at ff_cold, 3.70 pF at ss_hot), which
offsets the low res corner, and the low threshold falls when hot, which offsets the longer count
seen hot with a minimum inverter. The count takes 0.98 us (ff_cold) to 1.32 us (ss_hot) after
start, against 0.77 to 1.60 us with the MIM cap, and the top tap is within 1.2 mV of its final
value when the flags are released at every corner. A W = 0.84, L = 0.15 MBP leaked 90 nA at
ff_hot with EN low, so MBP is long.

The bench gives ready_us of 1.16 us (ff_cold) to 1.69 us (ss_hot), with no false edge in the four
enable cases at any of the seven corners. EN held low for 20 ns to 1 us and raised again gave no
false edge and the same ready time at tt, ss_hot, ff_cold and ff_hot. Seen in
benches/blocks/vwin.sp at the seven corners and in scratch transients of vwin alone, schematic.
