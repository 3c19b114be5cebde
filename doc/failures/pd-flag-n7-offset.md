# pd: EARLY and LATE thresholds far apart at N = 7

The delayed-edge flags set EARLY when UP's inner edge, two inverters later, still finds DN idle,
and LATE the mirror. With the loop's edges at N = 14 the two thresholds lie 7 to 27 ps apart,
between 56 and 115 ps, at every corner and crossing. At N = 7 the pins' edges rise in about
650 to 760 ps, and the thresholds come apart: 79.1 and 111.95 ps at tt, 98.6 and 161.6 ps at
ss_hot, and at ff_cold LATE at 83.4 ps while EARLY is not set even with REF 175 ps ahead, against
30 ps allowed between them and 160 ps at most. Half their difference, 16 ps at tt and 31 ps at
ss_hot, is the detector's own offset at that lock point. At ff_cold EARLY is lost for another
reason, given with the attempts below.

The thresholds at every corner and crossing are listed below, in ps of REF lead (EARLY) and FB
lead (LATE) at the pins.

| corner | EARLY, N = 14 | LATE, N = 14 | EARLY, N = 7 | LATE, N = 7 |
|---|---|---|---|---|
| tt | 84.1 | 94.25 | 79.1 | 111.95 |
| ss_hot | 83.55 | 94.8 | 98.6 | 161.6 |
| ff_cold | 65.9 | 73.05 | above 175 | 83.4 |
| ss_cold | 104.05 | 115 | 112.55 | 141.1 |
| ff_hot | 74.9 | 93.8 | 60.67 | 118.85 |
| ss_lowrc | 103.3 | 84.6 | 120.35 | 150.75 |
| ff_highrc | 56.16 | 83.4 | above 175 | 94.4 |

The flags add nothing to this offset, because both sides carry equal chains and loads. The offset
grows with the input edge time. The inputs switch near their LVT threshold, well below
mid-supply, so with 700 ps edges a few percent between REFM's and FB's edge times moves the
switching instants by tens of ps (at ff_cold FB rises in 758 ps and REFM in 710 ps). C6 on
set_dn_n, which slows the DN set to match the UP cell at N = 14, also takes longer to discharge
when FB ramps slowly. An earlier chain of two minimum inverters, with nfet_01v8 inputs, put
the thresholds at 120.45 and 139.95 ps at tt and above 160 ps at ss_hot, so the chain's first
stage was doubled and its second stage's PMOS made 1.68 um.

The offset at N = 7 is also a static phase error of the loop at 350 MHz, where the specification
sets no limit. The fix lies in the DN trim, which must hold for any edge time in place of C6,
and in the flag clear at ff_cold, and it is not done.

Shown by `make doc/benches/pd_flags.txt` and `make doc/benches/pd_flags.CORNER.txt` for the
other six, schematic
pd and cp with REF and FB shaped by the extracted dline.

## Attempts on the detector

At ff_cold the detector itself is not the cause. With REF 175 ps ahead at N = 7 the UP cell
fires 164 ps after REFM and the DN cell 176 ps after FB, so DN is 11 ps late there, the same sign
as at tt (14 ps). early_n falls 267 ps after REFM, but EARLY reads low 8 ns later.
flag_clear_n is a NAND of SEL, up_idle and dn_idle, and at ff_cold both cells fire, reset and
return to idle before SEL closes 714 ps after FB, which lets the clear run a second time in the
same window. Holding the clear off once arm_up falls (arm_up stays low until REF falls) brings
EARLY back at 57.475 ps. At tt and ss_hot the thresholds at N = 7 were held apart by the DN delay that C6 adds,
which grows with the input edge time (in a scratch deck with linear ramps on pd and cp, C6 moves
DN by 29 ps at tt with 700 ps edges and by 20 ps with 250 ps edges).

Three attempts were made, each on the one before. Attempts 1 and 2 were judged by a scratch copy
of pd_flags.sp that takes the lock point from the committed records and runs one N at a time,
attempt 3 by the make targets below. All figures are from the schematic pd and cp with the
extracted dline.

