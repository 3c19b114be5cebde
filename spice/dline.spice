*------------------------------------------------------------------------------
* dline.spice   injection ring, five starved stages and bias
*------------------------------------------------------------------------------
* EN parks the ring through the mux, in standby and at the aligned start,
* while the bias stays on. BEN low is a disable and stops all bias current.

.subckt dline REF SEL EN BEN B2 B1 B0 VCTRL REFM FB TAP TAPB CKO VDD VSS

* bias and mux
xbias  BEN B2 B1 B0 VCTRL vbn vbp VDD VSS dl_bias
xmux   FB REFM SEL EN TAPB VDD VSS dl_mux

* REF shaping
* REFM gets the edge that stages 4 and 5 give FB, so the mux and the detector
* compare like edges (a sharp REF passed the mux 30 ps early).
* The replica's bias is RC filtered, because its switching at every REF edge
* otherwise kicks vbn and vbp and moves the ring's next edges by up to 14 ps.
XRbn   vbn          vbn_replica  VSS sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XRbp   vbp          vbp_replica  VSS sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XCbn   vbn_replica  VSS          sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XCbp   vbp_replica  VDD          sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
xr1    REF          refb         vbn_replica vbp_replica VDD VSS dl_stage
xr2    refb         REFM         vbn_replica vbp_replica VDD VSS dl_stage

* ring
* TAPB is the mux output itself: its sharp low phase, delayed by selcnt's
* gate, centres the select window on the framed FB edge.
xs1    TAPB  CKO   vbn vbp VDD VSS dl_stage
xs2    CKO   TAP   vbn vbp VDD VSS dl_stage
xs3    TAP   ring3 vbn vbp VDD VSS dl_stage
xs4    ring3 ring4 vbn vbp VDD VSS dl_stage
xs5    ring4 FB    vbn vbp VDD VSS dl_stage

* dummy taps on ring3 and ring4, same size as the tap inverters of selcnt and outbuf
XMdp3  dummy3 ring3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
XMdn3  dummy3 ring3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMdp4  dummy4 ring4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
XMdn4  dummy4 ring4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1

.ends dline
