# cp: VCP kick capacitor carried the switched-capacitor edge to the UP cell

To bring VCP down from VDD faster on wake, a 0.34 pF MIM capacitor (CKP) was placed between VCP
and ENB. MRS, the 60 to 240 um switch that holds VX, had its gate on the same ENB. Each charge
share stepped VX by about 0.27 V, MRS's channel coupled the step onto ENB, and CKP passed it to
VCP. `make doc/benches/cp_gain.txt` at tt then gave icp_ripple_pct = 4.74 against 0.053 in the
committed record (3.71 against 0.026 at ss_hot), a 28 mV dip on VCP at every REFD fall.

CKP was removed and MRS got its own inverter (ENR). Without CKP, VCP settles within about 40 ns
of wake, and the restart figures of the scratch deck stayed within 0.3 % from the second cycle,
because VGF holds its value while the cascodes return.
