v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------} -1400 -1620 0 0 0.3 0.3 {}
T {pd.sch   gated phase detector with acquisition pulses and flags} -1400 -1600 0 0 0.3 0.3 {}
T {---------------------------------------} -1400 -1580 0 0 0.3 0.3 {}
T {ports} -1400 -1340 0 0 0.25 0.25 {}
C {ipin.sym} -1400 -1300 0 0 {name=p1 lab=REF}
C {ipin.sym} -1400 -1260 0 0 {name=p2 lab=FB}
C {ipin.sym} -1400 -1220 0 0 {name=p3 lab=SEL}
C {ipin.sym} -1400 -1180 0 0 {name=p4 lab=INJEN}
C {ipin.sym} -1400 -1140 0 0 {name=p5 lab=ACQUP}
C {ipin.sym} -1400 -1100 0 0 {name=p6 lab=ACQDN}
C {ipin.sym} -1400 -1060 0 0 {name=p7 lab=RSTN}
C {opin.sym} -1400 -980 0 0 {name=p8 lab=UP}
C {opin.sym} -1400 -940 0 0 {name=p9 lab=UPB}
C {opin.sym} -1400 -900 0 0 {name=p10 lab=DN}
C {opin.sym} -1400 -860 0 0 {name=p11 lab=DNB}
C {opin.sym} -1400 -820 0 0 {name=p12 lab=EARLY}
C {opin.sym} -1400 -780 0 0 {name=p13 lab=LATE}
C {iopin.sym} -1400 -700 0 0 {name=p14 lab=VDD}
C {iopin.sym} -1400 -660 0 0 {name=p15 lab=VSS}
T {REF and FB each see 1.5 um PMOS and 0.84 um NMOS.} -1400 -560 0 0 0.2 0.2 {}
T {RSTN supplies the arming and reset-request pull-ups,} -1400 -530 0 0 0.2 0.2 {}
T {so RSTN low clears the detector and keeps it clear.} -1400 -510 0 0 0.2 0.2 {}
T {ACQUP and ACQDN must be low while INJEN is high.} -1400 -480 0 0 0.2 0.2 {}
T {With ACQUP (ACQDN) high, each REF rising edge gives one UP (DN) pulse.} -1400 -450 0 0 0.2 0.2 {}
T {They must change only while REF is low, because a cell that has not} -1400 -420 0 0 0.2 0.2 {}
T {fired in this cycle fires at once when its ACQ input rises with REF high.} -1400 -400 0 0 0.2 0.2 {}

T {up cell} -20 -1330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1200 0 0 {name=M1 W=1.5 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 20 -1230 0 0 {name=l1 lab=RSTN}
C {lab_pin.sym} -20 -1200 0 0 {name=l2 lab=REF}
C {lab_pin.sym} 20 -1170 0 0 {name=l3 lab=arm_up}
C {lab_pin.sym} 20 -1200 0 0 {name=l4 lab=VDD}
T {input, re-arms within 250 ps of REF low} 60 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1000 0 0 {name=M2 W=1.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 -1030 0 0 {name=l5 lab=arm_up}
C {lab_pin.sym} -20 -1000 0 0 {name=l6 lab=disarm}
C {lab_pin.sym} 20 -970 0 0 {name=l7 lab=disarm_up}
C {lab_pin.sym} 20 -1000 0 0 {name=l8 lab=VSS}
T {disarms on REF high, window shut} 60 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -800 0 0 {name=M3 W=1.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 -830 0 0 {name=l9 lab=disarm_up}
C {lab_pin.sym} -20 -800 0 0 {name=l10 lab=INJEN}
C {lab_pin.sym} 20 -770 0 0 {name=l11 lab=tail_up}
C {lab_pin.sym} 20 -800 0 0 {name=l12 lab=VSS}
T {no window disarm in acquisition} 60 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=M4 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 -630 0 0 {name=l13 lab=disarm_up}
C {lab_pin.sym} -20 -600 0 0 {name=l14 lab=up_long}
C {lab_pin.sym} 20 -570 0 0 {name=l15 lab=tail_up}
C {lab_pin.sym} 20 -600 0 0 {name=l16 lab=VSS}
T {ends a 1 ns UP pulse} 60 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=M5 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 -430 0 0 {name=l17 lab=disarm_up}
C {lab_pin.sym} -20 -400 0 0 {name=l18 lab=dn_long}
C {lab_pin.sym} 20 -370 0 0 {name=l19 lab=tail_up}
C {lab_pin.sym} 20 -400 0 0 {name=l20 lab=VSS}
T {ends a 1 ns DN pulse} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=M6 W=0.84 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 20 -230 0 0 {name=l21 lab=tail_up}
C {lab_pin.sym} -20 -200 0 0 {name=l22 lab=REF}
C {lab_pin.sym} 20 -170 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 -200 0 0 {name=l24 lab=VSS}
T {input, LVT for a fast set} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M7 W=3 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 20 -30 0 0 {name=l25 lab=stack_up}
C {lab_pin.sym} -20 0 0 0 {name=l26 lab=arm_up}
C {lab_pin.sym} 20 30 0 0 {name=l27 lab=tail_up}
C {lab_pin.sym} 20 0 0 0 {name=l28 lab=VSS}
T {armed path, wide beside M6} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M8 W=5.7 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 20 170 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l30 lab=arm_up}
C {lab_pin.sym} 20 230 0 0 {name=l31 lab=set_up_n}
C {lab_pin.sym} 20 200 0 0 {name=l32 lab=VDD}
T {restores set node when disarmed} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M9 W=4.5 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=set_up_n}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=SEL}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=stack_up}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VSS}
T {sets only inside the window} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M10 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 570 0 0 {name=l37 lab=set_up_n}
C {lab_pin.sym} -20 600 0 0 {name=l38 lab=ACQUP}
C {lab_pin.sym} 20 630 0 0 {name=l39 lab=stack_up}
C {lab_pin.sym} 20 600 0 0 {name=l40 lab=VSS}
T {acquisition set, timing not critical} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M11 W=2 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 20 770 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l42 lab=both_n}
C {lab_pin.sym} 20 830 0 0 {name=l43 lab=set_up_n}
C {lab_pin.sym} 20 800 0 0 {name=l44 lab=VDD}
T {direct reset, short minimum width} 60 780 0 0 0.2 0.2 {}

