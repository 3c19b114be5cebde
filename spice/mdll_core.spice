*------------------------------------------------------------------------------
* mdll_core.spice   every hohmdll block with its wire loads
*------------------------------------------------------------------------------

.subckt mdll_core REFIN EN RINGEN CNTRSTN PDRSTN INJEN N3 N2 N1 N0 B2 B1 B0
+ ACQUP ACQDN PUMPEN PRESET HOLD OUTEN REFD WRAP EARLY LATE VLO VHI VCTRL CLKOUT VDD VSS

* reference and ring
xrefrx  REFIN EN REF REFD VDD_REFRX VSS refrx
xdline  REF SEL RINGEN EN B2 B1 B0 VCTRL REFM FB TAP TAPB CKO VDD_DLINE VSS dline
xselcnt TAP TAPB N3 N2 N1 N0 CNTRSTN INJEN SEL WRAP VDD_SELCNT VSS selcnt

* detector, pump and filter
* The detector takes REFM and FB at the mux pins, with like edges.
xpd     REFM FB SEL INJEN ACQUP ACQDN PDRSTN UP UPB DN DNB EARLY LATE VDD_PD VSS pd
* The hold switch isolates the pump alone, so the ring's bias reads the
* capacitor node and sees none of the pump's pulses.
xcp     UP UPB DN DNB PUMPEN REFD ICP VDD_CP VSS cp
xlf     ICP VCTRL PRESET HOLD VDD_LF VSS lf

* VCTRL window flags for the frequency loop
xvwin   VCTRL EN VLO VHI VDD_VWIN VSS vwin

* output
xoutbuf CKO OUTEN CLKOUT VDD_OUTBUF VSS outbuf

* supply of each block through its own 0 V source, so a deck can read the
* power of every block (i(v.xdut.vsup_NAME))
vsup_refrx   VDD VDD_REFRX   0
vsup_dline   VDD VDD_DLINE   0
vsup_selcnt  VDD VDD_SELCNT  0
vsup_pd      VDD VDD_PD      0
vsup_cp      VDD VDD_CP      0
vsup_lf      VDD VDD_LF      0
vsup_vwin    VDD VDD_VWIN    0
vsup_outbuf  VDD VDD_OUTBUF  0

* wire loads, 0.1 fF/um of expected route
Cwire_ref    REF    VSS 6f
Cwire_refm   REFM   VSS 6f
Cwire_fb     FB     VSS 6f
Cwire_refd   REFD   VSS 8f
Cwire_sel    SEL    VSS 6f
Cwire_up     UP     VSS 4f
Cwire_upb    UPB    VSS 4f
Cwire_dn     DN     VSS 4f
Cwire_dnb    DNB    VSS 4f
Cwire_icp    ICP    VSS 4f
Cwire_vctrl  VCTRL  VSS 8f
Cwire_wrap   WRAP   VSS 10f
Cwire_early  EARLY  VSS 5f
Cwire_late   LATE   VSS 5f
Cwire_vlo    VLO    VSS 5f
Cwire_vhi    VHI    VSS 5f
.ends mdll_core
