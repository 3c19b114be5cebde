# lf: NMOS hold switch junction leakage

An 8 um single-finger NMOS in the hold switch was checked by an operating point with CAP forced
through a 0 V source and gmin at 1e-18. With tt models at 125 C the CAP node lost 82 pA, which is
8 mV in 1 ms on 10 pF against a goal of 5 mV. At 27 C the same node lost 8 to 24 fA. Nearly all of
it is the n+ junction of the NMOS on CAP, and the PMOS junction added almost nothing. The NMOS now
has two fingers with CAP on the shared drain, which cut the leakage per um of width by about three
in the same check. The final 12 um switch was not rerun at 125 C.
