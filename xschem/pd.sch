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
T {REF and FB each see a 1.5 um PMOS and a 2.7/0.3 um LVT NMOS.} -1400 -560 0 0 0.2 0.2 {}
T {RSTN supplies the arming and reset-request pull-ups,} -1400 -530 0 0 0.2 0.2 {}
T {so RSTN low clears the detector and keeps it clear.} -1400 -510 0 0 0.2 0.2 {}
T {ACQUP and ACQDN must be low while INJEN is high.} -1400 -480 0 0 0.2 0.2 {}
T {With ACQUP (ACQDN) high, each REF rising edge gives one UP (DN) pulse.} -1400 -450 0 0 0.2 0.2 {}
T {They must change only while REF is low, because a cell that has not} -1400 -420 0 0 0.2 0.2 {}
T {fired in this cycle fires at once when its ACQ input rises with REF high.} -1400 -400 0 0 0.2 0.2 {}
T {Mismatch budget, 1 sigma in ps beside each device: the zero of net charge of the} -1400 -340 0 0 0.2 0.2 {}
T {pdcp bench (0.5 V, tt) moved by a 20 mV gate offset, times the device's Vth sigma} -1400 -320 0 0 0.2 0.2 {}
T {(5.456 and 5.856 mV um over root area for nfet_01v8_lvt and pfet_01v8).} -1400 -300 0 0 0.2 0.2 {}
T {The kit scales nfet_01v8's mismatch by its geometry factor as well (x1.8 at 2/0.15,} -1400 -280 0 0 0.2 0.2 {}
T {x4 at 0.42/0.15), so the NMOS that time UP and DN are LVT.} -1400 -260 0 0 0.2 0.2 {}
T {The limit, 25 ps at 3 sigma with about 8.5 ps nominal, leaves 5.5 ps for all.} -1400 -240 0 0 0.2 0.2 {}
T {The detector takes 3.8 ps (inputs 2.3), the pump switches and drivers 2.4 ps.} -1400 -220 0 0 0.2 0.2 {}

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
T {disarms on REF high, window shut, 0.5 ps} 60 -1020 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=M6 W=2.7 L=0.3 model=nfet_01v8_lvt}
C {lab_pin.sym} 20 -230 0 0 {name=l21 lab=tail_up}
C {lab_pin.sym} -20 -200 0 0 {name=l22 lab=REF}
C {lab_pin.sym} 20 -170 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 -200 0 0 {name=l24 lab=VSS}
T {input, LVT, 6.1 mV and 1.7 ps} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M7 W=3 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 20 -30 0 0 {name=l25 lab=stack_up}
C {lab_pin.sym} -20 0 0 0 {name=l26 lab=arm_up}
C {lab_pin.sym} 20 30 0 0 {name=l27 lab=tail_up}
C {lab_pin.sym} 20 0 0 0 {name=l28 lab=VSS}
T {armed path, wide beside M6, 0.3 ps} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M8 W=5.7 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 20 170 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l30 lab=arm_up}
C {lab_pin.sym} 20 230 0 0 {name=l31 lab=set_up_n}
C {lab_pin.sym} 20 200 0 0 {name=l32 lab=VDD}
T {restores set node when disarmed, 0.3 ps} 60 180 0 0 0.2 0.2 {}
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
T {direct reset, short minimum width, 0.3 ps} 60 780 0 0 0.2 0.2 {}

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
T {same as M2, 0.5 ps} 660 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -800 0 0 {name=M14 W=1.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 620 -830 0 0 {name=l53 lab=disarm_dn}
C {lab_pin.sym} 580 -800 0 0 {name=l54 lab=INJEN}
C {lab_pin.sym} 620 -770 0 0 {name=l55 lab=tail_dn}
C {lab_pin.sym} 620 -800 0 0 {name=l56 lab=VSS}
T {same as M3} 660 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -600 0 0 {name=M15 W=2.7 L=0.3 model=nfet_01v8_lvt}
C {lab_pin.sym} 620 -630 0 0 {name=l57 lab=tail_dn}
C {lab_pin.sym} 580 -600 0 0 {name=l58 lab=FB}
C {lab_pin.sym} 620 -570 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 620 -600 0 0 {name=l60 lab=VSS}
T {input, as M6, 1.5 ps} 660 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -400 0 0 {name=M16 W=3 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 620 -430 0 0 {name=l61 lab=stack_dn}
C {lab_pin.sym} 580 -400 0 0 {name=l62 lab=arm_dn}
C {lab_pin.sym} 620 -370 0 0 {name=l63 lab=tail_dn}
C {lab_pin.sym} 620 -400 0 0 {name=l64 lab=VSS}
T {same as M7, 0.3 ps} 660 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M17 W=5.7 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 -230 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l66 lab=arm_dn}
C {lab_pin.sym} 620 -170 0 0 {name=l67 lab=set_dn_n}
C {lab_pin.sym} 620 -200 0 0 {name=l68 lab=VDD}
T {same as M8, 0.3 ps} 660 -220 0 0 0.2 0.2 {}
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
T {same as M11, 0.3 ps} 660 980 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -1000 0 0 {name=M25 W=1 L=0.2 model=nfet_01v8_lvt}
C {lab_pin.sym} 1220 -1030 0 0 {name=l97 lab=UP}
C {lab_pin.sym} 1180 -1000 0 0 {name=l98 lab=up_mid}
C {lab_pin.sym} 1220 -970 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 1220 -1000 0 0 {name=l100 lab=VSS}
T {UP output pull-down, LVT, 0.9 ps} 1260 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -800 0 0 {name=M26 W=3.2 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1220 -830 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 1180 -800 0 0 {name=l102 lab=set_up_n}
C {lab_pin.sym} 1220 -770 0 0 {name=l103 lab=up_inner}
C {lab_pin.sym} 1220 -800 0 0 {name=l104 lab=VDD}
T {drives M57, M59, M60 and reset request, 1.0 ps} 1260 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -600 0 0 {name=M27 W=4 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 1220 -630 0 0 {name=l105 lab=up_inner}
C {lab_pin.sym} 1180 -600 0 0 {name=l106 lab=set_up_n}
C {lab_pin.sym} 1220 -570 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1220 -600 0 0 {name=l108 lab=VSS}
T {LVT, UPB rise on time with UP fall} 1260 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=M28 W=1.4 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1220 -430 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 1180 -400 0 0 {name=l110 lab=up_tg}
C {lab_pin.sym} 1220 -370 0 0 {name=l111 lab=UPB}
C {lab_pin.sym} 1220 -400 0 0 {name=l112 lab=VDD}
T {trimmed with M29 and the pass gate for the crossing} 1260 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -200 0 0 {name=M29 W=0.6 L=0.2 model=nfet_01v8_lvt}
C {lab_pin.sym} 1220 -230 0 0 {name=l113 lab=UPB}
C {lab_pin.sym} 1180 -200 0 0 {name=l114 lab=up_tg}
C {lab_pin.sym} 1220 -170 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1220 -200 0 0 {name=l116 lab=VSS}
T {weaker than M25, the pass gate is faster than M57, 1.2 ps} 1260 -220 0 0 0.2 0.2 {}

T {DN and DNB} 1780 -1330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1200 0 0 {name=M30 W=2 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1820 -1230 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 1780 -1200 0 0 {name=l118 lab=dn_mid}
C {lab_pin.sym} 1820 -1170 0 0 {name=l119 lab=DN}
C {lab_pin.sym} 1820 -1200 0 0 {name=l120 lab=VDD}
T {same as M24} 1860 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -1000 0 0 {name=M31 W=1 L=0.2 model=nfet_01v8_lvt}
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
T {same as M26, 1.3 ps} 1860 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -600 0 0 {name=M33 W=4 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 1820 -630 0 0 {name=l129 lab=dn_inner}
C {lab_pin.sym} 1780 -600 0 0 {name=l130 lab=set_dn_n}
C {lab_pin.sym} 1820 -570 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 1820 -600 0 0 {name=l132 lab=VSS}
T {same as M27} 1860 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=M34 W=1.38 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1820 -430 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 1780 -400 0 0 {name=l134 lab=dn_tg}
C {lab_pin.sym} 1820 -370 0 0 {name=l135 lab=DNB}
C {lab_pin.sym} 1820 -400 0 0 {name=l136 lab=VDD}
T {as M28, trimmed for the DN crossing} 1860 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -200 0 0 {name=M35 W=0.55 L=0.2 model=nfet_01v8_lvt}
C {lab_pin.sym} 1820 -230 0 0 {name=l137 lab=DNB}
C {lab_pin.sym} 1780 -200 0 0 {name=l138 lab=dn_tg}
C {lab_pin.sym} 1820 -170 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 1820 -200 0 0 {name=l140 lab=VSS}
T {as M29, trimmed for the DN crossing, 0.5 ps} 1860 -220 0 0 0.2 0.2 {}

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

T {EARLY flag, UP edge delayed} 2960 -1330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2980 -1200 0 0 {name=M110 W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 3000 -1230 0 0 {name=l500 lab=VDD}
C {lab_pin.sym} 2960 -1200 0 0 {name=l501 lab=up_inner}
C {lab_pin.sym} 3000 -1170 0 0 {name=l502 lab=up_d1}
C {lab_pin.sym} 3000 -1200 0 0 {name=l503 lab=VDD}
T {delay chain, strong on the rising edge of d2} 3040 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2980 -1000 0 0 {name=M111 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 3000 -1030 0 0 {name=l504 lab=up_d1}
C {lab_pin.sym} 2960 -1000 0 0 {name=l505 lab=up_inner}
C {lab_pin.sym} 3000 -970 0 0 {name=l506 lab=VSS}
C {lab_pin.sym} 3000 -1000 0 0 {name=l507 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2980 -800 0 0 {name=M112 W=1.68 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 3000 -830 0 0 {name=l508 lab=VDD}
C {lab_pin.sym} 2960 -800 0 0 {name=l509 lab=up_d1}
C {lab_pin.sym} 3000 -770 0 0 {name=l510 lab=up_d2}
C {lab_pin.sym} 3000 -800 0 0 {name=l511 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2980 -600 0 0 {name=M113 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 3000 -630 0 0 {name=l512 lab=up_d2}
C {lab_pin.sym} 2960 -600 0 0 {name=l513 lab=up_d1}
C {lab_pin.sym} 3000 -570 0 0 {name=l514 lab=VSS}
C {lab_pin.sym} 3000 -600 0 0 {name=l515 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2980 -400 0 0 {name=M114 W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 3000 -430 0 0 {name=l516 lab=VDD}
C {lab_pin.sym} 2960 -400 0 0 {name=l517 lab=dn_inner}
C {lab_pin.sym} 3000 -370 0 0 {name=l518 lab=dn_idle_mid}
C {lab_pin.sym} 3000 -400 0 0 {name=l519 lab=VDD}
T {high while DN has not fired} 3040 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2980 -200 0 0 {name=M115 W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 3000 -230 0 0 {name=l520 lab=dn_idle_mid}
C {lab_pin.sym} 2960 -200 0 0 {name=l521 lab=dn_d2}
C {lab_pin.sym} 3000 -170 0 0 {name=l522 lab=dn_idle}
C {lab_pin.sym} 3000 -200 0 0 {name=l523 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2980 0 0 0 {name=M116 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 3000 -30 0 0 {name=l524 lab=dn_idle}
C {lab_pin.sym} 2960 0 0 0 {name=l525 lab=dn_inner}
C {lab_pin.sym} 3000 30 0 0 {name=l526 lab=VSS}
C {lab_pin.sym} 3000 0 0 0 {name=l527 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2980 200 0 0 {name=M117 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 3000 170 0 0 {name=l528 lab=dn_idle}
C {lab_pin.sym} 2960 200 0 0 {name=l529 lab=dn_d2}
C {lab_pin.sym} 3000 230 0 0 {name=l530 lab=VSS}
C {lab_pin.sym} 3000 200 0 0 {name=l531 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2980 400 0 0 {name=M118 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 3000 370 0 0 {name=l532 lab=early_n}
C {lab_pin.sym} 2960 400 0 0 {name=l533 lab=up_d2}
C {lab_pin.sym} 3000 430 0 0 {name=l534 lab=early_set}
C {lab_pin.sym} 3000 400 0 0 {name=l535 lab=VSS}
T {set, delayed UP edge with DN idle} 3040 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2980 600 0 0 {name=M119 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 3000 570 0 0 {name=l536 lab=early_set}
C {lab_pin.sym} 2960 600 0 0 {name=l537 lab=dn_idle}
C {lab_pin.sym} 3000 630 0 0 {name=l538 lab=VSS}
C {lab_pin.sym} 3000 600 0 0 {name=l539 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2980 800 0 0 {name=M120 W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 3000 770 0 0 {name=l540 lab=VDD}
C {lab_pin.sym} 2960 800 0 0 {name=l541 lab=flag_clear_n}
C {lab_pin.sym} 3000 830 0 0 {name=l542 lab=early_n}
C {lab_pin.sym} 3000 800 0 0 {name=l543 lab=VDD}
T {clear, never on with the set} 3040 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2980 1000 0 0 {name=M121 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 3000 970 0 0 {name=l544 lab=VDD}
C {lab_pin.sym} 2960 1000 0 0 {name=l545 lab=EARLY}
C {lab_pin.sym} 3000 1030 0 0 {name=l546 lab=early_keep_p}
C {lab_pin.sym} 3000 1000 0 0 {name=l547 lab=VDD}
T {keepers, off while set or cleared} 3040 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2980 1200 0 0 {name=M122 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 3000 1170 0 0 {name=l548 lab=early_keep_p}
C {lab_pin.sym} 2960 1200 0 0 {name=l549 lab=up_d2}
C {lab_pin.sym} 3000 1230 0 0 {name=l550 lab=early_n}
C {lab_pin.sym} 3000 1200 0 0 {name=l551 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2980 1400 0 0 {name=M123 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 3000 1370 0 0 {name=l552 lab=early_n}
C {lab_pin.sym} 2960 1400 0 0 {name=l553 lab=EARLY}
C {lab_pin.sym} 3000 1430 0 0 {name=l554 lab=early_keep_n}
C {lab_pin.sym} 3000 1400 0 0 {name=l555 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2980 1600 0 0 {name=M124 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 3000 1570 0 0 {name=l556 lab=early_keep_n}
C {lab_pin.sym} 2960 1600 0 0 {name=l557 lab=flag_clear_n}
C {lab_pin.sym} 3000 1630 0 0 {name=l558 lab=VSS}
C {lab_pin.sym} 3000 1600 0 0 {name=l559 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2980 1800 0 0 {name=M125 W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 3000 1770 0 0 {name=l560 lab=VDD}
C {lab_pin.sym} 2960 1800 0 0 {name=l561 lab=early_n}
C {lab_pin.sym} 3000 1830 0 0 {name=l562 lab=EARLY}
C {lab_pin.sym} 3000 1800 0 0 {name=l563 lab=VDD}
T {flag output into the logic} 3040 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2980 2000 0 0 {name=M126 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 3000 1970 0 0 {name=l564 lab=EARLY}
C {lab_pin.sym} 2960 2000 0 0 {name=l565 lab=early_n}
C {lab_pin.sym} 3000 2030 0 0 {name=l566 lab=VSS}
C {lab_pin.sym} 3000 2000 0 0 {name=l567 lab=VSS}

T {LATE flag, DN edge delayed} 3560 -1330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3580 -1200 0 0 {name=M127 W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 3600 -1230 0 0 {name=l568 lab=VDD}
C {lab_pin.sym} 3560 -1200 0 0 {name=l569 lab=dn_inner}
C {lab_pin.sym} 3600 -1170 0 0 {name=l570 lab=dn_d1}
C {lab_pin.sym} 3600 -1200 0 0 {name=l571 lab=VDD}
T {same as the EARLY side} 3640 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3580 -1000 0 0 {name=M128 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 3600 -1030 0 0 {name=l572 lab=dn_d1}
C {lab_pin.sym} 3560 -1000 0 0 {name=l573 lab=dn_inner}
C {lab_pin.sym} 3600 -970 0 0 {name=l574 lab=VSS}
C {lab_pin.sym} 3600 -1000 0 0 {name=l575 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3580 -800 0 0 {name=M129 W=1.68 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 3600 -830 0 0 {name=l576 lab=VDD}
C {lab_pin.sym} 3560 -800 0 0 {name=l577 lab=dn_d1}
C {lab_pin.sym} 3600 -770 0 0 {name=l578 lab=dn_d2}
C {lab_pin.sym} 3600 -800 0 0 {name=l579 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3580 -600 0 0 {name=M130 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 3600 -630 0 0 {name=l580 lab=dn_d2}
C {lab_pin.sym} 3560 -600 0 0 {name=l581 lab=dn_d1}
C {lab_pin.sym} 3600 -570 0 0 {name=l582 lab=VSS}
C {lab_pin.sym} 3600 -600 0 0 {name=l583 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3580 -400 0 0 {name=M131 W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 3600 -430 0 0 {name=l584 lab=VDD}
C {lab_pin.sym} 3560 -400 0 0 {name=l585 lab=up_inner}
C {lab_pin.sym} 3600 -370 0 0 {name=l586 lab=up_idle_mid}
C {lab_pin.sym} 3600 -400 0 0 {name=l587 lab=VDD}
T {same as the EARLY side} 3640 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3580 -200 0 0 {name=M132 W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 3600 -230 0 0 {name=l588 lab=up_idle_mid}
C {lab_pin.sym} 3560 -200 0 0 {name=l589 lab=up_d2}
C {lab_pin.sym} 3600 -170 0 0 {name=l590 lab=up_idle}
C {lab_pin.sym} 3600 -200 0 0 {name=l591 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3580 0 0 0 {name=M133 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 3600 -30 0 0 {name=l592 lab=up_idle}
C {lab_pin.sym} 3560 0 0 0 {name=l593 lab=up_inner}
C {lab_pin.sym} 3600 30 0 0 {name=l594 lab=VSS}
C {lab_pin.sym} 3600 0 0 0 {name=l595 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3580 200 0 0 {name=M134 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 3600 170 0 0 {name=l596 lab=up_idle}
C {lab_pin.sym} 3560 200 0 0 {name=l597 lab=up_d2}
C {lab_pin.sym} 3600 230 0 0 {name=l598 lab=VSS}
C {lab_pin.sym} 3600 200 0 0 {name=l599 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3580 400 0 0 {name=M135 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 3600 370 0 0 {name=l600 lab=late_n}
C {lab_pin.sym} 3560 400 0 0 {name=l601 lab=dn_d2}
C {lab_pin.sym} 3600 430 0 0 {name=l602 lab=late_set}
C {lab_pin.sym} 3600 400 0 0 {name=l603 lab=VSS}
T {same as the EARLY side} 3640 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3580 600 0 0 {name=M136 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 3600 570 0 0 {name=l604 lab=late_set}
C {lab_pin.sym} 3560 600 0 0 {name=l605 lab=up_idle}
C {lab_pin.sym} 3600 630 0 0 {name=l606 lab=VSS}
C {lab_pin.sym} 3600 600 0 0 {name=l607 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3580 800 0 0 {name=M137 W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 3600 770 0 0 {name=l608 lab=VDD}
C {lab_pin.sym} 3560 800 0 0 {name=l609 lab=flag_clear_n}
C {lab_pin.sym} 3600 830 0 0 {name=l610 lab=late_n}
C {lab_pin.sym} 3600 800 0 0 {name=l611 lab=VDD}
T {same as the EARLY side} 3640 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3580 1000 0 0 {name=M138 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 3600 970 0 0 {name=l612 lab=VDD}
C {lab_pin.sym} 3560 1000 0 0 {name=l613 lab=LATE}
C {lab_pin.sym} 3600 1030 0 0 {name=l614 lab=late_keep_p}
C {lab_pin.sym} 3600 1000 0 0 {name=l615 lab=VDD}
T {same as the EARLY side} 3640 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3580 1200 0 0 {name=M139 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 3600 1170 0 0 {name=l616 lab=late_keep_p}
C {lab_pin.sym} 3560 1200 0 0 {name=l617 lab=dn_d2}
C {lab_pin.sym} 3600 1230 0 0 {name=l618 lab=late_n}
C {lab_pin.sym} 3600 1200 0 0 {name=l619 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3580 1400 0 0 {name=M140 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 3600 1370 0 0 {name=l620 lab=late_n}
C {lab_pin.sym} 3560 1400 0 0 {name=l621 lab=LATE}
C {lab_pin.sym} 3600 1430 0 0 {name=l622 lab=late_keep_n}
C {lab_pin.sym} 3600 1400 0 0 {name=l623 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3580 1600 0 0 {name=M141 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 3600 1570 0 0 {name=l624 lab=late_keep_n}
C {lab_pin.sym} 3560 1600 0 0 {name=l625 lab=flag_clear_n}
C {lab_pin.sym} 3600 1630 0 0 {name=l626 lab=VSS}
C {lab_pin.sym} 3600 1600 0 0 {name=l627 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3580 1800 0 0 {name=M142 W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 3600 1770 0 0 {name=l628 lab=VDD}
C {lab_pin.sym} 3560 1800 0 0 {name=l629 lab=late_n}
C {lab_pin.sym} 3600 1830 0 0 {name=l630 lab=LATE}
C {lab_pin.sym} 3600 1800 0 0 {name=l631 lab=VDD}
T {same as the EARLY side} 3640 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3580 2000 0 0 {name=M143 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 3600 1970 0 0 {name=l632 lab=LATE}
C {lab_pin.sym} 3560 2000 0 0 {name=l633 lab=late_n}
C {lab_pin.sym} 3600 2030 0 0 {name=l634 lab=VSS}
C {lab_pin.sym} 3600 2000 0 0 {name=l635 lab=VSS}

T {flag clear} 4160 1270 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4180 1400 0 0 {name=M144 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 4200 1370 0 0 {name=l636 lab=VDD}
C {lab_pin.sym} 4160 1400 0 0 {name=l637 lab=SEL}
C {lab_pin.sym} 4200 1430 0 0 {name=l638 lab=flag_clear_n}
C {lab_pin.sym} 4200 1400 0 0 {name=l639 lab=VDD}
T {from the window opening until either side fires} 4240 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4180 1600 0 0 {name=M145 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 4200 1570 0 0 {name=l640 lab=VDD}
C {lab_pin.sym} 4160 1600 0 0 {name=l641 lab=up_idle}
C {lab_pin.sym} 4200 1630 0 0 {name=l642 lab=flag_clear_n}
C {lab_pin.sym} 4200 1600 0 0 {name=l643 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4180 1800 0 0 {name=M146 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 4200 1770 0 0 {name=l644 lab=VDD}
C {lab_pin.sym} 4160 1800 0 0 {name=l645 lab=dn_idle}
C {lab_pin.sym} 4200 1830 0 0 {name=l646 lab=flag_clear_n}
C {lab_pin.sym} 4200 1800 0 0 {name=l647 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4180 2000 0 0 {name=M147 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 4200 1970 0 0 {name=l648 lab=flag_clear_n}
C {lab_pin.sym} 4160 2000 0 0 {name=l649 lab=SEL}
C {lab_pin.sym} 4200 2030 0 0 {name=l650 lab=clear_mid1}
C {lab_pin.sym} 4200 2000 0 0 {name=l651 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4180 2200 0 0 {name=M148 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 4200 2170 0 0 {name=l652 lab=clear_mid1}
C {lab_pin.sym} 4160 2200 0 0 {name=l653 lab=up_idle}
C {lab_pin.sym} 4200 2230 0 0 {name=l654 lab=clear_mid2}
C {lab_pin.sym} 4200 2200 0 0 {name=l655 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4180 2400 0 0 {name=M149 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 4200 2370 0 0 {name=l656 lab=clear_mid2}
C {lab_pin.sym} 4160 2400 0 0 {name=l657 lab=dn_idle}
C {lab_pin.sym} 4200 2430 0 0 {name=l658 lab=clear_mid3}
C {lab_pin.sym} 4200 2400 0 0 {name=l659 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4180 2600 0 0 {name=M150 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 4200 2570 0 0 {name=l698 lab=clear_mid3}
C {lab_pin.sym} 4160 2600 0 0 {name=l699 lab=arm_up}
C {lab_pin.sym} 4200 2630 0 0 {name=l700 lab=VSS}
C {lab_pin.sym} 4200 2600 0 0 {name=l701 lab=VSS}
T {no second clear after the reset, arm_up stays low until REF falls} 4240 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4180 2800 0 0 {name=M151 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 4200 2770 0 0 {name=l702 lab=VDD}
C {lab_pin.sym} 4160 2800 0 0 {name=l703 lab=arm_up}
C {lab_pin.sym} 4200 2830 0 0 {name=l704 lab=flag_clear_n}
C {lab_pin.sym} 4200 2800 0 0 {name=l705 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4180 3000 0 0 {name=M152 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 4200 2970 0 0 {name=l706 lab=VSS}
C {lab_pin.sym} 4160 3000 0 0 {name=l707 lab=arm_dn}
C {lab_pin.sym} 4200 3030 0 0 {name=l708 lab=VSS}
C {lab_pin.sym} 4200 3000 0 0 {name=l709 lab=VSS}
T {dummy, loads arm_dn as M150 loads arm_up} 4240 2980 0 0 0.2 0.2 {}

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
C {capa.sym} 5400 -150 0 0 {name=Cwire_close_dn value=2f}
C {lab_pin.sym} 5400 -180 0 0 {name=l297 lab=close_dn}
C {lab_pin.sym} 5400 -120 0 0 {name=l298 lab=VSS}
C {capa.sym} 5400 0 0 0 {name=Cwire_up_long value=2f}
C {lab_pin.sym} 5400 -30 0 0 {name=l299 lab=up_long}
C {lab_pin.sym} 5400 30 0 0 {name=l300 lab=VSS}
C {capa.sym} 5400 150 0 0 {name=Cwire_dn_long value=2f}
C {lab_pin.sym} 5400 120 0 0 {name=l301 lab=dn_long}
C {lab_pin.sym} 5400 180 0 0 {name=l302 lab=VSS}
C {capa.sym} 5400 450 0 0 {name=Cwire_both_mid value=2f}
C {lab_pin.sym} 5400 420 0 0 {name=l305 lab=both_mid}
C {lab_pin.sym} 5400 480 0 0 {name=l306 lab=VSS}
C {capa.sym} 5400 600 0 0 {name=Cwire_disarm_mid value=2f}
C {lab_pin.sym} 5400 570 0 0 {name=l307 lab=disarm_mid}
C {lab_pin.sym} 5400 630 0 0 {name=l308 lab=VSS}
C {capa.sym} 5400 1050 0 0 {name=Cwire_release_dn value=2f}
C {lab_pin.sym} 5400 1020 0 0 {name=l313 lab=release_dn}
C {lab_pin.sym} 5400 1080 0 0 {name=l314 lab=VSS}

C {capa.sym} 5550 -1200 0 0 {name=Cwire_up_d1 value=2f}
C {lab_pin.sym} 5550 -1230 0 0 {name=l660 lab=up_d1}
C {lab_pin.sym} 5550 -1170 0 0 {name=l661 lab=VSS}
C {capa.sym} 5550 -1050 0 0 {name=Cwire_up_d2 value=2f}
C {lab_pin.sym} 5550 -1080 0 0 {name=l662 lab=up_d2}
C {lab_pin.sym} 5550 -1020 0 0 {name=l663 lab=VSS}
C {capa.sym} 5550 -900 0 0 {name=Cwire_dn_d1 value=2f}
C {lab_pin.sym} 5550 -930 0 0 {name=l664 lab=dn_d1}
C {lab_pin.sym} 5550 -870 0 0 {name=l665 lab=VSS}
C {capa.sym} 5550 -750 0 0 {name=Cwire_dn_d2 value=2f}
C {lab_pin.sym} 5550 -780 0 0 {name=l666 lab=dn_d2}
C {lab_pin.sym} 5550 -720 0 0 {name=l667 lab=VSS}
C {capa.sym} 5550 -600 0 0 {name=Cwire_up_idle value=2f}
C {lab_pin.sym} 5550 -630 0 0 {name=l668 lab=up_idle}
C {lab_pin.sym} 5550 -570 0 0 {name=l669 lab=VSS}
C {capa.sym} 5550 -450 0 0 {name=Cwire_dn_idle value=2f}
C {lab_pin.sym} 5550 -480 0 0 {name=l670 lab=dn_idle}
C {lab_pin.sym} 5550 -420 0 0 {name=l671 lab=VSS}
C {capa.sym} 5550 -300 0 0 {name=Cwire_up_idle_mid value=2f}
C {lab_pin.sym} 5550 -330 0 0 {name=l672 lab=up_idle_mid}
C {lab_pin.sym} 5550 -270 0 0 {name=l673 lab=VSS}
C {capa.sym} 5550 -150 0 0 {name=Cwire_dn_idle_mid value=2f}
C {lab_pin.sym} 5550 -180 0 0 {name=l674 lab=dn_idle_mid}
C {lab_pin.sym} 5550 -120 0 0 {name=l675 lab=VSS}
C {capa.sym} 5550 0 0 0 {name=Cwire_early_n value=2f}
C {lab_pin.sym} 5550 -30 0 0 {name=l676 lab=early_n}
C {lab_pin.sym} 5550 30 0 0 {name=l677 lab=VSS}
C {capa.sym} 5550 150 0 0 {name=Cwire_early_set value=2f}
C {lab_pin.sym} 5550 120 0 0 {name=l678 lab=early_set}
C {lab_pin.sym} 5550 180 0 0 {name=l679 lab=VSS}
C {capa.sym} 5550 300 0 0 {name=Cwire_early_keep_p value=2f}
C {lab_pin.sym} 5550 270 0 0 {name=l680 lab=early_keep_p}
C {lab_pin.sym} 5550 330 0 0 {name=l681 lab=VSS}
C {capa.sym} 5550 450 0 0 {name=Cwire_early_keep_n value=2f}
C {lab_pin.sym} 5550 420 0 0 {name=l682 lab=early_keep_n}
C {lab_pin.sym} 5550 480 0 0 {name=l683 lab=VSS}
C {capa.sym} 5550 600 0 0 {name=Cwire_late_n value=2f}
C {lab_pin.sym} 5550 570 0 0 {name=l684 lab=late_n}
C {lab_pin.sym} 5550 630 0 0 {name=l685 lab=VSS}
C {capa.sym} 5550 750 0 0 {name=Cwire_late_set value=2f}
C {lab_pin.sym} 5550 720 0 0 {name=l686 lab=late_set}
C {lab_pin.sym} 5550 780 0 0 {name=l687 lab=VSS}
C {capa.sym} 5550 900 0 0 {name=Cwire_late_keep_p value=2f}
C {lab_pin.sym} 5550 870 0 0 {name=l688 lab=late_keep_p}
C {lab_pin.sym} 5550 930 0 0 {name=l689 lab=VSS}
C {capa.sym} 5550 1050 0 0 {name=Cwire_late_keep_n value=2f}
C {lab_pin.sym} 5550 1020 0 0 {name=l690 lab=late_keep_n}
C {lab_pin.sym} 5550 1080 0 0 {name=l691 lab=VSS}
C {capa.sym} 5550 1200 0 0 {name=Cwire_flag_clear_n value=2f}
C {lab_pin.sym} 5550 1170 0 0 {name=l692 lab=flag_clear_n}
C {lab_pin.sym} 5550 1230 0 0 {name=l693 lab=VSS}
C {capa.sym} 5550 1350 0 0 {name=Cwire_clear_mid1 value=2f}
C {lab_pin.sym} 5550 1320 0 0 {name=l694 lab=clear_mid1}
C {lab_pin.sym} 5550 1380 0 0 {name=l695 lab=VSS}
C {capa.sym} 5550 1500 0 0 {name=Cwire_clear_mid2 value=2f}
C {lab_pin.sym} 5550 1470 0 0 {name=l696 lab=clear_mid2}
C {lab_pin.sym} 5550 1530 0 0 {name=l697 lab=VSS}
C {capa.sym} 5550 1650 0 0 {name=Cwire_clear_mid3 value=2f}
C {lab_pin.sym} 5550 1620 0 0 {name=l710 lab=clear_mid3}
C {lab_pin.sym} 5550 1680 0 0 {name=l711 lab=VSS}

T {complementary output split} 1180 1330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1400 0 0 {name=M57 W=1.5 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1220 1370 0 0 {name=l401 lab=VDD}
C {lab_pin.sym} 1180 1400 0 0 {name=l402 lab=up_inner}
C {lab_pin.sym} 1220 1430 0 0 {name=l403 lab=up_mid}
C {lab_pin.sym} 1220 1400 0 0 {name=l404 lab=VDD}
T {first of two stages to UP} 1260 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1600 0 0 {name=M58 W=0.51 L=0.2 model=nfet_01v8_lvt}
C {lab_pin.sym} 1220 1570 0 0 {name=l405 lab=up_mid}
C {lab_pin.sym} 1180 1600 0 0 {name=l406 lab=up_inner}
C {lab_pin.sym} 1220 1630 0 0 {name=l407 lab=VSS}
C {lab_pin.sym} 1220 1600 0 0 {name=l408 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=M59 W=0.5 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1220 1770 0 0 {name=l409 lab=up_tg}
C {lab_pin.sym} 1180 1800 0 0 {name=l410 lab=VDD}
C {lab_pin.sym} 1220 1830 0 0 {name=l411 lab=up_inner}
C {lab_pin.sym} 1220 1800 0 0 {name=l412 lab=VSS}
T {pass gate, tracks M57 and M58 over corners} 1260 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2000 0 0 {name=M60 W=1.0 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1220 1970 0 0 {name=l413 lab=up_inner}
C {lab_pin.sym} 1180 2000 0 0 {name=l414 lab=VSS}
C {lab_pin.sym} 1220 2030 0 0 {name=l415 lab=up_tg}
C {lab_pin.sym} 1220 2000 0 0 {name=l416 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1400 0 0 {name=M61 W=1.36 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1820 1370 0 0 {name=l417 lab=VDD}
C {lab_pin.sym} 1780 1400 0 0 {name=l418 lab=dn_inner}
C {lab_pin.sym} 1820 1430 0 0 {name=l419 lab=dn_mid}
C {lab_pin.sym} 1820 1400 0 0 {name=l420 lab=VDD}
T {narrower than M57, DN falls as DNB rises} 1860 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1600 0 0 {name=M62 W=0.51 L=0.2 model=nfet_01v8_lvt}
C {lab_pin.sym} 1820 1570 0 0 {name=l421 lab=dn_mid}
C {lab_pin.sym} 1780 1600 0 0 {name=l422 lab=dn_inner}
C {lab_pin.sym} 1820 1630 0 0 {name=l423 lab=VSS}
C {lab_pin.sym} 1820 1600 0 0 {name=l424 lab=VSS}
T {same as M58} 1860 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1800 0 0 {name=M63 W=0.46 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1820 1770 0 0 {name=l425 lab=dn_tg}
C {lab_pin.sym} 1780 1800 0 0 {name=l426 lab=VDD}
C {lab_pin.sym} 1820 1830 0 0 {name=l427 lab=dn_inner}
C {lab_pin.sym} 1820 1800 0 0 {name=l428 lab=VSS}
T {as M59, trimmed for the DN crossing} 1860 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2000 0 0 {name=M64 W=1.0 L=0.15 model=pfet_01v8}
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
