# dl_mux: REF path faster than FB path

With both NAND3 gates sized alike, the mux skew transient (now the last circuit of
benches/blocks/dl_tune.sp) gave REF to OUT 7.3 ps faster than FB to
OUT on the rising edge, against the 5 ps allowed. The REF side drives the upper NMOS of the
output NAND2, so when REF rises the stack node stays discharged, while the FB side must also
charge that node through the upper device. The SEL NMOS of the REF gate (MA5) was halved to
4 um, which slows the falling edge of na by the same amount. The rising skew is now -0.02 ps
in benches/blocks/dl_tune.sp, with equal input edges on REF and FB and equal input loads.

That circuit drove both inputs with one ideal edge, so it could not show the 30 ps that a sharp REF
gains over a starved FB. It was later replaced by a skew circuit with the loop's own edges, REF
from the receiver through dline's shaping and FB from stage 5 (dline-replica-input-edge.md).

Every figure here comes from the schematic netlists at tt.
