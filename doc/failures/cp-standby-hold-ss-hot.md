# cp: VGF drifts 5 mV in a millisecond of standby at ss_hot

`make doc/benches/cp_standby.ss_hot.txt` gave standby_drift_vgf_mv = -5.08 over the 1 ms of
standby (VG -16.1 mV, VX +38.1 mV, VREF -13.4 mV), against -0.0007 mV for VGF at tt. On wake the
UP and DN currents were then 4.6 to 4.8 % high (wake_worst_err_pct = 4.83), and they came within
2 % only at cycle 169 (wake_settle_cycles), after MRFS had closed and the reference loop had taken
VG back. VGF is left with MRFS (a 1 um NMOS at 0.15 um) and the junctions of the VGF gates'
neighbours at 125 C. Holding VGF at ss_hot needs a lower-leakage isolation of VGF (a longer MRFS,
or a switch whose source is kept at VGF's level in standby); this has not been tried.
