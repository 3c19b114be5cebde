# dl_bias: drawn resistor chains run 4 to 5 % above their schematic values

The drawn bias builds each long res_high_po of dl_bias as a chain of 0.35 um segments joined in
metal (RR as five of 14.9 um, RT as three of 19.67 um, RB as four of 14.75 um, each VCTRL
degeneration resistor as two). Every joint adds the two contact heads of a segment, about 0.96
kohm at tt, so the chain is longer electrically than the one device of the schematic. In a plain
ngspice run at tt with the kit's models, one res_high_po of 0.35 x 23 um gave 23.85 kohm and two
res_high_po_0p35 segments of 11.5 um gave 24.81 kohm (4.0 % more), and RR gave 75.09 kohm as one
device of 74.5 um and 78.94 kohm as the five drawn segments (5.1 % more). A single
res_high_po_0p35 of the full length gives the schematic value, so the heads and not the model
carry the difference.

The extra resistance lowers the bias current, and it moves RR away from the
(1 + kappa2/kappa1)/gm2 that it was sized to. With the ring parked and the bias on, the supply
current at tt, band 5 and VCTRL 1.1026 V was 423.4 uA on the extracted line against 437.6 uA
with the schematic dl_bias put in the place of its bias. The free-running ring of the source
bench (benches/source/ring.sp) ran at 765.4 MHz on the extracted line with its own bias and at
786.6 MHz with the schematic dl_bias, 2.8 % faster. Over the three corners the drawn bias gave
765.4, 651.8 and 954.0 MHz at tt, ss_hot and ff_cold (the same deck, run outside the target), a
spread of 39.5 % of its tt frequency, against 38.8 % with the schematic dl_bias (`make
source-compare`) and 47.9 % with the single-transistor source of that bench. The drawn bias therefore
spreads about as the schematic one does, and mainly the level of its current moves.

No size was changed. The rows of the specification are judged on the extracted line, so every
range and lock figure already includes the heads. The schematic line runs faster than the drawn
one for this reason as well as for its missing wiring. Shortening each segment of a chain of n
by (n - 1) x 0.97 um / n would give the schematic value (RR from 14.9 to 14.12 um).

The resistor figures come from the kit's models alone (plain ngspice runs at tt). The
supply-current and ring figures come from the extracted dline, with its own extracted bias or
with the schematic bias in its place.
