v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------} -600 -520 0 0 0.3 0.3 {}
T {lf.sch   loop filter capacitor with preset and hold} -600 -500 0 0 0.3 0.3 {}
T {---------------------------------------} -600 -480 0 0 0.3 0.3 {}
C {iopin.sym} -400 -440 0 0 {name=p0 lab=ICP}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VCTRL}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=PRESET}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=HOLD}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=VSS}

T {----- main capacitor and hold switch -----} -100 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CMAIN W=70.30 L=70.30 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VCTRL}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VSS}
T {10 pF, sets G with Icp; trimmed for MHD and MPS, 10.76 pF at VCTRL} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=MHN W=12 L=0.15 nf=2 model=nfet_01v8}
C {lab_pin.sym} 270 -30 0 0 {name=l3 lab=VCTRL}
C {lab_pin.sym} 230 0 0 0 {name=l4 lab=HOLDB}
C {lab_pin.sym} 270 30 0 0 {name=l5 lab=ICP}
C {lab_pin.sym} 270 0 0 0 {name=l6 lab=VSS}
T {VCTRL on shared drain, low leakage} 290 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MHP W=120 L=0.35 nf=8 model=pfet_01v8_lvt}
C {lab_pin.sym} 520 -30 0 0 {name=l7 lab=ICP}
C {lab_pin.sym} 480 0 0 0 {name=l8 lab=HOLD}
C {lab_pin.sym} 520 30 0 0 {name=l9 lab=VCTRL}
C {lab_pin.sym} 520 0 0 0 {name=l10 lab=VDD}
T {lvt, switch 60 to 120 ohm} 540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 0 0 0 {name=MIP W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 770 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 730 0 0 0 {name=l12 lab=HOLD}
C {lab_pin.sym} 770 30 0 0 {name=l13 lab=HOLDB}
C {lab_pin.sym} 770 0 0 0 {name=l14 lab=VDD}
T {HOLD inverter} 790 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MIN W=0.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1020 -30 0 0 {name=l15 lab=HOLDB}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=HOLD}
C {lab_pin.sym} 1020 30 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 0 0 0 {name=MHD W=120 L=0.35 nf=8 model=pfet_01v8_lvt}
C {lab_pin.sym} 1270 -30 0 0 {name=l76 lab=VCTRL}
C {lab_pin.sym} 1230 0 0 0 {name=l77 lab=HOLDB}
C {lab_pin.sym} 1270 30 0 0 {name=l78 lab=VCTRL}
C {lab_pin.sym} 1270 0 0 0 {name=l79 lab=VDD}
T {dummy on the opposite phase, as MHP: ICP is small against 11 pF,} 1290 -80 0 0 0.2 0.2 {}
T {so nearly all of MHP's channel charge lands on VCTRL, and a half-size} 1290 -60 0 0 0.2 0.2 {}
T {dummy left 3.6 to 4.5 mV on entering HOLD} 1290 -40 0 0 0.2 0.2 {}

T {----- preset divider -----} -100 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RT W=4 L=31 model=res_high_po}
C {lab_pin.sym} 0 270 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 0 330 0 0 {name=l20 lab=PTAP}
C {lab_pin.sym} -20 300 0 0 {name=l21 lab=VSS}
T {2.5 kohm, 360 uA in preset only} 40 220 0 0 0.2 0.2 {}
T {1.25 kohm at the tap settles 12 pF in 8 REFD cycles} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 250 300 0 0 {name=RB W=4 L=30.3 model=res_high_po}
C {lab_pin.sym} 250 270 0 0 {name=l22 lab=PTAP}
C {lab_pin.sym} 250 330 0 0 {name=l23 lab=PBOT}
C {lab_pin.sym} 230 300 0 0 {name=l24 lab=VSS}
T {trimmed for MPB, tap at VDD/2} 290 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 300 0 0 {name=MPS W=16 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 520 270 0 0 {name=l25 lab=ICP}
C {lab_pin.sym} 480 300 0 0 {name=l26 lab=PRESET}
C {lab_pin.sym} 520 330 0 0 {name=l27 lab=PTAP}
C {lab_pin.sym} 520 300 0 0 {name=l28 lab=VSS}
T {on ICP, presets VCTRL through the hold switch, so its junction} 540 180 0 0 0.2 0.2 {}
T {is off VCTRL in HOLD; lvt and wide to pass 1.25 V to the tap,} 540 200 0 0 0.2 0.2 {}
T {because a PMOS beside it leaked 250 nA at ff_hot} 540 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 300 0 0 {name=MPB W=16 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 770 270 0 0 {name=l29 lab=PBOT}
C {lab_pin.sym} 730 300 0 0 {name=l30 lab=PRESET}
C {lab_pin.sym} 770 330 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 770 300 0 0 {name=l32 lab=VSS}
T {no divider current without PRESET,} 790 220 0 0 0.2 0.2 {}
T {wide for 1 % of RB} 790 240 0 0 0.2 0.2 {}

T {----- hold buffer, ICP follows VCTRL -----} -100 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MB1 W=4 L=1 model=pfet_01v8_lvt}
C {lab_pin.sym} 20 570 0 0 {name=l33 lab=BTAIL}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=VCTRL}
C {lab_pin.sym} 20 630 0 0 {name=l35 lab=BMIR}
C {lab_pin.sym} 20 600 0 0 {name=l36 lab=VDD}
T {lvt, input up to 1.25 V} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 600 0 0 {name=MB2 W=4 L=1 model=pfet_01v8_lvt}
C {lab_pin.sym} 270 570 0 0 {name=l37 lab=BTAIL}
C {lab_pin.sym} 230 600 0 0 {name=l38 lab=ICP}
C {lab_pin.sym} 270 630 0 0 {name=l39 lab=ICP}
C {lab_pin.sym} 270 600 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=MBL1 W=1 L=1 model=nfet_01v8}
C {lab_pin.sym} 520 570 0 0 {name=l41 lab=BMIR}
C {lab_pin.sym} 480 600 0 0 {name=l42 lab=BMIR}
C {lab_pin.sym} 520 630 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 520 600 0 0 {name=l44 lab=VSS}
T {mirror load} 540 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 600 0 0 {name=MBL2 W=1 L=1 model=nfet_01v8}
C {lab_pin.sym} 770 570 0 0 {name=l45 lab=ICP}
C {lab_pin.sym} 730 600 0 0 {name=l46 lab=BMIR}
C {lab_pin.sym} 770 630 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 770 600 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MBT W=2 L=1 model=pfet_01v8}
C {lab_pin.sym} 1020 570 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 980 600 0 0 {name=l50 lab=BBIAS}
C {lab_pin.sym} 1020 630 0 0 {name=l51 lab=BTAIL}
C {lab_pin.sym} 1020 600 0 0 {name=l52 lab=VDD}
T {4x MBB, about 8 uA} 1040 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 600 0 0 {name=MBB W=0.5 L=1 model=pfet_01v8}
C {lab_pin.sym} 1270 570 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1230 600 0 0 {name=l54 lab=BBIAS}
C {lab_pin.sym} 1270 630 0 0 {name=l55 lab=BBIAS}
C {lab_pin.sym} 1270 600 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 1500 600 0 0 {name=RBIAS W=0.35 L=150 model=res_high_po}
C {lab_pin.sym} 1500 570 0 0 {name=l57 lab=BBIAS}
C {lab_pin.sym} 1500 630 0 0 {name=l58 lab=HOLDB}
C {lab_pin.sym} 1480 600 0 0 {name=l59 lab=VSS}
T {returns to HOLDB, no current unless HOLD} 1540 540 0 0 0.2 0.2 {}

