# cp: UP/DN mismatch at 1.2 V moved by 0.35 points at ff_cold

After the standby switches and the 1 % smaller CS, `make doc/benches/cp_gain.ff_cold.txt` gave
mismatch_pct_v1p20 = -0.129 against -0.479 in the earlier record, a change of 0.35 points, where
the running pump was to stay within 0.3 points. The other mismatch figures moved by 0.27 points
or less at tt, ss_hot and ff_cold, and the current by 0.11 % or less. The cause has not been
isolated. The devices on the cascode bias (MBNS and MBPS in series with RBN and RBP, CKN on VCN)
and the removal of MENU and MEND from SUP and SDN are the first candidates, as they change the
cells' operating points and node capacitances and not the reference.
