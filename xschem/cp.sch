v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------} -600 -1120 0 0 0.3 0.3 {}
T {cp.sch   steered charge pump, switched-capacitor current reference} -600 -1100 0 0 0.3 0.3 {}
T {---------------------------------------} -600 -1080 0 0 0.3 0.3 {}
C {ipin.sym} -400 -960 0 0 {name=p1 lab=UP}
C {ipin.sym} -400 -920 0 0 {name=p2 lab=UPB}
C {ipin.sym} -400 -880 0 0 {name=p3 lab=DN}
C {ipin.sym} -400 -840 0 0 {name=p4 lab=DNB}
C {ipin.sym} -400 -800 0 0 {name=p5 lab=EN}
C {ipin.sym} -400 -760 0 0 {name=p6 lab=REFD}
C {iopin.sym} -400 -720 0 0 {name=p7 lab=ICP}
C {iopin.sym} -400 -680 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -640 0 0 {name=p9 lab=VSS}

T {----- switched-capacitor reference -----} -100 -760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MREF W=30 L=0.5 nf=2 model=pfet_01v8}
C {lab_pin.sym} 20 -630 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=VG}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=VX}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=VDD}
T {50 uA into CS, MUP/4} 40 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -600 0 0 {name=MS1 W=24 L=0.15 nf=4 model=pfet_01v8}
C {lab_pin.sym} 270 -630 0 0 {name=l5 lab=VX}
C {lab_pin.sym} 230 -600 0 0 {name=l6 lab=REFD}
C {lab_pin.sym} 270 -570 0 0 {name=l7 lab=CTOP}
C {lab_pin.sym} 270 -600 0 0 {name=l8 lab=VDD}
T {wide, CS settles each phase} 290 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -600 0 0 {name=MS2 W=3 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 520 -630 0 0 {name=l9 lab=CTOP}
C {lab_pin.sym} 480 -600 0 0 {name=l10 lab=REFD}
C {lab_pin.sym} 520 -570 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 520 -600 0 0 {name=l12 lab=VSS}
T {empties CS, REFD high} 540 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 -600 0 0 {name=CS W=20.21 L=20.21 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 750 -630 0 0 {name=l13 lab=CTOP}
C {lab_pin.sym} 750 -570 0 0 {name=l14 lab=VSS}
T {0.83 pF, Icp scales with CS} 790 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -600 0 0 {name=CF W=38 L=38 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 1000 -630 0 0 {name=l15 lab=VX}
C {lab_pin.sym} 1000 -570 0 0 {name=l16 lab=VSS}
T {2.9 pF, smooths VX} 1040 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1250 -600 0 0 {name=R1 W=0.35 L=65 model=res_high_po}
C {lab_pin.sym} 1250 -630 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1250 -570 0 0 {name=l18 lab=VREF}
C {lab_pin.sym} 1230 -600 0 0 {name=l19 lab=VSS}
T {three equal units, 10 uA} 1290 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -600 0 0 {name=R2 W=0.35 L=65 model=res_high_po}
C {lab_pin.sym} 1500 -630 0 0 {name=l20 lab=VREF}
C {lab_pin.sym} 1500 -570 0 0 {name=l21 lab=VMID}
C {lab_pin.sym} 1480 -600 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1750 -600 0 0 {name=R3 W=0.35 L=65 model=res_high_po}
C {lab_pin.sym} 1750 -630 0 0 {name=l23 lab=VMID}
C {lab_pin.sym} 1750 -570 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 1730 -600 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -600 0 0 {name=CVR W=20 L=20 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 2000 -630 0 0 {name=l26 lab=VREF}
C {lab_pin.sym} 2000 -570 0 0 {name=l27 lab=VSS}
T {quiets VREF} 2040 -660 0 0 0.2 0.2 {}

T {----- reference amplifier and gate filter -----} -100 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MLA W=3.6 L=0.5 model=pfet_01v8}
C {lab_pin.sym} 20 -330 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l29 lab=OTAD}
C {lab_pin.sym} 20 -270 0 0 {name=l30 lab=OTAD}
C {lab_pin.sym} 20 -300 0 0 {name=l31 lab=VDD}
T {MREF density, low offset} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -300 0 0 {name=MLB W=3.6 L=0.5 model=pfet_01v8}
C {lab_pin.sym} 270 -330 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 230 -300 0 0 {name=l33 lab=OTAD}
C {lab_pin.sym} 270 -270 0 0 {name=l34 lab=VG}
C {lab_pin.sym} 270 -300 0 0 {name=l35 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -300 0 0 {name=MA W=4 L=1 model=nfet_01v8}
C {lab_pin.sym} 520 -330 0 0 {name=l36 lab=OTAD}
C {lab_pin.sym} 480 -300 0 0 {name=l37 lab=VX}
C {lab_pin.sym} 520 -270 0 0 {name=l38 lab=TAILA}
C {lab_pin.sym} 520 -300 0 0 {name=l39 lab=VSS}
T {long L, matched pair} 540 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 -300 0 0 {name=MB W=4 L=1 model=nfet_01v8}
C {lab_pin.sym} 770 -330 0 0 {name=l40 lab=VG}
C {lab_pin.sym} 730 -300 0 0 {name=l41 lab=VREF}
C {lab_pin.sym} 770 -270 0 0 {name=l42 lab=TAILB}
C {lab_pin.sym} 770 -300 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=MTA W=0.5 L=2 model=nfet_01v8}
C {lab_pin.sym} 1020 -330 0 0 {name=l44 lab=TAILA}
C {lab_pin.sym} 980 -300 0 0 {name=l45 lab=VCN}
C {lab_pin.sym} 1020 -270 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1020 -300 0 0 {name=l47 lab=VSS}
T {about 6 uA each} 1040 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -300 0 0 {name=MTB W=0.5 L=2 model=nfet_01v8}
C {lab_pin.sym} 1270 -330 0 0 {name=l48 lab=TAILB}
C {lab_pin.sym} 1230 -300 0 0 {name=l49 lab=VCN}
C {lab_pin.sym} 1270 -270 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1270 -300 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 -300 0 0 {name=RD W=0.35 L=300 model=res_high_po}
C {lab_pin.sym} 1500 -330 0 0 {name=l52 lab=TAILA}
C {lab_pin.sym} 1500 -270 0 0 {name=l53 lab=TAILB}
C {lab_pin.sym} 1480 -300 0 0 {name=l54 lab=VSS}
T {272 kohm, keeps OTA gm low} 1540 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1750 -300 0 0 {name=CC W=50 L=50 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 1750 -330 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1750 -270 0 0 {name=l56 lab=VG}
T {5 pF, dominant loop pole} 1790 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 -300 0 0 {name=RF W=0.35 L=30 model=res_high_po}
C {lab_pin.sym} 2000 -330 0 0 {name=l57 lab=VG}
C {lab_pin.sym} 2000 -270 0 0 {name=l58 lab=VGF}
C {lab_pin.sym} 1980 -300 0 0 {name=l59 lab=VSS}
T {ripple filter, 50 ns} 2040 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 -300 0 0 {name=CGF W=30 L=30 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 2250 -330 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} 2250 -270 0 0 {name=l61 lab=VGF}

T {----- cascode bias and DN mirror -----} -100 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RBN W=0.35 L=120 model=res_high_po}
C {lab_pin.sym} 0 -30 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l63 lab=VCN}
C {lab_pin.sym} -20 0 0 0 {name=l64 lab=VSS}
T {starts without the reference} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=MBN W=0.42 L=2 model=nfet_01v8}
C {lab_pin.sym} 270 -30 0 0 {name=l65 lab=VCN}
C {lab_pin.sym} 230 0 0 0 {name=l66 lab=VCN}
C {lab_pin.sym} 270 30 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 270 0 0 0 {name=l68 lab=VSS}
T {VCN near 1.09 V} 290 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MBP W=0.7 L=1 model=pfet_01v8}
C {lab_pin.sym} 520 -30 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l70 lab=VCP}
C {lab_pin.sym} 520 30 0 0 {name=l71 lab=VCP}
C {lab_pin.sym} 520 0 0 0 {name=l72 lab=VDD}
T {VCP near 0.47 V} 540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 750 0 0 0 {name=RBP W=0.35 L=120 model=res_high_po}
C {lab_pin.sym} 750 -30 0 0 {name=l73 lab=VCP}
C {lab_pin.sym} 750 30 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 730 0 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MCP W=30 L=0.5 nf=2 model=pfet_01v8}
C {lab_pin.sym} 1020 -30 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l77 lab=VGF}
C {lab_pin.sym} 1020 30 0 0 {name=l78 lab=PCOPY}
C {lab_pin.sym} 1020 0 0 0 {name=l79 lab=VDD}
T {MUP/4, feeds the DN side} 1040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 0 0 0 {name=MCPC W=25 L=0.25 nf=2 model=pfet_01v8}
C {lab_pin.sym} 1270 -30 0 0 {name=l80 lab=PCOPY}
C {lab_pin.sym} 1230 0 0 0 {name=l81 lab=VCP}
C {lab_pin.sym} 1270 30 0 0 {name=l82 lab=VN}
C {lab_pin.sym} 1270 0 0 0 {name=l83 lab=VDD}
T {MUPC/4, same drain as MUP} 1290 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNDC W=5 L=0.25 model=nfet_01v8}
C {lab_pin.sym} 1520 -30 0 0 {name=l84 lab=VN}
C {lab_pin.sym} 1480 0 0 0 {name=l85 lab=VCN}
C {lab_pin.sym} 1520 30 0 0 {name=l86 lab=NDIODE}
C {lab_pin.sym} 1520 0 0 0 {name=l87 lab=VSS}
T {MDNC/4, wide-swing input} 1540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 0 0 0 {name=MND W=10.05 L=0.5 model=nfet_01v8}
C {lab_pin.sym} 1770 -30 0 0 {name=l88 lab=NDIODE}
C {lab_pin.sym} 1730 0 0 0 {name=l89 lab=VN}
C {lab_pin.sym} 1770 30 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 1770 0 0 0 {name=l91 lab=VSS}
T {trimmed for UP = DN at 0.9 V} 1790 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=CVN W=20 L=20 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 2000 -30 0 0 {name=l92 lab=VN}
C {lab_pin.sym} 2000 30 0 0 {name=l93 lab=VSS}
T {decouples VN} 2040 -60 0 0 0.2 0.2 {}

