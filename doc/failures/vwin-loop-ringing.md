# vwin: reference loop oscillated at the fast corners

Raising the amplifier pair to W = 20, L = 4 and its loads to W = 4, L = 8 to cut offset, with
CO1 still at 0.2 pF, made the reference loop oscillate at ff_cold and ff_highrc. The top tap
swung between 0.93 and 1.48 V and the bench counted 328 to 1046 flag edges. Node vg carries
the gates of seven W = 16, L = 2 devices and gives a second pole of a few MHz, and the larger
pair moved the loop crossover past it. CO1 at 1.8 pF (30 x 30 um MIM) settled the loop at
all seven corners, and it became 3.5 pF (42 x 42 um) when the amplifier later took va and vb
directly instead of their halves, which doubled the loop gain. A later try with L = 8 mirrors, a W = 40 pair and L = 16 loads
put still more gate capacitance on vg and odio, left the top tap anywhere from 0.63 to 1.83 V
with tt models at -40 and 27 C, and was dropped. Seen in
benches/blocks/vwin.sp at each corner and in DC-settled transients of vwin alone, schematic.
