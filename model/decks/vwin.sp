* hohmdll model bench: window comparator start-up
*------------------------------------------------------------------------------
* vwin.sp   time from EN to valid window flags
*------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

*------------------------------------------------------------------------------
* one comparator below the window, one above
*------------------------------------------------------------------------------
* EN rises at 1 us, as BIAS enables the blocks. Each VCTRL sits 150 mV
* outside the window, so its flag rises once the reference and the
* comparators are ready, and the other flag must stay low.
Vdd     vdd     0       {vdd}
Ven     en      0       PWL(0 0 1u 0 1.05u {vdd})
Vlow    vclow   0       0.30
Vhigh   vchigh  0       1.40
Xlow    vclow   en vlo1 vhi1 vdd 0 vwin
Xhigh   vchigh  en vlo2 vhi2 vdd 0 vwin
Clo1    vlo1    0       5f
Chi1    vhi1    0       5f
Clo2    vlo2    0       5f
Chi2    vhi2    0       5f

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 5n @TSTOP@ 0 20n
wrdata vwin.dat v(en) v(vlo1) v(vhi1) v(vlo2) v(vhi2)
.endc
.end
