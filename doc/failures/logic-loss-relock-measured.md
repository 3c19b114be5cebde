# logic: relock after a 10 % loss with the measured plant sets

The loss_of_lock case makes the ring 10 % slower while locked at N = 14 and expected LOCK again
within 20 us. With the sets from the model bench's block runs (python3 -m model.bench model at each
corner, converted by model/plant_case.py, vwin_ready_s of 1.416, 1.692 and 1.160 us) it failed at
two corners (`python3 -m logic.tb.bench --cases` on those sets, model).

At ff_cold the loop relocked after 22.44 us. The slower band 3 reaches 700 MHz only at about 1.245
V, 5 mV below VHI, so the FLL spent four gates climbing to the top of the band. The last gate read
one count slow with the ring 0.04 counts fast, its four pulses touched VHI, and the band was
stepped to 4, which needed three more gates. At ss_hot band 7 tops out at 744.7 MHz, 6.4 % above
700 MHz, so a ring 10 % slower reaches 670 MHz at most. The FLL stepped to band 7, reached VHI and
ended in SEARCH_FAIL, which is the right answer for that ring.

Both are fixed. A flag after a gate that read one count no longer steps the band at once, and a
gate taken at the edge decides (doc/failures/logic-fll-edge-check.md). At ff_cold the gate at VHI
read zero and the loop relocked in band 3 after 15.12 us. The case now takes its expected outcome
from the plant's band table: if a band of the slowed table passes 700 MHz between VLO and VHI it
expects LOCK within 20 us, and otherwise SEARCH_FAIL with LOCK never high after the loss. It prints
which one as relock_expected. The ss_hot result is therefore a pass of the second kind, because
670 MHz at the top of band 7 is below 700 MHz, and the loop reached SEARCH_FAIL 3.34 us after the
loss. The tt set relocks in 12.06 us. Over the measured and typed-in sets with their bands scaled
by 0.96 to 1.04 (54 runs of loss_of_lock, model), every reachable loss relocked within 19.1 us and
every set of the measured ss_hot table ended in SEARCH_FAIL.

The ss_hot outcome is a range margin of the delay line at its top band, not a rule of the logic.
