# logic: window flag at the end of a band's reach

The FLL stepped the band at once when VHI or VLO was seen during a gate or a pulse train and agreed
with the last gate's error. A gate resolves one count, so near a band's top a gate can read one
count slow while the target lies a few millivolts inside the window. With the measured ff_cold set
(python3 -m model.bench model at ff_cold, extracted line) the loss_of_lock case stepped from band 3,
which reaches 700 MHz 5 mV below VHI, and relocked after 22.44 us against 20 us
(doc/failures/logic-loss-relock-measured.md). The attempts below were judged by a scratch sweep of
cold_lock_n7 and cold_lock_n14 with the measured tt and ff_cold sets and the three typed-in sets,
each with its bands scaled by 0.96 to 1.04 (90 runs of the logic bench's cases, model, with
vwin_ready_s added), which gave 2 runs over 20 us before the change (20.40 and 25.84 us, both at
N = 7 with the ff_cold bands scaled by 0.96 and 0.97).

1. A flag stepped at once only while the train still had more than two counts of pulses to give,
   and otherwise cut the train and left the decision to a gate at the edge. The ff_cold loss
   relocked, but the sweep gave 4 runs over 20 us (up to 25.82 us). A flag that reaches the logic
   after a short train has ended always waited for a gate, also when the last gate had read two
   counts and the band really ended there (the typed-in ss_hot set scaled by 1.01 at N = 7 went
   from 17.00 to 22.20 us).
2. A flag stepped at once unless the last gate read one count, and a zero error at the edge went
   to ALIGN. The sweep gave 1 run over 20 us (20.40 us) and the ff_cold loss relocked in 14.92 us.
   With the SAR fault at ss_hot, however, band 3 of the typed-in set tops out at 697.6 MHz, the
   gate at VHI read zero, and the loop declared lock with VCTRL pinned at the plant's limit and
   70 ps of detector error, under the flag threshold.
3. A gate ended after 64 cycles when its half count was off by 3, 4, 6 or 8 counts or more, on every
   gate or on the first gate of a band only. The mean lock time of the sweep fell from 13.40 to
   12.7 to 13.2 us, but 2 to 4 runs took over 20 us, because a half gate resolves two counts and
   the last counts near a band's top were misjudged. Not kept.

Attempt 2 is kept, and INJECT now counts a cycle as clean only with VLO and VHI low as well as
EARLY and LATE. The faulty search at ss_hot then returns to the FLL and steps to band 4. The sweep
is unchanged at 1 run over 20 us, the ff_cold loss relocks in 15.12 us, and the stuck-flag and
search-fail cases end in SEARCH_FAIL with every scaled set (216 runs). The remaining miss, 20.40 us
at N = 7 with the ff_cold bands scaled by 0.96, comes from band 0 topping out at 347 MHz, so two
gates climb to VHI before the step to band 1.
