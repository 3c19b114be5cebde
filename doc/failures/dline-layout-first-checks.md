# dline: first layout failed Magic's DRC at the MIM plates and every riser via

The first run of layout/dline.tcl matched the schematic in LVS (89 devices, 15 ports) but gave
DRC errors of two kinds (`signoff run signoff/dline.toml --only drc,lvs`). The metal3 landing pad
of each MIM's top-plate connection sat 0.4 um left of the plate, inside the 1.2 um that KLayout's
capm.2b_a and 1.34 um that Magic's capm.11 keep between a MIM and unrelated metal3; the pads were
moved 1.4 um out and the two capacitors 2 um further apart. Every via2 where a metal3 riser lands
on a 0.26 um metal2 track lacked the 0.045 um metal2 overlap in one direction, because the via2
contact (0.28 um) is taller than the track; each via2 now sits on a 0.38 um metal2 pad. The
script's own wiring check had earlier stopped two runs on gate stubs of different nets that met
in the gate channel (VCTRL against VBP in the bias, EN against FB and selb against SEL in the mux);
the bias PMOS and the mux PMOS row were shifted along the row until no stubs met.
