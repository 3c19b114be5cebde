v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------} -600 -620 0 0 0.3 0.3 {}
T {refrx.sch   reference receiver with hysteresis} -600 -600 0 0 0.3 0.3 {}
T {---------------------------------------} -600 -580 0 0 0.3 0.3 {}
C {ipin.sym} -500 -480 0 0 {name=p1 lab=REFIN}
C {ipin.sym} -500 -440 0 0 {name=p2 lab=EN}
C {opin.sym} -380 -480 0 0 {name=p3 lab=REF}
C {opin.sym} -380 -440 0 0 {name=p4 lab=REFD}
C {iopin.sym} -500 -400 0 0 {name=p5 lab=VDD}
C {iopin.sym} -500 -360 0 0 {name=p6 lab=VSS}
T {input stage} -40 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 W=10 L=0.15 nf=2 model=pfet_01v8}
T {2x NFET, equal edge rates} 60 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=REFIN}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=sense_b}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M2 W=5 L=0.15 model=nfet_01v8}
T {wide for a fast REF rise} 60 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=sense_b}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=REFIN}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M3 W=8 L=0.15 nf=2 model=nfet_01v8}
T {enable foot, small drop} 60 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 0 {name=l9 lab=tail}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M4 W=0.42 L=0.15 model=pfet_01v8}
T {minimum, holds sense_b when off} 360 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -330 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 320 -270 0 0 {name=l15 lab=sense_b}
C {lab_pin.sym} 320 -300 0 0 {name=l16 lab=VDD}
T {hysteresis loop} 560 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M5 W=0.84 L=0.15 model=pfet_01v8}
T {minimum, drives feedback only} 660 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -330 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l18 lab=sense_b}
C {lab_pin.sym} 620 -270 0 0 {name=l19 lab=sense}
C {lab_pin.sym} 620 -300 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M6 W=0.42 L=0.15 model=nfet_01v8}
T {minimum, light load} 660 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -130 0 0 {name=l21 lab=sense}
C {lab_pin.sym} 580 -100 0 0 {name=l22 lab=sense_b}
C {lab_pin.sym} 620 -70 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 620 -100 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=M7 W=1 L=0.3 model=pfet_01v8}
T {sets rising threshold, 2x L} 960 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -330 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 880 -300 0 0 {name=l26 lab=sense}
C {lab_pin.sym} 920 -270 0 0 {name=l27 lab=sense_b}
C {lab_pin.sym} 920 -300 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=M8 W=1 L=0.3 model=nfet_01v8}
T {sets falling threshold, 2x L} 960 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -130 0 0 {name=l29 lab=sense_b}
C {lab_pin.sym} 880 -100 0 0 {name=l30 lab=sense}
C {lab_pin.sym} 920 -70 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 920 -100 0 0 {name=l32 lab=VSS}
T {output drivers} 1160 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M9 W=6 L=0.15 model=pfet_01v8}
T {REF edge below 60 ps} 1260 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -330 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1180 -300 0 0 {name=l34 lab=sense_b}
C {lab_pin.sym} 1220 -270 0 0 {name=l35 lab=REF}
C {lab_pin.sym} 1220 -300 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=M10 W=3 L=0.15 model=nfet_01v8}
T {REF edge below 60 ps} 1260 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -130 0 0 {name=l37 lab=REF}
C {lab_pin.sym} 1180 -100 0 0 {name=l38 lab=sense_b}
C {lab_pin.sym} 1220 -70 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 -100 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=M11 W=2 L=0.15 model=pfet_01v8}
T {own driver, keeps 40 fF off REF} 1560 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -330 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1480 -300 0 0 {name=l42 lab=sense_b}
C {lab_pin.sym} 1520 -270 0 0 {name=l43 lab=REFD}
C {lab_pin.sym} 1520 -300 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -100 0 0 {name=M12 W=1 L=0.15 model=nfet_01v8}
T {small load on sense_b} 1560 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -130 0 0 {name=l45 lab=REFD}
C {lab_pin.sym} 1480 -100 0 0 {name=l46 lab=sense_b}
C {lab_pin.sym} 1520 -70 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1520 -100 0 0 {name=l48 lab=VSS}
T {wire loads} 260 220 0 0 0.25 0.25 {}
C {capa.sym} 300 330 0 0 {name=Cwire_sense_b value=3f}
T {six gates, about 30 um} 320 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 300 0 0 {name=l49 lab=sense_b}
C {lab_pin.sym} 300 360 0 0 {name=l50 lab=VSS}
C {capa.sym} 600 330 0 0 {name=Cwire_sense value=2f}
C {lab_pin.sym} 600 300 0 0 {name=l51 lab=sense}
C {lab_pin.sym} 600 360 0 0 {name=l52 lab=VSS}
C {capa.sym} 900 330 0 0 {name=Cwire_tail value=2f}
C {lab_pin.sym} 900 300 0 0 {name=l53 lab=tail}
C {lab_pin.sym} 900 360 0 0 {name=l54 lab=VSS}
C {capa.sym} 1200 330 0 0 {name=Cwire_ref value=2f}
C {lab_pin.sym} 1200 300 0 0 {name=l55 lab=REF}
C {lab_pin.sym} 1200 360 0 0 {name=l56 lab=VSS}
C {capa.sym} 1500 330 0 0 {name=Cwire_refd value=2f}
C {lab_pin.sym} 1500 300 0 0 {name=l57 lab=REFD}
C {lab_pin.sym} 1500 360 0 0 {name=l58 lab=VSS}
