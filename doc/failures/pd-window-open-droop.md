# pd: DN set node drooped when the window opened during FB's fall

In `make pdcp-charge` the 200 ps UP and DN comparisons differed by 17 to 22 %, although the zero
of net charge was within 7.4 ps. Probing the 0.9 V run showed that the lagging DN of the REF-early
comparison set 15 to 20 ps sooner than at zero error, because set_dn_n stood at 1.64 V instead of
1.85 V when FB rose. The bench opened SEL 350 ps before the earlier of the two edges, so with REF
200 ps ahead the window opened about 550 ps before the FB edge, while FB was still falling from its
previous edge (0.6 to 0.35 V). arm_dn rose during that fall, and M18, M16 and the LVT input M15
drained set_dn_n until FB reached ground. The UP cell never sees this, because REF is low for
10 ns before its edge. selcnt frames SEL on the FB edge, so the bench now opens SEL 350 ps before
the FB pin edge in every slot. The bench also put the 200 ps comparisons at -190.4 and
+200.7 ps at the pins, because the delay of the REF shaping stage depends on where its edge falls
against the FB edges. The source offsets are now -209.6 and +199.3 ps, which give -199.7 and
+200.0 ps, and measure/pdcp.py refuses a run whose 200 ps comparisons are more than 3 ps off.
With both changes the balance at 0.9 V went from -21.8 % to -5.5 % on the unchanged cells. The
rest, and its change with VCTRL, was taken out in cp (cp-dn-switch-charge.md) and by the C6 trim
(pd-acq-pulse-length.md). The droop is still a property of the detector: a window that opens
while FB is still falling makes DN set early, as the 550 ps case showed.

Every figure here comes from the schematic netlists at tt.