| attempt | change | EARLY / LATE thresholds (ps) | kept |
|---|---|---|---|
| 1 | C6 removed, M32 2.3 um (DN delay held at N = 14 edges), clear held off by arm_up (M150, M151, dummy M152 on arm_dn) | tt 74.3 / 104.55 (N = 14), 79.05 / 112 (N = 7); ss_hot 93.3 / 94.9, 119.55 / 161.55; ff_cold 56.41 / 83.4, 57.475 / 83.35 | no, 33 and 42 ps apart at N = 7 at tt and ss_hot, 30.25 at N = 14 at tt |
| 2 | as 1, with M145 and M146 at 1 um and the idle NOR NMOS (M116, M117, M133, M134) at 0.84 um, so that the clear ends sooner after the first cell fires | tt 64.55 / 94.2, 69 / 92.1; ss_hot N = 7 88.7 / 121.65; ff_cold N = 7 57.47 / 83.35 | no, 33 ps apart at ss_hot, N = 7 |
| 3 | as 2, with M111 at 0.6 um and M128 at 1.1 um to center EARLY and LATE | see below | no, static phase error 10.3 to 43.95 ps, DN and DNB cross 8.81 ps apart at ss_hot |

Attempt 3 meets the flag limits at all three corners. Its thresholds are listed below in ps.

| corner | EARLY, N = 14 | LATE, N = 14 | EARLY, N = 7 | LATE, N = 7 |
|---|---|---|---|---|
| tt | 74.3 | 94.25 | 79.1 | 92.05 |
| ss_hot | 93.4 | 115.25 | 98.65 | 111.85 |
| ff_cold | 56.21 | 73.05 | 57.115 | 73.4 |

The narrower M32 slows dn_inner, and with it the DN and DNB split. In
`make doc/benches/pd_window.ss_hot.txt` dn_dnb_skew_fall_ps is -8.81 against 5 ps allowed (-2.52
before), while tt and ff_cold stay within 3.3 ps. The zero-error width difference also grows
from 19.23 to 40.86 ps at tt and from 27.48 to 54.07 ps at ss_hot. M32 at 2.3 um delays DN by
more than C6 did with the loop's edges at N = 14, so the 16 samples of
`signoff sim signoff/hohmdll.toml pdcp --corner tt` give 10.3 to 43.95 ps (sigma 8.72 ps, 9
over 25 ps) against 2.3 to 18.68 ps before. The scratch deck with linear ramps had put M32's
delay within 2 ps of C6's at tt, so it is no guide to the pump balance. The DN trim
therefore needs a place after the set node that leaves dn_inner's edge alone, for example a
delay between dn_inner and the output split with the split trimmed again. The clear held off by
arm_up brought EARLY back at ff_cold in every attempt, and it was not tried alone.

Shown by `make doc/benches/pd_flags.txt`, `make doc/benches/pd_flags.ss_hot.txt`,
`make doc/benches/pd_flags.ff_cold.txt`, `make doc/benches/pd_window.CORNER.txt` and the pdcp run
above, schematic pd and cp with the extracted dline. The loop was not run, because no attempt
met the other three checks.

## The clear held off alone

The clear held off by arm_up (M150, M151 and the dummy M152 on arm_dn) was then added alone to
the committed detector, C6, M32 and the idle NOR as they were. It stops the second clear in one
window and is kept: EARLY is set again at ff_cold with N = 7, and the 16 samples of `signoff sim
signoff/hohmdll.toml pdcp --corner tt` give 3.42 to 12.54 ps against 2.3 to 18.68 ps without it.
UP and UPB, DN and DNB still cross within 5 ps at tt, ss_hot and ff_cold. At N = 7 the
thresholds still miss at tt and ss_hot, where the DN delay that C6 adds holds them apart.

| corner | EARLY, N = 14 | LATE, N = 14 | EARLY, N = 7 | LATE, N = 7 |
|---|---|---|---|---|
| tt | 84.1 | 94.25 | 79.05 | 112.05 |
| ss_hot | 93.4 | 94.8 | 108.95 | not set at 175 |
| ff_cold | 65.9 | 73.05 | 57.1 | 83.4 |

Shown by `make doc/benches/pd_flags.CORNER.txt` and `make doc/benches/pd_window.CORNER.txt`,
schematic pd and cp with the extracted dline.