T {----- output sources, enable and steering -----} -100 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MUP W=120 L=0.5 nf=8 model=pfet_01v8}
C {lab_pin.sym} 20 270 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l95 lab=VGF}
C {lab_pin.sym} 20 330 0 0 {name=l96 lab=SUP}
C {lab_pin.sym} 20 300 0 0 {name=l97 lab=VDD}
T {190 uA, 0.15 V saturation} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 300 0 0 {name=MUPC W=100 L=0.25 nf=8 model=pfet_01v8}
C {lab_pin.sym} 270 270 0 0 {name=l98 lab=SUP}
C {lab_pin.sym} 230 300 0 0 {name=l99 lab=VCP}
C {lab_pin.sym} 270 330 0 0 {name=l100 lab=CUP}
C {lab_pin.sym} 270 300 0 0 {name=l101 lab=VDD}
T {short L, less CUP load} 290 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 300 0 0 {name=MENU W=10 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 520 270 0 0 {name=l102 lab=SUP}
C {lab_pin.sym} 480 300 0 0 {name=l103 lab=EN}
C {lab_pin.sym} 520 330 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 520 300 0 0 {name=l105 lab=VDD}
T {EN low, UP current to VSS} 540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 300 0 0 {name=MSUV W=10 L=0.15 nf=2 model=pfet_01v8}
C {lab_pin.sym} 770 270 0 0 {name=l106 lab=CUP}
C {lab_pin.sym} 730 300 0 0 {name=l107 lab=GUV}
C {lab_pin.sym} 770 330 0 0 {name=l108 lab=ICP}
C {lab_pin.sym} 770 300 0 0 {name=l109 lab=VDD}
T {min L, steers UP, 1.1 ps} 790 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=MSUD W=10 L=0.15 nf=2 model=pfet_01v8}
C {lab_pin.sym} 1020 270 0 0 {name=l110 lab=CUP}
C {lab_pin.sym} 980 300 0 0 {name=l111 lab=GUD}
C {lab_pin.sym} 1020 330 0 0 {name=l112 lab=DUMP}
C {lab_pin.sym} 1020 300 0 0 {name=l113 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1250 300 0 0 {name=MDN W=40 L=0.5 nf=4 model=nfet_01v8}
C {lab_pin.sym} 1270 270 0 0 {name=l114 lab=SDN}
C {lab_pin.sym} 1230 300 0 0 {name=l115 lab=VN}
C {lab_pin.sym} 1270 330 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 1270 300 0 0 {name=l117 lab=VSS}
T {4x MND, 0.13 V saturation} 1290 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MDNC W=20 L=0.25 nf=2 model=nfet_01v8}
C {lab_pin.sym} 1520 270 0 0 {name=l118 lab=CDN}
C {lab_pin.sym} 1480 300 0 0 {name=l119 lab=VCN}
C {lab_pin.sym} 1520 330 0 0 {name=l120 lab=SDN}
C {lab_pin.sym} 1520 300 0 0 {name=l121 lab=VSS}
T {DN cascode} 1540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 300 0 0 {name=MEND W=10 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1770 270 0 0 {name=l122 lab=VDD}
C {lab_pin.sym} 1730 300 0 0 {name=l123 lab=EN}
C {lab_pin.sym} 1770 330 0 0 {name=l124 lab=SDN}
C {lab_pin.sym} 1770 300 0 0 {name=l125 lab=VDD}
T {EN low, DN current from VDD} 1790 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 300 0 0 {name=MSDV W=2 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 2020 270 0 0 {name=l126 lab=ICP}
C {lab_pin.sym} 1980 300 0 0 {name=l127 lab=GDV}
C {lab_pin.sym} 2020 330 0 0 {name=l128 lab=CDN}
C {lab_pin.sym} 2020 300 0 0 {name=l129 lab=VSS}
T {lvt, in triode, narrow for less channel charge, 0.5 ps} 2040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2250 300 0 0 {name=MSDD W=2 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 2270 270 0 0 {name=l130 lab=DUMP}
C {lab_pin.sym} 2230 300 0 0 {name=l131 lab=GDD}
C {lab_pin.sym} 2270 330 0 0 {name=l132 lab=CDN}
C {lab_pin.sym} 2270 300 0 0 {name=l133 lab=VSS}

T {----- replica buffer, DUMP follows ICP -----} -100 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MB1 W=10 L=0.5 model=nfet_01v8}
C {lab_pin.sym} 20 570 0 0 {name=l134 lab=BNMIR}
C {lab_pin.sym} -20 600 0 0 {name=l135 lab=DUMP}
C {lab_pin.sym} 20 630 0 0 {name=l136 lab=BNTAIL}
C {lab_pin.sym} 20 600 0 0 {name=l137 lab=VSS}
T {NMOS half, ICP above 0.8 V} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 600 0 0 {name=MB2 W=10 L=0.5 model=nfet_01v8}
C {lab_pin.sym} 270 570 0 0 {name=l138 lab=BOUT}
C {lab_pin.sym} 230 600 0 0 {name=l139 lab=ICP}
C {lab_pin.sym} 270 630 0 0 {name=l140 lab=BNTAIL}
C {lab_pin.sym} 270 600 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=MBT W=2 L=0.5 model=nfet_01v8}
C {lab_pin.sym} 520 570 0 0 {name=l142 lab=BNTAIL}
C {lab_pin.sym} 480 600 0 0 {name=l143 lab=VN}
C {lab_pin.sym} 520 630 0 0 {name=l144 lab=VSS}
C {lab_pin.sym} 520 600 0 0 {name=l145 lab=VSS}
T {8 uA from VN} 540 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 600 0 0 {name=MBL1 W=3 L=0.5 model=pfet_01v8}
C {lab_pin.sym} 770 570 0 0 {name=l146 lab=VDD}
C {lab_pin.sym} 730 600 0 0 {name=l147 lab=BNMIR}
C {lab_pin.sym} 770 630 0 0 {name=l148 lab=BNMIR}
C {lab_pin.sym} 770 600 0 0 {name=l149 lab=VDD}
T {mirror load} 790 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MBL2 W=3 L=0.5 model=pfet_01v8}
C {lab_pin.sym} 1020 570 0 0 {name=l150 lab=VDD}
C {lab_pin.sym} 980 600 0 0 {name=l151 lab=BNMIR}
C {lab_pin.sym} 1020 630 0 0 {name=l152 lab=BOUT}
C {lab_pin.sym} 1020 600 0 0 {name=l153 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 600 0 0 {name=MC1 W=10 L=0.5 model=pfet_01v8_lvt}
C {lab_pin.sym} 1270 570 0 0 {name=l154 lab=BPTAIL}
C {lab_pin.sym} 1230 600 0 0 {name=l155 lab=DUMP}
C {lab_pin.sym} 1270 630 0 0 {name=l156 lab=BPMIR}
C {lab_pin.sym} 1270 600 0 0 {name=l157 lab=VDD}
T {lvt, PMOS half for low ICP} 1290 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 600 0 0 {name=MC2 W=10 L=0.5 model=pfet_01v8_lvt}
C {lab_pin.sym} 1520 570 0 0 {name=l158 lab=BPTAIL}
C {lab_pin.sym} 1480 600 0 0 {name=l159 lab=ICP}
C {lab_pin.sym} 1520 630 0 0 {name=l160 lab=BOUT}
C {lab_pin.sym} 1520 600 0 0 {name=l161 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1750 600 0 0 {name=MCT W=6 L=0.5 model=pfet_01v8}
C {lab_pin.sym} 1770 570 0 0 {name=l162 lab=VDD}
C {lab_pin.sym} 1730 600 0 0 {name=l163 lab=VGF}
C {lab_pin.sym} 1770 630 0 0 {name=l164 lab=BPTAIL}
C {lab_pin.sym} 1770 600 0 0 {name=l165 lab=VDD}
T {10 uA from VGF} 1790 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MCL1 W=1 L=0.5 model=nfet_01v8}
C {lab_pin.sym} 2020 570 0 0 {name=l166 lab=BPMIR}
C {lab_pin.sym} 1980 600 0 0 {name=l167 lab=BPMIR}
C {lab_pin.sym} 2020 630 0 0 {name=l168 lab=VSS}
C {lab_pin.sym} 2020 600 0 0 {name=l169 lab=VSS}
T {MO density} 2040 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 600 0 0 {name=MCL2 W=1 L=0.5 model=nfet_01v8}
C {lab_pin.sym} 2270 570 0 0 {name=l170 lab=BOUT}
C {lab_pin.sym} 2230 600 0 0 {name=l171 lab=BPMIR}
C {lab_pin.sym} 2270 630 0 0 {name=l172 lab=VSS}
C {lab_pin.sym} 2270 600 0 0 {name=l173 lab=VSS}

T {----- buffer output stage -----} -100 740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MO W=6 L=0.5 model=nfet_01v8}
C {lab_pin.sym} 20 870 0 0 {name=l174 lab=DUMP}
C {lab_pin.sym} -20 900 0 0 {name=l175 lab=BOUT}
C {lab_pin.sym} 20 930 0 0 {name=l176 lab=VSS}
C {lab_pin.sym} 20 900 0 0 {name=l177 lab=VSS}
T {sinks UP-DN difference} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 900 0 0 {name=MOS W=19 L=0.5 model=pfet_01v8}
C {lab_pin.sym} 270 870 0 0 {name=l178 lab=VDD}
C {lab_pin.sym} 230 900 0 0 {name=l179 lab=VGF}
C {lab_pin.sym} 270 930 0 0 {name=l180 lab=DUMP}
C {lab_pin.sym} 270 900 0 0 {name=l181 lab=VDD}
T {30 uA standing current} 290 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 900 0 0 {name=RZ W=0.35 L=4 model=res_high_po}
C {lab_pin.sym} 500 870 0 0 {name=l182 lab=BOUT}
C {lab_pin.sym} 500 930 0 0 {name=l183 lab=BZ}
C {lab_pin.sym} 480 900 0 0 {name=l184 lab=VSS}
T {zero nulling, 4.7 kohm} 540 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 900 0 0 {name=CM W=30 L=30 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 750 870 0 0 {name=l185 lab=BZ}
C {lab_pin.sym} 750 930 0 0 {name=l186 lab=DUMP}
T {Miller, 1.8 pF} 790 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 900 0 0 {name=CD W=30 L=30 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 1000 870 0 0 {name=l187 lab=DUMP}
C {lab_pin.sym} 1000 930 0 0 {name=l188 lab=VSS}
T {holds DUMP during one-sided pulses} 1040 840 0 0 0.2 0.2 {}

T {----- estimated wire loads -----} -100 1040 0 0 0.25 0.25 {}
C {capa.sym} 0 1200 0 0 {name=Cwire_vref value=3f}
C {lab_pin.sym} 0 1170 0 0 {name=l189 lab=VREF}
C {lab_pin.sym} 0 1230 0 0 {name=l190 lab=VSS}
C {capa.sym} 150 1200 0 0 {name=Cwire_vmid value=2f}
C {lab_pin.sym} 150 1170 0 0 {name=l191 lab=VMID}
C {lab_pin.sym} 150 1230 0 0 {name=l192 lab=VSS}
C {capa.sym} 300 1200 0 0 {name=Cwire_ctop value=3f}
C {lab_pin.sym} 300 1170 0 0 {name=l193 lab=CTOP}
C {lab_pin.sym} 300 1230 0 0 {name=l194 lab=VSS}
C {capa.sym} 450 1200 0 0 {name=Cwire_vx value=4f}
C {lab_pin.sym} 450 1170 0 0 {name=l195 lab=VX}
C {lab_pin.sym} 450 1230 0 0 {name=l196 lab=VSS}
C {capa.sym} 600 1200 0 0 {name=Cwire_vg value=4f}
C {lab_pin.sym} 600 1170 0 0 {name=l197 lab=VG}
C {lab_pin.sym} 600 1230 0 0 {name=l198 lab=VSS}
C {capa.sym} 750 1200 0 0 {name=Cwire_vgf value=10f}
C {lab_pin.sym} 750 1170 0 0 {name=l199 lab=VGF}
C {lab_pin.sym} 750 1230 0 0 {name=l200 lab=VSS}
C {capa.sym} 900 1200 0 0 {name=Cwire_otad value=2f}
C {lab_pin.sym} 900 1170 0 0 {name=l201 lab=OTAD}
C {lab_pin.sym} 900 1230 0 0 {name=l202 lab=VSS}
C {capa.sym} 1050 1200 0 0 {name=Cwire_taila value=2f}
C {lab_pin.sym} 1050 1170 0 0 {name=l203 lab=TAILA}
C {lab_pin.sym} 1050 1230 0 0 {name=l204 lab=VSS}
C {capa.sym} 1200 1200 0 0 {name=Cwire_tailb value=2f}
C {lab_pin.sym} 1200 1170 0 0 {name=l205 lab=TAILB}
C {lab_pin.sym} 1200 1230 0 0 {name=l206 lab=VSS}
C {capa.sym} 1350 1200 0 0 {name=Cwire_vcn value=6f}
C {lab_pin.sym} 1350 1170 0 0 {name=l207 lab=VCN}
C {lab_pin.sym} 1350 1230 0 0 {name=l208 lab=VSS}
C {capa.sym} 1500 1200 0 0 {name=Cwire_vcp value=6f}
C {lab_pin.sym} 1500 1170 0 0 {name=l209 lab=VCP}
C {lab_pin.sym} 1500 1230 0 0 {name=l210 lab=VSS}
C {capa.sym} 1650 1200 0 0 {name=Cwire_pcopy value=3f}
C {lab_pin.sym} 1650 1170 0 0 {name=l211 lab=PCOPY}
C {lab_pin.sym} 1650 1230 0 0 {name=l212 lab=VSS}
C {capa.sym} 1800 1200 0 0 {name=Cwire_vn value=8f}
C {lab_pin.sym} 1800 1170 0 0 {name=l213 lab=VN}
C {lab_pin.sym} 1800 1230 0 0 {name=l214 lab=VSS}
C {capa.sym} 1950 1200 0 0 {name=Cwire_ndiode value=2f}
C {lab_pin.sym} 1950 1170 0 0 {name=l215 lab=NDIODE}
C {lab_pin.sym} 1950 1230 0 0 {name=l216 lab=VSS}
C {capa.sym} 2100 1200 0 0 {name=Cwire_sup value=8f}
C {lab_pin.sym} 2100 1170 0 0 {name=l217 lab=SUP}
C {lab_pin.sym} 2100 1230 0 0 {name=l218 lab=VSS}
C {capa.sym} 2250 1200 0 0 {name=Cwire_sdn value=5f}
C {lab_pin.sym} 2250 1170 0 0 {name=l219 lab=SDN}
C {lab_pin.sym} 2250 1230 0 0 {name=l220 lab=VSS}
C {capa.sym} 0 1400 0 0 {name=Cwire_cup value=6f}
C {lab_pin.sym} 0 1370 0 0 {name=l221 lab=CUP}
C {lab_pin.sym} 0 1430 0 0 {name=l222 lab=VSS}
C {capa.sym} 150 1400 0 0 {name=Cwire_cdn value=4f}
C {lab_pin.sym} 150 1370 0 0 {name=l223 lab=CDN}
C {lab_pin.sym} 150 1430 0 0 {name=l224 lab=VSS}
C {capa.sym} 300 1400 0 0 {name=Cwire_dump value=6f}
C {lab_pin.sym} 300 1370 0 0 {name=l225 lab=DUMP}
C {lab_pin.sym} 300 1430 0 0 {name=l226 lab=VSS}
C {capa.sym} 450 1400 0 0 {name=Cwire_bnmir value=2f}
C {lab_pin.sym} 450 1370 0 0 {name=l227 lab=BNMIR}
C {lab_pin.sym} 450 1430 0 0 {name=l228 lab=VSS}
C {capa.sym} 600 1400 0 0 {name=Cwire_bntail value=2f}
C {lab_pin.sym} 600 1370 0 0 {name=l229 lab=BNTAIL}
C {lab_pin.sym} 600 1430 0 0 {name=l230 lab=VSS}
C {capa.sym} 750 1400 0 0 {name=Cwire_bpmir value=2f}
C {lab_pin.sym} 750 1370 0 0 {name=l231 lab=BPMIR}
C {lab_pin.sym} 750 1430 0 0 {name=l232 lab=VSS}
C {capa.sym} 900 1400 0 0 {name=Cwire_bptail value=2f}
C {lab_pin.sym} 900 1370 0 0 {name=l233 lab=BPTAIL}
C {lab_pin.sym} 900 1430 0 0 {name=l234 lab=VSS}
C {capa.sym} 1050 1400 0 0 {name=Cwire_bout value=3f}
C {lab_pin.sym} 1050 1370 0 0 {name=l235 lab=BOUT}
C {lab_pin.sym} 1050 1430 0 0 {name=l236 lab=VSS}
C {capa.sym} 1200 1400 0 0 {name=Cwire_bz value=2f}
C {lab_pin.sym} 1200 1370 0 0 {name=l237 lab=BZ}
C {lab_pin.sym} 1200 1430 0 0 {name=l238 lab=VSS}
C {capa.sym} 1350 1400 0 0 {name=Cwire_icp value=5f}
C {lab_pin.sym} 1350 1370 0 0 {name=l239 lab=ICP}
C {lab_pin.sym} 1350 1430 0 0 {name=l240 lab=VSS}

T {----- switch drivers -----} -100 1540 0 0 0.25 0.25 {}
T {Each switch gate has its own inverter, strong on the edge that turns the switch on.} -100 1570 0 0 0.2 0.2 {}
T {Both switches of a pair then conduct through the crossing, so CUP and CDN hold their level.} -100 1590 0 0 0.2 0.2 {}
T {Mismatch of each switch and driver as static phase error at 1 sigma, ps (budget in pd.sch).} -100 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1700 0 0 {name=MUVP W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 20 1670 0 0 {name=l301 lab=VDD}
C {lab_pin.sym} -20 1700 0 0 {name=l302 lab=UP}
C {lab_pin.sym} 20 1730 0 0 {name=l303 lab=GUV}
C {lab_pin.sym} 20 1700 0 0 {name=l304 lab=VDD}
T {weak, GUV rises late, 0.7 ps} 40 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 1700 0 0 {name=MUVN W=2 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 270 1670 0 0 {name=l305 lab=GUV}
C {lab_pin.sym} 230 1700 0 0 {name=l306 lab=UP}
C {lab_pin.sym} 270 1730 0 0 {name=l307 lab=VSS}
C {lab_pin.sym} 270 1700 0 0 {name=l308 lab=VSS}
T {strong, GUV falls early} 290 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1700 0 0 {name=MUDP W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 520 1670 0 0 {name=l309 lab=VDD}
C {lab_pin.sym} 480 1700 0 0 {name=l310 lab=UPB}
C {lab_pin.sym} 520 1730 0 0 {name=l311 lab=GUD}
C {lab_pin.sym} 520 1700 0 0 {name=l312 lab=VDD}
T {same as MUVP, 0.8 ps} 540 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 1700 0 0 {name=MUDN W=2 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 770 1670 0 0 {name=l313 lab=GUD}
C {lab_pin.sym} 730 1700 0 0 {name=l314 lab=UPB}
C {lab_pin.sym} 770 1730 0 0 {name=l315 lab=VSS}
C {lab_pin.sym} 770 1700 0 0 {name=l316 lab=VSS}
T {same as MUVN} 790 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1700 0 0 {name=MDVP W=2.4 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1020 1670 0 0 {name=l317 lab=VDD}
C {lab_pin.sym} 980 1700 0 0 {name=l318 lab=DNB}
C {lab_pin.sym} 1020 1730 0 0 {name=l319 lab=GDV}
C {lab_pin.sym} 1020 1700 0 0 {name=l320 lab=VDD}
T {strong, GDV rises early} 1040 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1250 1700 0 0 {name=MDVN W=0.42 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 1270 1670 0 0 {name=l321 lab=GDV}
C {lab_pin.sym} 1230 1700 0 0 {name=l322 lab=DNB}
C {lab_pin.sym} 1270 1730 0 0 {name=l323 lab=VSS}
C {lab_pin.sym} 1270 1700 0 0 {name=l324 lab=VSS}
T {weak, GDV falls late, LVT, 0.8 ps} 1290 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1700 0 0 {name=MDDP W=2.4 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1520 1670 0 0 {name=l325 lab=VDD}
C {lab_pin.sym} 1480 1700 0 0 {name=l326 lab=DN}
C {lab_pin.sym} 1520 1730 0 0 {name=l327 lab=GDD}
C {lab_pin.sym} 1520 1700 0 0 {name=l328 lab=VDD}
T {same as MDVP} 1540 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1750 1700 0 0 {name=MDDN W=0.42 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 1770 1670 0 0 {name=l329 lab=GDD}
C {lab_pin.sym} 1730 1700 0 0 {name=l330 lab=DN}
C {lab_pin.sym} 1770 1730 0 0 {name=l331 lab=VSS}
C {lab_pin.sym} 1770 1700 0 0 {name=l332 lab=VSS}
T {same as MDVN, 0.9 ps} 1790 1640 0 0 0.2 0.2 {}
C {capa.sym} 0 1900 0 0 {name=Cwire_guv value=2f}
C {lab_pin.sym} 0 1870 0 0 {name=l333 lab=GUV}
C {lab_pin.sym} 0 1930 0 0 {name=l334 lab=VSS}
C {capa.sym} 150 1900 0 0 {name=Cwire_gud value=2f}
C {lab_pin.sym} 150 1870 0 0 {name=l335 lab=GUD}
C {lab_pin.sym} 150 1930 0 0 {name=l336 lab=VSS}
C {capa.sym} 300 1900 0 0 {name=Cwire_gdv value=2f}
C {lab_pin.sym} 300 1870 0 0 {name=l337 lab=GDV}
C {lab_pin.sym} 300 1930 0 0 {name=l338 lab=VSS}
C {capa.sym} 450 1900 0 0 {name=Cwire_gdd value=2f}
C {lab_pin.sym} 450 1870 0 0 {name=l339 lab=GDD}
C {lab_pin.sym} 450 1930 0 0 {name=l340 lab=VSS}
