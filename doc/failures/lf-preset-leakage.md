# lf: preset switch junction on VCTRL in standby

The preset switch MPS had its drain on VCTRL, so in HOLD its n+ junction drew charge from the
capacitor node that dl_bias reads. On benches/blocks/hold.sp with the previous lf, VCTRL moved by
-6.78 mV over 1 ms of hold at ss_hot against the 5 mV that relock needs, and by -0.002 mV at tt and
ff_cold. An operating point of lf in HOLD at ss_hot, with VCTRL forced at 0.6, 1.0 and 1.2 V, each
device's VCTRL terminal on its own 0 V source and gmin at 1e-18, gave 77.2 pA off VCTRL: 44.8 pA
into MPS and 38.8 pA into the hold NMOS MHN, less 6.4 pA out of the hold PMOS MHP. The loads on
VCTRL (dline's bias and vwin's inputs) drew none.

MPS now joins ICP to the divider tap, and VCTRL is preset through the closed hold switch. PRESET
comes only from the BIAS, SEARCH, SEARCH_FAIL and FLL states of logic/mdll_sequencer.sv and HOLD
only from STANDBY, both registered on REFD, so the two are never high together. In HOLD the buffer
drives ICP, so MPS's junction no longer loads the held charge. With the hold dummy of
lf-hold-charge.md added, the same operating point gives 21.3 pA into VCTRL (MHD 53.6 pA in, MHN
38.8 pA out, MHP 6.4 pA in), and the bench gives +1.81 mV at ss_hot, +0.0003 mV at tt and
+0.0004 mV at ff_cold.

ngspice's default gmin of 1e-12 S sits across every junction and added about 0.9 pA per junction
on VCTRL at tt (+0.17 mV over 1 ms with the dummy's two junctions), so the bench runs with gmin at
1e-15.

Every figure here comes from the schematic netlists, in plain ngspice runs with the headers of
`make build/sim/<corner>.spice`.