T {----- estimated wire loads -----} -100 740 0 0 0.25 0.25 {}
C {capa.sym} 0 900 0 0 {name=Cwire_vctrl value=20f}
C {lab_pin.sym} 0 870 0 0 {name=l60 lab=VCTRL}
C {lab_pin.sym} 0 930 0 0 {name=l61 lab=VSS}
C {capa.sym} 150 900 0 0 {name=Cwire_holdb value=3f}
C {lab_pin.sym} 150 870 0 0 {name=l62 lab=HOLDB}
C {lab_pin.sym} 150 930 0 0 {name=l63 lab=VSS}
C {capa.sym} 300 900 0 0 {name=Cwire_ptap value=3f}
C {lab_pin.sym} 300 870 0 0 {name=l64 lab=PTAP}
C {lab_pin.sym} 300 930 0 0 {name=l65 lab=VSS}
C {capa.sym} 450 900 0 0 {name=Cwire_pbot value=2f}
C {lab_pin.sym} 450 870 0 0 {name=l66 lab=PBOT}
C {lab_pin.sym} 450 930 0 0 {name=l67 lab=VSS}
C {capa.sym} 600 900 0 0 {name=Cwire_bmir value=2f}
C {lab_pin.sym} 600 870 0 0 {name=l68 lab=BMIR}
C {lab_pin.sym} 600 930 0 0 {name=l69 lab=VSS}
C {capa.sym} 750 900 0 0 {name=Cwire_btail value=2f}
C {lab_pin.sym} 750 870 0 0 {name=l70 lab=BTAIL}
C {lab_pin.sym} 750 930 0 0 {name=l71 lab=VSS}
C {capa.sym} 900 900 0 0 {name=Cwire_bbias value=2f}
C {lab_pin.sym} 900 870 0 0 {name=l72 lab=BBIAS}
C {lab_pin.sym} 900 930 0 0 {name=l73 lab=VSS}
C {capa.sym} 1050 900 0 0 {name=Cwire_icp value=5f}
C {lab_pin.sym} 1050 870 0 0 {name=l74 lab=ICP}
C {lab_pin.sym} 1050 930 0 0 {name=l75 lab=VSS}
