v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------} -400 -720 0 0 0.3 0.3 {}
T {dl_bias.sch   banded addition-based starving bias} -400 -700 0 0 0.3 0.3 {}
T {---------------------------------------} -400 -680 0 0 0.3 0.3 {}
C {ipin.sym} -300 -560 0 0 {name=p1 lab=EN}
C {ipin.sym} -300 -520 0 0 {name=p2 lab=B2}
C {ipin.sym} -300 -480 0 0 {name=p3 lab=B1}
C {ipin.sym} -300 -440 0 0 {name=p4 lab=B0}
C {ipin.sym} -300 -400 0 0 {name=p5 lab=VCTRL}
C {opin.sym} -100 -560 0 0 {name=p6 lab=VBN}
C {opin.sym} -100 -520 0 0 {name=p7 lab=VBP}
C {iopin.sym} -100 -480 0 0 {name=p8 lab=VDD}
C {iopin.sym} -100 -440 0 0 {name=p9 lab=VSS}
T {Vg divider and reference branch} 0 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=RT W=0.35 L=59 model=res_high_po}
T {Vg = VDD/2, 15 uA} 40 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=vg}
C {lab_pin.sym} -20 -400 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=RB W=0.35 L=59 model=res_high_po}
T {matches RT} 40 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -230 0 0 {name=l4 lab=vg}
C {lab_pin.sym} 0 -170 0 0 {name=l5 lab=tail}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -400 0 0 {name=RR W=0.35 L=74.5 model=res_high_po}
T {x = VDD - R*I(M3), 75k} 240 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -430 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 200 -370 0 0 {name=l8 lab=x}
C {lab_pin.sym} 180 -400 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M3 W=2.2 L=2.5 nf=1 model=nfet_01v8}
T {reference branch of x} 260 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -230 0 0 {name=l10 lab=x}
C {lab_pin.sym} 180 -200 0 0 {name=l11 lab=vg}
C {lab_pin.sym} 220 -170 0 0 {name=l12 lab=tail}
C {lab_pin.sym} 220 -200 0 0 {name=l13 lab=VSS}
T {base leg, 2.5 units} 400 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MB1 W=5 L=2.5 nf=1 model=nfet_01v8}
T {2.5x unit M1} 460 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -230 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 380 -200 0 0 {name=l15 lab=vg}
C {lab_pin.sym} 420 -170 0 0 {name=l16 lab=tail}
C {lab_pin.sym} 420 -200 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MB2 W=1.925 L=2.5 nf=1 model=nfet_01v8}
T {2.5x unit M2} 660 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -230 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 580 -200 0 0 {name=l19 lab=x}
C {lab_pin.sym} 620 -170 0 0 {name=l20 lab=tail}
C {lab_pin.sym} 620 -200 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=MBV W=7.875 L=0.15 nf=1 model=nfet_01v8}
T {0.45x binary VCTRL share} 860 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -230 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 780 -200 0 0 {name=l23 lab=VCTRL}
C {lab_pin.sym} 820 -170 0 0 {name=l24 lab=v0}
C {lab_pin.sym} 820 -200 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RBV W=0.35 L=20.3 model=res_high_po}
T {degeneration, linear Kn} 840 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 0 {name=l26 lab=v0}
C {lab_pin.sym} 800 30 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 780 0 0 0 {name=l28 lab=VSS}
T {x1 leg, B0} 1000 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=M11 W=2 L=2.5 nf=1 model=nfet_01v8}
T {unit M1} 1060 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -230 0 0 {name=l29 lab=VBP}
C {lab_pin.sym} 980 -200 0 0 {name=l30 lab=vg}
C {lab_pin.sym} 1020 -170 0 0 {name=l31 lab=s1}
C {lab_pin.sym} 1020 -200 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=M12 W=0.77 L=2.5 nf=1 model=nfet_01v8}
T {unit M2, 0.385 of M1, lifts ss} 1260 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -230 0 0 {name=l33 lab=VBP}
C {lab_pin.sym} 1180 -200 0 0 {name=l34 lab=x}
C {lab_pin.sym} 1220 -170 0 0 {name=l35 lab=s1}
C {lab_pin.sym} 1220 -200 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=M1V W=7 L=0.15 nf=1 model=nfet_01v8}
T {wide, knee near 0.6 V} 1460 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -230 0 0 {name=l37 lab=VBP}
C {lab_pin.sym} 1380 -200 0 0 {name=l38 lab=VCTRL}
C {lab_pin.sym} 1420 -170 0 0 {name=l39 lab=v1}
C {lab_pin.sym} 1420 -200 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=R1V W=0.35 L=23 model=res_high_po}
T {sets Kn} 1440 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 -30 0 0 {name=l41 lab=v1}
C {lab_pin.sym} 1400 30 0 0 {name=l42 lab=s1}
C {lab_pin.sym} 1380 0 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MS1 W=8 L=0.15 nf=2 model=nfet_01v8}
T {few mV drop} 1460 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 170 0 0 {name=l44 lab=s1}
C {lab_pin.sym} 1380 200 0 0 {name=l45 lab=B0}
C {lab_pin.sym} 1420 230 0 0 {name=l46 lab=tail}
C {lab_pin.sym} 1420 200 0 0 {name=l47 lab=VSS}
T {x2 leg, B1} 1600 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=M21 W=4 L=2.5 nf=1 model=nfet_01v8}
T {2x unit} 1660 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -230 0 0 {name=l48 lab=VBP}
C {lab_pin.sym} 1580 -200 0 0 {name=l49 lab=vg}
C {lab_pin.sym} 1620 -170 0 0 {name=l50 lab=s2}
C {lab_pin.sym} 1620 -200 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=M22 W=1.54 L=2.5 nf=1 model=nfet_01v8}
T {2x unit} 1860 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -230 0 0 {name=l52 lab=VBP}
C {lab_pin.sym} 1780 -200 0 0 {name=l53 lab=x}
C {lab_pin.sym} 1820 -170 0 0 {name=l54 lab=s2}
C {lab_pin.sym} 1820 -200 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -200 0 0 {name=M2V W=14 L=0.15 nf=2 model=nfet_01v8}
T {2x unit} 2060 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -230 0 0 {name=l56 lab=VBP}
C {lab_pin.sym} 1980 -200 0 0 {name=l57 lab=VCTRL}
C {lab_pin.sym} 2020 -170 0 0 {name=l58 lab=v2}
C {lab_pin.sym} 2020 -200 0 0 {name=l59 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=R2V W=0.35 L=23 model=res_high_po}
T {two R1V in parallel} 2040 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 -30 0 0 {name=l60 lab=v2}
C {lab_pin.sym} 2000 30 0 0 {name=l61 lab=s2}
C {lab_pin.sym} 1980 0 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=R2Vb W=0.35 L=23 model=res_high_po}
T {second of two} 2140 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 -30 0 0 {name=l144 lab=v2}
C {lab_pin.sym} 2100 30 0 0 {name=l145 lab=s2}
C {lab_pin.sym} 2080 0 0 0 {name=l146 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MS2 W=16 L=0.15 nf=2 model=nfet_01v8}
T {2x MS1} 2060 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 170 0 0 {name=l63 lab=s2}
C {lab_pin.sym} 1980 200 0 0 {name=l64 lab=B1}
C {lab_pin.sym} 2020 230 0 0 {name=l65 lab=tail}
C {lab_pin.sym} 2020 200 0 0 {name=l66 lab=VSS}
T {x4 leg, B2} 2200 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -200 0 0 {name=M41 W=8 L=2.5 nf=2 model=nfet_01v8}
T {4x unit} 2260 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 -230 0 0 {name=l67 lab=VBP}
C {lab_pin.sym} 2180 -200 0 0 {name=l68 lab=vg}
C {lab_pin.sym} 2220 -170 0 0 {name=l69 lab=s3}
C {lab_pin.sym} 2220 -200 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -200 0 0 {name=M42 W=3.08 L=2.5 nf=1 model=nfet_01v8}
T {4x unit} 2460 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -230 0 0 {name=l71 lab=VBP}
C {lab_pin.sym} 2380 -200 0 0 {name=l72 lab=x}
C {lab_pin.sym} 2420 -170 0 0 {name=l73 lab=s3}
C {lab_pin.sym} 2420 -200 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -200 0 0 {name=M4V W=28 L=0.15 nf=4 model=nfet_01v8}
T {4x unit} 2660 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 -230 0 0 {name=l75 lab=VBP}
C {lab_pin.sym} 2580 -200 0 0 {name=l76 lab=VCTRL}
C {lab_pin.sym} 2620 -170 0 0 {name=l77 lab=v3}
C {lab_pin.sym} 2620 -200 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 0 0 0 {name=R4V W=0.35 L=23 model=res_high_po}
T {four R1V in parallel} 2640 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 2600 -30 0 0 {name=l79 lab=v3}
C {lab_pin.sym} 2600 30 0 0 {name=l80 lab=s3}
C {lab_pin.sym} 2580 0 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2700 0 0 0 {name=R4Vb W=0.35 L=23 model=res_high_po}
T {second of four} 2740 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2700 -30 0 0 {name=l147 lab=v3}
C {lab_pin.sym} 2700 30 0 0 {name=l148 lab=s3}
C {lab_pin.sym} 2680 0 0 0 {name=l149 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2800 0 0 0 {name=R4Vc W=0.35 L=23 model=res_high_po}
T {third of four} 2840 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2800 -30 0 0 {name=l150 lab=v3}
C {lab_pin.sym} 2800 30 0 0 {name=l151 lab=s3}
C {lab_pin.sym} 2780 0 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2900 0 0 0 {name=R4Vd W=0.35 L=23 model=res_high_po}
T {fourth of four} 2940 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2900 -30 0 0 {name=l153 lab=v3}
C {lab_pin.sym} 2900 30 0 0 {name=l154 lab=s3}
C {lab_pin.sym} 2880 0 0 0 {name=l155 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=MS3 W=32 L=0.15 nf=4 model=nfet_01v8}
T {4x MS1} 2660 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 170 0 0 {name=l82 lab=s3}
C {lab_pin.sym} 2580 200 0 0 {name=l83 lab=B2}
C {lab_pin.sym} 2620 230 0 0 {name=l84 lab=tail}
C {lab_pin.sym} 2620 200 0 0 {name=l85 lab=VSS}
T {enable and outputs} 0 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MT W=40 L=0.15 nf=4 model=nfet_01v8}
T {cuts every current when EN low} 1060 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 170 0 0 {name=l86 lab=tail}
C {lab_pin.sym} 980 200 0 0 {name=l87 lab=EN}
C {lab_pin.sym} 1020 230 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=l89 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MPD W=25.72 L=0.3 nf=4 model=pfet_01v8}
T {1:1.4 to stage PMOS} 1060 -430 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -430 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 980 -400 0 0 {name=l91 lab=VBP}
C {lab_pin.sym} 1020 -370 0 0 {name=l92 lab=VBP}
C {lab_pin.sym} 1020 -400 0 0 {name=l93 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=MPM W=25.72 L=0.3 nf=4 model=pfet_01v8}
T {copies leg sum} 1460 -430 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -430 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 1380 -400 0 0 {name=l95 lab=VBP}
C {lab_pin.sym} 1420 -370 0 0 {name=l96 lab=VBN}
C {lab_pin.sym} 1420 -400 0 0 {name=l97 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MND W=12.86 L=0.3 nf=2 model=nfet_01v8}
T {1:1.4 to stage NMOS} 260 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 170 0 0 {name=l98 lab=VBN}
C {lab_pin.sym} 180 200 0 0 {name=l99 lab=VBN}
C {lab_pin.sym} 220 230 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l101 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=MPU W=1 L=0.15 nf=1 model=pfet_01v8}
T {VBP to VDD when off} 1860 -430 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -430 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 1780 -400 0 0 {name=l103 lab=EN}
C {lab_pin.sym} 1820 -370 0 0 {name=l104 lab=VBP}
C {lab_pin.sym} 1820 -400 0 0 {name=l105 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -400 0 0 {name=MIP W=0.84 L=0.15 nf=1 model=pfet_01v8}
T {minimum inverter} 2260 -430 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 -430 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} 2180 -400 0 0 {name=l107 lab=EN}
C {lab_pin.sym} 2220 -370 0 0 {name=l108 lab=enb}
C {lab_pin.sym} 2220 -400 0 0 {name=l109 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MIN W=0.42 L=0.15 nf=1 model=nfet_01v8}
T {minimum inverter} 460 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 170 0 0 {name=l110 lab=enb}
C {lab_pin.sym} 380 200 0 0 {name=l111 lab=EN}
C {lab_pin.sym} 420 230 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l113 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MPL W=1 L=0.15 nf=1 model=nfet_01v8}
T {VBN to VSS when off} 660 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 170 0 0 {name=l114 lab=VBN}
C {lab_pin.sym} 580 200 0 0 {name=l115 lab=enb}
C {lab_pin.sym} 620 230 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l117 lab=VSS}
