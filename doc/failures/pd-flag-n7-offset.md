# pd: EARLY and LATE thresholds far apart at N = 7

The delayed-edge flags set EARLY when UP's inner edge, two inverters later, still finds DN idle,
and LATE the mirror. With the loop's edges at N = 14 the two thresholds lie 7 to 27 ps apart,
between 56 and 115 ps, at every corner and crossing. At N = 7 the pins' edges rise in about
650 to 760 ps, and the thresholds come apart: 79.1 and 111.95 ps at tt, 98.6 and 161.6 ps at
ss_hot, and at ff_cold LATE at 83.4 ps while EARLY is not set even with REF 175 ps ahead, against
30 ps allowed between them and 160 ps at most. Half their difference, 16 ps at tt, 31 ps at
ss_hot and more than 45 ps the other way at ff_cold, is the detector's own offset at that lock
point.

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
sets no limit. The fix lies in the detector's inputs and set cells (a switching point near
mid-supply, and a balance of the UP and DN stacks that holds for any edge time in place of C6),
and it is not done.

Shown by `make doc/benches/pd_flags.txt` and `make doc/benches/pd_flags.CORNER.txt` for the
other six, schematic
pd and cp with REF and FB shaped by the extracted dline.
