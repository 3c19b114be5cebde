# model: cold lock of 26.4 us, then no lock, at ff_cold on the extracted line

With the delay line extracted, the model bench at ff_cold (sign-off run of `.ci/run`, model with
the extracted line's tuning curves) timed cold lock at 26.4 us against 20 us, and 2 of the logic
cases it runs on the measured parameters failed; on the schematic line with estimated wire loads
it was 15.2 us. At ff_cold the extracted line's band 0 spans about 264 to 354 MHz and band 1
starts at about 347 MHz, so 350 MHz (N = 7) falls at the top of band 0, where the model puts the
lock point at VCTRL 1.176 V, 74 mV below the window's top. The frequency loop therefore works at
the edge of the window and of the band overlap, which the band search and the two-pulse
frequency loop of logic/ were not tried against. Not fixed: the bands need re-centring at the
fast corners, with the overlap at ff_highrc (7.46 %) in the same place.

With the KLU solver in the block decks (doc/failures/ci-runtime-extracted.md) the loaded ring's
band-0 curve at ff_cold came out 0.19 % higher, and the cold lock at N = 7 then did not lock
within the logic bench's 30 us at all (signoff sim model --corner ff_cold, extracted); the model
bench now prints every other figure and leaves cold_lock_us out, so the row has no value there.
That a 0.19 % shift decides between 26.4 us and no lock shows how close to the band's edge the
N = 7 target lies at this corner.
