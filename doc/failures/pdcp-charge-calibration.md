# pdcp_charge: 200 ps comparisons off their marks with the new detector

The pdcp_charge bench compares a 200 ps UP pulse with a 200 ps DN pulse at 0.5, 0.9 and 1.2 V,
from source delays fixed in the deck for the detector's old inputs. With the detector of 892f1de
and the held-off clear of 58eea05, whose 2.7/0.3 um inputs load REF and FB with 7.7 fF in place
of 2.8 fF, the comparisons landed at -195.2 and +201.9 ps at all three points, and measure.pdcp
refused the run because they lie outside its 3 ps tolerance (`make doc/benches/pdcp_charge.txt`,
schematic). The record doc/benches/pdcp_charge.txt therefore still held the figures of the old
detector.

Fixed in the deck. The fine run now measures the pin skews of its 200 ps comparisons, and when
either misses 200 ps by 0.5 ps or more the run is repeated with both source offsets moved by
their misses, at most three runs for each VCTRL point. The offsets carry over from one point to
the next, and the deck starts from -214.4 and +197.4 ps, the offsets that the present detector
needs. The record prints the offsets used and the number of fine runs at each point. The reducer
and its tolerance are unchanged. A copy of the deck cut to the 0.5 V point and two sweep points,
started from the old offsets (-209.6 and +199.3 ps), missed by -4.8 and -1.9 ps in its first run
and by -0.1 and 0.0 ps in its second, so the correction converges in one step.

The record of the present design is compared with the old detector's below (schematic pd, cp,
lf and starved stages at tt, one fine run at each point).

| figure | 0.5 V | 0.9 V | 1.2 V | old detector (0.5, 0.9, 1.2 V) |
|---|---|---|---|---|
| 200 ps comparisons at the pins (ps) | -199.9, +200.0 | -199.9, +200.0 | -199.9, +200.0 | -199.7, +200.0 |
| UP and DN charge of 200 ps (fC) | 36.80, -38.79 | 35.77, -38.47 | 35.54, -38.00 | 38.73, -38.27 at 0.5 V |
| balance (%) | -5.25 | -7.29 | -6.68 | +1.20, -0.87, -0.12 |
| zero of net charge (ps) | -4.57 | -6.37 | -7.88 | +3.18, +1.66, -0.03 |

With the present detector a 200 ps UP pulse delivers 5 to 7 % less charge than a 200 ps DN
pulse, against the 2 % that the pump's steering fix (F1) was sized for, and the zero of net
charge moved from between 0.0 and +3.2 ps to between -4.6 and -7.9 ps. UP lost about 2 fC at
0.5 V while DN kept its charge. The detector's output stages and the pump's DN drivers both
changed in 892f1de, and the cause was not analysed. The static phase error row is still met
(3.42 to 12.54 ps over the 16 samples of the pdcp bench, extracted line).

Shown by `make doc/benches/pdcp_charge.txt`, schematic at tt.
