# logic: frequency loop tuned for the first acquisition pulses

With the matched acquisition pulses, which move the ring by 0.27 to 0.47 % each, the logic bench
failed 57 checks: the frequency loop gave (3|E| + 2)/4 pulses for an error of E counts, which was
set for pulses of about 1 % and now corrects only about a third of the error in each gate, so most
cold-lock cases ran out of time. The loop now gives 2|E| pulses, at most 120, which corrects 0.7
to 1.2 of a count per count over the corners, and the bench passes again. ACQUP and ACQDN also
changed on REFD's rising edge, while REF is high, when pd fires a pulse at once (pd.sch notes
this), so they now change on the falling edge with the other releases. Shown by
`python3 -m logic.tb.bench` (model plant, parameter sets of tests/cases/).
