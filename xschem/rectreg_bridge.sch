v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -200 0 0 {name=p1 lab=AC1}
C {devices/iopin.sym} -600 -170 0 0 {name=p2 lab=AC2}
C {devices/iopin.sym} -600 -140 0 0 {name=p3 lab=VOUT}
C {devices/iopin.sym} -600 -110 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -600 -80 0 0 {name=p5 lab=VSS}
C {devices/ipin.sym} -600 -50 0 0 {name=p6 lab=G1}
C {devices/ipin.sym} -600 -20 0 0 {name=p7 lab=G2}
C {devices/iopin.sym} -600 10 0 0 {name=p8 lab=W1}
C {devices/iopin.sym} -600 40 0 0 {name=p9 lab=W2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MP1 W=1200 L=0.5 nf=60 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=AC1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=W1}
T {pass 1200/0.5: 5.8 ohm tt, 20 um fingers} -40 40 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 0 0 0 {name=MP2 W=1200 L=0.5 nf=60 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 30 0 1 {name=l5 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l6 sig_type=std_logic lab=AC2}
C {devices/lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=W2}
T {pass 1200/0.5: 5.8 ohm tt, 20 um fingers} 220 40 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 0 0 0 {name=MN1 W=600 L=0.5 nf=30 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=AC1}
C {devices/lab_pin.sym} 540 30 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 0 0 0 {name=l11 sig_type=std_logic lab=AC2}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {low side 600/0.5: 3.4 ohm tt} 480 40 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 0 0 0 {name=MN2 W=600 L=0.5 nf=30 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=AC2}
C {devices/lab_pin.sym} 800 30 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 0 0 0 {name=l15 sig_type=std_logic lab=AC1}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {low side 600/0.5: 3.4 ohm tt} 740 40 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 0 0 0 {name=MWA1 W=40 L=0.5 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l17 sig_type=std_logic lab=W1}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l18 sig_type=std_logic lab=AC1}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=W1}
T {well to AC1 while AC1 is above VDD} 1000 40 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 0 0 0 {name=MWB1 W=40 L=0.5 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l21 sig_type=std_logic lab=W1}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l23 sig_type=std_logic lab=AC1}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=W1}
T {well to VDD while AC1 is below VDD} 1260 40 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 180 0 0 {name=MWA2 W=40 L=0.5 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l25 sig_type=std_logic lab=W2}
C {devices/lab_pin.sym} 20 150 0 1 {name=l26 sig_type=std_logic lab=AC2}
C {devices/lab_pin.sym} -20 180 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 180 0 1 {name=l28 sig_type=std_logic lab=W2}
T {well to AC2 while AC2 is above VDD} -40 220 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 180 0 0 {name=MWB2 W=40 L=0.5 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 210 0 1 {name=l29 sig_type=std_logic lab=W2}
C {devices/lab_pin.sym} 280 150 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 180 0 0 {name=l31 sig_type=std_logic lab=AC2}
C {devices/lab_pin.sym} 280 180 0 1 {name=l32 sig_type=std_logic lab=W2}
T {well to VDD while AC2 is below VDD} 220 220 0 0 0.2 0.2 {layer=4}
C {devices/capa.sym} 520 180 0 0 {name=CW1 m=1 value=150f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 520 150 0 1 {name=l33 sig_type=std_logic lab=AC1}
C {devices/lab_pin.sym} 520 210 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {AC1 strap} 480 220 0 0 0.2 0.2 {layer=4}
C {devices/capa.sym} 780 180 0 0 {name=CW2 m=1 value=150f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 780 150 0 1 {name=l35 sig_type=std_logic lab=AC2}
C {devices/lab_pin.sym} 780 210 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {AC2 strap} 740 220 0 0 0.2 0.2 {layer=4}
C {devices/capa.sym} 1040 180 0 0 {name=CW3 m=1 value=150f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1040 150 0 1 {name=l37 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1040 210 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {VOUT strap} 1000 220 0 0 0.2 0.2 {layer=4}
C {devices/capa.sym} 1300 180 0 0 {name=CW4 m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 150 0 1 {name=l39 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 1300 210 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {gate 1 route} 1260 220 0 0 0.2 0.2 {layer=4}
C {devices/capa.sym} 0 360 0 0 {name=CW5 m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 330 0 1 {name=l41 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 0 390 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {gate 2 route} -40 400 0 0 0.2 0.2 {layer=4}
