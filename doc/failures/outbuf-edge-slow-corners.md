# outbuf: CLKOUT edges over 150 ps at the slow corners

The last stage of outbuf (M19 at 40 um, M20 at 16 um) was sized for 0.5 pF at tt. At the slow
corners its edges into 0.5 pF reached 150.3 ps falling at ss_hot and ss_lowrc and 156.8 ps
rising at ss_cold, against 150 ps (`make doc/benches/io.CORNER.txt`, schematic). The buffer has
no passive of the kit, so ss_hot and ss_lowrc give the same figures, as do ff_cold and ff_highrc.

Both devices of the last stage were widened by 15 %, M19 to 46 um (eight fingers) and M20 to
18.4 um (four fingers), with the NAND that drives them unchanged. The figures of the io bench
before and after are listed below (20-80 % edges into 0.5 pF, supply power of the buffer at
700 MHz), from a copy of the committed schematics with only outbuf changed.

| corner | rise (ps) | fall (ps) | power (mW) | duty (%) | CKI to CLKOUT (ps) | runt pulses |
|---|---|---|---|---|---|---|
| tt | 124.6 to 113.4 | 118.8 to 113.9 | 1.493 to 1.527 | 49.88 to 50.68 | 451.4 to 452.4 | 0 |
| ss_hot, ss_lowrc | 148.1 to 136.2 | 150.3 to 141.9 | 1.357 to 1.389 | 49.09 to 49.85 | 577.6 to 579.6 | 0 |
| ff_cold, ff_highrc | 104.6 to 94.5 | 95.7 to 92.1 | 1.639 to 1.678 | 49.53 to 49.77 | 361.2 to 361.7 | 0 |
| ss_cold | 156.8 to 140.5 | 128.5 to 123.5 | 1.329 to 1.357 | 48.08 to 49.58 | 594.0 to 591.8 | 0 |
| ff_hot | 121.0 to 113.5 | 128.7 to 128.8 | 1.390 to 1.437 | 51.06 to 51.77 | 419.0 to 422.3 | 0 |

Every corner then meets 150 ps with at least 8 ps to spare, and the buffer draws 0.034 mW more
at tt (2.3 %). The fall at ff_hot does not move, because there the NAND's slow pull-up (M15)
sets out_b's edge. The loop bench at tt on the extracted line with this outbuf gave a lock error
of 1.384 ps, 15.93 ps p-p of deterministic jitter and 4.105 mW, against 1.385 ps, 15.93 ps and
4.071 mW in the last sign-off run, and the pdcp bench's nominal run (which holds no outbuf) gave
6.331 ps.

Shown by `make doc/benches/io.CORNER.txt` at the seven corners, `signoff sim
signoff/hohmdll.toml loop --corner tt` and `signoff sim signoff/hohmdll.toml pdcp --corner tt
--samples 0`, in a copy of the committed tree with the widened stage, schematic outbuf and
extracted dline. The change is not in the committed schematic yet.