T {dn cell} 580 -1330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1200 0 0 {name=M12 W=1.5 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 -1230 0 0 {name=l45 lab=RSTN}
C {lab_pin.sym} 580 -1200 0 0 {name=l46 lab=FB}
C {lab_pin.sym} 620 -1170 0 0 {name=l47 lab=arm_dn}
C {lab_pin.sym} 620 -1200 0 0 {name=l48 lab=VDD}
T {input, same as M1; FB is low only T_ring/2} 660 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1000 0 0 {name=M13 W=1.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 620 -1030 0 0 {name=l49 lab=arm_dn}
C {lab_pin.sym} 580 -1000 0 0 {name=l50 lab=disarm}
C {lab_pin.sym} 620 -970 0 0 {name=l51 lab=disarm_dn}
C {lab_pin.sym} 620 -1000 0 0 {name=l52 lab=VSS}
T {same as M2} 660 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -800 0 0 {name=M14 W=1.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 620 -830 0 0 {name=l53 lab=disarm_dn}
C {lab_pin.sym} 580 -800 0 0 {name=l54 lab=INJEN}
C {lab_pin.sym} 620 -770 0 0 {name=l55 lab=tail_dn}
C {lab_pin.sym} 620 -800 0 0 {name=l56 lab=VSS}
T {same as M3} 660 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -600 0 0 {name=M15 W=0.84 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 620 -630 0 0 {name=l57 lab=tail_dn}
C {lab_pin.sym} 580 -600 0 0 {name=l58 lab=FB}
C {lab_pin.sym} 620 -570 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 620 -600 0 0 {name=l60 lab=VSS}
T {input, same as M6} 660 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -400 0 0 {name=M16 W=3 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 620 -430 0 0 {name=l61 lab=stack_dn}
C {lab_pin.sym} 580 -400 0 0 {name=l62 lab=arm_dn}
C {lab_pin.sym} 620 -370 0 0 {name=l63 lab=tail_dn}
C {lab_pin.sym} 620 -400 0 0 {name=l64 lab=VSS}
T {same as M7} 660 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M17 W=5.7 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 -230 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l66 lab=arm_dn}
C {lab_pin.sym} 620 -170 0 0 {name=l67 lab=set_dn_n}
C {lab_pin.sym} 620 -200 0 0 {name=l68 lab=VDD}
T {same as M8} 660 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M18 W=4.5 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 620 -30 0 0 {name=l69 lab=set_dn_n}
C {lab_pin.sym} 580 0 0 0 {name=l70 lab=SEL}
C {lab_pin.sym} 620 30 0 0 {name=l71 lab=stack_dn}
C {lab_pin.sym} 620 0 0 0 {name=l72 lab=VSS}
T {same as M9} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M19 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 620 170 0 0 {name=l73 lab=set_dn_n}
C {lab_pin.sym} 580 200 0 0 {name=l74 lab=ACQDN}
C {lab_pin.sym} 620 230 0 0 {name=l75 lab=stack_up}
C {lab_pin.sym} 620 200 0 0 {name=l76 lab=VSS}
T {DN set from the REF side} 660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M20 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 370 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 580 400 0 0 {name=l78 lab=ACQDN}
C {lab_pin.sym} 620 430 0 0 {name=l79 lab=close_dn}
C {lab_pin.sym} 620 400 0 0 {name=l80 lab=VDD}
T {narrow, times the window close} 660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M21 W=3.9 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 570 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 580 600 0 0 {name=l82 lab=arm_up}
C {lab_pin.sym} 620 630 0 0 {name=l83 lab=close_dn}
C {lab_pin.sym} 620 600 0 0 {name=l84 lab=VDD}
T {clears DN with M22 once the REF cell is disarmed} 660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=M22 W=1.2 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 770 0 0 {name=l85 lab=close_dn}
C {lab_pin.sym} 580 800 0 0 {name=l86 lab=SEL}
C {lab_pin.sym} 620 830 0 0 {name=l87 lab=set_dn_n}
C {lab_pin.sym} 620 800 0 0 {name=l88 lab=VDD}
T {clears a lone DN at the close} 660 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=M23 W=2 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 970 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 580 1000 0 0 {name=l90 lab=both_n}
C {lab_pin.sym} 620 1030 0 0 {name=l91 lab=set_dn_n}
C {lab_pin.sym} 620 1000 0 0 {name=l92 lab=VDD}
T {same as M11} 660 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=M65 W=4 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 1170 0 0 {name=l441 lab=release_dn}
C {lab_pin.sym} 580 1200 0 0 {name=l442 lab=arm_up}
C {lab_pin.sym} 620 1230 0 0 {name=l443 lab=set_dn_n}
C {lab_pin.sym} 620 1200 0 0 {name=l444 lab=VDD}
T {ends a DN acquisition pulse like M8 ends UP} 660 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 0 0 {name=M66 W=4 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 1370 0 0 {name=l445 lab=VDD}
C {lab_pin.sym} 580 1400 0 0 {name=l446 lab=INJEN}
C {lab_pin.sym} 620 1430 0 0 {name=l447 lab=release_dn}
C {lab_pin.sym} 620 1400 0 0 {name=l448 lab=VDD}
T {off with INJEN high, so M65 leaves the window alone} 660 1380 0 0 0.2 0.2 {}

T {UP and UPB} 1180 -1330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1200 0 0 {name=M24 W=2 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1220 -1230 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 1180 -1200 0 0 {name=l94 lab=up_mid}
C {lab_pin.sym} 1220 -1170 0 0 {name=l95 lab=UP}
C {lab_pin.sym} 1220 -1200 0 0 {name=l96 lab=VDD}
T {UP output, pump driver input and wire, 10 fF} 1260 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -1000 0 0 {name=M25 W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1220 -1030 0 0 {name=l97 lab=UP}
C {lab_pin.sym} 1180 -1000 0 0 {name=l98 lab=up_mid}
C {lab_pin.sym} 1220 -970 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 1220 -1000 0 0 {name=l100 lab=VSS}
T {UP output pull-down} 1260 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -800 0 0 {name=M26 W=3.2 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1220 -830 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 1180 -800 0 0 {name=l102 lab=set_up_n}
C {lab_pin.sym} 1220 -770 0 0 {name=l103 lab=up_inner}
C {lab_pin.sym} 1220 -800 0 0 {name=l104 lab=VDD}
T {drives M57, M59, M60 and reset request} 1260 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -600 0 0 {name=M27 W=4 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 1220 -630 0 0 {name=l105 lab=up_inner}
C {lab_pin.sym} 1180 -600 0 0 {name=l106 lab=set_up_n}
C {lab_pin.sym} 1220 -570 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1220 -600 0 0 {name=l108 lab=VSS}
T {LVT, UPB rise on time with UP fall} 1260 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=M28 W=2.15 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1220 -430 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 1180 -400 0 0 {name=l110 lab=up_tg}
C {lab_pin.sym} 1220 -370 0 0 {name=l111 lab=UPB}
C {lab_pin.sym} 1220 -400 0 0 {name=l112 lab=VDD}
T {wider than M24 to offset M29's load} 1260 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=M29 W=1.15 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1220 -230 0 0 {name=l113 lab=UPB}
C {lab_pin.sym} 1180 -200 0 0 {name=l114 lab=up_tg}
C {lab_pin.sym} 1220 -170 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1220 -200 0 0 {name=l116 lab=VSS}
T {wider than M25, UPB falls as UP rises} 1260 -220 0 0 0.2 0.2 {}

T {DN and DNB} 1780 -1330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1200 0 0 {name=M30 W=2 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1820 -1230 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 1780 -1200 0 0 {name=l118 lab=dn_mid}
C {lab_pin.sym} 1820 -1170 0 0 {name=l119 lab=DN}
C {lab_pin.sym} 1820 -1200 0 0 {name=l120 lab=VDD}
T {same as M24} 1860 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -1000 0 0 {name=M31 W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1820 -1030 0 0 {name=l121 lab=DN}
C {lab_pin.sym} 1780 -1000 0 0 {name=l122 lab=dn_mid}
C {lab_pin.sym} 1820 -970 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 1820 -1000 0 0 {name=l124 lab=VSS}
T {same as M25} 1860 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -800 0 0 {name=M32 W=3.2 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1820 -830 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 1780 -800 0 0 {name=l126 lab=set_dn_n}
C {lab_pin.sym} 1820 -770 0 0 {name=l127 lab=dn_inner}
C {lab_pin.sym} 1820 -800 0 0 {name=l128 lab=VDD}
T {same as M26} 1860 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -600 0 0 {name=M33 W=4 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 1820 -630 0 0 {name=l129 lab=dn_inner}
C {lab_pin.sym} 1780 -600 0 0 {name=l130 lab=set_dn_n}
C {lab_pin.sym} 1820 -570 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 1820 -600 0 0 {name=l132 lab=VSS}
T {same as M27} 1860 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=M34 W=2 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1820 -430 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 1780 -400 0 0 {name=l134 lab=dn_tg}
C {lab_pin.sym} 1820 -370 0 0 {name=l135 lab=DNB}
C {lab_pin.sym} 1820 -400 0 0 {name=l136 lab=VDD}
T {same as M24} 1860 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=M35 W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1820 -230 0 0 {name=l137 lab=DNB}
C {lab_pin.sym} 1780 -200 0 0 {name=l138 lab=dn_tg}
C {lab_pin.sym} 1820 -170 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 1820 -200 0 0 {name=l140 lab=VSS}
T {same as M25} 1860 -220 0 0 0.2 0.2 {}

T {reset request and disarm} 2380 -1330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -1200 0 0 {name=M36 W=1.6 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 2420 -1230 0 0 {name=l141 lab=both_n}
C {lab_pin.sym} 2380 -1200 0 0 {name=l142 lab=up_inner}
C {lab_pin.sym} 2420 -1170 0 0 {name=l143 lab=both_mid}
C {lab_pin.sym} 2420 -1200 0 0 {name=l144 lab=VSS}
T {both set, NMOS stack for speed} 2460 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -1000 0 0 {name=M37 W=1.6 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 2420 -1030 0 0 {name=l145 lab=both_mid}
C {lab_pin.sym} 2380 -1000 0 0 {name=l146 lab=dn_inner}
C {lab_pin.sym} 2420 -970 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 2420 -1000 0 0 {name=l148 lab=VSS}
T {same as M36} 2460 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -800 0 0 {name=M38 W=0.55 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 2420 -830 0 0 {name=l149 lab=RSTN}
C {lab_pin.sym} 2380 -800 0 0 {name=l150 lab=up_inner}
C {lab_pin.sym} 2420 -770 0 0 {name=l151 lab=both_n}
C {lab_pin.sym} 2420 -800 0 0 {name=l152 lab=VDD}
T {slow release keeps reset long} 2460 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -600 0 0 {name=M39 W=0.55 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 2420 -630 0 0 {name=l153 lab=RSTN}
C {lab_pin.sym} 2380 -600 0 0 {name=l154 lab=dn_inner}
C {lab_pin.sym} 2420 -570 0 0 {name=l155 lab=both_n}
C {lab_pin.sym} 2420 -600 0 0 {name=l156 lab=VDD}
T {same as M38} 2460 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -400 0 0 {name=M40 W=1.1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 2420 -430 0 0 {name=l157 lab=disarm}
C {lab_pin.sym} 2380 -400 0 0 {name=l158 lab=SEL}
C {lab_pin.sym} 2420 -370 0 0 {name=l159 lab=disarm_mid}
C {lab_pin.sym} 2420 -400 0 0 {name=l160 lab=VSS}
T {releases disarm as the window opens} 2460 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -200 0 0 {name=M41 W=1.1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 2420 -230 0 0 {name=l161 lab=disarm_mid}
C {lab_pin.sym} 2380 -200 0 0 {name=l162 lab=both_n}
C {lab_pin.sym} 2420 -170 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 2420 -200 0 0 {name=l164 lab=VSS}
T {same as M40} 2460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M42 W=2.2 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 2420 -30 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=l166 lab=SEL}
C {lab_pin.sym} 2420 30 0 0 {name=l167 lab=disarm}
C {lab_pin.sym} 2420 0 0 0 {name=l168 lab=VDD}
T {sized to time the window close} 2460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 200 0 0 {name=M43 W=8.3 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 2420 170 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 2380 200 0 0 {name=l170 lab=both_n}
C {lab_pin.sym} 2420 230 0 0 {name=l171 lab=disarm}
C {lab_pin.sym} 2420 200 0 0 {name=l172 lab=VDD}
T {fast disarm after both set} 2460 180 0 0 0.2 0.2 {}

T {EARLY flag and window-open clear} 2980 -1330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -1200 0 0 {name=M44 W=3 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 3020 -1230 0 0 {name=l173 lab=SEL}
C {lab_pin.sym} 2980 -1200 0 0 {name=l174 lab=disarm_slow}
C {lab_pin.sym} 3020 -1170 0 0 {name=l175 lab=flag_clear}
C {lab_pin.sym} 3020 -1200 0 0 {name=l176 lab=VSS}
T {passes SEL rise, LVT for level} 3060 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -1000 0 0 {name=M45 W=1.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 3020 -1030 0 0 {name=l177 lab=early_n}
C {lab_pin.sym} 2980 -1000 0 0 {name=l178 lab=up_inner}
C {lab_pin.sym} 3020 -970 0 0 {name=l179 lab=early_mid}
C {lab_pin.sym} 3020 -1000 0 0 {name=l180 lab=VSS}
T {UP high alone discharges early_n} 3060 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -800 0 0 {name=M46 W=1.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 3020 -830 0 0 {name=l181 lab=early_mid}
C {lab_pin.sym} 2980 -800 0 0 {name=l182 lab=dn_mid}
C {lab_pin.sym} 3020 -770 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 3020 -800 0 0 {name=l184 lab=VSS}
T {stops when DN is set, one stage after dn_inner} 3060 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -600 0 0 {name=M47 W=4 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 3020 -630 0 0 {name=l185 lab=EARLY}
C {lab_pin.sym} 2980 -600 0 0 {name=l186 lab=flag_clear}
C {lab_pin.sym} 3020 -570 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 3020 -600 0 0 {name=l188 lab=VSS}
T {clear beats M48 on a 1 V pulse} 3060 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -400 0 0 {name=M48 W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 3020 -430 0 0 {name=l189 lab=VDD}
C {lab_pin.sym} 2980 -400 0 0 {name=l190 lab=early_n}
C {lab_pin.sym} 3020 -370 0 0 {name=l191 lab=EARLY}
C {lab_pin.sym} 3020 -400 0 0 {name=l192 lab=VDD}
T {output drive into logic} 3060 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -200 0 0 {name=M49 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 3020 -230 0 0 {name=l193 lab=EARLY}
C {lab_pin.sym} 2980 -200 0 0 {name=l194 lab=early_n}
C {lab_pin.sym} 3020 -170 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 3020 -200 0 0 {name=l196 lab=VSS}
T {holds EARLY low when clear} 3060 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=M50 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 3020 -30 0 0 {name=l197 lab=VDD}
C {lab_pin.sym} 2980 0 0 0 {name=l198 lab=EARLY}
C {lab_pin.sym} 3020 30 0 0 {name=l199 lab=early_n}
C {lab_pin.sym} 3020 0 0 0 {name=l200 lab=VDD}
T {keeper, narrow so the set wins} 3060 -20 0 0 0.2 0.2 {}

T {LATE flag} 3580 -1330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -1000 0 0 {name=M51 W=1.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 3620 -1030 0 0 {name=l201 lab=late_n}
C {lab_pin.sym} 3580 -1000 0 0 {name=l202 lab=dn_inner}
C {lab_pin.sym} 3620 -970 0 0 {name=l203 lab=late_mid}
C {lab_pin.sym} 3620 -1000 0 0 {name=l204 lab=VSS}
T {same as M45} 3660 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -800 0 0 {name=M52 W=1.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 3620 -830 0 0 {name=l205 lab=late_mid}
C {lab_pin.sym} 3580 -800 0 0 {name=l206 lab=up_mid}
C {lab_pin.sym} 3620 -770 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 3620 -800 0 0 {name=l208 lab=VSS}
T {same as M46} 3660 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 -600 0 0 {name=M53 W=4 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 3620 -630 0 0 {name=l209 lab=LATE}
C {lab_pin.sym} 3580 -600 0 0 {name=l210 lab=flag_clear}
C {lab_pin.sym} 3620 -570 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 3620 -600 0 0 {name=l212 lab=VSS}
T {same as M47} 3660 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -400 0 0 {name=M54 W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 3620 -430 0 0 {name=l213 lab=VDD}
C {lab_pin.sym} 3580 -400 0 0 {name=l214 lab=late_n}
C {lab_pin.sym} 3620 -370 0 0 {name=l215 lab=LATE}
C {lab_pin.sym} 3620 -400 0 0 {name=l216 lab=VDD}
T {same as M48} 3660 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -200 0 0 {name=M55 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 3620 -230 0 0 {name=l217 lab=LATE}
C {lab_pin.sym} 3580 -200 0 0 {name=l218 lab=late_n}
C {lab_pin.sym} 3620 -170 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 3620 -200 0 0 {name=l220 lab=VSS}
T {same as M49} 3660 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=M56 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 3620 -30 0 0 {name=l221 lab=VDD}
C {lab_pin.sym} 3580 0 0 0 {name=l222 lab=LATE}
C {lab_pin.sym} 3620 30 0 0 {name=l223 lab=late_n}
C {lab_pin.sym} 3620 0 0 0 {name=l224 lab=VDD}
T {same as M50} 3660 -20 0 0 0.2 0.2 {}

T {delays and storage} 4180 -1330 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 4200 -1200 0 0 {name=R1 W=0.35 L=13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4200 -1230 0 0 {name=l225 lab=up_inner}
C {lab_pin.sym} 4200 -1170 0 0 {name=l226 lab=up_long}
C {lab_pin.sym} 4180 -1200 0 0 {name=l227 lab=VSS}
T {with C1, 0.3 ns acquisition pulse} 4240 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 -1000 0 0 {name=C1 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 4200 -1030 0 0 {name=l228 lab=up_long}
C {lab_pin.sym} 4200 -970 0 0 {name=l229 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4200 -800 0 0 {name=R2 W=0.35 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4200 -830 0 0 {name=l230 lab=dn_inner}
C {lab_pin.sym} 4200 -770 0 0 {name=l231 lab=dn_long}
C {lab_pin.sym} 4180 -800 0 0 {name=l232 lab=VSS}
T {shorter than R1, the DN release path is slower} 4240 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 -600 0 0 {name=C2 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 4200 -630 0 0 {name=l233 lab=dn_long}
C {lab_pin.sym} 4200 -570 0 0 {name=l234 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4200 -400 0 0 {name=R3 W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4200 -430 0 0 {name=l235 lab=disarm}
C {lab_pin.sym} 4200 -370 0 0 {name=l236 lab=disarm_slow}
C {lab_pin.sym} 4180 -400 0 0 {name=l237 lab=VSS}
T {with C3, length of the flag clear} 4240 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 -200 0 0 {name=C3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 4200 -230 0 0 {name=l238 lab=disarm_slow}
C {lab_pin.sym} 4200 -170 0 0 {name=l239 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4200 0 0 0 {name=R4 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4200 -30 0 0 {name=l240 lab=flag_clear}
C {lab_pin.sym} 4200 30 0 0 {name=l241 lab=VSS}
C {lab_pin.sym} 4180 0 0 0 {name=l242 lab=VSS}
T {ends the clear pulse} 4240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 200 0 0 {name=C4 model=cap_mim_m3_1 W=3.0 L=3.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 4200 170 0 0 {name=l243 lab=early_n}
C {lab_pin.sym} 4200 230 0 0 {name=l244 lab=VSS}
T {sets the flag threshold, 46 and 88 ps with loop edges at tt} 4240 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 400 0 0 {name=C5 model=cap_mim_m3_1 W=3.0 L=3.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 4200 370 0 0 {name=l245 lab=late_n}
C {lab_pin.sym} 4200 430 0 0 {name=l246 lab=VSS}
T {same as C4} 4240 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 600 0 0 {name=C6 model=cap_mim_m3_1 W=1.68 L=1.68 MF=1 spiceprefix=X}
C {lab_pin.sym} 4200 570 0 0 {name=l247 lab=set_dn_n}
C {lab_pin.sym} 4200 630 0 0 {name=l248 lab=VSS}
T {slows the DN set to match the UP cell, trimmed in pdcp_charge} 4240 580 0 0 0.2 0.2 {}
T {(FB drains the DN stack outside the window)} 4240 600 0 0 0.2 0.2 {}

T {wire loads} 4780 -1330 0 0 0.25 0.25 {}
C {capa.sym} 4800 -1200 0 0 {name=Cwire_arm_up value=3f}
C {lab_pin.sym} 4800 -1230 0 0 {name=l251 lab=arm_up}
C {lab_pin.sym} 4800 -1170 0 0 {name=l252 lab=VSS}
C {capa.sym} 4800 -1050 0 0 {name=Cwire_arm_dn value=3f}
C {lab_pin.sym} 4800 -1080 0 0 {name=l253 lab=arm_dn}
C {lab_pin.sym} 4800 -1020 0 0 {name=l254 lab=VSS}
C {capa.sym} 4800 -900 0 0 {name=Cwire_set_up_n value=2f}
C {lab_pin.sym} 4800 -930 0 0 {name=l255 lab=set_up_n}
C {lab_pin.sym} 4800 -870 0 0 {name=l256 lab=VSS}
C {capa.sym} 4800 -750 0 0 {name=Cwire_set_dn_n value=2f}
C {lab_pin.sym} 4800 -780 0 0 {name=l257 lab=set_dn_n}
C {lab_pin.sym} 4800 -720 0 0 {name=l258 lab=VSS}
C {capa.sym} 4800 -600 0 0 {name=Cwire_both_n value=2f}
C {lab_pin.sym} 4800 -630 0 0 {name=l259 lab=both_n}
C {lab_pin.sym} 4800 -570 0 0 {name=l260 lab=VSS}
C {capa.sym} 4800 -450 0 0 {name=Cwire_up value=3f}
C {lab_pin.sym} 4800 -480 0 0 {name=l261 lab=UP}
C {lab_pin.sym} 4800 -420 0 0 {name=l262 lab=VSS}
C {capa.sym} 4800 -300 0 0 {name=Cwire_upb value=2f}
C {lab_pin.sym} 4800 -330 0 0 {name=l263 lab=UPB}
C {lab_pin.sym} 4800 -270 0 0 {name=l264 lab=VSS}
C {capa.sym} 4800 -150 0 0 {name=Cwire_dn value=3f}
C {lab_pin.sym} 4800 -180 0 0 {name=l265 lab=DN}
C {lab_pin.sym} 4800 -120 0 0 {name=l266 lab=VSS}
C {capa.sym} 4800 0 0 0 {name=Cwire_dnb value=2f}
C {lab_pin.sym} 4800 -30 0 0 {name=l267 lab=DNB}
C {lab_pin.sym} 4800 30 0 0 {name=l268 lab=VSS}
C {capa.sym} 4800 150 0 0 {name=Cwire_up_inner value=2f}
C {lab_pin.sym} 4800 120 0 0 {name=l269 lab=up_inner}
C {lab_pin.sym} 4800 180 0 0 {name=l270 lab=VSS}
C {capa.sym} 4800 300 0 0 {name=Cwire_dn_inner value=2f}
C {lab_pin.sym} 4800 270 0 0 {name=l271 lab=dn_inner}
C {lab_pin.sym} 4800 330 0 0 {name=l272 lab=VSS}
C {capa.sym} 4800 450 0 0 {name=Cwire_early value=2f}
C {lab_pin.sym} 4800 420 0 0 {name=l273 lab=EARLY}
C {lab_pin.sym} 4800 480 0 0 {name=l274 lab=VSS}
C {capa.sym} 4800 600 0 0 {name=Cwire_late value=2f}
C {lab_pin.sym} 4800 570 0 0 {name=l275 lab=LATE}
C {lab_pin.sym} 4800 630 0 0 {name=l276 lab=VSS}
C {capa.sym} 4800 750 0 0 {name=Cwire_disarm value=2f}
C {lab_pin.sym} 4800 720 0 0 {name=l277 lab=disarm}
C {lab_pin.sym} 4800 780 0 0 {name=l278 lab=VSS}
C {capa.sym} 4800 900 0 0 {name=Cwire_stack_up value=2f}
C {lab_pin.sym} 4800 870 0 0 {name=l279 lab=stack_up}
C {lab_pin.sym} 4800 930 0 0 {name=l280 lab=VSS}
C {capa.sym} 4800 1050 0 0 {name=Cwire_stack_dn value=2f}
C {lab_pin.sym} 4800 1020 0 0 {name=l281 lab=stack_dn}
C {lab_pin.sym} 4800 1080 0 0 {name=l282 lab=VSS}
C {capa.sym} 5400 -1200 0 0 {name=Cwire_disarm_up value=2f}
C {lab_pin.sym} 5400 -1230 0 0 {name=l283 lab=disarm_up}
C {lab_pin.sym} 5400 -1170 0 0 {name=l284 lab=VSS}
C {capa.sym} 5400 -1050 0 0 {name=Cwire_disarm_dn value=2f}
C {lab_pin.sym} 5400 -1080 0 0 {name=l285 lab=disarm_dn}
C {lab_pin.sym} 5400 -1020 0 0 {name=l286 lab=VSS}
C {capa.sym} 5400 -900 0 0 {name=Cwire_tail_up value=2f}
C {lab_pin.sym} 5400 -930 0 0 {name=l287 lab=tail_up}
C {lab_pin.sym} 5400 -870 0 0 {name=l288 lab=VSS}
C {capa.sym} 5400 -750 0 0 {name=Cwire_tail_dn value=2f}
C {lab_pin.sym} 5400 -780 0 0 {name=l289 lab=tail_dn}
C {lab_pin.sym} 5400 -720 0 0 {name=l290 lab=VSS}
C {capa.sym} 5400 -600 0 0 {name=Cwire_early_n value=2f}
C {lab_pin.sym} 5400 -630 0 0 {name=l291 lab=early_n}
C {lab_pin.sym} 5400 -570 0 0 {name=l292 lab=VSS}
C {capa.sym} 5400 -450 0 0 {name=Cwire_late_n value=2f}
C {lab_pin.sym} 5400 -480 0 0 {name=l293 lab=late_n}
C {lab_pin.sym} 5400 -420 0 0 {name=l294 lab=VSS}
C {capa.sym} 5400 -300 0 0 {name=Cwire_flag_clear value=2f}
C {lab_pin.sym} 5400 -330 0 0 {name=l295 lab=flag_clear}
C {lab_pin.sym} 5400 -270 0 0 {name=l296 lab=VSS}
C {capa.sym} 5400 -150 0 0 {name=Cwire_close_dn value=2f}
C {lab_pin.sym} 5400 -180 0 0 {name=l297 lab=close_dn}
C {lab_pin.sym} 5400 -120 0 0 {name=l298 lab=VSS}
C {capa.sym} 5400 0 0 0 {name=Cwire_up_long value=2f}
C {lab_pin.sym} 5400 -30 0 0 {name=l299 lab=up_long}
C {lab_pin.sym} 5400 30 0 0 {name=l300 lab=VSS}
C {capa.sym} 5400 150 0 0 {name=Cwire_dn_long value=2f}
C {lab_pin.sym} 5400 120 0 0 {name=l301 lab=dn_long}
C {lab_pin.sym} 5400 180 0 0 {name=l302 lab=VSS}
C {capa.sym} 5400 300 0 0 {name=Cwire_disarm_slow value=2f}
C {lab_pin.sym} 5400 270 0 0 {name=l303 lab=disarm_slow}
C {lab_pin.sym} 5400 330 0 0 {name=l304 lab=VSS}
C {capa.sym} 5400 450 0 0 {name=Cwire_both_mid value=2f}
C {lab_pin.sym} 5400 420 0 0 {name=l305 lab=both_mid}
C {lab_pin.sym} 5400 480 0 0 {name=l306 lab=VSS}
C {capa.sym} 5400 600 0 0 {name=Cwire_disarm_mid value=2f}
C {lab_pin.sym} 5400 570 0 0 {name=l307 lab=disarm_mid}
C {lab_pin.sym} 5400 630 0 0 {name=l308 lab=VSS}
C {capa.sym} 5400 750 0 0 {name=Cwire_early_mid value=2f}
C {lab_pin.sym} 5400 720 0 0 {name=l309 lab=early_mid}
C {lab_pin.sym} 5400 780 0 0 {name=l310 lab=VSS}
C {capa.sym} 5400 900 0 0 {name=Cwire_late_mid value=2f}
C {lab_pin.sym} 5400 870 0 0 {name=l311 lab=late_mid}
C {lab_pin.sym} 5400 930 0 0 {name=l312 lab=VSS}
C {capa.sym} 5400 1050 0 0 {name=Cwire_release_dn value=2f}
C {lab_pin.sym} 5400 1020 0 0 {name=l313 lab=release_dn}
C {lab_pin.sym} 5400 1080 0 0 {name=l314 lab=VSS}

T {complementary output split} 1180 1330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1400 0 0 {name=M57 W=2.1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1220 1370 0 0 {name=l401 lab=VDD}
C {lab_pin.sym} 1180 1400 0 0 {name=l402 lab=up_inner}
C {lab_pin.sym} 1220 1430 0 0 {name=l403 lab=up_mid}
C {lab_pin.sym} 1220 1400 0 0 {name=l404 lab=VDD}
T {first of two stages to UP, also LATE flag M52} 1260 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=M58 W=0.75 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1220 1570 0 0 {name=l405 lab=up_mid}
C {lab_pin.sym} 1180 1600 0 0 {name=l406 lab=up_inner}
C {lab_pin.sym} 1220 1630 0 0 {name=l407 lab=VSS}
C {lab_pin.sym} 1220 1600 0 0 {name=l408 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=M59 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1220 1770 0 0 {name=l409 lab=up_tg}
C {lab_pin.sym} 1180 1800 0 0 {name=l410 lab=VDD}
C {lab_pin.sym} 1220 1830 0 0 {name=l411 lab=up_inner}
C {lab_pin.sym} 1220 1800 0 0 {name=l412 lab=VSS}
T {pass gate, delay of M57 and M58} 1260 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2000 0 0 {name=M60 W=0.7 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1220 1970 0 0 {name=l413 lab=up_inner}
C {lab_pin.sym} 1180 2000 0 0 {name=l414 lab=VSS}
C {lab_pin.sym} 1220 2030 0 0 {name=l415 lab=up_tg}
C {lab_pin.sym} 1220 2000 0 0 {name=l416 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1400 0 0 {name=M61 W=1.85 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1820 1370 0 0 {name=l417 lab=VDD}
C {lab_pin.sym} 1780 1400 0 0 {name=l418 lab=dn_inner}
C {lab_pin.sym} 1820 1430 0 0 {name=l419 lab=dn_mid}
C {lab_pin.sym} 1820 1400 0 0 {name=l420 lab=VDD}
T {narrower than M57, DN falls as DNB rises} 1860 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1600 0 0 {name=M62 W=0.75 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1820 1570 0 0 {name=l421 lab=dn_mid}
C {lab_pin.sym} 1780 1600 0 0 {name=l422 lab=dn_inner}
C {lab_pin.sym} 1820 1630 0 0 {name=l423 lab=VSS}
C {lab_pin.sym} 1820 1600 0 0 {name=l424 lab=VSS}
T {same as M58} 1860 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1800 0 0 {name=M63 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1820 1770 0 0 {name=l425 lab=dn_tg}
C {lab_pin.sym} 1780 1800 0 0 {name=l426 lab=VDD}
C {lab_pin.sym} 1820 1830 0 0 {name=l427 lab=dn_inner}
C {lab_pin.sym} 1820 1800 0 0 {name=l428 lab=VSS}
T {same as M59} 1860 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2000 0 0 {name=M64 W=0.7 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1820 1970 0 0 {name=l429 lab=dn_inner}
C {lab_pin.sym} 1780 2000 0 0 {name=l430 lab=VSS}
C {lab_pin.sym} 1820 2030 0 0 {name=l431 lab=dn_tg}
C {lab_pin.sym} 1820 2000 0 0 {name=l432 lab=VDD}
T {same as M60} 1860 1980 0 0 0.2 0.2 {}
C {capa.sym} 4800 1300 0 0 {name=Cwire_up_mid value=2f}
C {lab_pin.sym} 4800 1270 0 0 {name=l433 lab=up_mid}
C {lab_pin.sym} 4800 1330 0 0 {name=l434 lab=VSS}
C {capa.sym} 4950 1300 0 0 {name=Cwire_up_tg value=2f}
C {lab_pin.sym} 4950 1270 0 0 {name=l435 lab=up_tg}
C {lab_pin.sym} 4950 1330 0 0 {name=l436 lab=VSS}
C {capa.sym} 5100 1300 0 0 {name=Cwire_dn_mid value=2f}
C {lab_pin.sym} 5100 1270 0 0 {name=l437 lab=dn_mid}
C {lab_pin.sym} 5100 1330 0 0 {name=l438 lab=VSS}
C {capa.sym} 5250 1300 0 0 {name=Cwire_dn_tg value=2f}
C {lab_pin.sym} 5250 1270 0 0 {name=l439 lab=dn_tg}
C {lab_pin.sym} 5250 1330 0 0 {name=l440 lab=VSS}
