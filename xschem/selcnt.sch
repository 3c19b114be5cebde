v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-------------------------------------------------} -400 -1120 0 0 0.3 0.3 {}
T {selcnt.sch   TSPC select counter and window gate} -400 -1100 0 0 0.3 0.3 {}
T {-------------------------------------------------} -400 -1080 0 0 0.3 0.3 {}
T {N3..N0 carry the start code of N, not N itself (see the datasheet table)} -400 -1040 0 0 0.2 0.2 {}
C {ipin.sym} -400 -960 0 0 {name=p1 lab=CKP}
C {ipin.sym} -400 -930 0 0 {name=p2 lab=CKN}
C {ipin.sym} -400 -900 0 0 {name=p3 lab=N3}
C {ipin.sym} -400 -870 0 0 {name=p4 lab=N2}
C {ipin.sym} -400 -840 0 0 {name=p5 lab=N1}
C {ipin.sym} -400 -810 0 0 {name=p6 lab=N0}
C {ipin.sym} -400 -780 0 0 {name=p7 lab=RSTN}
C {ipin.sym} -400 -750 0 0 {name=p8 lab=INJEN}
C {opin.sym} -400 -720 0 0 {name=p9 lab=SEL}
C {opin.sym} -400 -690 0 0 {name=p10 lab=WRAP}
C {iopin.sym} -400 -660 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 -630 0 0 {name=p12 lab=VSS}
T {clock input} 0 -900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=MCK1P W=0.84 L=0.15 model=pfet_01v8}
T {tap load, as every stage} 40 -860 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -830 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -800 0 0 {name=l2 lab=CKP}
C {lab_pin.sym} 20 -770 0 0 {name=l3 lab=ckb}
C {lab_pin.sym} 20 -800 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -680 0 0 {name=MCK1N W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 -710 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} -20 -680 0 0 {name=l6 lab=CKP}
C {lab_pin.sym} 20 -650 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -680 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -800 0 0 {name=MCK2P W=2 L=0.15 model=pfet_01v8}
T {drives 12 clock gates} 240 -860 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -830 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 180 -800 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 220 -770 0 0 {name=l11 lab=ck}
C {lab_pin.sym} 220 -800 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -680 0 0 {name=MCK2N W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 -710 0 0 {name=l13 lab=ck}
C {lab_pin.sym} 180 -680 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 220 -650 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 -680 0 0 {name=l16 lab=VSS}
T {start-code shift register: TSPC flops, Q = not D, reset to 1111} 0 -500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MF3A W=1 L=0.15 model=pfet_01v8}
T {input stage, 2:1 for the PMOS stack} 40 -440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -430 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l34 lab=d3b}
C {lab_pin.sym} 20 -370 0 0 {name=l35 lab=a3}
C {lab_pin.sym} 20 -400 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -280 0 0 {name=MF3B W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 20 -310 0 0 {name=l37 lab=a3}
C {lab_pin.sym} -20 -280 0 0 {name=l38 lab=ck}
C {lab_pin.sym} 20 -250 0 0 {name=l39 lab=x3}
C {lab_pin.sym} 20 -280 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=MF3C W=0.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 -190 0 0 {name=l41 lab=x3}
C {lab_pin.sym} -20 -160 0 0 {name=l42 lab=d3b}
C {lab_pin.sym} 20 -130 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 20 -160 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MF3D W=1 L=0.15 model=pfet_01v8}
T {precharge stage} 240 -440 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -430 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l46 lab=ck}
C {lab_pin.sym} 220 -370 0 0 {name=l47 lab=y3}
C {lab_pin.sym} 220 -400 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -280 0 0 {name=MF3E W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 -310 0 0 {name=l49 lab=y3}
C {lab_pin.sym} 180 -280 0 0 {name=l50 lab=x3}
C {lab_pin.sym} 220 -250 0 0 {name=l51 lab=b3}
C {lab_pin.sym} 220 -280 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -160 0 0 {name=MF3F W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 -190 0 0 {name=l53 lab=b3}
C {lab_pin.sym} 180 -160 0 0 {name=l54 lab=ck}
C {lab_pin.sym} 220 -130 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 220 -160 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MF3G W=1.5 L=0.15 model=pfet_01v8}
T {output latch, fans out to 3 gates} 440 -440 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -430 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 380 -400 0 0 {name=l58 lab=y3}
C {lab_pin.sym} 420 -370 0 0 {name=l59 lab=q3}
C {lab_pin.sym} 420 -400 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -280 0 0 {name=MF3H W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 420 -310 0 0 {name=l61 lab=q3}
C {lab_pin.sym} 380 -280 0 0 {name=l62 lab=y3}
C {lab_pin.sym} 420 -250 0 0 {name=l63 lab=c3}
C {lab_pin.sym} 420 -280 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -160 0 0 {name=MF3I W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 420 -190 0 0 {name=l65 lab=c3}
C {lab_pin.sym} 380 -160 0 0 {name=l66 lab=ck}
C {lab_pin.sym} 420 -130 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 420 -160 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MF3R W=1 L=0.15 model=pfet_01v8}
T {reset while the ring is parked} 640 -440 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -430 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 580 -400 0 0 {name=l70 lab=RSTN}
C {lab_pin.sym} 620 -370 0 0 {name=l71 lab=q3}
C {lab_pin.sym} 620 -400 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MF2A W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 820 -430 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 780 -400 0 0 {name=l74 lab=d2b}
C {lab_pin.sym} 820 -370 0 0 {name=l75 lab=a2}
C {lab_pin.sym} 820 -400 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -280 0 0 {name=MF2B W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 820 -310 0 0 {name=l77 lab=a2}
C {lab_pin.sym} 780 -280 0 0 {name=l78 lab=ck}
C {lab_pin.sym} 820 -250 0 0 {name=l79 lab=x2}
C {lab_pin.sym} 820 -280 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -160 0 0 {name=MF2C W=0.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 820 -190 0 0 {name=l81 lab=x2}
C {lab_pin.sym} 780 -160 0 0 {name=l82 lab=d2b}
C {lab_pin.sym} 820 -130 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 820 -160 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MF2D W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1020 -430 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 980 -400 0 0 {name=l86 lab=ck}
C {lab_pin.sym} 1020 -370 0 0 {name=l87 lab=y2}
C {lab_pin.sym} 1020 -400 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -280 0 0 {name=MF2E W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1020 -310 0 0 {name=l89 lab=y2}
C {lab_pin.sym} 980 -280 0 0 {name=l90 lab=x2}
C {lab_pin.sym} 1020 -250 0 0 {name=l91 lab=b2}
C {lab_pin.sym} 1020 -280 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -160 0 0 {name=MF2F W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1020 -190 0 0 {name=l93 lab=b2}
C {lab_pin.sym} 980 -160 0 0 {name=l94 lab=ck}
C {lab_pin.sym} 1020 -130 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1020 -160 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MF2G W=1.5 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1220 -430 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 1180 -400 0 0 {name=l98 lab=y2}
C {lab_pin.sym} 1220 -370 0 0 {name=l99 lab=q2}
C {lab_pin.sym} 1220 -400 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -280 0 0 {name=MF2H W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1220 -310 0 0 {name=l101 lab=q2}
C {lab_pin.sym} 1180 -280 0 0 {name=l102 lab=y2}
C {lab_pin.sym} 1220 -250 0 0 {name=l103 lab=c2}
C {lab_pin.sym} 1220 -280 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -160 0 0 {name=MF2I W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1220 -190 0 0 {name=l105 lab=c2}
C {lab_pin.sym} 1180 -160 0 0 {name=l106 lab=ck}
C {lab_pin.sym} 1220 -130 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1220 -160 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=MF2R W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1420 -430 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 1380 -400 0 0 {name=l110 lab=RSTN}
C {lab_pin.sym} 1420 -370 0 0 {name=l111 lab=q2}
C {lab_pin.sym} 1420 -400 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=MF1A W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1620 -430 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1580 -400 0 0 {name=l114 lab=d1b}
C {lab_pin.sym} 1620 -370 0 0 {name=l115 lab=a1}
C {lab_pin.sym} 1620 -400 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -280 0 0 {name=MF1B W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1620 -310 0 0 {name=l117 lab=a1}
C {lab_pin.sym} 1580 -280 0 0 {name=l118 lab=ck}
C {lab_pin.sym} 1620 -250 0 0 {name=l119 lab=x1}
C {lab_pin.sym} 1620 -280 0 0 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -160 0 0 {name=MF1C W=0.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1620 -190 0 0 {name=l121 lab=x1}
C {lab_pin.sym} 1580 -160 0 0 {name=l122 lab=d1b}
C {lab_pin.sym} 1620 -130 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 1620 -160 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=MF1D W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1820 -430 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 1780 -400 0 0 {name=l126 lab=ck}
C {lab_pin.sym} 1820 -370 0 0 {name=l127 lab=y1}
C {lab_pin.sym} 1820 -400 0 0 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -280 0 0 {name=MF1E W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1820 -310 0 0 {name=l129 lab=y1}
C {lab_pin.sym} 1780 -280 0 0 {name=l130 lab=x1}
C {lab_pin.sym} 1820 -250 0 0 {name=l131 lab=b1}
C {lab_pin.sym} 1820 -280 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -160 0 0 {name=MF1F W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1820 -190 0 0 {name=l133 lab=b1}
C {lab_pin.sym} 1780 -160 0 0 {name=l134 lab=ck}
C {lab_pin.sym} 1820 -130 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1820 -160 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=MF1G W=1.5 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 2020 -430 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 1980 -400 0 0 {name=l138 lab=y1}
C {lab_pin.sym} 2020 -370 0 0 {name=l139 lab=q1}
C {lab_pin.sym} 2020 -400 0 0 {name=l140 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -280 0 0 {name=MF1H W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 2020 -310 0 0 {name=l141 lab=q1}
C {lab_pin.sym} 1980 -280 0 0 {name=l142 lab=y1}
C {lab_pin.sym} 2020 -250 0 0 {name=l143 lab=c1}
C {lab_pin.sym} 2020 -280 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -160 0 0 {name=MF1I W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 2020 -190 0 0 {name=l145 lab=c1}
C {lab_pin.sym} 1980 -160 0 0 {name=l146 lab=ck}
C {lab_pin.sym} 2020 -130 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 2020 -160 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -400 0 0 {name=MF1R W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 2220 -430 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 2180 -400 0 0 {name=l150 lab=RSTN}
C {lab_pin.sym} 2220 -370 0 0 {name=l151 lab=q1}
C {lab_pin.sym} 2220 -400 0 0 {name=l152 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -400 0 0 {name=MF0A W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 2420 -430 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 2380 -400 0 0 {name=l154 lab=d0b}
C {lab_pin.sym} 2420 -370 0 0 {name=l155 lab=a0}
C {lab_pin.sym} 2420 -400 0 0 {name=l156 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -280 0 0 {name=MF0B W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 2420 -310 0 0 {name=l157 lab=a0}
C {lab_pin.sym} 2380 -280 0 0 {name=l158 lab=ck}
C {lab_pin.sym} 2420 -250 0 0 {name=l159 lab=x0}
C {lab_pin.sym} 2420 -280 0 0 {name=l160 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -160 0 0 {name=MF0C W=0.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 2420 -190 0 0 {name=l161 lab=x0}
C {lab_pin.sym} 2380 -160 0 0 {name=l162 lab=d0b}
C {lab_pin.sym} 2420 -130 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 2420 -160 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -400 0 0 {name=MF0D W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 2620 -430 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 2580 -400 0 0 {name=l166 lab=ck}
C {lab_pin.sym} 2620 -370 0 0 {name=l167 lab=y0}
C {lab_pin.sym} 2620 -400 0 0 {name=l168 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -280 0 0 {name=MF0E W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 2620 -310 0 0 {name=l169 lab=y0}
C {lab_pin.sym} 2580 -280 0 0 {name=l170 lab=x0}
C {lab_pin.sym} 2620 -250 0 0 {name=l171 lab=b0}
C {lab_pin.sym} 2620 -280 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -160 0 0 {name=MF0F W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 2620 -190 0 0 {name=l173 lab=b0}
C {lab_pin.sym} 2580 -160 0 0 {name=l174 lab=ck}
C {lab_pin.sym} 2620 -130 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 2620 -160 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -400 0 0 {name=MF0G W=1.5 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 2820 -430 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 2780 -400 0 0 {name=l178 lab=y0}
C {lab_pin.sym} 2820 -370 0 0 {name=l179 lab=q0}
C {lab_pin.sym} 2820 -400 0 0 {name=l180 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -280 0 0 {name=MF0H W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 2820 -310 0 0 {name=l181 lab=q0}
C {lab_pin.sym} 2780 -280 0 0 {name=l182 lab=y0}
C {lab_pin.sym} 2820 -250 0 0 {name=l183 lab=c0}
C {lab_pin.sym} 2820 -280 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -160 0 0 {name=MF0I W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 2820 -190 0 0 {name=l185 lab=c0}
C {lab_pin.sym} 2780 -160 0 0 {name=l186 lab=ck}
C {lab_pin.sym} 2820 -130 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 2820 -160 0 0 {name=l188 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -400 0 0 {name=MF0R W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 3020 -430 0 0 {name=l189 lab=VDD}
C {lab_pin.sym} 2980 -400 0 0 {name=l190 lab=RSTN}
C {lab_pin.sym} 3020 -370 0 0 {name=l191 lab=q0}
C {lab_pin.sym} 3020 -400 0 0 {name=l192 lab=VDD}
T {terminal count 1111, and WRAP} 0 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MT1P W=1 L=0.15 model=pfet_01v8}
T {parallel pull-up: tc must fall before the next window opens} 40 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 0 {name=l193 lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=l194 lab=q3}
C {lab_pin.sym} 20 130 0 0 {name=l195 lab=tcb}
C {lab_pin.sym} 20 100 0 0 {name=l196 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MT2P W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 220 70 0 0 {name=l197 lab=VDD}
C {lab_pin.sym} 180 100 0 0 {name=l198 lab=q2}
C {lab_pin.sym} 220 130 0 0 {name=l199 lab=tcb}
C {lab_pin.sym} 220 100 0 0 {name=l200 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MT3P W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 420 70 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 380 100 0 0 {name=l202 lab=q1}
C {lab_pin.sym} 420 130 0 0 {name=l203 lab=tcb}
C {lab_pin.sym} 420 100 0 0 {name=l204 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MT4P W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 70 0 0 {name=l205 lab=VDD}
C {lab_pin.sym} 580 100 0 0 {name=l206 lab=q0}
C {lab_pin.sym} 620 130 0 0 {name=l207 lab=tcb}
C {lab_pin.sym} 620 100 0 0 {name=l208 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MT1N W=2 L=0.15 model=nfet_01v8}
T {stack of 4, wide: tc must settle before the window opens} 40 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 220 0 0 {name=l209 lab=tcb}
C {lab_pin.sym} -20 250 0 0 {name=l210 lab=q3}
C {lab_pin.sym} 20 280 0 0 {name=l211 lab=t1}
C {lab_pin.sym} 20 250 0 0 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MT2N W=2 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 370 0 0 {name=l213 lab=t1}
C {lab_pin.sym} -20 400 0 0 {name=l214 lab=q2}
C {lab_pin.sym} 20 430 0 0 {name=l215 lab=t2}
C {lab_pin.sym} 20 400 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=MT3N W=2 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 520 0 0 {name=l217 lab=t2}
C {lab_pin.sym} -20 550 0 0 {name=l218 lab=q1}
C {lab_pin.sym} 20 580 0 0 {name=l219 lab=t3}
C {lab_pin.sym} 20 550 0 0 {name=l220 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MT4N W=2 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 670 0 0 {name=l221 lab=t3}
C {lab_pin.sym} -20 700 0 0 {name=l222 lab=q0}
C {lab_pin.sym} 20 730 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 20 700 0 0 {name=l224 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=MTIP W=4 L=0.15 model=pfet_01v8}
T {drives load mux, window gate, WRAP} 840 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 70 0 0 {name=l225 lab=VDD}
C {lab_pin.sym} 780 100 0 0 {name=l226 lab=tcb}
C {lab_pin.sym} 820 130 0 0 {name=l227 lab=tc}
C {lab_pin.sym} 820 100 0 0 {name=l228 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=MTIN W=2 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 820 220 0 0 {name=l229 lab=tc}
C {lab_pin.sym} 780 250 0 0 {name=l230 lab=tcb}
C {lab_pin.sym} 820 280 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 820 250 0 0 {name=l232 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=MWP W=1 L=0.15 model=pfet_01v8}
T {WRAP into 10 fF} 1040 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 70 0 0 {name=l233 lab=VDD}
C {lab_pin.sym} 980 100 0 0 {name=l234 lab=tcb}
C {lab_pin.sym} 1020 130 0 0 {name=l235 lab=WRAP}
C {lab_pin.sym} 1020 100 0 0 {name=l236 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=MWN W=0.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1020 220 0 0 {name=l237 lab=WRAP}
C {lab_pin.sym} 980 250 0 0 {name=l238 lab=tcb}
C {lab_pin.sym} 1020 280 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 1020 250 0 0 {name=l240 lab=VSS}
T {next state: shift, or the start code at terminal count} 1400 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=ML3A W=1 L=0.15 model=pfet_01v8}
T {series pair, 2x} 1440 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 70 0 0 {name=l241 lab=VDD}
C {lab_pin.sym} 1380 100 0 0 {name=l242 lab=tcb}
C {lab_pin.sym} 1420 130 0 0 {name=l243 lab=m3}
C {lab_pin.sym} 1420 100 0 0 {name=l244 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 250 0 0 {name=ML3B W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1420 220 0 0 {name=l245 lab=m3}
C {lab_pin.sym} 1380 250 0 0 {name=l246 lab=N3}
C {lab_pin.sym} 1420 280 0 0 {name=l247 lab=d3b}
C {lab_pin.sym} 1420 250 0 0 {name=l248 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=ML3C W=0.5 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1620 70 0 0 {name=l249 lab=VDD}
C {lab_pin.sym} 1580 100 0 0 {name=l250 lab=q2}
C {lab_pin.sym} 1620 130 0 0 {name=l251 lab=d3b}
C {lab_pin.sym} 1620 100 0 0 {name=l252 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=ML3D W=0.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1420 370 0 0 {name=l253 lab=d3b}
C {lab_pin.sym} 1380 400 0 0 {name=l254 lab=tcb}
C {lab_pin.sym} 1420 430 0 0 {name=l255 lab=k3}
C {lab_pin.sym} 1420 400 0 0 {name=l256 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=ML3E W=0.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1620 370 0 0 {name=l257 lab=d3b}
C {lab_pin.sym} 1580 400 0 0 {name=l258 lab=N3}
C {lab_pin.sym} 1620 430 0 0 {name=l259 lab=k3}
C {lab_pin.sym} 1620 400 0 0 {name=l260 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 550 0 0 {name=ML3F W=0.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1420 520 0 0 {name=l261 lab=k3}
C {lab_pin.sym} 1380 550 0 0 {name=l262 lab=q2}
C {lab_pin.sym} 1420 580 0 0 {name=l263 lab=VSS}
C {lab_pin.sym} 1420 550 0 0 {name=l264 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 100 0 0 {name=ML2A W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1820 70 0 0 {name=l265 lab=VDD}
C {lab_pin.sym} 1780 100 0 0 {name=l266 lab=tcb}
C {lab_pin.sym} 1820 130 0 0 {name=l267 lab=m2}
C {lab_pin.sym} 1820 100 0 0 {name=l268 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 250 0 0 {name=ML2B W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1820 220 0 0 {name=l269 lab=m2}
C {lab_pin.sym} 1780 250 0 0 {name=l270 lab=N2}
C {lab_pin.sym} 1820 280 0 0 {name=l271 lab=d2b}
C {lab_pin.sym} 1820 250 0 0 {name=l272 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 100 0 0 {name=ML2C W=0.5 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 2020 70 0 0 {name=l273 lab=VDD}
C {lab_pin.sym} 1980 100 0 0 {name=l274 lab=q1}
C {lab_pin.sym} 2020 130 0 0 {name=l275 lab=d2b}
C {lab_pin.sym} 2020 100 0 0 {name=l276 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=ML2D W=0.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1820 370 0 0 {name=l277 lab=d2b}
C {lab_pin.sym} 1780 400 0 0 {name=l278 lab=tcb}
C {lab_pin.sym} 1820 430 0 0 {name=l279 lab=k2}
C {lab_pin.sym} 1820 400 0 0 {name=l280 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=ML2E W=0.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 2020 370 0 0 {name=l281 lab=d2b}
C {lab_pin.sym} 1980 400 0 0 {name=l282 lab=N2}
C {lab_pin.sym} 2020 430 0 0 {name=l283 lab=k2}
C {lab_pin.sym} 2020 400 0 0 {name=l284 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 550 0 0 {name=ML2F W=0.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1820 520 0 0 {name=l285 lab=k2}
C {lab_pin.sym} 1780 550 0 0 {name=l286 lab=q1}
C {lab_pin.sym} 1820 580 0 0 {name=l287 lab=VSS}
C {lab_pin.sym} 1820 550 0 0 {name=l288 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 100 0 0 {name=ML1A W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 2220 70 0 0 {name=l289 lab=VDD}
C {lab_pin.sym} 2180 100 0 0 {name=l290 lab=tcb}
C {lab_pin.sym} 2220 130 0 0 {name=l291 lab=m1}
C {lab_pin.sym} 2220 100 0 0 {name=l292 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 250 0 0 {name=ML1B W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 2220 220 0 0 {name=l293 lab=m1}
C {lab_pin.sym} 2180 250 0 0 {name=l294 lab=N1}
C {lab_pin.sym} 2220 280 0 0 {name=l295 lab=d1b}
C {lab_pin.sym} 2220 250 0 0 {name=l296 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 100 0 0 {name=ML1C W=0.5 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 2420 70 0 0 {name=l297 lab=VDD}
C {lab_pin.sym} 2380 100 0 0 {name=l298 lab=q0}
C {lab_pin.sym} 2420 130 0 0 {name=l299 lab=d1b}
C {lab_pin.sym} 2420 100 0 0 {name=l300 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=ML1D W=0.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 2220 370 0 0 {name=l301 lab=d1b}
C {lab_pin.sym} 2180 400 0 0 {name=l302 lab=tcb}
C {lab_pin.sym} 2220 430 0 0 {name=l303 lab=k1}
C {lab_pin.sym} 2220 400 0 0 {name=l304 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=ML1E W=0.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 2420 370 0 0 {name=l305 lab=d1b}
C {lab_pin.sym} 2380 400 0 0 {name=l306 lab=N1}
C {lab_pin.sym} 2420 430 0 0 {name=l307 lab=k1}
C {lab_pin.sym} 2420 400 0 0 {name=l308 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 550 0 0 {name=ML1F W=0.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 2220 520 0 0 {name=l309 lab=k1}
C {lab_pin.sym} 2180 550 0 0 {name=l310 lab=q0}
C {lab_pin.sym} 2220 580 0 0 {name=l311 lab=VSS}
C {lab_pin.sym} 2220 550 0 0 {name=l312 lab=VSS}
T {feedback q3 xor q2, and bit 0} 2600 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 100 0 0 {name=MXAP W=0.84 L=0.15 model=pfet_01v8}
T {pass-gate controls} 2640 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 70 0 0 {name=l313 lab=VDD}
C {lab_pin.sym} 2580 100 0 0 {name=l314 lab=q3}
C {lab_pin.sym} 2620 130 0 0 {name=l315 lab=q3b}
C {lab_pin.sym} 2620 100 0 0 {name=l316 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 250 0 0 {name=MXAN W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 2620 220 0 0 {name=l317 lab=q3b}
C {lab_pin.sym} 2580 250 0 0 {name=l318 lab=q3}
C {lab_pin.sym} 2620 280 0 0 {name=l319 lab=VSS}
C {lab_pin.sym} 2620 250 0 0 {name=l320 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 100 0 0 {name=MXBP W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 2820 70 0 0 {name=l321 lab=VDD}
C {lab_pin.sym} 2780 100 0 0 {name=l322 lab=q2}
C {lab_pin.sym} 2820 130 0 0 {name=l323 lab=q2b}
C {lab_pin.sym} 2820 100 0 0 {name=l324 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 250 0 0 {name=MXBN W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 2820 220 0 0 {name=l325 lab=q2b}
C {lab_pin.sym} 2780 250 0 0 {name=l326 lab=q2}
C {lab_pin.sym} 2820 280 0 0 {name=l327 lab=VSS}
C {lab_pin.sym} 2820 250 0 0 {name=l328 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 400 0 0 {name=MX1N W=0.5 L=0.15 model=nfet_01v8}
T {q3 low passes q2} 2640 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 370 0 0 {name=l329 lab=fb}
C {lab_pin.sym} 2580 400 0 0 {name=l330 lab=q3b}
C {lab_pin.sym} 2620 430 0 0 {name=l331 lab=q2}
C {lab_pin.sym} 2620 400 0 0 {name=l332 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 400 0 0 {name=MX1P W=0.5 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 2820 370 0 0 {name=l333 lab=q2}
C {lab_pin.sym} 2780 400 0 0 {name=l334 lab=q3}
C {lab_pin.sym} 2820 430 0 0 {name=l335 lab=fb}
C {lab_pin.sym} 2820 400 0 0 {name=l336 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 550 0 0 {name=MX2N W=0.5 L=0.15 model=nfet_01v8}
T {q3 high passes q2b} 2640 510 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 520 0 0 {name=l337 lab=fb}
C {lab_pin.sym} 2580 550 0 0 {name=l338 lab=q3}
C {lab_pin.sym} 2620 580 0 0 {name=l339 lab=q2b}
C {lab_pin.sym} 2620 550 0 0 {name=l340 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 550 0 0 {name=MX2P W=0.5 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 2820 520 0 0 {name=l341 lab=q2b}
C {lab_pin.sym} 2780 550 0 0 {name=l342 lab=q3b}
C {lab_pin.sym} 2820 580 0 0 {name=l343 lab=fb}
C {lab_pin.sym} 2820 550 0 0 {name=l344 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 100 0 0 {name=ML0A W=1 L=0.15 model=pfet_01v8}
T {series pair, 2x} 3040 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 70 0 0 {name=l345 lab=VDD}
C {lab_pin.sym} 2980 100 0 0 {name=l346 lab=tc}
C {lab_pin.sym} 3020 130 0 0 {name=l347 lab=m0}
C {lab_pin.sym} 3020 100 0 0 {name=l348 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3200 100 0 0 {name=ML0B W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 3220 70 0 0 {name=l349 lab=VDD}
C {lab_pin.sym} 3180 100 0 0 {name=l350 lab=N0}
C {lab_pin.sym} 3220 130 0 0 {name=l351 lab=m0}
C {lab_pin.sym} 3220 100 0 0 {name=l352 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 250 0 0 {name=ML0C W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 3020 220 0 0 {name=l353 lab=m0}
C {lab_pin.sym} 2980 250 0 0 {name=l354 lab=fb}
C {lab_pin.sym} 3020 280 0 0 {name=l355 lab=d0b}
C {lab_pin.sym} 3020 250 0 0 {name=l356 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 400 0 0 {name=ML0D W=0.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 3020 370 0 0 {name=l357 lab=d0b}
C {lab_pin.sym} 2980 400 0 0 {name=l358 lab=tc}
C {lab_pin.sym} 3020 430 0 0 {name=l359 lab=k0}
C {lab_pin.sym} 3020 400 0 0 {name=l360 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 550 0 0 {name=ML0E W=0.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 3020 520 0 0 {name=l361 lab=k0}
C {lab_pin.sym} 2980 550 0 0 {name=l362 lab=N0}
C {lab_pin.sym} 3020 580 0 0 {name=l363 lab=VSS}
C {lab_pin.sym} 3020 550 0 0 {name=l364 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 400 0 0 {name=ML0F W=0.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 3220 370 0 0 {name=l365 lab=d0b}
C {lab_pin.sym} 3180 400 0 0 {name=l366 lab=fb}
C {lab_pin.sym} 3220 430 0 0 {name=l367 lab=VSS}
C {lab_pin.sym} 3220 400 0 0 {name=l368 lab=VSS}
T {window: low phase of CKN, delayed by the band of N, gated by tc and INJEN} 3400 20 0 0 0.25 0.25 {}
T {mux output tap, wide: the mux drives it, not a starved stage} 3440 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 100 0 0 {name=MCN1P W=2.5 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 3420 70 0 0 {name=l425 lab=VDD}
C {lab_pin.sym} 3380 100 0 0 {name=l426 lab=CKN}
C {lab_pin.sym} 3420 130 0 0 {name=l427 lab=cnb}
C {lab_pin.sym} 3420 100 0 0 {name=l428 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3400 250 0 0 {name=MCN1N W=1.2 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 3420 220 0 0 {name=l429 lab=cnb}
C {lab_pin.sym} 3380 250 0 0 {name=l430 lab=CKN}
C {lab_pin.sym} 3420 280 0 0 {name=l431 lab=VSS}
C {lab_pin.sym} 3420 250 0 0 {name=l432 lab=VSS}
T {delay stage, P:N set so C1 delays both edges alike} 3640 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 100 0 0 {name=MDLP W=7 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 3620 70 0 0 {name=l433 lab=VDD}
C {lab_pin.sym} 3580 100 0 0 {name=l434 lab=cnb}
C {lab_pin.sym} 3620 130 0 0 {name=l435 lab=dl}
C {lab_pin.sym} 3620 100 0 0 {name=l436 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 250 0 0 {name=MDLN W=3 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 3620 220 0 0 {name=l437 lab=dl}
C {lab_pin.sym} 3580 250 0 0 {name=l438 lab=cnb}
C {lab_pin.sym} 3620 280 0 0 {name=l439 lab=VSS}
C {lab_pin.sym} 3620 250 0 0 {name=l440 lab=VSS}
T {C1 in for N = 7 to 11, wide gates so C1 follows dl} 3840 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 100 0 0 {name=MS1N W=6 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 3820 70 0 0 {name=l441 lab=dl}
C {lab_pin.sym} 3780 100 0 0 {name=l442 lab=sw1}
C {lab_pin.sym} 3820 130 0 0 {name=l443 lab=cap1}
C {lab_pin.sym} 3820 100 0 0 {name=l444 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3800 250 0 0 {name=MS1P W=6 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 3820 220 0 0 {name=l445 lab=cap1}
C {lab_pin.sym} 3780 250 0 0 {name=l446 lab=sw1b}
C {lab_pin.sym} 3820 280 0 0 {name=l447 lab=dl}
C {lab_pin.sym} 3820 250 0 0 {name=l448 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 420 0 0 {name=C1 W=10 L=10 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 3800 390 0 0 {name=l449 lab=cap1}
C {lab_pin.sym} 3800 450 0 0 {name=l450 lab=VSS}
T {C2 in for N = 7 and 8} 4040 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 100 0 0 {name=MS2N W=6 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 4020 70 0 0 {name=l451 lab=dls}
C {lab_pin.sym} 3980 100 0 0 {name=l452 lab=sw2}
C {lab_pin.sym} 4020 130 0 0 {name=l453 lab=cap2}
C {lab_pin.sym} 4020 100 0 0 {name=l454 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4000 250 0 0 {name=MS2P W=6 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 4020 220 0 0 {name=l455 lab=cap2}
C {lab_pin.sym} 3980 250 0 0 {name=l456 lab=sw2b}
C {lab_pin.sym} 4020 280 0 0 {name=l457 lab=dls}
C {lab_pin.sym} 4020 250 0 0 {name=l458 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 420 0 0 {name=C2 W=12.3 L=12.3 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 4000 390 0 0 {name=l459 lab=cap2}
C {lab_pin.sym} 4000 450 0 0 {name=l460 lab=VSS}
T {second delay stage, carries C2} 4240 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 100 0 0 {name=MDSP W=9 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 4220 70 0 0 {name=l461 lab=VDD}
C {lab_pin.sym} 4180 100 0 0 {name=l462 lab=dl}
C {lab_pin.sym} 4220 130 0 0 {name=l463 lab=dls}
C {lab_pin.sym} 4220 100 0 0 {name=l464 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4200 250 0 0 {name=MDSN W=3 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 4220 220 0 0 {name=l465 lab=dls}
C {lab_pin.sym} 4180 250 0 0 {name=l466 lab=dl}
C {lab_pin.sym} 4220 280 0 0 {name=l467 lab=VSS}
C {lab_pin.sym} 4220 250 0 0 {name=l468 lab=VSS}
T {window NAND3, dls next to the output} 4440 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 100 0 0 {name=MWAP W=10 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 4420 70 0 0 {name=l469 lab=VDD}
C {lab_pin.sym} 4380 100 0 0 {name=l470 lab=dls}
C {lab_pin.sym} 4420 130 0 0 {name=l471 lab=selb}
C {lab_pin.sym} 4420 100 0 0 {name=l472 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4600 100 0 0 {name=MWBP W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 4620 70 0 0 {name=l473 lab=VDD}
C {lab_pin.sym} 4580 100 0 0 {name=l474 lab=tc}
C {lab_pin.sym} 4620 130 0 0 {name=l475 lab=selb}
C {lab_pin.sym} 4620 100 0 0 {name=l476 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4800 100 0 0 {name=MWCP W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 4820 70 0 0 {name=l477 lab=VDD}
C {lab_pin.sym} 4780 100 0 0 {name=l478 lab=INJEN}
C {lab_pin.sym} 4820 130 0 0 {name=l479 lab=selb}
C {lab_pin.sym} 4820 100 0 0 {name=l480 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4400 250 0 0 {name=MWAN W=16 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 4420 220 0 0 {name=l481 lab=selb}
C {lab_pin.sym} 4380 250 0 0 {name=l482 lab=dls}
C {lab_pin.sym} 4420 280 0 0 {name=l483 lab=gs1}
C {lab_pin.sym} 4420 250 0 0 {name=l484 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4400 400 0 0 {name=MWBN W=16 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 4420 370 0 0 {name=l485 lab=gs1}
C {lab_pin.sym} 4380 400 0 0 {name=l486 lab=tc}
C {lab_pin.sym} 4420 430 0 0 {name=l487 lab=gs2}
C {lab_pin.sym} 4420 400 0 0 {name=l488 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4400 550 0 0 {name=MWCN W=16 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 4420 520 0 0 {name=l489 lab=gs2}
C {lab_pin.sym} 4380 550 0 0 {name=l490 lab=INJEN}
C {lab_pin.sym} 4420 580 0 0 {name=l491 lab=VSS}
C {lab_pin.sym} 4420 550 0 0 {name=l492 lab=VSS}
T {SEL into 70 fF of pd, dl_mux and wire} 5040 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 100 0 0 {name=MSP W=32 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 5020 70 0 0 {name=l493 lab=VDD}
C {lab_pin.sym} 4980 100 0 0 {name=l494 lab=selb}
C {lab_pin.sym} 5020 130 0 0 {name=l495 lab=SEL}
C {lab_pin.sym} 5020 100 0 0 {name=l496 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5000 250 0 0 {name=MSN W=13 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 5020 220 0 0 {name=l497 lab=SEL}
C {lab_pin.sym} 4980 250 0 0 {name=l498 lab=selb}
C {lab_pin.sym} 5020 280 0 0 {name=l499 lab=VSS}
C {lab_pin.sym} 5020 250 0 0 {name=l500 lab=VSS}
T {band of N from the start code: C1 for N <= 11, C2 for N <= 8} 3400 900 0 0 0.25 0.25 {}
T {static, written in reset} 3440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 980 0 0 {name=MI3P W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 3420 950 0 0 {name=l501 lab=VDD}
C {lab_pin.sym} 3380 980 0 0 {name=l502 lab=N3}
C {lab_pin.sym} 3420 1010 0 0 {name=l503 lab=cb3}
C {lab_pin.sym} 3420 980 0 0 {name=l504 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1130 0 0 {name=MI3N W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 3420 1100 0 0 {name=l505 lab=cb3}
C {lab_pin.sym} 3380 1130 0 0 {name=l506 lab=N3}
C {lab_pin.sym} 3420 1160 0 0 {name=l507 lab=VSS}
C {lab_pin.sym} 3420 1130 0 0 {name=l508 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3600 980 0 0 {name=MI2P W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 3620 950 0 0 {name=l509 lab=VDD}
C {lab_pin.sym} 3580 980 0 0 {name=l510 lab=N2}
C {lab_pin.sym} 3620 1010 0 0 {name=l511 lab=cb2}
C {lab_pin.sym} 3620 980 0 0 {name=l512 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1130 0 0 {name=MI2N W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 3620 1100 0 0 {name=l513 lab=cb2}
C {lab_pin.sym} 3580 1130 0 0 {name=l514 lab=N2}
C {lab_pin.sym} 3620 1160 0 0 {name=l515 lab=VSS}
C {lab_pin.sym} 3620 1130 0 0 {name=l516 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3800 980 0 0 {name=MI1P W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 3820 950 0 0 {name=l517 lab=VDD}
C {lab_pin.sym} 3780 980 0 0 {name=l518 lab=N1}
C {lab_pin.sym} 3820 1010 0 0 {name=l519 lab=cb1}
C {lab_pin.sym} 3820 980 0 0 {name=l520 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3800 1130 0 0 {name=MI1N W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 3820 1100 0 0 {name=l521 lab=cb1}
C {lab_pin.sym} 3780 1130 0 0 {name=l522 lab=N1}
C {lab_pin.sym} 3820 1160 0 0 {name=l523 lab=VSS}
C {lab_pin.sym} 3820 1130 0 0 {name=l524 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4000 980 0 0 {name=MI0P W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 4020 950 0 0 {name=l525 lab=VDD}
C {lab_pin.sym} 3980 980 0 0 {name=l526 lab=N0}
C {lab_pin.sym} 4020 1010 0 0 {name=l527 lab=cb0}
C {lab_pin.sym} 4020 980 0 0 {name=l528 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1130 0 0 {name=MI0N W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 4020 1100 0 0 {name=l529 lab=cb0}
C {lab_pin.sym} 3980 1130 0 0 {name=l530 lab=N0}
C {lab_pin.sym} 4020 1160 0 0 {name=l531 lab=VSS}
C {lab_pin.sym} 4020 1130 0 0 {name=l532 lab=VSS}
T {N3 xnor N0} 4240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 980 0 0 {name=MX30AP W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 4220 950 0 0 {name=l533 lab=VDD}
C {lab_pin.sym} 4180 980 0 0 {name=l534 lab=N3}
C {lab_pin.sym} 4220 1010 0 0 {name=l535 lab=e30p}
C {lab_pin.sym} 4220 980 0 0 {name=l536 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4400 980 0 0 {name=MX30BP W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 4420 950 0 0 {name=l537 lab=VDD}
C {lab_pin.sym} 4380 980 0 0 {name=l538 lab=cb0}
C {lab_pin.sym} 4420 1010 0 0 {name=l539 lab=e30p}
C {lab_pin.sym} 4420 980 0 0 {name=l540 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4200 1130 0 0 {name=MX30CP W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 4220 1100 0 0 {name=l541 lab=e30p}
C {lab_pin.sym} 4180 1130 0 0 {name=l542 lab=cb3}
C {lab_pin.sym} 4220 1160 0 0 {name=l543 lab=even30}
C {lab_pin.sym} 4220 1130 0 0 {name=l544 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4400 1130 0 0 {name=MX30DP W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 4420 1100 0 0 {name=l545 lab=e30p}
C {lab_pin.sym} 4380 1130 0 0 {name=l546 lab=N0}
C {lab_pin.sym} 4420 1160 0 0 {name=l547 lab=even30}
C {lab_pin.sym} 4420 1130 0 0 {name=l548 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1280 0 0 {name=MX30AN W=0.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 4220 1250 0 0 {name=l549 lab=even30}
C {lab_pin.sym} 4180 1280 0 0 {name=l550 lab=N3}
C {lab_pin.sym} 4220 1310 0 0 {name=l551 lab=e30a}
C {lab_pin.sym} 4220 1280 0 0 {name=l552 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1430 0 0 {name=MX30BN W=0.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 4220 1400 0 0 {name=l553 lab=e30a}
C {lab_pin.sym} 4180 1430 0 0 {name=l554 lab=cb0}
C {lab_pin.sym} 4220 1460 0 0 {name=l555 lab=VSS}
C {lab_pin.sym} 4220 1430 0 0 {name=l556 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1280 0 0 {name=MX30CN W=0.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 4420 1250 0 0 {name=l557 lab=even30}
C {lab_pin.sym} 4380 1280 0 0 {name=l558 lab=cb3}
C {lab_pin.sym} 4420 1310 0 0 {name=l559 lab=e30b}
C {lab_pin.sym} 4420 1280 0 0 {name=l560 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1430 0 0 {name=MX30DN W=0.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 4420 1400 0 0 {name=l561 lab=e30b}
C {lab_pin.sym} 4380 1430 0 0 {name=l562 lab=N0}
C {lab_pin.sym} 4420 1460 0 0 {name=l563 lab=VSS}
C {lab_pin.sym} 4420 1430 0 0 {name=l564 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4600 980 0 0 {name=MO30P W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 4620 950 0 0 {name=l565 lab=VDD}
C {lab_pin.sym} 4580 980 0 0 {name=l566 lab=even30}
C {lab_pin.sym} 4620 1010 0 0 {name=l567 lab=odd30}
C {lab_pin.sym} 4620 980 0 0 {name=l568 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4600 1130 0 0 {name=MO30N W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 4620 1100 0 0 {name=l569 lab=odd30}
C {lab_pin.sym} 4580 1130 0 0 {name=l570 lab=even30}
C {lab_pin.sym} 4620 1160 0 0 {name=l571 lab=VSS}
C {lab_pin.sym} 4620 1130 0 0 {name=l572 lab=VSS}
T {N2 xnor N0} 5240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 980 0 0 {name=MX20AP W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 5220 950 0 0 {name=l573 lab=VDD}
C {lab_pin.sym} 5180 980 0 0 {name=l574 lab=N2}
C {lab_pin.sym} 5220 1010 0 0 {name=l575 lab=e20p}
C {lab_pin.sym} 5220 980 0 0 {name=l576 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5400 980 0 0 {name=MX20BP W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 5420 950 0 0 {name=l577 lab=VDD}
C {lab_pin.sym} 5380 980 0 0 {name=l578 lab=cb0}
C {lab_pin.sym} 5420 1010 0 0 {name=l579 lab=e20p}
C {lab_pin.sym} 5420 980 0 0 {name=l580 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5200 1130 0 0 {name=MX20CP W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 5220 1100 0 0 {name=l581 lab=e20p}
C {lab_pin.sym} 5180 1130 0 0 {name=l582 lab=cb2}
C {lab_pin.sym} 5220 1160 0 0 {name=l583 lab=even20}
C {lab_pin.sym} 5220 1130 0 0 {name=l584 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5400 1130 0 0 {name=MX20DP W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 5420 1100 0 0 {name=l585 lab=e20p}
C {lab_pin.sym} 5380 1130 0 0 {name=l586 lab=N0}
C {lab_pin.sym} 5420 1160 0 0 {name=l587 lab=even20}
C {lab_pin.sym} 5420 1130 0 0 {name=l588 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5200 1280 0 0 {name=MX20AN W=0.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 5220 1250 0 0 {name=l589 lab=even20}
C {lab_pin.sym} 5180 1280 0 0 {name=l590 lab=N2}
C {lab_pin.sym} 5220 1310 0 0 {name=l591 lab=e20a}
C {lab_pin.sym} 5220 1280 0 0 {name=l592 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5200 1430 0 0 {name=MX20BN W=0.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 5220 1400 0 0 {name=l593 lab=e20a}
C {lab_pin.sym} 5180 1430 0 0 {name=l594 lab=cb0}
C {lab_pin.sym} 5220 1460 0 0 {name=l595 lab=VSS}
C {lab_pin.sym} 5220 1430 0 0 {name=l596 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5400 1280 0 0 {name=MX20CN W=0.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 5420 1250 0 0 {name=l597 lab=even20}
C {lab_pin.sym} 5380 1280 0 0 {name=l598 lab=cb2}
C {lab_pin.sym} 5420 1310 0 0 {name=l599 lab=e20b}
C {lab_pin.sym} 5420 1280 0 0 {name=l600 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5400 1430 0 0 {name=MX20DN W=0.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 5420 1400 0 0 {name=l601 lab=e20b}
C {lab_pin.sym} 5380 1430 0 0 {name=l602 lab=N0}
C {lab_pin.sym} 5420 1460 0 0 {name=l603 lab=VSS}
C {lab_pin.sym} 5420 1430 0 0 {name=l604 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5600 980 0 0 {name=MO20P W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 5620 950 0 0 {name=l605 lab=VDD}
C {lab_pin.sym} 5580 980 0 0 {name=l606 lab=even20}
C {lab_pin.sym} 5620 1010 0 0 {name=l607 lab=odd20}
C {lab_pin.sym} 5620 980 0 0 {name=l608 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5600 1130 0 0 {name=MO20N W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 5620 1100 0 0 {name=l609 lab=odd20}
C {lab_pin.sym} 5580 1130 0 0 {name=l610 lab=even20}
C {lab_pin.sym} 5620 1160 0 0 {name=l611 lab=VSS}
C {lab_pin.sym} 5620 1130 0 0 {name=l612 lab=VSS}
T {sw1 = N1 or (N3 xnor N0)} 6240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6200 980 0 0 {name=MB1P W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 6220 950 0 0 {name=l613 lab=VDD}
C {lab_pin.sym} 6180 980 0 0 {name=l614 lab=cb1}
C {lab_pin.sym} 6220 1010 0 0 {name=l615 lab=sw1}
C {lab_pin.sym} 6220 980 0 0 {name=l616 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 6400 980 0 0 {name=MB2P W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 6420 950 0 0 {name=l617 lab=VDD}
C {lab_pin.sym} 6380 980 0 0 {name=l618 lab=odd30}
C {lab_pin.sym} 6420 1010 0 0 {name=l619 lab=sw1}
C {lab_pin.sym} 6420 980 0 0 {name=l620 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 6200 1130 0 0 {name=MB1N W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 6220 1100 0 0 {name=l621 lab=sw1}
C {lab_pin.sym} 6180 1130 0 0 {name=l622 lab=cb1}
C {lab_pin.sym} 6220 1160 0 0 {name=l623 lab=sw1s}
C {lab_pin.sym} 6220 1130 0 0 {name=l624 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6200 1280 0 0 {name=MB2N W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 6220 1250 0 0 {name=l625 lab=sw1s}
C {lab_pin.sym} 6180 1280 0 0 {name=l626 lab=odd30}
C {lab_pin.sym} 6220 1310 0 0 {name=l627 lab=VSS}
C {lab_pin.sym} 6220 1280 0 0 {name=l628 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 6600 980 0 0 {name=MB3P W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 6620 950 0 0 {name=l629 lab=VDD}
C {lab_pin.sym} 6580 980 0 0 {name=l630 lab=sw1}
C {lab_pin.sym} 6620 1010 0 0 {name=l631 lab=sw1b}
C {lab_pin.sym} 6620 980 0 0 {name=l632 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 6600 1130 0 0 {name=MB3N W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 6620 1100 0 0 {name=l633 lab=sw1b}
C {lab_pin.sym} 6580 1130 0 0 {name=l634 lab=sw1}
C {lab_pin.sym} 6620 1160 0 0 {name=l635 lab=VSS}
C {lab_pin.sym} 6620 1130 0 0 {name=l636 lab=VSS}
T {sw2 = N1 and (N2 xor N0)} 6840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6800 980 0 0 {name=MD1P W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 6820 950 0 0 {name=l637 lab=VDD}
C {lab_pin.sym} 6780 980 0 0 {name=l638 lab=N1}
C {lab_pin.sym} 6820 1010 0 0 {name=l639 lab=sw2b}
C {lab_pin.sym} 6820 980 0 0 {name=l640 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 7000 980 0 0 {name=MD2P W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 7020 950 0 0 {name=l641 lab=VDD}
C {lab_pin.sym} 6980 980 0 0 {name=l642 lab=odd20}
C {lab_pin.sym} 7020 1010 0 0 {name=l643 lab=sw2b}
C {lab_pin.sym} 7020 980 0 0 {name=l644 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 6800 1130 0 0 {name=MD1N W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 6820 1100 0 0 {name=l645 lab=sw2b}
C {lab_pin.sym} 6780 1130 0 0 {name=l646 lab=N1}
C {lab_pin.sym} 6820 1160 0 0 {name=l647 lab=sw2s}
C {lab_pin.sym} 6820 1130 0 0 {name=l648 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6800 1280 0 0 {name=MD2N W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 6820 1250 0 0 {name=l649 lab=sw2s}
C {lab_pin.sym} 6780 1280 0 0 {name=l650 lab=odd20}
C {lab_pin.sym} 6820 1310 0 0 {name=l651 lab=VSS}
C {lab_pin.sym} 6820 1280 0 0 {name=l652 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 7200 980 0 0 {name=MD3P W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 7220 950 0 0 {name=l653 lab=VDD}
C {lab_pin.sym} 7180 980 0 0 {name=l654 lab=sw2b}
C {lab_pin.sym} 7220 1010 0 0 {name=l655 lab=sw2}
C {lab_pin.sym} 7220 980 0 0 {name=l656 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 7200 1130 0 0 {name=MD3N W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 7220 1100 0 0 {name=l657 lab=sw2}
C {lab_pin.sym} 7180 1130 0 0 {name=l658 lab=sw2b}
C {lab_pin.sym} 7220 1160 0 0 {name=l659 lab=VSS}
C {lab_pin.sym} 7220 1130 0 0 {name=l660 lab=VSS}
T {wire loads} 0 860 0 0 0.25 0.25 {}
C {capa.sym} 0 940 0 0 {name=Cwire_ck value=10f}
C {lab_pin.sym} 0 910 0 0 {name=l401 lab=ck}
C {lab_pin.sym} 0 970 0 0 {name=l402 lab=VSS}
C {capa.sym} 100 940 0 0 {name=Cwire_cnb value=3f}
C {lab_pin.sym} 100 910 0 0 {name=l403 lab=cnb}
C {lab_pin.sym} 100 970 0 0 {name=l404 lab=VSS}
C {capa.sym} 200 940 0 0 {name=Cwire_tc value=4f}
C {lab_pin.sym} 200 910 0 0 {name=l405 lab=tc}
C {lab_pin.sym} 200 970 0 0 {name=l406 lab=VSS}
C {capa.sym} 300 940 0 0 {name=Cwire_tcb value=4f}
C {lab_pin.sym} 300 910 0 0 {name=l407 lab=tcb}
C {lab_pin.sym} 300 970 0 0 {name=l408 lab=VSS}
C {capa.sym} 400 940 0 0 {name=Cwire_q3 value=3f}
C {lab_pin.sym} 400 910 0 0 {name=l409 lab=q3}
C {lab_pin.sym} 400 970 0 0 {name=l410 lab=VSS}
C {capa.sym} 500 940 0 0 {name=Cwire_q2 value=3f}
C {lab_pin.sym} 500 910 0 0 {name=l411 lab=q2}
C {lab_pin.sym} 500 970 0 0 {name=l412 lab=VSS}
C {capa.sym} 600 940 0 0 {name=Cwire_q1 value=3f}
C {lab_pin.sym} 600 910 0 0 {name=l413 lab=q1}
C {lab_pin.sym} 600 970 0 0 {name=l414 lab=VSS}
C {capa.sym} 700 940 0 0 {name=Cwire_q0 value=3f}
C {lab_pin.sym} 700 910 0 0 {name=l415 lab=q0}
C {lab_pin.sym} 700 970 0 0 {name=l416 lab=VSS}
C {capa.sym} 800 940 0 0 {name=Cwire_fb value=2f}
C {lab_pin.sym} 800 910 0 0 {name=l417 lab=fb}
C {lab_pin.sym} 800 970 0 0 {name=l418 lab=VSS}
C {capa.sym} 1000 940 0 0 {name=Cwire_sel value=3f}
C {lab_pin.sym} 1000 910 0 0 {name=l421 lab=SEL}
C {lab_pin.sym} 1000 970 0 0 {name=l422 lab=VSS}
C {capa.sym} 1100 940 0 0 {name=Cwire_wrap value=2f}
C {lab_pin.sym} 1100 910 0 0 {name=l423 lab=WRAP}
C {lab_pin.sym} 1100 970 0 0 {name=l424 lab=VSS}
C {capa.sym} 1200 940 0 0 {name=Cwire_dl value=2f}
C {lab_pin.sym} 1200 910 0 0 {name=l661 lab=dl}
C {lab_pin.sym} 1200 970 0 0 {name=l662 lab=VSS}
C {capa.sym} 1300 940 0 0 {name=Cwire_dls value=2f}
C {lab_pin.sym} 1300 910 0 0 {name=l663 lab=dls}
C {lab_pin.sym} 1300 970 0 0 {name=l664 lab=VSS}
C {capa.sym} 1400 940 0 0 {name=Cwire_selb value=2f}
C {lab_pin.sym} 1400 910 0 0 {name=l665 lab=selb}
C {lab_pin.sym} 1400 970 0 0 {name=l666 lab=VSS}
