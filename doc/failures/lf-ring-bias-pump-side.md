# lf: ring bias read on the pump side of the hold switch

In the first transistor loop the hold switch (60 to 120 ohm) sat between CMAIN and the node that
both the pump and dl_bias used. At tt in lock that node swung between 0.926 and 0.967 V within
each comparison while CMAIN moved 1.6 mV (loop bench waveforms, VCTRL and the capacitor node
saved), so the ring's speed was modulated during the very cycle that the detector measures. lf now
has the ports ICP and VCTRL. The pump drives ICP, the hold switch joins ICP to the capacitor node
VCTRL, and dl_bias, the preset divider and the hold buffer's input read VCTRL. In HOLD the buffer
drives ICP to VCTRL, so the switch sees no voltage across it.

Every figure here comes from the schematic netlists at tt.
