# model: the transistor loop corrects a phase step faster than the model

After a 200 ps reference step in lock, the change of N·T_ring in the transistor loop was 33.8,
17.2, 7.3, 3.8 and 2.1 ps in the cycles that followed, so each cycle removed about half of what
was left, while the model, with G = 0.21 from the measured curves, predicted 44.1, 35.2, 28.1
and 22.5 ps. The first change is 23 % below the model's and the later ones fall far faster, so
step_err_pct came out at 61 % against the 20 % of the specification. VCTRL shows where the two
part. The 200 ps DN comparison moved it by -3.88 mV, as the detector run predicts
(207 uA over 10.56 pF), but the next comparison, with FB 32 ps late against the settled phase,
moved it by +2.57 mV where the detector run predicts +0.57 mV for the same error. The detector
run sweeps FB - REF in 20 ps steps, so it never shows a comparison right after a large one of
the other sign, and the pump or the detector evidently carries charge from the large DN
comparison into the next cycle (compare review F1, charge stored on the steering node). This
is open. The model has no term for it, and the fix belongs in pd or cp rather than in the
model. The first change also implies an in-loop Kn of 0.44 /V, against 0.57 to 0.61 /V for the
free-running loaded ring in band 3 near 1.06 V, which is not explained yet.

The waveforms came from `signoff sim signoff/hohmdll.toml agree --corner tt` on the schematic
netlists of pd and cp as committed before the acquisition and charge-balance changes, with the
loop run from measure.loopbench (band 3, VCTRL lock 1.0584 V). That run stopped on the parked
cycles at the start of the loop, and step_err_pct was computed from its waveforms by the same
code once that was mended. A second agree run did not finish within the bench's 25 minutes on
the loaded machine.
