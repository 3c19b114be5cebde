# lf: half-size dummy on the hold switch

Entering HOLD lifted VCTRL by 8.08 mV at tt, 9.12 mV at ss_hot and 8.25 mV at ff_cold on
benches/blocks/hold.sp, and leaving it dropped VCTRL by 8.47 to 9.95 mV. Nearly all of it comes
from the 120 um LVT PMOS MHP of the hold switch, whose channel and overlap charge is far larger
than that of the 12 um NMOS MHN.

A half-size dummy (60 um, gate on HOLDB, source and drain on VCTRL) cut the entry step to 3.71,
4.47 and 3.62 mV, only about half. The usual half-size rule assumes that the channel charge splits
evenly between the two sides, but ICP carries only the pump's output and the switches' own
junctions against about 11 pF on VCTRL, and the switch still conducts through most of the HOLD
edge, so nearly all of MHP's channel charge lands on VCTRL. A 90 um dummy gave 1.56 mV at tt and
2.00 mV at ss_hot. The dummy MHD now has the size of MHP, and the entry step is -0.56, -0.70 and
-0.80 mV and the exit step +0.14, -0.29 and +0.55 mV at tt, ss_hot and ff_cold.

MHD is on through all of HOLD, and its p+ junctions carry 54 pA into VCTRL at ss_hot against the
39 pA that MHN's junction takes off, so the droop there changes sign and stays within 5 mV. Off,
MHD adds about 60 fF to VCTRL, and CMAIN is smaller by that and the wider preset switch, so the
pump's gain in cp_gain does not move (c_vctrl_pf 10.756 pF at tt before and 10.757 pF after).

Every figure here comes from the schematic netlists, in plain ngspice runs of
benches/blocks/hold.sp with the headers of `make build/sim/<corner>.spice`.
