v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------} -600 -620 0 0 0.3 0.3 {}
T {outbuf.sch   gated clock driver into 0.5 pF} -600 -600 0 0 0.3 0.3 {}
T {---------------------------------------} -600 -580 0 0 0.3 0.3 {}
C {ipin.sym} -500 -480 0 0 {name=p1 lab=CKI}
C {ipin.sym} -500 -440 0 0 {name=p2 lab=EN}
C {opin.sym} -380 -480 0 0 {name=p3 lab=CLKOUT}
C {iopin.sym} -500 -400 0 0 {name=p4 lab=VDD}
C {iopin.sym} -500 -360 0 0 {name=p5 lab=VSS}
T {clock phases} -40 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 W=0.84 L=0.15 model=pfet_01v8}
T {ring tap load, fixed} 60 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=CKI}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=clk_b}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M2 W=0.42 L=0.15 model=nfet_01v8}
T {ring tap load, fixed} 60 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=clk_b}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=CKI}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M3 W=1 L=0.15 model=pfet_01v8}
T {weak, gate opens after latch shuts} 360 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -330 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l10 lab=clk_b}
C {lab_pin.sym} 320 -270 0 0 {name=l11 lab=clk}
C {lab_pin.sym} 320 -300 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M4 W=1.5 L=0.15 model=nfet_01v8}
T {fast fall, gate shuts before latch opens} 360 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -130 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 280 -100 0 0 {name=l14 lab=clk_b}
C {lab_pin.sym} 320 -70 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -100 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M5 W=0.42 L=0.15 model=pfet_01v8}
T {minimum, static input} 660 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -330 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 620 -270 0 0 {name=l19 lab=en_b}
C {lab_pin.sym} 620 -300 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M6 W=0.42 L=0.15 model=nfet_01v8}
T {minimum, static input} 660 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -130 0 0 {name=l21 lab=en_b}
C {lab_pin.sym} 580 -100 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 620 -70 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 620 -100 0 0 {name=l24 lab=VSS}
T {enable latch, open while CKI low} 860 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=M7 W=1.5 L=0.15 model=nfet_01v8}
T {clocked on clk_b only} 960 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -130 0 0 {name=l25 lab=en_latch_b}
C {lab_pin.sym} 880 -100 0 0 {name=l26 lab=clk_b}
C {lab_pin.sym} 920 -70 0 0 {name=l27 lab=set_tail}
C {lab_pin.sym} 920 -100 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M8 W=4 L=0.15 model=nfet_01v8}
T {overrides the keeper pair} 960 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 70 0 0 {name=l29 lab=set_tail}
C {lab_pin.sym} 880 100 0 0 {name=l30 lab=EN}
C {lab_pin.sym} 920 130 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 920 100 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=M9 W=1.5 L=0.15 model=nfet_01v8}
T {clocked on clk_b only} 1260 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -130 0 0 {name=l33 lab=en_latch}
C {lab_pin.sym} 1180 -100 0 0 {name=l34 lab=clk_b}
C {lab_pin.sym} 1220 -70 0 0 {name=l35 lab=reset_tail}
C {lab_pin.sym} 1220 -100 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M10 W=4 L=0.15 model=nfet_01v8}
T {overrides the keeper pair} 1260 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 70 0 0 {name=l37 lab=reset_tail}
C {lab_pin.sym} 1180 100 0 0 {name=l38 lab=en_b}
C {lab_pin.sym} 1220 130 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 100 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=M11 W=3 L=0.15 model=pfet_01v8}
T {drives NAND foot, loses to M9 stack} 1560 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -330 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1480 -300 0 0 {name=l42 lab=en_latch_b}
C {lab_pin.sym} 1520 -270 0 0 {name=l43 lab=en_latch}
C {lab_pin.sym} 1520 -300 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -100 0 0 {name=M12 W=2 L=0.15 model=nfet_01v8}
T {fast regeneration} 1560 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -130 0 0 {name=l45 lab=en_latch}
C {lab_pin.sym} 1480 -100 0 0 {name=l46 lab=en_latch_b}
C {lab_pin.sym} 1520 -70 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1520 -100 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=M13 W=1 L=0.15 model=pfet_01v8}
T {loses to M7 stack} 1860 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -330 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1780 -300 0 0 {name=l50 lab=en_latch}
C {lab_pin.sym} 1820 -270 0 0 {name=l51 lab=en_latch_b}
C {lab_pin.sym} 1820 -300 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=M14 W=2 L=0.15 model=nfet_01v8}
T {fast regeneration} 1860 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -130 0 0 {name=l53 lab=en_latch_b}
C {lab_pin.sym} 1780 -100 0 0 {name=l54 lab=en_latch}
C {lab_pin.sym} 1820 -70 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1820 -100 0 0 {name=l56 lab=VSS}
T {clock gate and driver} 2060 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=M15 W=3.5 L=0.15 model=pfet_01v8}
T {slowed to balance duty} 2160 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -330 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 2080 -300 0 0 {name=l58 lab=clk}
C {lab_pin.sym} 2120 -270 0 0 {name=l59 lab=out_b}
C {lab_pin.sym} 2120 -300 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=M16 W=0.42 L=0.15 model=pfet_01v8}
T {minimum, holds out_b when disabled} 2460 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -330 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 2380 -300 0 0 {name=l62 lab=en_latch}
C {lab_pin.sym} 2420 -270 0 0 {name=l63 lab=out_b}
C {lab_pin.sym} 2420 -300 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -100 0 0 {name=M17 W=8 L=0.15 nf=2 model=nfet_01v8}
T {stack drives the 56 um driver} 2160 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -130 0 0 {name=l65 lab=out_b}
C {lab_pin.sym} 2080 -100 0 0 {name=l66 lab=clk}
C {lab_pin.sym} 2120 -70 0 0 {name=l67 lab=nand_tail}
C {lab_pin.sym} 2120 -100 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=M18 W=3 L=0.15 model=nfet_01v8}
T {static foot, light latch load} 2160 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 70 0 0 {name=l69 lab=nand_tail}
C {lab_pin.sym} 2080 100 0 0 {name=l70 lab=en_latch}
C {lab_pin.sym} 2120 130 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2120 100 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -300 0 0 {name=M19 W=40 L=0.15 nf=8 model=pfet_01v8}
T {CLKOUT edge below 150 ps} 2760 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2720 -330 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 2680 -300 0 0 {name=l74 lab=out_b}
C {lab_pin.sym} 2720 -270 0 0 {name=l75 lab=CLKOUT}
C {lab_pin.sym} 2720 -300 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -100 0 0 {name=M20 W=16 L=0.15 nf=4 model=nfet_01v8}
T {CLKOUT edge below 150 ps} 2760 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2720 -130 0 0 {name=l77 lab=CLKOUT}
C {lab_pin.sym} 2680 -100 0 0 {name=l78 lab=out_b}
C {lab_pin.sym} 2720 -70 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 2720 -100 0 0 {name=l80 lab=VSS}
T {wire loads} 260 220 0 0 0.25 0.25 {}
C {capa.sym} 300 330 0 0 {name=Cwire_clk_b value=2f}
C {lab_pin.sym} 300 300 0 0 {name=l81 lab=clk_b}
C {lab_pin.sym} 300 360 0 0 {name=l82 lab=VSS}
C {capa.sym} 500 330 0 0 {name=Cwire_clk value=3f}
T {runs to the gate, about 30 um} 520 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 300 0 0 {name=l83 lab=clk}
C {lab_pin.sym} 500 360 0 0 {name=l84 lab=VSS}
C {capa.sym} 700 330 0 0 {name=Cwire_en_b value=2f}
C {lab_pin.sym} 700 300 0 0 {name=l85 lab=en_b}
C {lab_pin.sym} 700 360 0 0 {name=l86 lab=VSS}
C {capa.sym} 900 330 0 0 {name=Cwire_set_tail value=2f}
C {lab_pin.sym} 900 300 0 0 {name=l87 lab=set_tail}
C {lab_pin.sym} 900 360 0 0 {name=l88 lab=VSS}
C {capa.sym} 1100 330 0 0 {name=Cwire_reset_tail value=2f}
C {lab_pin.sym} 1100 300 0 0 {name=l89 lab=reset_tail}
C {lab_pin.sym} 1100 360 0 0 {name=l90 lab=VSS}
C {capa.sym} 1300 330 0 0 {name=Cwire_en_latch_b value=2f}
C {lab_pin.sym} 1300 300 0 0 {name=l91 lab=en_latch_b}
C {lab_pin.sym} 1300 360 0 0 {name=l92 lab=VSS}
C {capa.sym} 1500 330 0 0 {name=Cwire_en_latch value=2f}
C {lab_pin.sym} 1500 300 0 0 {name=l93 lab=en_latch}
C {lab_pin.sym} 1500 360 0 0 {name=l94 lab=VSS}
C {capa.sym} 1700 330 0 0 {name=Cwire_nand_tail value=2f}
C {lab_pin.sym} 1700 300 0 0 {name=l95 lab=nand_tail}
C {lab_pin.sym} 1700 360 0 0 {name=l96 lab=VSS}
C {capa.sym} 1900 330 0 0 {name=Cwire_out_b value=4f}
T {spans the wide driver, about 40 um} 1920 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 300 0 0 {name=l97 lab=out_b}
C {lab_pin.sym} 1900 360 0 0 {name=l98 lab=VSS}
C {capa.sym} 2100 330 0 0 {name=Cwire_clkout value=5f}
C {lab_pin.sym} 2100 300 0 0 {name=l99 lab=CLKOUT}
C {lab_pin.sym} 2100 360 0 0 {name=l100 lab=VSS}
