# logic: relock after a 10 % loss with the measured plant sets

The loss_of_lock case makes the ring 10 % slower while locked at N = 14 and expects LOCK again
within 20 us. With the sets from the model bench's block runs (python3 -m model.bench model at each
corner, converted by model/plant_case.py) it fails at two corners (`python3 -m logic.tb.bench
--cases` on those sets, model).

At ff_cold the loop relocked after 22.44 us. The slower band 3 reaches 700 MHz only at about 1.245
V, 5 mV below VHI, so the FLL spent four gates climbing to the top of the band, touched VHI with
its last pulses and stepped to band 4, which needed three more gates. At ss_hot band 7 tops out at
744.7 MHz, 6.4 % above 700 MHz, so a ring 10 % slower reaches 670 MHz at most. The FLL stepped to
band 7, reached VHI and ended in SEARCH_FAIL, which is the right answer for that ring.

Not fixed. The ss_hot miss is a range margin of the delay line at the top band rather than a rule
of the logic. At ff_cold a shorter first gate while the error is large would save about one gate
(2.6 us) in every search.
