# dline: top band below 700 MHz at ss, 1.71 V, -40 C

The delay-line bench hung one 0.84/0.42 um inverter and 2 fF on each tap (three on TAPB), where
mdll_core hangs selcnt's clock inputs, the detector's REFM and FB inputs, outbuf's input with
0.5 pF on CLKOUT, and its wire loads. The light bench put the top band about 8 % above what the
line does in mdll_core, and CI's three corners hold no slow and cold case. With slow transistors
at -40 C, 1.71 V and high res and cap, band 7 at VCTRL 1.25 V ran at 710.6 MHz on the light bench
and at 654.1 MHz in the whole mdll_core, so 700 MHz (N = 14) lay in no band there.

benches/dl.sp now instantiates selcnt, pd and outbuf as mdll_core does, with its wire loads and
0.5 pF on CLKOUT, selcnt counting at N = 14 with INJEN low and pd held in reset. On the line as it
was, that bench, then averaging 20 ring periods a point, gave 652.1 MHz at ss, 1.71 V, -40 C, high res and cap (`signoff sim
signoff/hohmdll.toml dl --corner ss_hot --at temp=-40`) and 860.6 MHz at tt (`signoff sim
signoff/dline.toml dl --corner tt`), against 934.3 MHz at tt on the light bench.

At that case the bias gives band 7 about the current of ss_hot (500 against 514 uA from the
supply, the ring parked), but the ring runs about 10 % slower per unit of current at -40 C. The
ring is current limited there: scratch runs on the extracted line with its loads, band 7 at
1.25 V, gave 738.7 MHz with 1.2 times the stage current, 677.3 MHz with the stage and diode PMOS
1.5 times wider at the same current, and 602.9 MHz and 604.8 MHz with a switching PMOS or NMOS
1.5 times wider.

Three changes were tried, each on the extracted line with scratch edits and the loaded bench:

1. The stage's starving pair 1.25 times wider, so the ring draws 1.25 times the bias current. Band
   7 reached 758.5 MHz at the slow cold case, but band 0 at 0.45 V rose to 326.6 MHz at ff_cold,
   and the least overlap at ff_highrc fell to 4.01 %. The bottom of the range rises faster than
   the current, because the starved nodes' charge reaches the output at each edge.
2. The source's threshold compensation strengthened alone: the x-driven devices 2.5 times wider
   and the vg-driven devices 0.7 times. The fixed part then grew at ss and fell at ff, but the
   VCTRL part did not follow, so Kn fell to 0.27 /V at the slow cold case and its bands no longer
   overlapped (-3.83 %), with band 7 at 724.4 MHz.
3. A milder mix, now drawn: the x-driven devices 1.4 times wider (M2 over M1 from 0.25 to 0.385)
   and the vg-driven devices 0.909 times, with the mirror diodes MPD, MPM and MND narrowed from 36,
   36 and 18 um, so the stages draw more than the leg current. Only device widths changed, so the
   layout keeps its floorplan; DRC is clean and LVS matches. With a ratio of 1.3 (27.6, 27.6 and
   13.8 um) band 7 reached 766.9 MHz at the slow cold case, but the loop bench at tt found band 3
   at its preset point 8 % below 700 MHz and locked at VCTRL 1.2256 V, 21 mV under VHI, so a part
   with a low VHI would step the band. The ratio is now 1.4 (25.72, 25.72 and 12.86 um).

On the extracted line with the loaded bench (make doc/benches/dl.CORNER.txt, 10 ring periods a
point), band 7 at 1.25 V reaches 790.7 MHz at ss, 1.71 V, -40 C, high res and cap, and 834.3 MHz
with typical res and cap. The lowest band edge is 297.5 MHz at ff_cold and 295.3 MHz at ff_highrc,
and the least overlap is 14.72 % at ss_cold and 13.36 % at ff_highrc, which the light bench had at
7.46 %. Kn falls to
0.30 to 0.39 /V at ss_cold, since the VCTRL part of each leg is not compensated. The rows
range_low_ss_cold, range_high_ss_cold and band_overlap_ss_cold of signoff/hohmdll.toml judge the
high-res case in every sign-off run.

## Deterministic jitter at ff_cold

With the 1:1.4 mirror the loop bench (signoff sim loop, all three corners) gave 33.46 ps p-p of
TIE at ff_cold, against 30 ps and the 24.49 ps before. The ring's bias diodes now carry less
current through narrower devices at the lock point, so VBP recovers more slowly from a kick, and
REFM's metal2 track ran beside VBP's over the mux and two ring stages, 3.9 fF between them. The
period in which REF falls was 25.4 ps short at ff_cold and 17.7 ps at tt. Lock transients of the
loop deck on scratch copies of the extracted line, with the presets of measure.loopbench, gave:

| change | tt DJ (ps) | ss_hot DJ (ps) | ff_cold DJ (ps) |
|---|---|---|---|
| 1:1.4 mirror, REFM beside VBP | 23.48 | 60.45 | 33.46 |
| the same, the 3.9 fF removed from the netlist | | | 12.70 |
| 1:1 mirror, REFM beside VBP | | | 24.03 |
| starving pair 1.4 times wider in place of narrower diodes | | | 37.08 |
| REFM on track 7, na moved beside VBP | 15.17 | 80.08 | 8.73 |
| REFM on track 2, beside FB | 39.41 | 103.0 | preset search failed |
| REFM on track 7, EN beside VBP, na on track 5 (drawn) | 16.02 | 82.33 | 7.54 |

REFM now keeps 1.0 fF to VBP. At ss_hot the cycle after each injection is 79 ps short, where it
was 59 ps short with REFM beside VBP: that coupling slowed the ring after each REFM rise and took
up part of the late window close's shortfall, and a 2 or 4 fF capacitor from REFM to VSS in its
place changed nothing (79.95 and 80.02 ps). The row stays missed at ss_hot
(signoff/pending).
