*------------------------------------------------------------------------------
* dl_bias_single.spice   single-transistor comparison source of the source bench
*------------------------------------------------------------------------------
* Not part of the IP. It is dl_bias with every summed pair and the reference
* branch that biases the second device (RR, M3) replaced by one nfet_01v8 per
* leg on vg. Each width starts from W1*(I1 + I2)/I1 of the pair it replaces,
* at the operating point of dl_bias at tt, 27 C, band 5 and VCTRL 1.1026 V,
* where x sits 4.8 mV above vg. The wider device carries 1.3 to 1.8 % more
* per micron than W1, so every width is then taken 1.96 % down, which gives
* the VBP current of dl_bias there within 0.02 % (207.40 against 207.37 uA).
* The VCTRL parts, switches, mirror and enable are the devices of dl_bias.

.subckt dl_bias_single EN B2 B1 B0 VCTRL VBN VBP VDD VSS

* vg divider
XRT   vg    VDD   VSS sky130_fd_pr__res_high_po W=0.35 L=59 mult=1 m=1
XRB   tail  vg    VSS sky130_fd_pr__res_high_po W=0.35 L=59 mult=1 m=1

* base leg
* 5.5 um x 1.2227 x 0.9804 (MB1 32.48 uA, MB2 7.23 uA)
XMB   VBP   vg    tail  VSS sky130_fd_pr__nfet_01v8 L=2.5 W=6.595 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMBV  VBP   VCTRL v0    VSS sky130_fd_pr__nfet_01v8 L=0.15 W=7.875 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRBV  tail  v0    VSS sky130_fd_pr__res_high_po W=0.35 L=20.3 mult=1 m=1

* x1 leg, B0
* 2.2 um x 1.2344 x 0.9804 (M11 11.50 uA, M12 2.70 uA)
XM1   VBP   vg    s1    VSS sky130_fd_pr__nfet_01v8 L=2.5 W=2.66 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM1V  VBP   VCTRL v1    VSS sky130_fd_pr__nfet_01v8 L=0.15 W=7 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XR1V  s1    v1    VSS sky130_fd_pr__res_high_po W=0.35 L=23 mult=1 m=1
XMS1  s1    B0    tail  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* x2 leg, B1
* one finger of the x4 leg, as M21 is one finger of M41
XM2   VBP   vg    s2    VSS sky130_fd_pr__nfet_01v8 L=2.5 W=5.34 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2V  VBP   VCTRL v2    VSS sky130_fd_pr__nfet_01v8 L=0.15 W=14 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XR2V  s2    v2    VSS sky130_fd_pr__res_high_po W=0.35 L=23 mult=1 m=1
XR2Vb s2    v2    VSS sky130_fd_pr__res_high_po W=0.35 L=23 mult=1 m=1
XMS2  s2    B1    tail  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* x4 leg, B2
* 8.8 um x 1.2381 x 0.9804 (M41 49.55 uA, M42 11.80 uA), two fingers as M41
XM4   VBP   vg    s3    VSS sky130_fd_pr__nfet_01v8 L=2.5 W=10.68 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM4V  VBP   VCTRL v3    VSS sky130_fd_pr__nfet_01v8 L=0.15 W=28 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XR4V  s3    v3    VSS sky130_fd_pr__res_high_po W=0.35 L=23 mult=1 m=1
XR4Vb s3    v3    VSS sky130_fd_pr__res_high_po W=0.35 L=23 mult=1 m=1
XR4Vc s3    v3    VSS sky130_fd_pr__res_high_po W=0.35 L=23 mult=1 m=1
XR4Vd s3    v3    VSS sky130_fd_pr__res_high_po W=0.35 L=23 mult=1 m=1
XMS3  s3    B2    tail  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* enable
XMT   tail  EN    VSS   VSS sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPU  VBP   EN    VDD   VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMIP  enb   EN    VDD   VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMIN  enb   EN    VSS   VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPL  VBN   enb   VSS   VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* VBP and VBN mirror
XMPD  VBP   VBP   VDD   VDD sky130_fd_pr__pfet_01v8 L=0.3 W=36 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPM  VBN   VBP   VDD   VDD sky130_fd_pr__pfet_01v8 L=0.3 W=36 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMND  VBN   VBN   VSS   VSS sky130_fd_pr__nfet_01v8 L=0.3 W=18 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.ends dl_bias_single
