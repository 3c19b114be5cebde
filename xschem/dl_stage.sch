v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------} -400 -420 0 0 0.3 0.3 {}
T {dl_stage.sch   current-starved delay stage} -400 -400 0 0 0.3 0.3 {}
T {---------------------------------------} -400 -380 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=IN}
C {opin.sym} 300 0 0 0 {name=p2 lab=OUT}
C {ipin.sym} -300 180 0 0 {name=p3 lab=VBN}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=VBP}
C {iopin.sym} -300 -300 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 300 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -180 0 0 {name=M1 W=36 L=0.3 nf=4 model=pfet_01v8}
T {2x min L, wide for top band} 60 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -210 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -180 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -150 0 0 {name=l3 lab=np}
C {lab_pin.sym} 20 -180 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=M2 W=6 L=0.15 nf=2 model=pfet_01v8}
T {2x NMOS width} 60 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -110 0 0 {name=l5 lab=np}
C {lab_pin.sym} -20 -80 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 -50 0 0 {name=l7 lab=OUT}
C {lab_pin.sym} 20 -80 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 80 0 0 {name=M3 W=3 L=0.15 nf=1 model=nfet_01v8_lvt}
T {lvt for top band speed} 60 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 50 0 0 {name=l9 lab=OUT}
C {lab_pin.sym} -20 80 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 20 110 0 0 {name=l11 lab=nn}
C {lab_pin.sym} 20 80 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 180 0 0 {name=M4 W=18 L=0.3 nf=2 model=nfet_01v8}
T {2x min L, mirrors VBN diode} 60 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 150 0 0 {name=l13 lab=nn}
C {lab_pin.sym} -20 180 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 20 210 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 180 0 0 {name=l16 lab=VSS}
