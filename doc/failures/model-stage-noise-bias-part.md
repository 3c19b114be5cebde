# model: stage noise in the whole dline carried the bias noise twice

When noise.sp moved from a lone dl_stage with ideal bias sources to stage 2 of a parked dline, the
stage's current also carried the noise of dl_bias, which the bench already adds through VCTRL. At
tt at the N = 14 lock point it read 2.0 to 12 times the lone stage's noise at 10 kHz, and up to
1.6 times at 1 GHz on the NMOS side. Taking off the point's VCTRL gain times one referred bias
noise, the mean of the NMOS and PMOS sides, did not work, because the NMOS side's referred noise
is about seven times the PMOS side's at 10 kHz (5.3e-12 against 7.9e-13 V²/Hz). It left 1.7 times
the lone stage's noise where NMOS carries the current and took off more than all of it where PMOS
does. The bench now takes off the side that carries the current, from the sign of the point's gain
from VCTRL, which leaves between 0.92 and 1.19 times the lone stage's noise at every point from 1
kHz to 10 GHz. The referred bias noise from the stage pairs matches the old VBN and VBP referral
within 0.2 % up to 1 MHz and within 13 % at 100 MHz (the old deck loaded the bias with 20 fF, the
new one with the ring's gates). Shown by `signoff sim` of the bench model at tt on the schematic,
with the stage files of the noise run compared against those of the run before.
