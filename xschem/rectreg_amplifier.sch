v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -40 -340 2400 -340 {}
T {rectreg_amplifier.sch  Folded-cascode error amplifier with clamped output} -40 -330 0 0 0.6 0.6 {}
L 4 -40 -290 2400 -290 {}
C {devices/ipin.sym} 0 -230 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 150 -230 0 0 {name=p2 lab=INN}
C {devices/opin.sym} 300 -230 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} 450 -230 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 600 -230 0 0 {name=p5 lab=VSS}
C {devices/ipin.sym} 750 -230 0 0 {name=p6 lab=IBIAS}
T {Bias} -40 -160 0 0 0.5 0.5 {}
L 4 -40 -120 280 -120 {}
C {sky130_fd_pr/res_high_po.sym} 120 0 0 0 {name=Rb W=0.35 L=101.93 model=res_high_po spiceprefix=X
comment="0.2 V at 2 uA puts the cascode gate above NB"}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 120 30 0 1 {name=l2 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 100 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 140 0 0 {name=MB0 W=4 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="IBIAS diode, unit of every nfet source"}
C {devices/lab_pin.sym} 140 110 0 1 {name=l4 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 100 140 0 0 {name=l5 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 140 170 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 140 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 280 0 0 {name=MB1 W=4 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="IBIAS diode, unit of every nfet source"}
C {devices/lab_pin.sym} 140 250 0 1 {name=l8 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 100 280 0 0 {name=l9 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 140 310 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 280 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 420 0 0 {name=MBP W=4 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="1 uA into the pfet bias diode"}
C {devices/lab_pin.sym} 140 390 0 1 {name=l12 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 100 420 0 0 {name=l13 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 140 450 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 420 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 560 0 0 {name=MPB W=8 L=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="pfet bias diode, unit of every pfet source"}
C {devices/lab_pin.sym} 140 590 0 1 {name=l16 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 100 560 0 0 {name=l17 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 140 530 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 140 560 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 700 0 0 {name=MBC W=4 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="1 uA for the top cascode bias"}
C {devices/lab_pin.sym} 140 670 0 1 {name=l20 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 100 700 0 0 {name=l21 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 140 730 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 700 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 840 0 0 {name=MBD W=20 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="replica of MPC1 and MPC2 at a similar density"}
C {devices/lab_pin.sym} 140 870 0 1 {name=l24 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 100 840 0 0 {name=l25 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 140 810 0 1 {name=l26 sig_type=std_logic lab=PQ}
C {devices/lab_pin.sym} 140 840 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 120 980 0 0 {name=Rp W=0.35 L=204.85 model=res_high_po spiceprefix=X
comment="0.2 V at 1 uA sets the drop across MP1 and MP2"}
C {devices/lab_pin.sym} 120 950 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 1010 0 1 {name=l29 sig_type=std_logic lab=PQ}
C {devices/lab_pin.sym} 100 980 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {Input stage} 320 -160 0 0 0.5 0.5 {}
L 4 320 -120 640 -120 {}
T {Halves go A B B A with dummies, MS0 and MS1 in the same well} 320 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 0 0 0 {name=MT0 W=8 L=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="tail unit, five give 5 uA"}
C {devices/lab_pin.sym} 500 30 0 1 {name=l31 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 460 0 0 0 {name=l32 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 0 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 140 0 0 {name=MT1 W=8 L=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="tail unit, five give 5 uA"}
C {devices/lab_pin.sym} 500 170 0 1 {name=l35 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 460 140 0 0 {name=l36 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 500 110 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 140 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 280 0 0 {name=MT2 W=8 L=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="tail unit, five give 5 uA"}
C {devices/lab_pin.sym} 500 310 0 1 {name=l39 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 460 280 0 0 {name=l40 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 500 250 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 280 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 420 0 0 {name=MT3 W=8 L=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="tail unit, five give 5 uA"}
C {devices/lab_pin.sym} 500 450 0 1 {name=l43 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 460 420 0 0 {name=l44 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 500 390 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 420 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 560 0 0 {name=MT4 W=8 L=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="tail unit, five give 5 uA"}
C {devices/lab_pin.sym} 500 590 0 1 {name=l47 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 460 560 0 0 {name=l48 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 500 530 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 560 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 700 0 0 {name=MIP0 W=20 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="INP half, weak inversion for gm near 50 uS"}
C {devices/lab_pin.sym} 500 730 0 1 {name=l51 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 460 700 0 0 {name=l52 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 500 670 0 1 {name=l53 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 500 700 0 1 {name=l54 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 840 0 0 {name=MIP1 W=20 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="INP half, weak inversion for gm near 50 uS"}
C {devices/lab_pin.sym} 500 870 0 1 {name=l55 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 460 840 0 0 {name=l56 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 500 810 0 1 {name=l57 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 500 840 0 1 {name=l58 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 980 0 0 {name=MIN0 W=20 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="INN half, weak inversion for gm near 50 uS"}
C {devices/lab_pin.sym} 500 1010 0 1 {name=l59 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 460 980 0 0 {name=l60 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 500 950 0 1 {name=l61 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 500 980 0 1 {name=l62 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 1120 0 0 {name=MIN1 W=20 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="INN half, weak inversion for gm near 50 uS"}
C {devices/lab_pin.sym} 500 1150 0 1 {name=l63 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 460 1120 0 0 {name=l64 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 500 1090 0 1 {name=l65 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 500 1120 0 1 {name=l66 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 1260 0 0 {name=MS0 W=20 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="same as an input half, so the supply threshold is a ratio"}
C {devices/lab_pin.sym} 500 1290 0 1 {name=l67 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 460 1260 0 0 {name=l68 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 500 1230 0 1 {name=l69 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 500 1260 0 1 {name=l70 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 1400 0 0 {name=MS1 W=20 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="same as an input half, so the supply threshold is a ratio"}
C {devices/lab_pin.sym} 500 1430 0 1 {name=l71 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 460 1400 0 0 {name=l72 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 500 1370 0 1 {name=l73 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 500 1400 0 1 {name=l74 sig_type=std_logic lab=TAIL}
T {Folded cascode} 680 -160 0 0 0.5 0.5 {}
L 4 680 -120 1000 -120 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 0 0 0 {name=MNL0 W=4 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="sink unit, four set the 4 uA output limit"}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l75 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l76 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 860 30 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 0 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 140 0 0 {name=MNL1 W=4 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="sink unit, four set the 4 uA output limit"}
C {devices/lab_pin.sym} 860 110 0 1 {name=l79 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 820 140 0 0 {name=l80 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 860 170 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 140 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 280 0 0 {name=MNL2 W=4 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="sink unit, four set the 4 uA output limit"}
C {devices/lab_pin.sym} 860 250 0 1 {name=l83 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 820 280 0 0 {name=l84 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 860 310 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 280 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 420 0 0 {name=MNL3 W=4 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="sink unit, four set the 4 uA output limit"}
C {devices/lab_pin.sym} 860 390 0 1 {name=l87 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 820 420 0 0 {name=l88 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 860 450 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 420 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 560 0 0 {name=MNR0 W=4 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="sink unit, four set the 4 uA output limit"}
C {devices/lab_pin.sym} 860 530 0 1 {name=l91 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 820 560 0 0 {name=l92 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 860 590 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 560 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 700 0 0 {name=MNR1 W=4 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="sink unit, four set the 4 uA output limit"}
C {devices/lab_pin.sym} 860 670 0 1 {name=l95 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 820 700 0 0 {name=l96 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 860 730 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 700 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 840 0 0 {name=MNR2 W=4 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="sink unit, four set the 4 uA output limit"}
C {devices/lab_pin.sym} 860 810 0 1 {name=l99 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 820 840 0 0 {name=l100 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 860 870 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 840 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 980 0 0 {name=MNR3 W=4 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="sink unit, four set the 4 uA output limit"}
C {devices/lab_pin.sym} 860 950 0 1 {name=l103 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 820 980 0 0 {name=l104 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 860 1010 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 980 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 1120 0 0 {name=MNC1 W=8 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="wide for a low Vdsat above F1"}
C {devices/lab_pin.sym} 860 1090 0 1 {name=l107 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 820 1120 0 0 {name=l108 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 860 1150 0 1 {name=l109 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 860 1120 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 1260 0 0 {name=MNC2 W=8 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="wide so OUT reaches the low clamp"}
C {devices/lab_pin.sym} 860 1230 0 1 {name=l111 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 820 1260 0 0 {name=l112 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 860 1290 0 1 {name=l113 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 860 1260 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 1400 0 0 {name=MP1 W=20 L=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="mirror, wide for 0.2 V of headroom"}
C {devices/lab_pin.sym} 860 1430 0 1 {name=l115 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l116 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 860 1370 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 1400 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 1540 0 0 {name=MP2 W=20 L=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="mirror, wide for 0.2 V of headroom"}
C {devices/lab_pin.sym} 860 1570 0 1 {name=l119 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 820 1540 0 0 {name=l120 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 860 1510 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 1540 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 1680 0 0 {name=MPC1 W=20 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="cascode, wide so OUT reaches the high clamp"}
C {devices/lab_pin.sym} 860 1710 0 1 {name=l123 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 820 1680 0 0 {name=l124 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 860 1650 0 1 {name=l125 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 860 1680 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 1820 0 0 {name=MPC2 W=20 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="cascode, wide so OUT reaches the high clamp"}
C {devices/lab_pin.sym} 860 1850 0 1 {name=l127 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 820 1820 0 0 {name=l128 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 860 1790 0 1 {name=l129 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 860 1820 0 1 {name=l130 sig_type=std_logic lab=VDD}
T {Divider} 1040 -160 0 0 0.5 0.5 {}
L 4 1040 -120 1360 -120 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RD0 W=0.35 L=225.44 model=res_high_po spiceprefix=X
comment="unit, 15 units draw 1 uA"}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l132 sig_type=std_logic lab=DIV0}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 140 0 0 {name=RD1 W=0.35 L=225.44 model=res_high_po spiceprefix=X
comment="unit, 15 units draw 1 uA"}
C {devices/lab_pin.sym} 1200 110 0 1 {name=l134 sig_type=std_logic lab=DIV0}
C {devices/lab_pin.sym} 1200 170 0 1 {name=l135 sig_type=std_logic lab=DIV1}
C {devices/lab_pin.sym} 1180 140 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 280 0 0 {name=RD2 W=0.35 L=225.44 model=res_high_po spiceprefix=X
comment="unit, 15 units draw 1 uA"}
C {devices/lab_pin.sym} 1200 250 0 1 {name=l137 sig_type=std_logic lab=DIV1}
C {devices/lab_pin.sym} 1200 310 0 1 {name=l138 sig_type=std_logic lab=DIV2}
C {devices/lab_pin.sym} 1180 280 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 420 0 0 {name=RD3 W=0.35 L=39.77 model=res_high_po spiceprefix=X
comment="0.18 of a unit, places the TAPL tap"}
C {devices/lab_pin.sym} 1200 390 0 1 {name=l140 sig_type=std_logic lab=DIV2}
C {devices/lab_pin.sym} 1200 450 0 1 {name=l141 sig_type=std_logic lab=TAPL}
C {devices/lab_pin.sym} 1180 420 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 560 0 0 {name=RD4 W=0.35 L=184.68 model=res_high_po spiceprefix=X
comment="0.82 of a unit, places the TAPL tap"}
C {devices/lab_pin.sym} 1200 530 0 1 {name=l143 sig_type=std_logic lab=TAPL}
C {devices/lab_pin.sym} 1200 590 0 1 {name=l144 sig_type=std_logic lab=DIV4}
C {devices/lab_pin.sym} 1180 560 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 700 0 0 {name=RD5 W=0.35 L=225.44 model=res_high_po spiceprefix=X
comment="unit, 15 units draw 1 uA"}
C {devices/lab_pin.sym} 1200 670 0 1 {name=l146 sig_type=std_logic lab=DIV4}
C {devices/lab_pin.sym} 1200 730 0 1 {name=l147 sig_type=std_logic lab=DIV5}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 840 0 0 {name=RD6 W=0.35 L=225.44 model=res_high_po spiceprefix=X
comment="unit, 15 units draw 1 uA"}
C {devices/lab_pin.sym} 1200 810 0 1 {name=l149 sig_type=std_logic lab=DIV5}
C {devices/lab_pin.sym} 1200 870 0 1 {name=l150 sig_type=std_logic lab=DIV6}
C {devices/lab_pin.sym} 1180 840 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 980 0 0 {name=RD7 W=0.35 L=225.44 model=res_high_po spiceprefix=X
comment="unit, 15 units draw 1 uA"}
C {devices/lab_pin.sym} 1200 950 0 1 {name=l152 sig_type=std_logic lab=DIV6}
C {devices/lab_pin.sym} 1200 1010 0 1 {name=l153 sig_type=std_logic lab=DIV7}
C {devices/lab_pin.sym} 1180 980 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 1120 0 0 {name=RD8 W=0.35 L=27.32 model=res_high_po spiceprefix=X
comment="0.125 of a unit, places the SENSE tap"}
C {devices/lab_pin.sym} 1200 1090 0 1 {name=l155 sig_type=std_logic lab=DIV7}
C {devices/lab_pin.sym} 1200 1150 0 1 {name=l156 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 1180 1120 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 1260 0 0 {name=RD9 W=0.35 L=197.13 model=res_high_po spiceprefix=X
comment="0.875 of a unit, places the SENSE tap"}
C {devices/lab_pin.sym} 1200 1230 0 1 {name=l158 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 1200 1290 0 1 {name=l159 sig_type=std_logic lab=DIV9}
C {devices/lab_pin.sym} 1180 1260 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 1400 0 0 {name=RD10 W=0.35 L=225.44 model=res_high_po spiceprefix=X
comment="unit, 15 units draw 1 uA"}
C {devices/lab_pin.sym} 1200 1370 0 1 {name=l161 sig_type=std_logic lab=DIV9}
C {devices/lab_pin.sym} 1200 1430 0 1 {name=l162 sig_type=std_logic lab=DIV10}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 1540 0 0 {name=RD11 W=0.35 L=225.44 model=res_high_po spiceprefix=X
comment="unit, 15 units draw 1 uA"}
C {devices/lab_pin.sym} 1200 1510 0 1 {name=l164 sig_type=std_logic lab=DIV10}
C {devices/lab_pin.sym} 1200 1570 0 1 {name=l165 sig_type=std_logic lab=DIV11}
C {devices/lab_pin.sym} 1180 1540 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 1680 0 0 {name=RD12 W=0.35 L=225.44 model=res_high_po spiceprefix=X
comment="unit, 15 units draw 1 uA"}
C {devices/lab_pin.sym} 1200 1650 0 1 {name=l167 sig_type=std_logic lab=DIV11}
C {devices/lab_pin.sym} 1200 1710 0 1 {name=l168 sig_type=std_logic lab=DIV12}
C {devices/lab_pin.sym} 1180 1680 0 0 {name=l169 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 1820 0 0 {name=RD13 W=0.35 L=225.44 model=res_high_po spiceprefix=X
comment="unit, 15 units draw 1 uA"}
C {devices/lab_pin.sym} 1200 1790 0 1 {name=l170 sig_type=std_logic lab=DIV12}
C {devices/lab_pin.sym} 1200 1850 0 1 {name=l171 sig_type=std_logic lab=DIV13}
C {devices/lab_pin.sym} 1180 1820 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 1960 0 0 {name=RD14 W=0.35 L=225.44 model=res_high_po spiceprefix=X
comment="unit, 15 units draw 1 uA"}
C {devices/lab_pin.sym} 1200 1930 0 1 {name=l173 sig_type=std_logic lab=DIV13}
C {devices/lab_pin.sym} 1200 1990 0 1 {name=l174 sig_type=std_logic lab=DIV14}
C {devices/lab_pin.sym} 1180 1960 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 2100 0 0 {name=RD15 W=0.35 L=32.98 model=res_high_po spiceprefix=X
comment="0.15 of a unit, places the TAPH tap"}
C {devices/lab_pin.sym} 1200 2070 0 1 {name=l176 sig_type=std_logic lab=DIV14}
C {devices/lab_pin.sym} 1200 2130 0 1 {name=l177 sig_type=std_logic lab=TAPH}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 2240 0 0 {name=RD16 W=0.35 L=191.47 model=res_high_po spiceprefix=X
comment="0.85 of a unit, places the TAPH tap"}
C {devices/lab_pin.sym} 1200 2210 0 1 {name=l179 sig_type=std_logic lab=TAPH}
C {devices/lab_pin.sym} 1200 2270 0 1 {name=l180 sig_type=std_logic lab=DIV16}
C {devices/lab_pin.sym} 1180 2240 0 0 {name=l181 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 2380 0 0 {name=RD17 W=0.35 L=225.44 model=res_high_po spiceprefix=X
comment="unit, 15 units draw 1 uA"}
C {devices/lab_pin.sym} 1200 2350 0 1 {name=l182 sig_type=std_logic lab=DIV16}
C {devices/lab_pin.sym} 1200 2410 0 1 {name=l183 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 2380 0 0 {name=l184 sig_type=std_logic lab=VSS}
T {Low clamp} 1400 -160 0 0 0.5 0.5 {}
L 4 1400 -120 1720 -120 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 0 0 0 {name=MTL0 W=8 L=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="comparator tail unit, two give 2 uA"}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l185 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l186 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l187 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l188 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 140 0 0 {name=MTL1 W=8 L=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="comparator tail unit, two give 2 uA"}
C {devices/lab_pin.sym} 1580 170 0 1 {name=l189 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 1540 140 0 0 {name=l190 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1580 110 0 1 {name=l191 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 140 0 1 {name=l192 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 280 0 0 {name=MLA W=4 L=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="small gate load on OUT, body at VDD lifts TL"}
C {devices/lab_pin.sym} 1580 310 0 1 {name=l193 sig_type=std_logic lab=XL}
C {devices/lab_pin.sym} 1540 280 0 0 {name=l194 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1580 250 0 1 {name=l195 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 1580 280 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 420 0 0 {name=MLB W=4 L=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="matches MLA"}
C {devices/lab_pin.sym} 1580 450 0 1 {name=l197 sig_type=std_logic lab=YL}
C {devices/lab_pin.sym} 1540 420 0 0 {name=l198 sig_type=std_logic lab=TAPL}
C {devices/lab_pin.sym} 1580 390 0 1 {name=l199 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 1580 420 0 1 {name=l200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 560 0 0 {name=MLM W=4 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="mirror diode, small so its pole stays high"}
C {devices/lab_pin.sym} 1580 530 0 1 {name=l201 sig_type=std_logic lab=YL}
C {devices/lab_pin.sym} 1540 560 0 0 {name=l202 sig_type=std_logic lab=YL}
C {devices/lab_pin.sym} 1580 590 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 560 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 700 0 0 {name=MLN W=4 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="matches MLM"}
C {devices/lab_pin.sym} 1580 670 0 1 {name=l205 sig_type=std_logic lab=XL}
C {devices/lab_pin.sym} 1540 700 0 0 {name=l206 sig_type=std_logic lab=YL}
C {devices/lab_pin.sym} 1580 730 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 700 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 840 0 0 {name=CXL W=7 L=7 model=cap_mim_m3_1 spiceprefix=X
comment="100 fF, 70 degrees of margin in the clamp loop"}
C {devices/lab_pin.sym} 1560 810 0 1 {name=l209 sig_type=std_logic lab=XL}
C {devices/lab_pin.sym} 1560 870 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 980 0 0 {name=MFL W=4 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="follower sized for the 4 uA output limit"}
C {devices/lab_pin.sym} 1580 950 0 1 {name=l211 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1540 980 0 0 {name=l212 sig_type=std_logic lab=XL}
C {devices/lab_pin.sym} 1580 1010 0 1 {name=l213 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1580 980 0 1 {name=l214 sig_type=std_logic lab=VSS}
T {High clamp} 1760 -160 0 0 0.5 0.5 {}
L 4 1760 -120 2080 -120 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1920 0 0 0 {name=MTH0 W=4 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="comparator tail unit, two give 2 uA"}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l215 sig_type=std_logic lab=TH}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l216 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l217 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l218 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1920 140 0 0 {name=MTH1 W=4 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="comparator tail unit, two give 2 uA"}
C {devices/lab_pin.sym} 1940 110 0 1 {name=l219 sig_type=std_logic lab=TH}
C {devices/lab_pin.sym} 1900 140 0 0 {name=l220 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1940 170 0 1 {name=l221 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1940 140 0 1 {name=l222 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1920 280 0 0 {name=MHA W=4 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="small gate load on OUT"}
C {devices/lab_pin.sym} 1940 250 0 1 {name=l223 sig_type=std_logic lab=XH}
C {devices/lab_pin.sym} 1900 280 0 0 {name=l224 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1940 310 0 1 {name=l225 sig_type=std_logic lab=TH}
C {devices/lab_pin.sym} 1940 280 0 1 {name=l226 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1920 420 0 0 {name=MHB W=4 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="matches MHA"}
C {devices/lab_pin.sym} 1940 390 0 1 {name=l227 sig_type=std_logic lab=YH}
C {devices/lab_pin.sym} 1900 420 0 0 {name=l228 sig_type=std_logic lab=TAPH}
C {devices/lab_pin.sym} 1940 450 0 1 {name=l229 sig_type=std_logic lab=TH}
C {devices/lab_pin.sym} 1940 420 0 1 {name=l230 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1920 560 0 0 {name=MHM W=4 L=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="mirror diode, small so its pole stays high"}
C {devices/lab_pin.sym} 1940 590 0 1 {name=l231 sig_type=std_logic lab=YH}
C {devices/lab_pin.sym} 1900 560 0 0 {name=l232 sig_type=std_logic lab=YH}
C {devices/lab_pin.sym} 1940 530 0 1 {name=l233 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1940 560 0 1 {name=l234 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1920 700 0 0 {name=MHN W=4 L=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="matches MHM"}
C {devices/lab_pin.sym} 1940 730 0 1 {name=l235 sig_type=std_logic lab=XH}
C {devices/lab_pin.sym} 1900 700 0 0 {name=l236 sig_type=std_logic lab=YH}
C {devices/lab_pin.sym} 1940 670 0 1 {name=l237 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1940 700 0 1 {name=l238 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 840 0 0 {name=CXH W=7 L=7 model=cap_mim_m3_1 spiceprefix=X
comment="100 fF, 60 degrees of margin in the clamp loop"}
C {devices/lab_pin.sym} 1920 810 0 1 {name=l239 sig_type=std_logic lab=XH}
C {devices/lab_pin.sym} 1920 870 0 1 {name=l240 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1920 980 0 0 {name=MFH W=8 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="follower sized for the 4 uA output limit"}
C {devices/lab_pin.sym} 1940 1010 0 1 {name=l241 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 980 0 0 {name=l242 sig_type=std_logic lab=XH}
C {devices/lab_pin.sym} 1940 950 0 1 {name=l243 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1940 980 0 1 {name=l244 sig_type=std_logic lab=OUT}
T {Compensation} 2120 -160 0 0 0.5 0.5 {}
L 4 2120 -120 2440 -120 {}
C {sky130_fd_pr/res_high_po.sym} 2280 0 0 0 {name=Rc W=0.35 L=1027.2 model=res_high_po spiceprefix=X
comment="1 Mohm: gm Rc near 45, for 20 dB of skip-mode rejection"}
C {devices/lab_pin.sym} 2280 -30 0 1 {name=l245 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2280 30 0 1 {name=l246 sig_type=std_logic lab=RCM}
C {devices/lab_pin.sym} 2260 0 0 0 {name=l247 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 140 0 0 {name=Cc W=27.2 L=27.2 model=cap_mim_m3_1 spiceprefix=X
comment="1.5 pF: zero near 100 kHz, settling tail of 1.5 us"}
C {devices/lab_pin.sym} 2280 110 0 1 {name=l248 sig_type=std_logic lab=RCM}
C {devices/lab_pin.sym} 2280 170 0 1 {name=l249 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2280 280 0 0 {name=CW1 value=10f
comment="wire estimate"}
C {devices/lab_pin.sym} 2280 250 0 1 {name=l250 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2280 310 0 1 {name=l251 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2280 420 0 0 {name=CW2 value=5f
comment="wire estimate"}
C {devices/lab_pin.sym} 2280 390 0 1 {name=l252 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 2280 450 0 1 {name=l253 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2280 560 0 0 {name=CW3 value=5f
comment="wire estimate"}
C {devices/lab_pin.sym} 2280 530 0 1 {name=l254 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 2280 590 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2280 700 0 0 {name=CW4 value=5f
comment="wire estimate"}
C {devices/lab_pin.sym} 2280 670 0 1 {name=l256 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2280 730 0 1 {name=l257 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2280 840 0 0 {name=CW5 value=5f
comment="wire estimate"}
C {devices/lab_pin.sym} 2280 810 0 1 {name=l258 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 2280 870 0 1 {name=l259 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2280 980 0 0 {name=CW6 value=5f
comment="wire estimate"}
C {devices/lab_pin.sym} 2280 950 0 1 {name=l260 sig_type=std_logic lab=TAPL}
C {devices/lab_pin.sym} 2280 1010 0 1 {name=l261 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2280 1120 0 0 {name=CW7 value=5f
comment="wire estimate"}
C {devices/lab_pin.sym} 2280 1090 0 1 {name=l262 sig_type=std_logic lab=TAPH}
C {devices/lab_pin.sym} 2280 1150 0 1 {name=l263 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2280 1260 0 0 {name=CW8 value=5f
comment="wire estimate"}
C {devices/lab_pin.sym} 2280 1230 0 1 {name=l264 sig_type=std_logic lab=XL}
C {devices/lab_pin.sym} 2280 1290 0 1 {name=l265 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2280 1400 0 0 {name=CW9 value=5f
comment="wire estimate"}
C {devices/lab_pin.sym} 2280 1370 0 1 {name=l266 sig_type=std_logic lab=XH}
C {devices/lab_pin.sym} 2280 1430 0 1 {name=l267 sig_type=std_logic lab=VSS}
