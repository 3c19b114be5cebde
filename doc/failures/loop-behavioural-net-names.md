# loop: behavioural select counter shorted its own clock input

The first behavioural loop run (make loop-run with no transistor blocks) never restarted the ring:
TAPB sat at 3.3 V and FB stayed high for the whole run. The behavioural selcnt named the digital
outputs of its input bridge ckn and rstn, and ngspice folds case, so those nodes were the CKN and
RSTN ports themselves and the bridge output drove the ring's s1 node. The bridge outputs were
renamed dck, dckn, drstn and dinj, and the same run then restarted the ring on the REF edge and
locked to 14 ps.
