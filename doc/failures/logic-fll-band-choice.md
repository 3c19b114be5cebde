# logic: cold lock at ff_cold and N = 7 spent its first gates at the top of band 0

With the plant sets that `make plant-cases` writes from the model bench's runs on the extracted
line, `python3 -m logic.tb.bench` counted 3 failed checks, all at ff_cold and N = 7 (model). The
cold_lock_n7 case locked after 23.24 us, n_written_fll after 23.24 us and n_written_standby after
25.96 us, against 20 us. At ff_cold band 0 reaches only 349.0 MHz at VHI, 0.27 % below 350 MHz,
while band 1 holds 350 MHz at about 0.68 V. The SAR keeps the band below the target at the preset
point (0.94 V), which is band 0. The FLL read -19 and -10 counts in band 0, its second train reached
VHI and stepped to band 1, and the placing burst was then only 8 pulses, because the last gate had
read 10 counts although the ring at the edge was within one. Four more gates followed in band 1,
starting from 22 counts fast. The trace came from `python3 -m logic.tb.run --params
tests/cases/plant_ff_cold.json --case cold_lock_n7` with MDLL_TRACE set.

The fix takes the band above on the first gate after the SAR when the ring there reads slow by
more than half of the band above's error (logic/README.md, section 4). That error comes from the
count of the SAR's last rejected trial, which is always the band above the one it keeps. The band
above is preset and pulsed down by a fixed number of pulses a count of that error. Three attempts
were judged by a scratch sweep of cold_lock_n7 and cold_lock_n14 with the three committed sets, each
with its bands scaled by 0.96 to 1.04 (54 runs of the logic bench's cases, model), and by the
90-run sweep of doc/failures/logic-fll-edge-check.md on the earlier measured and typed-in sets.

1. Two pulses a count of the SAR error. The bench counted no failed check, and ff_cold at N = 7
   locked after 19.06 us. Two pulses left band 1 about 7 counts short at ff_cold, where one pulse
   moves the ring by about 0.37 counts, and four gates followed in band 1.
2. Three pulses a count. The bench counted no failed check, and ff_cold at N = 7 locked after
   11.06 us. At ss_hot with the bands scaled by 1.04 the burst overshot by 3 counts, and N = 7 took
   18.24 us against 9.94 us with two pulses.
3. Two pulses a count, with the burst taken as the first train of the secant, so that the next gate
   measured the ratio. The SAR error has steps of four counts, its error went into the ratio, and
   the trains that followed overshot. The ff_cold set scaled by 0.96 locked after 21.82 us at N = 7.

The sweeps gave the figures below (model). The runs that lock are counted, and the two runs of the
first sweep that never lock are left out of every column. They are ss_hot at N = 14 with the bands
scaled by 0.96 and 0.97, where band 7 reaches only 690 and 697 MHz at VHI, and they end in
SEARCH_FAIL with every attempt.

| logic | committed sets, over 20 us | max (us) | mean (us) | 90-run sweep, over 20 us | max (us) | mean (us) |
|---|---|---|---|---|---|---|
| before | 6 of 52 | 23.38 | 13.96 | 1 of 90 | 20.40 | 13.40 |
| attempt 1 | 0 of 52 | 19.06 | 13.03 | 0 of 90 | 19.34 | 12.92 |
| attempt 2 | 0 of 52 | 18.24 | 12.66 | 0 of 90 | 19.10 | 13.02 |
| attempt 3 | 1 of 52 | 21.82 | 12.89 | not run | | |

Attempt 2 is kept. With it the bench counts no failed check, the stuck-flag, search-fail and loss
cases give the expected outcome with every scaled committed set but the two ss_hot sets above (135
runs), and the planted SAR fault (`make logic-fault`) still counts 13 failed checks. The weight of
two in the rule assumes that a band reaches about twice as many counts down from the preset as up.
With the committed sets it reaches 1.3 to 2.1 times as many.
