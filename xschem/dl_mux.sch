v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------} -400 -620 0 0 0.3 0.3 {}
T {dl_mux.sch   injection multiplexer of the ring} -400 -600 0 0 0.3 0.3 {}
T {---------------------------------------} -400 -580 0 0 0.3 0.3 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=FB}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=REF}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=SEL}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=EN}
C {opin.sym} -100 -400 0 0 {name=p5 lab=OUT}
C {iopin.sym} -100 -360 0 0 {name=p6 lab=VDD}
C {iopin.sym} -100 -320 0 0 {name=p7 lab=VSS}
T {REF path, NAND3} 0 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MA1 W=5 L=0.15 nf=1 model=pfet_01v8}
T {same input load as FB} 0 -370 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=REF}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=na}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MA2 W=2 L=0.15 nf=1 model=pfet_01v8}
T {na up before FB falls} 200 -370 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -330 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 180 -300 0 0 {name=l6 lab=SEL}
C {lab_pin.sym} 220 -270 0 0 {name=l7 lab=na}
C {lab_pin.sym} 220 -300 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MA3 W=0.42 L=0.15 nf=1 model=pfet_01v8}
T {static, kept small} 400 -370 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -330 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 420 -270 0 0 {name=l11 lab=na}
C {lab_pin.sym} 420 -300 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MA4 W=4 L=0.15 nf=1 model=nfet_01v8}
T {top of stack, fast edge} 60 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -180 0 0 {name=l13 lab=na}
C {lab_pin.sym} -20 -150 0 0 {name=l14 lab=REF}
C {lab_pin.sym} 20 -120 0 0 {name=l15 lab=a1}
C {lab_pin.sym} 20 -150 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=MA5 W=4 L=0.15 nf=2 model=nfet_01v8}
T {half of MB5, evens REF/FB skew} 60 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -80 0 0 {name=l17 lab=a1}
C {lab_pin.sym} -20 -50 0 0 {name=l18 lab=SEL}
C {lab_pin.sym} 20 -20 0 0 {name=l19 lab=a2}
C {lab_pin.sym} 20 -50 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MA6 W=8 L=0.15 nf=2 model=nfet_01v8}
T {static, wide for low R} 60 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 20 0 0 {name=l21 lab=a2}
C {lab_pin.sym} -20 50 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 20 80 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 50 0 0 {name=l24 lab=VSS}
T {FB path, NAND3} 800 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MB1 W=5 L=0.15 nf=1 model=pfet_01v8}
T {matches REF path} 800 -370 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -330 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 780 -300 0 0 {name=l26 lab=FB}
C {lab_pin.sym} 820 -270 0 0 {name=l27 lab=nb}
C {lab_pin.sym} 820 -300 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MB2 W=2 L=0.15 nf=1 model=pfet_01v8}
T {matches MA2 load on nb} 1000 -370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -330 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 980 -300 0 0 {name=l30 lab=selb}
C {lab_pin.sym} 1020 -270 0 0 {name=l31 lab=nb}
C {lab_pin.sym} 1020 -300 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MB3 W=0.42 L=0.15 nf=1 model=pfet_01v8}
T {static, kept small} 1200 -370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -330 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1180 -300 0 0 {name=l34 lab=EN}
C {lab_pin.sym} 1220 -270 0 0 {name=l35 lab=nb}
C {lab_pin.sym} 1220 -300 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -150 0 0 {name=MB4 W=4 L=0.15 nf=1 model=nfet_01v8}
T {matches REF path} 860 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -180 0 0 {name=l37 lab=nb}
C {lab_pin.sym} 780 -150 0 0 {name=l38 lab=FB}
C {lab_pin.sym} 820 -120 0 0 {name=l39 lab=b1}
C {lab_pin.sym} 820 -150 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -50 0 0 {name=MB5 W=8 L=0.15 nf=2 model=nfet_01v8}
T {static, wide for low R} 860 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -80 0 0 {name=l41 lab=b1}
C {lab_pin.sym} 780 -50 0 0 {name=l42 lab=selb}
C {lab_pin.sym} 820 -20 0 0 {name=l43 lab=b2}
C {lab_pin.sym} 820 -50 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 50 0 0 {name=MB6 W=8 L=0.15 nf=2 model=nfet_01v8}
T {static, wide for low R} 860 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 20 0 0 {name=l45 lab=b2}
C {lab_pin.sym} 780 50 0 0 {name=l46 lab=EN}
C {lab_pin.sym} 820 80 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 820 50 0 0 {name=l48 lab=VSS}
T {output NAND2} 1600 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=MO1 W=9 L=0.15 nf=2 model=pfet_01v8}
T {drives stage 1 input} 1600 -370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -330 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1580 -300 0 0 {name=l50 lab=na}
C {lab_pin.sym} 1620 -270 0 0 {name=l51 lab=OUT}
C {lab_pin.sym} 1620 -300 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=MO2 W=9 L=0.15 nf=2 model=pfet_01v8}
T {drives stage 1 input} 1800 -370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -330 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1780 -300 0 0 {name=l54 lab=nb}
C {lab_pin.sym} 1820 -270 0 0 {name=l55 lab=OUT}
C {lab_pin.sym} 1820 -300 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -150 0 0 {name=MO3 W=4 L=0.15 nf=1 model=nfet_01v8}
T {REF side on top} 1660 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -180 0 0 {name=l57 lab=OUT}
C {lab_pin.sym} 1580 -150 0 0 {name=l58 lab=na}
C {lab_pin.sym} 1620 -120 0 0 {name=l59 lab=o1}
C {lab_pin.sym} 1620 -150 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -50 0 0 {name=MO4 W=4 L=0.15 nf=1 model=nfet_01v8}
T {FB side at bottom} 1660 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -80 0 0 {name=l61 lab=o1}
C {lab_pin.sym} 1580 -50 0 0 {name=l62 lab=nb}
C {lab_pin.sym} 1620 -20 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1620 -50 0 0 {name=l64 lab=VSS}
T {SEL inverter} 2200 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -300 0 0 {name=MI1 W=4 L=0.15 nf=1 model=pfet_01v8}
T {selb rises before na} 2200 -370 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 -330 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 2180 -300 0 0 {name=l66 lab=SEL}
C {lab_pin.sym} 2220 -270 0 0 {name=l67 lab=selb}
C {lab_pin.sym} 2220 -300 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -150 0 0 {name=MI2 W=2 L=0.15 nf=1 model=nfet_01v8}
T {half PMOS width} 2260 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 -180 0 0 {name=l69 lab=selb}
C {lab_pin.sym} 2180 -150 0 0 {name=l70 lab=SEL}
C {lab_pin.sym} 2220 -120 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2220 -150 0 0 {name=l72 lab=VSS}
