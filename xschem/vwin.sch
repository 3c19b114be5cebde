v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------} -600 -520 0 0 0.3 0.3 {}
T {vwin.sch   VCTRL window comparators} -600 -500 0 0 0.3 0.3 {}
T {---------------------------------------} -600 -480 0 0 0.3 0.3 {}
C {ipin.sym} -400 -440 0 0 {name=p0 lab=VCTRL}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=EN}
C {opin.sym} -400 -360 0 0 {name=p2 lab=VLO}
C {opin.sym} -400 -320 0 0 {name=p3 lab=VHI}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=VSS}
T {----- enable -----} -100 -160 0 0 0.25 0.25 {}
T {VLO and VHI stay low until ready crosses the hold inverter, 1.1 to 1.7 us after EN, because the reference} -100 -120 0 0 0.2 0.2 {}
T {rings for about 1 us after start and a flag taken before that can be wrong. The count starts when start falls.} -100 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MEP W=0.84 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=EN}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {EN inverter, minimum} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=MEN W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 270 -30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 270 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 230 0 0 0 {name=l7 lab=EN}
C {lab_pin.sym} 270 0 0 0 {name=l8 lab=VSS}
T {EN inverter, minimum} 290 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MGU W=1 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 520 30 0 0 {name=l10 lab=vg}
C {lab_pin.sym} 480 0 0 0 {name=l11 lab=EN}
C {lab_pin.sym} 520 0 0 0 {name=l12 lab=VDD}
T {vg to VDD when off} 540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=MNU W=1 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 770 -30 0 0 {name=l13 lab=vn}
C {lab_pin.sym} 770 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 730 0 0 0 {name=l15 lab=enb}
C {lab_pin.sym} 770 0 0 0 {name=l16 lab=VSS}
T {vn to VSS when off} 790 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=RRDY W=0.35 L=610 model=res_high_po}
C {lab_pin.sym} 1000 -30 0 0 {name=l17 lab=ren}
C {lab_pin.sym} 1000 30 0 0 {name=l18 lab=ready}
C {lab_pin.sym} 980 0 0 0 {name=l19 lab=VSS}
T {600 kOhm, 1.0 to 1.3 us with MCRDY} 1040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 0 0 0 {name=MRR W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 1270 -30 0 0 {name=l21 lab=ready}
C {lab_pin.sym} 1270 30 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1230 0 0 0 {name=l23 lab=enb}
C {lab_pin.sym} 1270 0 0 0 {name=l24 lab=VSS}
T {clears ready when off} 1290 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MCRDY W=30 L=20 nf=1 model=pfet_01v8}
C {lab_pin.sym} 1520 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1520 30 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l389 lab=ready}
C {lab_pin.sym} 1520 0 0 0 {name=l390 lab=VDD}
T {gate cap, 3.8 pF, spreads less than MIM over corners} 1540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 0 0 0 {name=MRP W=0.42 L=1 nf=1 model=pfet_01v8}
C {lab_pin.sym} 1770 -30 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1770 30 0 0 {name=l28 lab=hold}
C {lab_pin.sym} 1730 0 0 0 {name=l29 lab=ready}
C {lab_pin.sym} 1770 0 0 0 {name=l30 lab=VDD}
T {weak pull-up, threshold near the NMOS Vth} 1790 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MRN W=2 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 2020 -30 0 0 {name=l31 lab=hold}
C {lab_pin.sym} 2020 30 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 1980 0 0 0 {name=l33 lab=ready}
C {lab_pin.sym} 2020 0 0 0 {name=l34 lab=VSS}
T {low threshold, which falls when hot} 2040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 0 0 0 {name=MBP W=0.42 L=1 nf=1 model=pfet_01v8}
C {lab_pin.sym} 2270 -30 0 0 {name=l391 lab=VDD}
C {lab_pin.sym} 2270 30 0 0 {name=l392 lab=ren}
C {lab_pin.sym} 2230 0 0 0 {name=l393 lab=enb}
C {lab_pin.sym} 2270 0 0 0 {name=l394 lab=VDD}
T {long, a short W = 0.84 device leaks 90 nA at ff_hot} 2290 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MBN W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 2520 -30 0 0 {name=l395 lab=ren}
C {lab_pin.sym} 2520 30 0 0 {name=l396 lab=VSS}
C {lab_pin.sym} 2480 0 0 0 {name=l397 lab=enb}
C {lab_pin.sym} 2520 0 0 0 {name=l398 lab=VSS}
T {drives RRDY, minimum} 2540 -60 0 0 0.2 0.2 {}
T {----- reference core -----} -100 240 0 0 0.25 0.25 {}
T {Thresholds come from a PNP current reference, because a divider from VDD moves 62 mV at 1.25 V} -100 280 0 0 0.2 0.2 {}
T {between 1.71 and 1.89 V. The tap voltages are resistor ratios, so the res corners cancel.} -100 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPA W=16 L=2 nf=1 model=pfet_01v8}
C {lab_pin.sym} 20 370 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 20 430 0 0 {name=l36 lab=va}
C {lab_pin.sym} -20 400 0 0 {name=l37 lab=vg}
C {lab_pin.sym} 20 400 0 0 {name=l38 lab=VDD}
T {W/L 8, 2.7 uA, moderate inversion} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 400 0 0 {name=MPB W=16 L=2 nf=1 model=pfet_01v8}
C {lab_pin.sym} 270 370 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 270 430 0 0 {name=l40 lab=vb}
C {lab_pin.sym} 230 400 0 0 {name=l41 lab=vg}
C {lab_pin.sym} 270 400 0 0 {name=l42 lab=VDD}
T {matches MPA} 290 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=MPR W=16 L=2 nf=1 model=pfet_01v8}
C {lab_pin.sym} 520 370 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 520 430 0 0 {name=l44 lab=thi}
C {lab_pin.sym} 480 400 0 0 {name=l45 lab=vg}
C {lab_pin.sym} 520 400 0 0 {name=l46 lab=VDD}
T {matches MPA, drain at 1.25 V} 540 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 750 400 0 0 {name=QA model=pnp_05v5_W0p68L0p68 m=1}
C {lab_pin.sym} 770 370 0 0 {name=l47 lab=va}
C {lab_pin.sym} 730 400 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 770 430 0 0 {name=l49 lab=VSS}
T {one unit} 790 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1000 400 0 0 {name=QB1 model=pnp_05v5_W0p68L0p68 m=1}
C {lab_pin.sym} 1020 370 0 0 {name=l50 lab=qe}
C {lab_pin.sym} 980 400 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1020 430 0 0 {name=l52 lab=VSS}
T {one of 24 units} 1040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1250 400 0 0 {name=QB2 model=pnp_05v5_W0p68L0p68 m=1}
C {lab_pin.sym} 1270 370 0 0 {name=l53 lab=qe}
C {lab_pin.sym} 1230 400 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1270 430 0 0 {name=l55 lab=VSS}
T {one of 24 units} 1290 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1500 400 0 0 {name=QB3 model=pnp_05v5_W0p68L0p68 m=1}
C {lab_pin.sym} 1520 370 0 0 {name=l56 lab=qe}
C {lab_pin.sym} 1480 400 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 1520 430 0 0 {name=l58 lab=VSS}
T {one of 24 units} 1540 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1750 400 0 0 {name=QB4 model=pnp_05v5_W0p68L0p68 m=1}
C {lab_pin.sym} 1770 370 0 0 {name=l59 lab=qe}
C {lab_pin.sym} 1730 400 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 1770 430 0 0 {name=l61 lab=VSS}
T {one of 24 units} 1790 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 2000 400 0 0 {name=QB5 model=pnp_05v5_W0p68L0p68 m=1}
C {lab_pin.sym} 2020 370 0 0 {name=l62 lab=qe}
C {lab_pin.sym} 1980 400 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 2020 430 0 0 {name=l64 lab=VSS}
T {one of 24 units} 2040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 2250 400 0 0 {name=QB6 model=pnp_05v5_W0p68L0p68 m=1}
C {lab_pin.sym} 2270 370 0 0 {name=l65 lab=qe}
C {lab_pin.sym} 2230 400 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 2270 430 0 0 {name=l67 lab=VSS}
T {one of 24 units} 2290 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 2500 400 0 0 {name=QB7 model=pnp_05v5_W0p68L0p68 m=1}
C {lab_pin.sym} 2520 370 0 0 {name=l68 lab=qe}
C {lab_pin.sym} 2480 400 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 2520 430 0 0 {name=l70 lab=VSS}
T {one of 24 units} 2540 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 2750 400 0 0 {name=QB8 model=pnp_05v5_W0p68L0p68 m=1}
C {lab_pin.sym} 2770 370 0 0 {name=l71 lab=qe}
C {lab_pin.sym} 2730 400 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 2770 430 0 0 {name=l73 lab=VSS}
T {one of 24 units} 2790 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 3000 400 0 0 {name=QB9 model=pnp_05v5_W0p68L0p68 m=1}
C {lab_pin.sym} 3020 370 0 0 {name=l74 lab=qe}
C {lab_pin.sym} 2980 400 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 3020 430 0 0 {name=l76 lab=VSS}
T {one of 24 units} 3040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 3250 400 0 0 {name=QB10 model=pnp_05v5_W0p68L0p68 m=1}
C {lab_pin.sym} 3270 370 0 0 {name=l77 lab=qe}
C {lab_pin.sym} 3230 400 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 3270 430 0 0 {name=l79 lab=VSS}
T {one of 24 units} 3290 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 3500 400 0 0 {name=QB11 model=pnp_05v5_W0p68L0p68 m=1}
C {lab_pin.sym} 3520 370 0 0 {name=l80 lab=qe}
C {lab_pin.sym} 3480 400 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 3520 430 0 0 {name=l82 lab=VSS}
T {one of 24 units} 3540 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 3750 400 0 0 {name=QB12 model=pnp_05v5_W0p68L0p68 m=1}
C {lab_pin.sym} 3770 370 0 0 {name=l83 lab=qe}
C {lab_pin.sym} 3730 400 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 3770 430 0 0 {name=l85 lab=VSS}
T {one of 24 units} 3790 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 4000 400 0 0 {name=QB13 model=pnp_05v5_W0p68L0p68 m=1}
C {lab_pin.sym} 4020 370 0 0 {name=l86 lab=qe}
C {lab_pin.sym} 3980 400 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 4020 430 0 0 {name=l88 lab=VSS}
T {one of 24 units} 4040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 4250 400 0 0 {name=QB14 model=pnp_05v5_W0p68L0p68 m=1}
C {lab_pin.sym} 4270 370 0 0 {name=l89 lab=qe}
C {lab_pin.sym} 4230 400 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 4270 430 0 0 {name=l91 lab=VSS}
T {one of 24 units} 4290 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 4500 400 0 0 {name=QB15 model=pnp_05v5_W0p68L0p68 m=1}
C {lab_pin.sym} 4520 370 0 0 {name=l92 lab=qe}
C {lab_pin.sym} 4480 400 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 4520 430 0 0 {name=l94 lab=VSS}
T {one of 24 units} 4540 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 4750 400 0 0 {name=QB16 model=pnp_05v5_W0p68L0p68 m=1}
C {lab_pin.sym} 4770 370 0 0 {name=l95 lab=qe}
C {lab_pin.sym} 4730 400 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 4770 430 0 0 {name=l97 lab=VSS}
T {one of 24 units} 4790 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 5000 400 0 0 {name=QB17 model=pnp_05v5_W0p68L0p68 m=1}
C {lab_pin.sym} 5020 370 0 0 {name=l98 lab=qe}
C {lab_pin.sym} 4980 400 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 5020 430 0 0 {name=l100 lab=VSS}
T {one of 24 units} 5040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 5250 400 0 0 {name=QB18 model=pnp_05v5_W0p68L0p68 m=1}
C {lab_pin.sym} 5270 370 0 0 {name=l101 lab=qe}
C {lab_pin.sym} 5230 400 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 5270 430 0 0 {name=l103 lab=VSS}
T {one of 24 units} 5290 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 5500 400 0 0 {name=QB19 model=pnp_05v5_W0p68L0p68 m=1}
C {lab_pin.sym} 5520 370 0 0 {name=l104 lab=qe}
C {lab_pin.sym} 5480 400 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 5520 430 0 0 {name=l106 lab=VSS}
T {one of 24 units} 5540 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 5750 400 0 0 {name=QB20 model=pnp_05v5_W0p68L0p68 m=1}
C {lab_pin.sym} 5770 370 0 0 {name=l107 lab=qe}
C {lab_pin.sym} 5730 400 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} 5770 430 0 0 {name=l109 lab=VSS}
T {one of 24 units} 5790 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 6000 400 0 0 {name=QB21 model=pnp_05v5_W0p68L0p68 m=1}
C {lab_pin.sym} 6020 370 0 0 {name=l110 lab=qe}
C {lab_pin.sym} 5980 400 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 6020 430 0 0 {name=l112 lab=VSS}
T {one of 24 units} 6040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 6250 400 0 0 {name=QB22 model=pnp_05v5_W0p68L0p68 m=1}
C {lab_pin.sym} 6270 370 0 0 {name=l113 lab=qe}
C {lab_pin.sym} 6230 400 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 6270 430 0 0 {name=l115 lab=VSS}
T {one of 24 units} 6290 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 6500 400 0 0 {name=QB23 model=pnp_05v5_W0p68L0p68 m=1}
C {lab_pin.sym} 6520 370 0 0 {name=l116 lab=qe}
C {lab_pin.sym} 6480 400 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 6520 430 0 0 {name=l118 lab=VSS}
T {one of 24 units} 6540 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 6750 400 0 0 {name=QB24 model=pnp_05v5_W0p68L0p68 m=1}
C {lab_pin.sym} 6770 370 0 0 {name=l119 lab=qe}
C {lab_pin.sym} 6730 400 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 6770 430 0 0 {name=l121 lab=VSS}
T {one of 24 units} 6790 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 7000 400 0 0 {name=R1 W=0.35 L=81.0 model=res_high_po}
C {lab_pin.sym} 7000 370 0 0 {name=l122 lab=vb}
C {lab_pin.sym} 7000 430 0 0 {name=l123 lab=qe}
C {lab_pin.sym} 6980 400 0 0 {name=l124 lab=VSS}
T {24:1 dVbe, about 1 uA} 7040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 7250 400 0 0 {name=RA W=0.35 L=466 model=res_high_po}
C {lab_pin.sym} 7250 370 0 0 {name=l125 lab=va}
C {lab_pin.sym} 7250 430 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 7230 400 0 0 {name=l127 lab=VSS}
T {R2 = 5.75 R1, flat over temperature} 7290 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 7500 400 0 0 {name=RB W=0.35 L=466 model=res_high_po}
C {lab_pin.sym} 7500 370 0 0 {name=l128 lab=vb}
C {lab_pin.sym} 7500 430 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 7480 400 0 0 {name=l130 lab=VSS}
T {matches RA} 7540 340 0 0 0.2 0.2 {}
T {----- error amplifier -----} -100 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MOT W=8 L=2 nf=1 model=pfet_01v8}
C {lab_pin.sym} 20 770 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 20 830 0 0 {name=l132 lab=otail}
C {lab_pin.sym} -20 800 0 0 {name=l133 lab=vg}
C {lab_pin.sym} 20 800 0 0 {name=l134 lab=VDD}
T {half of MPA} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 800 0 0 {name=MOA W=20 L=4 nf=1 model=pfet_01v8_lvt}
C {lab_pin.sym} 270 770 0 0 {name=l135 lab=otail}
C {lab_pin.sym} 270 830 0 0 {name=l136 lab=o1}
C {lab_pin.sym} 230 800 0 0 {name=l137 lab=vb}
C {lab_pin.sym} 270 800 0 0 {name=l138 lab=VDD}
T {lvt, inputs up to 0.85 V} 290 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 800 0 0 {name=MOB W=20 L=4 nf=1 model=pfet_01v8_lvt}
C {lab_pin.sym} 520 770 0 0 {name=l139 lab=otail}
C {lab_pin.sym} 520 830 0 0 {name=l140 lab=odio}
C {lab_pin.sym} 480 800 0 0 {name=l141 lab=va}
C {lab_pin.sym} 520 800 0 0 {name=l142 lab=VDD}
T {matches MOA} 540 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 800 0 0 {name=MOLB W=4 L=8 nf=1 model=nfet_01v8}
C {lab_pin.sym} 770 770 0 0 {name=l143 lab=odio}
C {lab_pin.sym} 770 830 0 0 {name=l144 lab=VSS}
C {lab_pin.sym} 730 800 0 0 {name=l145 lab=odio}
C {lab_pin.sym} 770 800 0 0 {name=l146 lab=VSS}
T {long, low gm} 790 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MOLA W=4 L=8 nf=1 model=nfet_01v8}
C {lab_pin.sym} 1020 770 0 0 {name=l147 lab=o1}
C {lab_pin.sym} 1020 830 0 0 {name=l148 lab=VSS}
C {lab_pin.sym} 980 800 0 0 {name=l149 lab=odio}
C {lab_pin.sym} 1020 800 0 0 {name=l150 lab=VSS}
T {matches MOLB} 1040 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 800 0 0 {name=MO2 W=16 L=8 nf=1 model=nfet_01v8}
C {lab_pin.sym} 1270 770 0 0 {name=l151 lab=vg}
C {lab_pin.sym} 1270 830 0 0 {name=l152 lab=VSS}
C {lab_pin.sym} 1230 800 0 0 {name=l153 lab=o1}
C {lab_pin.sym} 1270 800 0 0 {name=l154 lab=VSS}
T {4x MOLA, no systematic offset} 1290 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=MPD W=16 L=2 nf=1 model=pfet_01v8}
C {lab_pin.sym} 1520 770 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 1520 830 0 0 {name=l156 lab=vg}
C {lab_pin.sym} 1480 800 0 0 {name=l157 lab=vg}
C {lab_pin.sym} 1520 800 0 0 {name=l158 lab=VDD}
T {matches MPA} 1540 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 800 0 0 {name=MOE W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 1770 770 0 0 {name=l159 lab=o1}
C {lab_pin.sym} 1770 830 0 0 {name=l160 lab=VSS}
C {lab_pin.sym} 1730 800 0 0 {name=l161 lab=enb}
C {lab_pin.sym} 1770 800 0 0 {name=l162 lab=VSS}
T {o1 to VSS when off} 1790 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 800 0 0 {name=CO1 W=42 L=42 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 2000 770 0 0 {name=l163 lab=o1}
C {lab_pin.sym} 2000 830 0 0 {name=l164 lab=VSS}
T {3.5 pF, dominant pole} 2040 740 0 0 0.2 0.2 {}
T {----- start-up -----} -100 1040 0 0 0.25 0.25 {}
T {Start lifts o1 so the loop settles from above. At low current va and vb are both resistive} -100 1080 0 0 0.2 0.2 {}
T {and the amplifier has nothing to pull on.} -100 1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MSP W=0.42 L=20 nf=1 model=pfet_01v8}
C {lab_pin.sym} 20 1170 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 20 1230 0 0 {name=l166 lab=start}
C {lab_pin.sym} -20 1200 0 0 {name=l167 lab=enb}
C {lab_pin.sym} 20 1200 0 0 {name=l168 lab=VDD}
T {weak pull-up, 0.5 uA} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 1200 0 0 {name=MSN W=1 L=1 nf=1 model=nfet_01v8}
C {lab_pin.sym} 270 1170 0 0 {name=l169 lab=start}
C {lab_pin.sym} 270 1230 0 0 {name=l170 lab=VSS}
C {lab_pin.sym} 230 1200 0 0 {name=l171 lab=va}
C {lab_pin.sym} 270 1200 0 0 {name=l172 lab=VSS}
T {releases once QA conducts} 290 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1200 0 0 {name=MSD W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 520 1170 0 0 {name=l173 lab=start}
C {lab_pin.sym} 520 1230 0 0 {name=l174 lab=VSS}
C {lab_pin.sym} 480 1200 0 0 {name=l175 lab=enb}
C {lab_pin.sym} 520 1200 0 0 {name=l176 lab=VSS}
T {start to VSS when off} 540 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 1200 0 0 {name=MSG W=0.42 L=1 nf=1 model=nfet_01v8}
C {lab_pin.sym} 770 1170 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 770 1230 0 0 {name=l178 lab=o1}
C {lab_pin.sym} 730 1200 0 0 {name=l179 lab=start}
C {lab_pin.sym} 770 1200 0 0 {name=l180 lab=VSS}
T {lifts o1 past its working point} 790 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=MRS W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 1020 1170 0 0 {name=l181 lab=ready}
C {lab_pin.sym} 1020 1230 0 0 {name=l182 lab=VSS}
C {lab_pin.sym} 980 1200 0 0 {name=l183 lab=start}
C {lab_pin.sym} 1020 1200 0 0 {name=l184 lab=VSS}
T {no ready count during start} 1040 1140 0 0 0.2 0.2 {}
T {----- threshold string -----} -100 1440 0 0 0.25 0.25 {}
T {Each flag moves its own comparator to the release tap, so the hysteresis is a resistor ratio.} -100 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1600 0 0 {name=RS1 W=0.35 L=4.2 model=res_high_po}
C {lab_pin.sym} 0 1570 0 0 {name=l185 lab=thi}
C {lab_pin.sym} 0 1630 0 0 {name=l186 lab=thir}
C {lab_pin.sym} -20 1600 0 0 {name=l187 lab=VSS}
T {VHI release step, 14 mV} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 250 1600 0 0 {name=RS2 W=0.35 L=293.8 model=res_high_po}
C {lab_pin.sym} 250 1570 0 0 {name=l188 lab=thir}
C {lab_pin.sym} 250 1630 0 0 {name=l189 lab=tlor}
C {lab_pin.sym} 230 1600 0 0 {name=l190 lab=VSS}
T {thir to tlor} 290 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 1600 0 0 {name=RS3 W=0.35 L=4.2 model=res_high_po}
C {lab_pin.sym} 500 1570 0 0 {name=l191 lab=tlor}
C {lab_pin.sym} 500 1630 0 0 {name=l192 lab=tlo}
C {lab_pin.sym} 480 1600 0 0 {name=l193 lab=VSS}
T {VLO release step, 14 mV} 540 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 750 1600 0 0 {name=RS4 W=0.35 L=172.1 model=res_high_po}
C {lab_pin.sym} 750 1570 0 0 {name=l194 lab=tlo}
C {lab_pin.sym} 750 1630 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 730 1600 0 0 {name=l196 lab=VSS}
T {tlo at 0.45 V} 790 1540 0 0 0.2 0.2 {}
T {----- comparator bias -----} -100 1840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MPN W=16 L=2 nf=1 model=pfet_01v8}
C {lab_pin.sym} 20 1970 0 0 {name=l197 lab=VDD}
C {lab_pin.sym} 20 2030 0 0 {name=l198 lab=vn}
C {lab_pin.sym} -20 2000 0 0 {name=l199 lab=vg}
C {lab_pin.sym} 20 2000 0 0 {name=l200 lab=VDD}
T {matches MPA} 40 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 2000 0 0 {name=MNN W=2 L=4 nf=1 model=nfet_01v8}
C {lab_pin.sym} 270 1970 0 0 {name=l201 lab=vn}
C {lab_pin.sym} 270 2030 0 0 {name=l202 lab=VSS}
C {lab_pin.sym} 230 2000 0 0 {name=l203 lab=vn}
C {lab_pin.sym} 270 2000 0 0 {name=l204 lab=VSS}
T {long, 2.6 uA diode} 290 1940 0 0 0.2 0.2 {}
T {----- VLO comparator -----} -100 2240 0 0 0.25 0.25 {}
T {Both pair drains are diode loads, so neither VCTRL nor reflo sees the output swing.} -100 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MLT W=16 L=2 nf=1 model=pfet_01v8}
C {lab_pin.sym} 20 2370 0 0 {name=l205 lab=VDD}
C {lab_pin.sym} 20 2430 0 0 {name=l206 lab=ltail}
C {lab_pin.sym} -20 2400 0 0 {name=l207 lab=vg}
C {lab_pin.sym} 20 2400 0 0 {name=l208 lab=VDD}
T {matches MPA} 40 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 2400 0 0 {name=MLV W=8 L=2 nf=1 model=pfet_01v8_lvt}
C {lab_pin.sym} 270 2370 0 0 {name=l209 lab=ltail}
C {lab_pin.sym} 270 2430 0 0 {name=l210 lab=ldio}
C {lab_pin.sym} 230 2400 0 0 {name=l211 lab=VCTRL}
C {lab_pin.sym} 270 2400 0 0 {name=l212 lab=VDD}
T {lvt for VCTRL down to 0.4 V} 290 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 2400 0 0 {name=MLR W=8 L=2 nf=1 model=pfet_01v8_lvt}
C {lab_pin.sym} 520 2370 0 0 {name=l213 lab=ltail}
C {lab_pin.sym} 520 2430 0 0 {name=l214 lab=lo1}
C {lab_pin.sym} 480 2400 0 0 {name=l215 lab=reflo}
C {lab_pin.sym} 520 2400 0 0 {name=l216 lab=VDD}
T {matches MLV} 540 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 2400 0 0 {name=MLD W=2 L=4 nf=1 model=nfet_01v8}
C {lab_pin.sym} 770 2370 0 0 {name=l217 lab=ldio}
C {lab_pin.sym} 770 2430 0 0 {name=l218 lab=VSS}
C {lab_pin.sym} 730 2400 0 0 {name=l219 lab=ldio}
C {lab_pin.sym} 770 2400 0 0 {name=l220 lab=VSS}
T {diode load, small swing} 790 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2400 0 0 {name=MLM W=2 L=4 nf=1 model=nfet_01v8}
C {lab_pin.sym} 1020 2370 0 0 {name=l221 lab=lo1}
C {lab_pin.sym} 1020 2430 0 0 {name=l222 lab=VSS}
C {lab_pin.sym} 980 2400 0 0 {name=l223 lab=lo1}
C {lab_pin.sym} 1020 2400 0 0 {name=l224 lab=VSS}
T {diode load, small swing} 1040 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 2400 0 0 {name=MLN W=2 L=4 nf=1 model=nfet_01v8}
C {lab_pin.sym} 1270 2370 0 0 {name=l225 lab=lm}
C {lab_pin.sym} 1270 2430 0 0 {name=l226 lab=VSS}
C {lab_pin.sym} 1230 2400 0 0 {name=l227 lab=ldio}
C {lab_pin.sym} 1270 2400 0 0 {name=l228 lab=VSS}
T {1:1 with MLD} 1290 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2400 0 0 {name=MLPD W=8 L=2 nf=1 model=pfet_01v8}
C {lab_pin.sym} 1520 2370 0 0 {name=l229 lab=VDD}
C {lab_pin.sym} 1520 2430 0 0 {name=l230 lab=lm}
C {lab_pin.sym} 1480 2400 0 0 {name=l231 lab=lm}
C {lab_pin.sym} 1520 2400 0 0 {name=l232 lab=VDD}
T {folds the VCTRL side onto lo2} 1540 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 2400 0 0 {name=MLPM W=8 L=2 nf=1 model=pfet_01v8}
C {lab_pin.sym} 1770 2370 0 0 {name=l233 lab=VDD}
C {lab_pin.sym} 1770 2430 0 0 {name=l234 lab=lo2}
C {lab_pin.sym} 1730 2400 0 0 {name=l235 lab=lm}
C {lab_pin.sym} 1770 2400 0 0 {name=l236 lab=VDD}
T {matches MLPD} 1790 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2400 0 0 {name=MLS W=2 L=4 nf=1 model=nfet_01v8}
C {lab_pin.sym} 2020 2370 0 0 {name=l237 lab=lo2}
C {lab_pin.sym} 2020 2430 0 0 {name=l238 lab=VSS}
C {lab_pin.sym} 1980 2400 0 0 {name=l239 lab=lo1}
C {lab_pin.sym} 2020 2400 0 0 {name=l240 lab=VSS}
T {1:1 with MLM} 2040 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 2400 0 0 {name=MLU W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 2270 2370 0 0 {name=l241 lab=VDD}
C {lab_pin.sym} 2270 2430 0 0 {name=l242 lab=lm}
C {lab_pin.sym} 2230 2400 0 0 {name=l243 lab=EN}
C {lab_pin.sym} 2270 2400 0 0 {name=l244 lab=VDD}
T {lm to VDD when off} 2290 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2400 0 0 {name=MLE W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 2520 2370 0 0 {name=l245 lab=lo2}
C {lab_pin.sym} 2520 2430 0 0 {name=l246 lab=VSS}
C {lab_pin.sym} 2480 2400 0 0 {name=l247 lab=enb}
C {lab_pin.sym} 2520 2400 0 0 {name=l248 lab=VSS}
T {lo2 to VSS when off} 2540 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2750 2400 0 0 {name=MLW W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 2770 2370 0 0 {name=l249 lab=reflo}
C {lab_pin.sym} 2770 2430 0 0 {name=l250 lab=tlo}
C {lab_pin.sym} 2730 2400 0 0 {name=l251 lab=vlob}
C {lab_pin.sym} 2770 2400 0 0 {name=l252 lab=VSS}
T {switch, no DC current} 2790 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2400 0 0 {name=MLX W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 3020 2370 0 0 {name=l253 lab=reflo}
C {lab_pin.sym} 3020 2430 0 0 {name=l254 lab=tlor}
C {lab_pin.sym} 2980 2400 0 0 {name=l255 lab=VLO}
C {lab_pin.sym} 3020 2400 0 0 {name=l256 lab=VSS}
T {switch, no DC current} 3040 2340 0 0 0.2 0.2 {}
T {----- VHI comparator -----} -100 2640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2800 0 0 {name=MHT W=2 L=4 nf=1 model=nfet_01v8}
C {lab_pin.sym} 20 2770 0 0 {name=l257 lab=htail}
C {lab_pin.sym} 20 2830 0 0 {name=l258 lab=VSS}
C {lab_pin.sym} -20 2800 0 0 {name=l259 lab=vn}
C {lab_pin.sym} 20 2800 0 0 {name=l260 lab=VSS}
T {matches MNN} 40 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 2800 0 0 {name=MHV W=8 L=2 nf=1 model=nfet_01v8}
C {lab_pin.sym} 270 2770 0 0 {name=l261 lab=hdio}
C {lab_pin.sym} 270 2830 0 0 {name=l262 lab=htail}
C {lab_pin.sym} 230 2800 0 0 {name=l263 lab=VCTRL}
C {lab_pin.sym} 270 2800 0 0 {name=l264 lab=VSS}
T {large area for offset} 290 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2800 0 0 {name=MHR W=8 L=2 nf=1 model=nfet_01v8}
C {lab_pin.sym} 520 2770 0 0 {name=l265 lab=hi1}
C {lab_pin.sym} 520 2830 0 0 {name=l266 lab=htail}
C {lab_pin.sym} 480 2800 0 0 {name=l267 lab=refhi}
C {lab_pin.sym} 520 2800 0 0 {name=l268 lab=VSS}
T {matches MHV} 540 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 2800 0 0 {name=MHD W=4 L=4 nf=1 model=pfet_01v8_lvt}
C {lab_pin.sym} 770 2770 0 0 {name=l269 lab=VDD}
C {lab_pin.sym} 770 2830 0 0 {name=l270 lab=hdio}
C {lab_pin.sym} 730 2800 0 0 {name=l271 lab=hdio}
C {lab_pin.sym} 770 2800 0 0 {name=l272 lab=VDD}
T {lvt diode load, headroom for the pair} 790 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 2800 0 0 {name=MHM W=4 L=4 nf=1 model=pfet_01v8_lvt}
C {lab_pin.sym} 1020 2770 0 0 {name=l273 lab=VDD}
C {lab_pin.sym} 1020 2830 0 0 {name=l274 lab=hi1}
C {lab_pin.sym} 980 2800 0 0 {name=l275 lab=hi1}
C {lab_pin.sym} 1020 2800 0 0 {name=l276 lab=VDD}
T {matches MHD} 1040 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 2800 0 0 {name=MHP W=4 L=4 nf=1 model=pfet_01v8_lvt}
C {lab_pin.sym} 1270 2770 0 0 {name=l277 lab=VDD}
C {lab_pin.sym} 1270 2830 0 0 {name=l278 lab=hn}
C {lab_pin.sym} 1230 2800 0 0 {name=l279 lab=hdio}
C {lab_pin.sym} 1270 2800 0 0 {name=l280 lab=VDD}
T {1:1 with MHD} 1290 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2800 0 0 {name=MHND W=2 L=4 nf=1 model=nfet_01v8}
C {lab_pin.sym} 1520 2770 0 0 {name=l281 lab=hn}
C {lab_pin.sym} 1520 2830 0 0 {name=l282 lab=VSS}
C {lab_pin.sym} 1480 2800 0 0 {name=l283 lab=hn}
C {lab_pin.sym} 1520 2800 0 0 {name=l284 lab=VSS}
T {folds the VCTRL side onto hi2} 1540 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 2800 0 0 {name=MHNM W=2 L=4 nf=1 model=nfet_01v8}
C {lab_pin.sym} 1770 2770 0 0 {name=l285 lab=hi2}
C {lab_pin.sym} 1770 2830 0 0 {name=l286 lab=VSS}
C {lab_pin.sym} 1730 2800 0 0 {name=l287 lab=hn}
C {lab_pin.sym} 1770 2800 0 0 {name=l288 lab=VSS}
T {matches MHND} 1790 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2800 0 0 {name=MHS W=4 L=4 nf=1 model=pfet_01v8_lvt}
C {lab_pin.sym} 2020 2770 0 0 {name=l289 lab=VDD}
C {lab_pin.sym} 2020 2830 0 0 {name=l290 lab=hi2}
C {lab_pin.sym} 1980 2800 0 0 {name=l291 lab=hi1}
C {lab_pin.sym} 2020 2800 0 0 {name=l292 lab=VDD}
T {1:1 with MHM} 2040 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 2800 0 0 {name=MHL W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 2270 2770 0 0 {name=l293 lab=hn}
C {lab_pin.sym} 2270 2830 0 0 {name=l294 lab=VSS}
C {lab_pin.sym} 2230 2800 0 0 {name=l295 lab=enb}
C {lab_pin.sym} 2270 2800 0 0 {name=l296 lab=VSS}
T {hn to VSS when off} 2290 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 2800 0 0 {name=MHE W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 2520 2770 0 0 {name=l297 lab=VDD}
C {lab_pin.sym} 2520 2830 0 0 {name=l298 lab=hi2}
C {lab_pin.sym} 2480 2800 0 0 {name=l299 lab=EN}
C {lab_pin.sym} 2520 2800 0 0 {name=l300 lab=VDD}
T {hi2 to VDD when off} 2540 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2750 2800 0 0 {name=MHW W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 2770 2770 0 0 {name=l301 lab=thi}
C {lab_pin.sym} 2770 2830 0 0 {name=l302 lab=refhi}
C {lab_pin.sym} 2730 2800 0 0 {name=l303 lab=VHI}
C {lab_pin.sym} 2770 2800 0 0 {name=l304 lab=VDD}
T {switch, no DC current} 2790 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2800 0 0 {name=MHX W=0.42 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 3020 2770 0 0 {name=l305 lab=thir}
C {lab_pin.sym} 3020 2830 0 0 {name=l306 lab=refhi}
C {lab_pin.sym} 2980 2800 0 0 {name=l307 lab=vhib}
C {lab_pin.sym} 3020 2800 0 0 {name=l308 lab=VDD}
T {switch, no DC current} 3040 2740 0 0 0.2 0.2 {}
T {----- output logic -----} -100 3040 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3200 0 0 {name=MLIP W=0.84 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 20 3170 0 0 {name=l309 lab=VDD}
C {lab_pin.sym} 20 3230 0 0 {name=l310 lab=lob}
C {lab_pin.sym} -20 3200 0 0 {name=l311 lab=lo2}
C {lab_pin.sym} 20 3200 0 0 {name=l312 lab=VDD}
T {minimum inverter} 40 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 3200 0 0 {name=MLIN W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 270 3170 0 0 {name=l313 lab=lob}
C {lab_pin.sym} 270 3230 0 0 {name=l314 lab=VSS}
C {lab_pin.sym} 230 3200 0 0 {name=l315 lab=lo2}
C {lab_pin.sym} 270 3200 0 0 {name=l316 lab=VSS}
T {minimum inverter} 290 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 3200 0 0 {name=MLO1 W=1.68 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 520 3170 0 0 {name=l317 lab=VDD}
C {lab_pin.sym} 520 3230 0 0 {name=l318 lab=lnor}
C {lab_pin.sym} 480 3200 0 0 {name=l319 lab=hold}
C {lab_pin.sym} 520 3200 0 0 {name=l320 lab=VDD}
T {2x for the series pair} 540 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 3200 0 0 {name=MLO2 W=1.68 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 770 3170 0 0 {name=l321 lab=lnor}
C {lab_pin.sym} 770 3230 0 0 {name=l322 lab=VLO}
C {lab_pin.sym} 730 3200 0 0 {name=l323 lab=lob}
C {lab_pin.sym} 770 3200 0 0 {name=l324 lab=VDD}
T {2x for the series pair} 790 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3200 0 0 {name=MLO3 W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 1020 3170 0 0 {name=l325 lab=VLO}
C {lab_pin.sym} 1020 3230 0 0 {name=l326 lab=VSS}
C {lab_pin.sym} 980 3200 0 0 {name=l327 lab=lob}
C {lab_pin.sym} 1020 3200 0 0 {name=l328 lab=VSS}
T {minimum} 1040 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 3200 0 0 {name=MLO4 W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 1270 3170 0 0 {name=l329 lab=VLO}
C {lab_pin.sym} 1270 3230 0 0 {name=l330 lab=VSS}
C {lab_pin.sym} 1230 3200 0 0 {name=l331 lab=hold}
C {lab_pin.sym} 1270 3200 0 0 {name=l332 lab=VSS}
T {minimum} 1290 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 3200 0 0 {name=MLBP W=0.84 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 1520 3170 0 0 {name=l333 lab=VDD}
C {lab_pin.sym} 1520 3230 0 0 {name=l334 lab=vlob}
C {lab_pin.sym} 1480 3200 0 0 {name=l335 lab=VLO}
C {lab_pin.sym} 1520 3200 0 0 {name=l336 lab=VDD}
T {minimum inverter} 1540 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 3200 0 0 {name=MLBN W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 1770 3170 0 0 {name=l337 lab=vlob}
C {lab_pin.sym} 1770 3230 0 0 {name=l338 lab=VSS}
C {lab_pin.sym} 1730 3200 0 0 {name=l339 lab=VLO}
C {lab_pin.sym} 1770 3200 0 0 {name=l340 lab=VSS}
T {minimum inverter} 1790 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 3200 0 0 {name=MHO1 W=1.68 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 2020 3170 0 0 {name=l341 lab=VDD}
C {lab_pin.sym} 2020 3230 0 0 {name=l342 lab=hnor}
C {lab_pin.sym} 1980 3200 0 0 {name=l343 lab=hold}
C {lab_pin.sym} 2020 3200 0 0 {name=l344 lab=VDD}
T {2x for the series pair} 2040 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 3200 0 0 {name=MHO2 W=1.68 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 2270 3170 0 0 {name=l345 lab=hnor}
C {lab_pin.sym} 2270 3230 0 0 {name=l346 lab=VHI}
C {lab_pin.sym} 2230 3200 0 0 {name=l347 lab=hi2}
C {lab_pin.sym} 2270 3200 0 0 {name=l348 lab=VDD}
T {2x for the series pair} 2290 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 3200 0 0 {name=MHO3 W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 2520 3170 0 0 {name=l349 lab=VHI}
C {lab_pin.sym} 2520 3230 0 0 {name=l350 lab=VSS}
C {lab_pin.sym} 2480 3200 0 0 {name=l351 lab=hi2}
C {lab_pin.sym} 2520 3200 0 0 {name=l352 lab=VSS}
T {minimum} 2540 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2750 3200 0 0 {name=MHO4 W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 2770 3170 0 0 {name=l353 lab=VHI}
C {lab_pin.sym} 2770 3230 0 0 {name=l354 lab=VSS}
C {lab_pin.sym} 2730 3200 0 0 {name=l355 lab=hold}
C {lab_pin.sym} 2770 3200 0 0 {name=l356 lab=VSS}
T {minimum} 2790 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 3200 0 0 {name=MHBP W=0.84 L=0.15 nf=1 model=pfet_01v8}
C {lab_pin.sym} 3020 3170 0 0 {name=l357 lab=VDD}
C {lab_pin.sym} 3020 3230 0 0 {name=l358 lab=vhib}
C {lab_pin.sym} 2980 3200 0 0 {name=l359 lab=VHI}
C {lab_pin.sym} 3020 3200 0 0 {name=l360 lab=VDD}
T {minimum inverter} 3040 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3250 3200 0 0 {name=MHBN W=0.42 L=0.15 nf=1 model=nfet_01v8}
C {lab_pin.sym} 3270 3170 0 0 {name=l361 lab=vhib}
C {lab_pin.sym} 3270 3230 0 0 {name=l362 lab=VSS}
C {lab_pin.sym} 3230 3200 0 0 {name=l363 lab=VHI}
C {lab_pin.sym} 3270 3200 0 0 {name=l364 lab=VSS}
T {minimum inverter} 3290 3140 0 0 0.2 0.2 {}
T {----- estimated wire loads -----} -100 3440 0 0 0.25 0.25 {}
C {capa.sym} 0 3600 0 0 {name=Cwire_vctrl value=10f}
C {lab_pin.sym} 0 3570 0 0 {name=l365 lab=VCTRL}
C {lab_pin.sym} 0 3630 0 0 {name=l366 lab=VSS}
C {capa.sym} 150 3600 0 0 {name=Cwire_vg value=5f}
C {lab_pin.sym} 150 3570 0 0 {name=l367 lab=vg}
C {lab_pin.sym} 150 3630 0 0 {name=l368 lab=VSS}
C {capa.sym} 300 3600 0 0 {name=Cwire_vn value=3f}
C {lab_pin.sym} 300 3570 0 0 {name=l369 lab=vn}
C {lab_pin.sym} 300 3630 0 0 {name=l370 lab=VSS}
C {capa.sym} 450 3600 0 0 {name=Cwire_reflo value=2f}
C {lab_pin.sym} 450 3570 0 0 {name=l371 lab=reflo}
C {lab_pin.sym} 450 3630 0 0 {name=l372 lab=VSS}
C {capa.sym} 600 3600 0 0 {name=Cwire_refhi value=2f}
C {lab_pin.sym} 600 3570 0 0 {name=l373 lab=refhi}
C {lab_pin.sym} 600 3630 0 0 {name=l374 lab=VSS}
C {capa.sym} 750 3600 0 0 {name=Cwire_lo2 value=2f}
C {lab_pin.sym} 750 3570 0 0 {name=l375 lab=lo2}
C {lab_pin.sym} 750 3630 0 0 {name=l376 lab=VSS}
C {capa.sym} 900 3600 0 0 {name=Cwire_hi2 value=2f}
C {lab_pin.sym} 900 3570 0 0 {name=l377 lab=hi2}
C {lab_pin.sym} 900 3630 0 0 {name=l378 lab=VSS}
C {capa.sym} 1050 3600 0 0 {name=Cwire_thi value=3f}
C {lab_pin.sym} 1050 3570 0 0 {name=l379 lab=thi}
C {lab_pin.sym} 1050 3630 0 0 {name=l380 lab=VSS}
C {capa.sym} 1200 3600 0 0 {name=Cwire_tlo value=3f}
C {lab_pin.sym} 1200 3570 0 0 {name=l381 lab=tlo}
C {lab_pin.sym} 1200 3630 0 0 {name=l382 lab=VSS}
C {capa.sym} 1350 3600 0 0 {name=Cwire_o1 value=2f}
C {lab_pin.sym} 1350 3570 0 0 {name=l383 lab=o1}
C {lab_pin.sym} 1350 3630 0 0 {name=l384 lab=VSS}
C {capa.sym} 1500 3600 0 0 {name=Cwire_odio value=2f}
C {lab_pin.sym} 1500 3570 0 0 {name=l385 lab=odio}
C {lab_pin.sym} 1500 3630 0 0 {name=l386 lab=VSS}
C {capa.sym} 1650 3600 0 0 {name=Cwire_hold value=3f}
C {lab_pin.sym} 1650 3570 0 0 {name=l387 lab=hold}
C {lab_pin.sym} 1650 3630 0 0 {name=l388 lab=VSS}
