# cp: DN trim taken from an ideal-source run went the wrong way

A pump-only transient that held ICP with an ideal source read the DN current 1.6 % above UP at
0.9 V, so MND was widened from 10.05 to 10.2 um. `make cp-bench`, which reads the charge from the
loop filter's VCTRL steps with UP and DN pulses in alternate cycles, then gave a mismatch of
+1.2 % at 0.9 V and +5.0 % at 0.5 V, with DN low. Part of the 0.5 V loss came from the DN drivers'
pull-down, first 0.42/0.45 um for a late fall: with 0.42/0.15 um the 0.5 V figure moved by about
2 %. MND is back at 10.05 um and the pull-down at 0.42/0.15 um, which gives +1.6, 0.0 and -1.5 % at
0.5, 0.9 and 1.2 V. Trims are taken from cp_gain, whose drive and load are the loop's.

Every figure here comes from the schematic netlists at tt.
