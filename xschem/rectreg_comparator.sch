v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -200 0 0 {name=p1 lab=VIN}
C {devices/ipin.sym} -600 -170 0 0 {name=p2 lab=VOUT}
C {devices/iopin.sym} -600 -140 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -600 -110 0 0 {name=p4 lab=VSS}
C {devices/iopin.sym} -600 -80 0 0 {name=p5 lab=W}
C {devices/ipin.sym} -600 -50 0 0 {name=p6 lab=IBIAS}
C {devices/ipin.sym} -600 -20 0 0 {name=p7 lab=VCTRL}
C {devices/ipin.sym} -600 10 0 0 {name=p8 lab=READY}
C {devices/opin.sym} -450 40 0 0 {name=p9 lab=GATE}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RRS W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {10k: 10 mV of shift per uA} -40 40 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 0 0 0 {name=MIA W=5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 30 0 1 {name=l4 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 280 0 0 1 {name=l7 sig_type=std_logic lab=W}
T {sense device, matched to IB} 220 40 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 0 0 0 {name=MIB W=5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 30 0 1 {name=l8 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 540 0 0 1 {name=l11 sig_type=std_logic lab=W}
T {reference device at the rail} 480 40 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 0 0 0 {name=MBD W=2 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l12 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 800 30 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 800 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {2 uA diode} 740 40 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 0 0 0 {name=MSB W=20 L=1 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l16 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {40 uA into IB} 1000 40 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 0 0 0 {name=MSA1 W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l20 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {2 uA arm sink: -0.4 V threshold} 1260 40 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 180 0 0 {name=MSA2 W=10 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 150 0 1 {name=l24 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l25 sig_type=std_logic lab=XS}
C {devices/lab_pin.sym} -20 180 0 0 {name=l26 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 180 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {20 uA more while on: turn-off offset} -40 220 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 180 0 0 {name=MSW2 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 150 0 1 {name=l28 sig_type=std_logic lab=XS}
C {devices/lab_pin.sym} 280 210 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 180 0 0 {name=l30 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 280 180 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {offset switch} 220 220 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 180 0 0 {name=MSH W=20 L=1 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 150 0 1 {name=l32 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 540 210 0 1 {name=l33 sig_type=std_logic lab=SHS}
C {devices/lab_pin.sym} 500 180 0 0 {name=l34 sig_type=std_logic lab=VCTRL}
C {devices/lab_pin.sym} 540 180 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {shift transconductor, wide for a low Vgs} 480 220 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 780 180 0 0 {name=RRD W=0.35 L=4.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 150 0 1 {name=l36 sig_type=std_logic lab=SHS}
C {devices/lab_pin.sym} 780 210 0 1 {name=l37 sig_type=std_logic lab=SHD}
C {devices/lab_pin.sym} 760 180 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {5k against RS: shift gain 2} 740 220 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 180 0 0 {name=MSWS W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 150 0 1 {name=l39 sig_type=std_logic lab=SHD}
C {devices/lab_pin.sym} 1060 210 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 180 0 0 {name=l41 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 1060 180 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {shift off while on} 1000 220 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 180 0 0 {name=MX1P W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 210 0 1 {name=l43 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1320 150 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 180 0 0 {name=l45 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1320 180 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {first inverter} 1260 220 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 360 0 0 {name=MX1N W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l47 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 20 390 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 360 0 0 {name=l49 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 20 360 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {first inverter} -40 400 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 360 0 0 {name=MRAN W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 330 0 1 {name=l51 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 280 390 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 360 0 0 {name=l53 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 280 360 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {trips near 0.8 V} 220 400 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 360 0 0 {name=MRAP W=0.5 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 390 0 1 {name=l55 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 540 330 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 360 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 360 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {weak load} 480 400 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 360 0 0 {name=MARN W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 330 0 1 {name=l59 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 800 390 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 360 0 0 {name=l61 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 800 360 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {arm while VIN is low} 740 400 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 360 0 0 {name=MARP W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 390 0 1 {name=l63 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 1060 330 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 360 0 0 {name=l65 sig_type=std_logic lab=ONDB}
C {devices/lab_pin.sym} 1060 360 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {disarm once the latch has settled} 1000 400 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 360 0 0 {name=MST1 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 390 0 1 {name=l67 sig_type=std_logic lab=SM}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 360 0 0 {name=l69 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 1320 360 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {set while armed} 1260 400 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 540 0 0 {name=MST2 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l71 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 20 510 0 1 {name=l72 sig_type=std_logic lab=SM}
C {devices/lab_pin.sym} -20 540 0 0 {name=l73 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 20 540 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {set on crossing} -40 580 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 540 0 0 {name=MRT1 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 510 0 1 {name=l75 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 280 570 0 1 {name=l76 sig_type=std_logic lab=RM}
C {devices/lab_pin.sym} 240 540 0 0 {name=l77 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 280 540 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {reset on crossing} 220 580 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 540 0 0 {name=MRT2 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 510 0 1 {name=l79 sig_type=std_logic lab=RM}
C {devices/lab_pin.sym} 540 570 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 540 0 0 {name=l81 sig_type=std_logic lab=OND}
C {devices/lab_pin.sym} 540 540 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {reset after blanking} 480 580 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 540 0 0 {name=MONP W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 1 {name=l83 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 800 510 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 540 0 0 {name=l85 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 800 540 0 1 {name=l86 sig_type=std_logic lab=VDD}
T {latch output} 740 580 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 540 0 0 {name=MONN W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 510 0 1 {name=l87 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 540 0 0 {name=l89 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1060 540 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {latch output} 1000 580 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 540 0 0 {name=MKPP W=0.5 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l91 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1320 510 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 540 0 0 {name=l93 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 1320 540 0 1 {name=l94 sig_type=std_logic lab=VDD}
T {weak keeper} 1260 580 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 720 0 0 {name=MKPN W=0.5 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 1 {name=l95 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 20 750 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 720 0 0 {name=l97 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 20 720 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {weak keeper} -40 760 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 720 0 0 {name=MD1P W=0.5 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 750 0 1 {name=l99 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 280 690 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 720 0 0 {name=l101 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 280 720 0 1 {name=l102 sig_type=std_logic lab=VDD}
T {slow stage} 220 760 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 720 0 0 {name=MD1N W=0.5 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 690 0 1 {name=l103 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 540 750 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 720 0 0 {name=l105 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 540 720 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {slow stage} 480 760 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 720 0 0 {name=CDC W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 780 690 0 1 {name=l107 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 780 750 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {50 fF: 2 ns blanking} 740 760 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 720 0 0 {name=MD2P W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 750 0 1 {name=l109 sig_type=std_logic lab=ONDB}
C {devices/lab_pin.sym} 1060 690 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 720 0 0 {name=l111 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1060 720 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {restore edge} 1000 760 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 720 0 0 {name=MD2N W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 690 0 1 {name=l113 sig_type=std_logic lab=ONDB}
C {devices/lab_pin.sym} 1320 750 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 720 0 0 {name=l115 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1320 720 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {restore edge} 1260 760 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 900 0 0 {name=MD3P W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l117 sig_type=std_logic lab=OND}
C {devices/lab_pin.sym} 20 870 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 900 0 0 {name=l119 sig_type=std_logic lab=ONDB}
C {devices/lab_pin.sym} 20 900 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {restore edge} -40 940 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 900 0 0 {name=MD3N W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 870 0 1 {name=l121 sig_type=std_logic lab=OND}
C {devices/lab_pin.sym} 280 930 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 900 0 0 {name=l123 sig_type=std_logic lab=ONDB}
C {devices/lab_pin.sym} 280 900 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {restore edge} 220 940 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 900 0 0 {name=MNAP1 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 930 0 1 {name=l125 sig_type=std_logic lab=NGB}
C {devices/lab_pin.sym} 540 870 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 900 0 0 {name=l127 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 540 900 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {gate on and READY} 480 940 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 900 0 0 {name=MNAP2 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 930 0 1 {name=l129 sig_type=std_logic lab=NGB}
C {devices/lab_pin.sym} 800 870 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 900 0 0 {name=l131 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 800 900 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {gate on and READY} 740 940 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 900 0 0 {name=MNAN1 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 870 0 1 {name=l133 sig_type=std_logic lab=NGB}
C {devices/lab_pin.sym} 1060 930 0 1 {name=l134 sig_type=std_logic lab=NAM}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l135 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1060 900 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {gate on and READY} 1000 940 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 900 0 0 {name=MNAN2 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 870 0 1 {name=l137 sig_type=std_logic lab=NAM}
C {devices/lab_pin.sym} 1320 930 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 900 0 0 {name=l139 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 1320 900 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {gate on and READY} 1260 940 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1080 0 0 {name=MNBP W=16 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1110 0 1 {name=l141 sig_type=std_logic lab=NG2}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l143 sig_type=std_logic lab=NGB}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {drives MNF} -40 1120 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 1080 0 0 {name=MNBN W=8 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 1050 0 1 {name=l145 sig_type=std_logic lab=NG2}
C {devices/lab_pin.sym} 280 1110 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 1080 0 0 {name=l147 sig_type=std_logic lab=NGB}
C {devices/lab_pin.sym} 280 1080 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {drives MNF} 220 1120 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1080 0 0 {name=MLS1 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 1050 0 1 {name=l149 sig_type=std_logic lab=LA}
C {devices/lab_pin.sym} 540 1110 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 1080 0 0 {name=l151 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 540 1080 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {pull LA} 480 1120 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 1080 0 0 {name=MLS2 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 1050 0 1 {name=l153 sig_type=std_logic lab=LB}
C {devices/lab_pin.sym} 800 1110 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 1080 0 0 {name=l155 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 800 1080 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {pull LB} 740 1120 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 1080 0 0 {name=MLP1 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1110 0 1 {name=l157 sig_type=std_logic lab=LA}
C {devices/lab_pin.sym} 1060 1050 0 1 {name=l158 sig_type=std_logic lab=W}
C {devices/lab_pin.sym} 1020 1080 0 0 {name=l159 sig_type=std_logic lab=LB}
C {devices/lab_pin.sym} 1060 1080 0 1 {name=l160 sig_type=std_logic lab=W}
T {cross-coupled load} 1000 1120 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 1080 0 0 {name=MLP2 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1110 0 1 {name=l161 sig_type=std_logic lab=LB}
C {devices/lab_pin.sym} 1320 1050 0 1 {name=l162 sig_type=std_logic lab=W}
C {devices/lab_pin.sym} 1280 1080 0 0 {name=l163 sig_type=std_logic lab=LA}
C {devices/lab_pin.sym} 1320 1080 0 1 {name=l164 sig_type=std_logic lab=W}
T {cross-coupled load} 1260 1120 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1260 0 0 {name=MW1P W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l165 sig_type=std_logic lab=PGB}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l166 sig_type=std_logic lab=W}
C {devices/lab_pin.sym} -20 1260 0 0 {name=l167 sig_type=std_logic lab=LB}
C {devices/lab_pin.sym} 20 1260 0 1 {name=l168 sig_type=std_logic lab=W}
T {W buffer} -40 1300 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 1260 0 0 {name=MW1N W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 1230 0 1 {name=l169 sig_type=std_logic lab=PGB}
C {devices/lab_pin.sym} 280 1290 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 1260 0 0 {name=l171 sig_type=std_logic lab=LB}
C {devices/lab_pin.sym} 280 1260 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {W buffer} 220 1300 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1260 0 0 {name=MW2P W=16 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 1290 0 1 {name=l173 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 540 1230 0 1 {name=l174 sig_type=std_logic lab=W}
C {devices/lab_pin.sym} 500 1260 0 0 {name=l175 sig_type=std_logic lab=PGB}
C {devices/lab_pin.sym} 540 1260 0 1 {name=l176 sig_type=std_logic lab=W}
T {drives MPF} 480 1300 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 1260 0 0 {name=MW2N W=8 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 1230 0 1 {name=l177 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 800 1290 0 1 {name=l178 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 1260 0 0 {name=l179 sig_type=std_logic lab=PGB}
C {devices/lab_pin.sym} 800 1260 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {drives MPF} 740 1300 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 1260 0 0 {name=MAKP W=0.5 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1290 0 1 {name=l181 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 1060 1230 0 1 {name=l182 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 1260 0 0 {name=l183 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1060 1260 0 1 {name=l184 sig_type=std_logic lab=VDD}
T {weak keeper} 1000 1300 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 1260 0 0 {name=MAKN W=0.5 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1230 0 1 {name=l185 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 1320 1290 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 1260 0 0 {name=l187 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1320 1260 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {weak keeper} 1260 1300 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1440 0 0 {name=MAIP W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l189 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l190 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l191 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l192 sig_type=std_logic lab=VDD}
T {arm, true sense} -40 1480 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 1440 0 0 {name=MAIN W=0.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 1410 0 1 {name=l193 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 280 1470 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 1440 0 0 {name=l195 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 280 1440 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {arm, true sense} 220 1480 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1440 0 0 {name=MLF1 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 1410 0 1 {name=l197 sig_type=std_logic lab=FA}
C {devices/lab_pin.sym} 540 1470 0 1 {name=l198 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 1440 0 0 {name=l199 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 540 1440 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {pull FA once fired} 480 1480 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 1440 0 0 {name=MLF3 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 1410 0 1 {name=l201 sig_type=std_logic lab=FA}
C {devices/lab_pin.sym} 800 1470 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 1440 0 0 {name=l203 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 800 1440 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {pull FA from turn-on, before the disarm} 740 1480 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1440 0 0 {name=MLF2 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1410 0 1 {name=l205 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1060 1470 0 1 {name=l206 sig_type=std_logic lab=LFM}
C {devices/lab_pin.sym} 1020 1440 0 0 {name=l207 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1060 1440 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {pull FB once armed} 1000 1480 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 1440 0 0 {name=MLF4 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1410 0 1 {name=l209 sig_type=std_logic lab=LFM}
C {devices/lab_pin.sym} 1320 1470 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 1440 0 0 {name=l211 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 1320 1440 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {but never while on} 1260 1480 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1620 0 0 {name=MLQ1 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l213 sig_type=std_logic lab=FA}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l214 sig_type=std_logic lab=W}
C {devices/lab_pin.sym} -20 1620 0 0 {name=l215 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 20 1620 0 1 {name=l216 sig_type=std_logic lab=W}
T {cross-coupled load} -40 1660 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 1620 0 0 {name=MLQ2 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 1650 0 1 {name=l217 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 280 1590 0 1 {name=l218 sig_type=std_logic lab=W}
C {devices/lab_pin.sym} 240 1620 0 0 {name=l219 sig_type=std_logic lab=FA}
C {devices/lab_pin.sym} 280 1620 0 1 {name=l220 sig_type=std_logic lab=W}
T {cross-coupled load} 220 1660 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1620 0 0 {name=MWX W=80 L=0.5 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 1650 0 1 {name=l221 sig_type=std_logic lab=W}
C {devices/lab_pin.sym} 540 1590 0 1 {name=l222 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 1620 0 0 {name=l223 sig_type=std_logic lab=FA}
C {devices/lab_pin.sym} 540 1620 0 1 {name=l224 sig_type=std_logic lab=W}
T {feeds W from VDD from turn-on to re-arm} 480 1660 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 1620 0 0 {name=MPF W=60 L=0.5 nf=6 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 1650 0 1 {name=l225 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 800 1590 0 1 {name=l226 sig_type=std_logic lab=PS}
C {devices/lab_pin.sym} 760 1620 0 0 {name=l227 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 800 1620 0 1 {name=l228 sig_type=std_logic lab=W}
T {turn-off pull-up to W} 740 1660 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 1620 0 0 {name=MPS W=120 L=0.5 nf=12 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1650 0 1 {name=l229 sig_type=std_logic lab=PS}
C {devices/lab_pin.sym} 1060 1590 0 1 {name=l230 sig_type=std_logic lab=W}
C {devices/lab_pin.sym} 1020 1620 0 0 {name=l231 sig_type=std_logic lab=TIE}
C {devices/lab_pin.sym} 1060 1620 0 1 {name=l232 sig_type=std_logic lab=W}
T {blocks PF while READY is low} 1000 1660 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 1620 0 0 {name=MNF W=30 L=0.5 nf=3 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1590 0 1 {name=l233 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 1320 1650 0 1 {name=l234 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 1620 0 0 {name=l235 sig_type=std_logic lab=NG2}
C {devices/lab_pin.sym} 1320 1620 0 1 {name=l236 sig_type=std_logic lab=VSS}
T {turn-on pull-down} 1260 1660 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1800 0 0 {name=MTN W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l237 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l238 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l239 sig_type=std_logic lab=TIE}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l240 sig_type=std_logic lab=VSS}
T {ties GATE to VDD while READY is low} -40 1840 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 1800 0 0 {name=MTP W=0.5 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 1830 0 1 {name=l241 sig_type=std_logic lab=TIE}
C {devices/lab_pin.sym} 280 1770 0 1 {name=l242 sig_type=std_logic lab=W}
C {devices/lab_pin.sym} 240 1800 0 0 {name=l243 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 280 1800 0 1 {name=l244 sig_type=std_logic lab=W}
T {weak: lifts TIE to W} 220 1840 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1800 0 0 {name=MTD W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 1770 0 1 {name=l245 sig_type=std_logic lab=TIE}
C {devices/lab_pin.sym} 540 1830 0 1 {name=l246 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 1800 0 0 {name=l247 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 540 1800 0 1 {name=l248 sig_type=std_logic lab=VSS}
T {holds TIE low once READY} 480 1840 0 0 0.2 0.2 {layer=4}
C {devices/capa.sym} 780 1800 0 0 {name=CW1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 780 1770 0 1 {name=l249 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 780 1830 0 1 {name=l250 sig_type=std_logic lab=VSS}
T {X route} 740 1840 0 0 0.2 0.2 {layer=4}
C {devices/capa.sym} 1040 1800 0 0 {name=CW2 m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1040 1770 0 1 {name=l251 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 1040 1830 0 1 {name=l252 sig_type=std_logic lab=VSS}
T {gate route} 1000 1840 0 0 0.2 0.2 {layer=4}
