# pdcp_charge: 200 ps comparisons off their marks with the new detector

The pdcp_charge bench compares a 200 ps UP pulse with a 200 ps DN pulse at 0.5, 0.9 and 1.2 V,
from source delays fixed in the deck for the detector's old inputs. With the detector of 892f1de
and the held-off clear of 58eea05, whose 2.7/0.3 um inputs load REF and FB with 7.7 fF in place
of 2.8 fF, the comparisons at 0.5 V landed at -195.2 and +201.9 ps, and measure.pdcp refused the
run because they lie outside its tolerance (`make doc/benches/pdcp_charge.txt`, schematic). The
record doc/benches/pdcp_charge.txt therefore still holds the figures of the old detector.

Fixed in benches/blocks/pdcp_charge.sp. At each VCTRL point a fine run measures where the two
200 ps comparisons land and, if either misses its mark, repeats with both source offsets moved by
their misses, at most three runs in all. With the present detector one run was enough at every
point: the sources lead by 214.4 ps and lag by 197.4 ps for 200 ps at the detector, and the
record doc/benches/pdcp_charge.txt is written again (`make doc/benches/pdcp_charge.txt`,
schematic, tt). The pump balance it measures is also
shown by the pdcp bench's mismatch run (static_phase_error) in every sign-off run.
