# cp: standby switches raised the running pump current by 1 %

With the standby switches in place and CS unchanged, `make doc/benches/cp_gain.txt` at tt gave
icp_up_ua_v0p90 = 178.29 against 176.54 in the committed record (+1.0 %), and the same deck at
ss_hot +0.7 %. Scratch transients at tt (pump alone, ICP forced at 0.9 V) split the rise as
follows.

| scratch netlist | UP current (uA) | against the first pump |
|---|---|---|
| first pump | 189.46 | 0 |
| every new device, MRS conducting on VX but MREF's drain on VX, the divider, RD, RF and bias switches bypassed, MS1 and MS2 on REFD | 190.20 | +0.39 % |
| every switch in place, MS1 and MS2 on REFD | 190.71 | +0.66 % |
| every switch in place, REFD gated by EN into MS1 and MS2 | 191.31 | +0.97 % |
| the same with MRS 8, 15 or 30 um instead of 240 um | 195.21, 193.38, 192.17 | +3.0, +2.1, +1.4 % |

The REFD inverter, MENU and MEND's removal, CKN, MOTO, the buffer switches and the pull-downs
each moved the current by 0.07 % or less when added alone to the first pump. A narrow MRS drops
MREF's drain voltage, and a wide one adds its channel capacitance to VX, which changes VX's
ripple and with it the charge per cycle (most of the first row). MRS stays at 240 um and CS was
made 1 % smaller (20.11 um square). `make doc/benches/cp_gain.txt` and the ss_hot and ff_cold
records then gave icp_up_ua_v0p90 within -0.04 %, -0.11 % and +0.11 % of the earlier records.
