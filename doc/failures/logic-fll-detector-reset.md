# logic: detector held in reset through the frequency loop

The sequencer's output decode set PDRSTN only in ALIGN, INJECT, LOCKED and LEAVE, so PDRSTN was
low throughout FLL. pd charges its arming nodes arm_up and arm_dn only through M1 and M12, whose
sources are RSTN, so with RSTN low both stay at ground, M7 is off, and the ACQUP and ACQDN
pull-downs (M10, M19), which hang from stack_up through M7, have no path to ground. No
acquisition request reached the pump, and cold lock could complete only from a preset that already
lay within one count of the target.

Why it was not seen: benches/blocks/acq_step.sp ties pd's RSTN to the supply, the model's detector
deck raised RSTN before its acquisition slots, and the transistor loop runs start in ALIGN with
PDRSTN high. The acquisition step of the model and of the plant sets was therefore measured with
the detector out of reset, and the plant moved VCTRL on a request whatever PDRSTN was.

Shown by the model bench's acquisition run (model/decks/acq.sp): mdll_core at the N = 14 lock
point with every control pin from the shipped logic under d_cosim, placed in FLL with its first
gate counting, one train of one ACQUP request and one of one ACQDN request. Before the fix, with
the line extracted and the other blocks schematic:

| corner | UP / DN pulses | VCTRL step up / down (mV) | PDRSTN during the requests |
|---|---|---|---|
| tt | 0 / 0 | -0.20 / -0.012 | 0 V |
| ss_hot | 0 / 0 | -0.003 / +0.23 | 0 V |
| ff_cold | 0 / 0 | +0.010 / +0.032 | 0 V |

The steps are VCTRL's drift alone. With the plant moving VCTRL on a request only with PDRSTN high,
as pd does, the shipped logic did not lock cold_lock_n14 at tt (python3 -m logic.tb.run).

Fix: the FLL decode drives PDRSTN high (logic/mdll_sequencer.sv). Nothing else sets pd's cells in
FLL, because SEL is low with INJEN low and both request pins are low between trains. ALIGN still
takes PDRSTN low while the ring is parked, so the detector is cleared before the first window.
After the fix, the same run (signoff sim of the deck at each corner, line extracted):

| corner | UP / DN pulses | VCTRL step up / down (mV) | pulses outside the requests |
|---|---|---|---|
| tt | 1 / 1 | 5.05 / 4.96 | 0 |
| ss_hot | 1 / 1 | 7.60 / 7.66 | 0 |
| ff_cold | 1 / 1 | 4.12 / 4.66 | 0 |

The model bench now takes the plant's acquisition steps from this run, and the project's rows
acq_up_pulses, acq_dn_pulses, acq_wrong_pulses, acq_idle_pulses, acq_step_up and acq_step_dn
judge it at every corner. Whether a request also sets pd's EARLY or LATE latch in FLL was not
read. The sequencer does not read the flags in FLL, pd clears them when the first window opens in
ALIGN, and the first 3 cycles of INJECT are blanked; the path from FLL through ALIGN has not been
run on transistors.

With the measured steps, which at ff_cold are 4.12 mV up and 4.68 mV down against the 4.00 and
3.89 mV of the old detector slots, the band choice's burst of three pulses a count (section 4 of
logic/README.md) overshot band 1 at ff_cold and N = 7 by about 4 counts, three more gates
followed, and cold_lock_n7, n_written_fll and n_written_standby locked after 20.34, 20.34 and
20.35 us against 20 us (python3 -m logic.tb.bench, plant sets of make plant-cases). One pulse
moves that span of band 1 by about 0.43 counts, so the burst needs about 2.3 pulses a count. Three
burst sizes were run on a scratch sweep of cold_lock_n7 and cold_lock_n14 with the three new sets,
each with its bands scaled by 0.96 to 1.04 (54 runs, model; the two runs at ss_hot and N = 14
scaled by 0.96 and 0.97 reach no band and end in SEARCH_FAIL with each):

| pulses a count | runs over 20 us | worst (us) | mean (us) |
|---|---|---|---|
| 3 | 5 of 52 | 23.78 | 13.63 |
| 2.5 (in quarters) | 1 of 52 | 20.16 | 12.87 |
| 2 | 0 of 52 | 16.68 | 12.65 |

The burst now gives two pulses a count, and the logic bench counts no failed check with the new
sets (cold lock 9.90 to 16.56 us).
