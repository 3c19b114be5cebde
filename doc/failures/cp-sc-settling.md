# cp: switched capacitor not fully charged

The first reference used a 4 um PMOS for MS1. A transient at tt with UP held on into VCTRL forced
at 0.9 V gave 140 uA instead of 190 uA, and CTOP reached only 1.02 V while VX stood at 1.15 V when
MS1 opened. Part of the shortfall came from the cascode bias (cp-cascode-bias.md). With VX near
1.2 V and the body at VDD, MS1 has little overdrive and its resistance with CS gave a time
constant of about 3 ns against a 10 ns phase. Icp then depended on the switch resistance, which
the reference is meant to remove. MS1 was widened to 24 um (nf=4), so CTOP now settles within each
half period.
