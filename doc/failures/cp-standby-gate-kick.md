# cp: standby step on VGF returned only in part on wake

Turning the cells off through their cascode gates takes SUP and PCOPY, the drains of MUP and MCP,
from about 1.2 V to VDD. Their gate charge then moves VGF up by 13.5 mV. In the first version RF
stayed connected, so in standby that step spread over VG and VGF, while on wake the opposite step
fell on VGF alone and reached VG only through RF (about 36 ns). A scratch transient at tt (pump
alone, ICP forced at 0.9 V, 20 us of EN low) gave UP and DN currents 1.2 % high on the second
cycle after EN rose and 2.6 to 3.1 % high on the second to fourth cycles once the drift of
cp-standby-reference-drift.md was removed. The OTA's restart took a further 5 mV off VG within
20 ns, because MB draws from VG before OTAD has come down from VDD.

RF now opens in standby (MRFS), so the step stays on VGF and is undone exactly when the cascodes
return. MRFS closes about 2.3 us after EN rises (RRD and CRD through a NAND and an inverter, and
at once on EN falling), by which time the reference loop has taken VG back to its running value.
In the same deck the currents were then within 0.3 % of their running values from the second
cycle, and stepped back by 0.25 % when RF closed.
