# pd: EARLY and LATE set at 9 and 48 ps of error with the loop's edges

The flags were sized for about 70 ps with 40 ps edges (make pd-bench), but the model's detector
run, with REF and FB shaped by starved stages as in the loop, set EARLY at 9 ps and LATE at 48 ps of
error at tt, 27 ps on average. At ss_hot that run put the zero of net charge at -49 ps and set EARLY
from -1 ps on, so its flag measurement failed, and a locked loop with 17 ps of error could raise a
flag every cycle. C4 and C5 on early_n and late_n went from 1.6 to 3.0 um square, which moved the
thresholds to 46 and 88 ps at tt. The two sides still differ by about 40 ps, and at ss_hot EARLY is
still set at zero error in that run, so the flag path's asymmetry is open (signoff/pending).
Shown by the model's detector deck (model/decks/pdcp.sp, run from the sign-off run folder with the
tt and ss_hot headers), schematic.
