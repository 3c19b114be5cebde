# cp: dump node charge reaches ICP when EN falls

With EN low, DUMP is tied to ICP (MDT) so that the replica buffer finds DUMP at the pump output on
wake. When EN falls the DN cell stops within a nanosecond (VN pulled down), while the UP cell runs
until VCP has risen, and DUMP also carries the buffer's tracking error of the moment. A scratch
transient at tt (pump alone, ICP forced at 0.9 V, 2 ns pulses) put 209 fC into ICP over the
600 ns after EN fell, DUMP rising by up to 20 mV above its last running value first. A 2 um VCP
pull-up instead of 0.42 um gave 120 fC.

In cp_gain's disabled case, where EN falls with HOLD low, this charge lands on VCTRL:
vctrl_step_en_low_mv is 10.31, 9.03 and 3.56 mV at tt, ss_hot and ff_cold against -0.14, 0.002
and -0.11 mV before, and vctrl_hold_cycle_mv is -0.87 mV against -0.30 mV at tt. The sequencer
lowers PUMPEN with HOLD high (STANDBY) or with VCTRL preset (RESET, BIAS, SEARCH), where the
charge goes to ICP's hold buffer or the preset. The figures are left as they are and the pull-up
was not changed.
