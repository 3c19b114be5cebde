*------------------------------------------------------------------------------
* .spiceinit   ngspice settings of the sign-off runs
*------------------------------------------------------------------------------
* Plain ngspice runs from the project's root, block benches included, read
* this, so their figures match the sign-off runs (HSPICE-style parameters).
set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
set num_threads=1
