# benches: block bench figures differed from the sign-off runs

The block benches were moved onto the same model files as the sign-off runs, which are exactly
the tt section of the kit's sky130.lib.spice, and their figures did not move at all, so the model
files were not what set the block benches apart. The sign-off runs also start ngspice with
`set ngbehavior=hsa`, and io.sp run with that setting gave 124.6 ps for the CLKOUT rise time
against 122.9 ps without it. A .spiceinit in the project's root now gives every plain ngspice run
started there (the block benches, and the loop runs of `make loop-run`, which copy it) the
settings of the sign-off runs, and every record in doc/benches/ was written again with it
(`make -j6 block-benches`).

Every figure here comes from the schematic netlists at tt.
