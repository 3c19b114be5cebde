# pd: UP and UPB, DN and DNB cross apart at the cold and hot crossings

UP comes from up_inner through two inverters (M57 and M58, then M24 and M25), and UPB through an
always-on pass gate (M59 and M60) and one inverter (M28 and M29). DN and DNB are built the same
way. The pass gate stands in for an inverter's delay without inverting, and the sizes were
trimmed so that each pair crosses within 5 ps at tt, ss_hot and ff_cold. Its delay does not
follow an inverter's over temperature, so UPB lags at ss_cold and leads at ff_hot. The committed
detector gives the skews below, in ps of the UPB (DNB) edge after the UP (DN) edge at
mid-supply, from the zero-error case of `make doc/benches/pd_window.CORNER.txt` (schematic pd
and cp).

| corner | UP rise | UP fall | DN rise | DN fall |
|---|---|---|---|---|
| tt | -1.18 | 0.57 | -2.34 | 3.36 |
| ss_hot | -1.09 | -2.32 | -0.33 | -2.05 |
| ff_cold | -3.29 | 1.36 | -4.81 | 3.82 |
| ss_cold | 8.19 | 9.03 | 4.99 | 12.51 |
| ff_hot | -1.96 | -6.43 | -2.49 | -5.42 |
| ss_lowrc | -1.61 | -2.2 | -0.93 | -1.36 |
| ff_highrc | -3.23 | 1.5 | -4.29 | 3.64 |

The falling skews move by 15 ps (UP) and 18 ps (DN) from ss_cold to ff_hot, against a window of
10 ps.

## Attempts

Three attempts were made on the committed detector. Each is a copy of the pd netlist of the
committed schematic with the change below, run in benches/blocks/pd_window.sp with the corner's
header (schematic pd and cp). The skews are given as UP rise, UP fall, DN rise and DN fall, in ps.

| attempt | change | skews | kept |
|---|---|---|---|
| 1 | a cross-coupled pair of 0.42/0.15 um inverters (PMOS and LVT NMOS) between UP and UPB, and one between DN and DNB | ss_cold: -1.1, 30.72, -2.76, 34.7 | no |
| 2 | the same pairs between up_mid and up_tg, and between dn_mid and dn_tg | ss_cold: 32.72, 9.33, 28.25, 7.14 | no |
| 3 | the pass-gate NMOS M59 and M63 as nfet_01v8_lvt, widths kept | tt: -9.74, -5.37, -10.5, -2.41; ss_cold: -2.67, 1.62, -5.49, 4.8; ff_hot: -9.59, -12.44, -9.19, -10.54 | no |
| 3b | as 3, with M59 and M63 at 0.42 um and M60 and M64 at 0.6 um to bring tt back | tt: 3.68, -0.58, 1.19, -0.71; ss_cold: 23.86, 7.8, 18.21, 4.16; ff_hot: 1.1, -8.64, 0.1, -9.08 | no |

In attempt 1 the pair holds each output against its own driver, and UP's output inverter
(2/1 um) overpowers UPB's (1.4/0.6 um), so the rising UPB waits for UP to fall. The rising
edges came together and the falling edges moved 30 ps apart. In attempt 2 the pass gate, in
series with M27, cannot overpower the pair on up_tg, and the rising edges moved 33 ps apart.
Attempt 3 removes the cold lag of the falling edge at ss_cold, but it speeds UPB at every corner
and leaves the falling spread from ss_cold to ff_hot at 14 and 15 ps. Trimming the pass gate
back for tt (3b) brings the rising lag at ss_cold back to 24 ps, because the rising edge of
up_tg passes through the PMOS. No attempt met the pd_window figures at three corners, so the
other benches, the pdcp bench and the loop were not run.

## Analysis

The falling skew moves by 14 to 18 ps between ss_cold and ff_hot in every version of the split
that was tried, because one path holds a pass gate in series with the set-node inverter and the
other an inverter. No sizing of this split can hold 5 ps at all seven corners. The split would
have to change so that both outputs come through the same kind of stages, for example two equal
inverter chains from complementary nodes with a cross-coupled pair of equal drive at their ends.
The output stages hold most of the detector's mismatch budget (F13), so that change would also
need the pdcp bench's 16 samples again.
