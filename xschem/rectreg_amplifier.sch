v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 0 -320 4720 -320 {}
T {rectreg_amplifier.sch  Folded-cascode error amplifier with skip comparator} 0 -310 0 0 0.6 0.6 {}
L 4 0 -260 4720 -260 {}
C {devices/ipin.sym} 900 420 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 1100 440 0 0 {name=p2 lab=INN}
C {devices/opin.sym} 3300 600 0 0 {name=p3 lab=OUT}
C {devices/opin.sym} 4660 700 0 0 {name=p4 lab=SKIP}
C {devices/iopin.sym} 0 0 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} 0 1300 0 1 {name=p6 lab=VSS}
C {devices/ipin.sym} 60 200 0 0 {name=p7 lab=IBIAS}
N 0 0 4680 0 {lab=VDD}
N 0 1300 4680 1300 {lab=VSS}
T {Bias} 40 -160 0 0 0.5 0.5 {}
L 4 40 -120 560 -120 {}
C {sky130_fd_pr/res_high_po.sym} 160 260 0 0 {name=Rb W=0.35 L=400 model=res_high_po spiceprefix=X mult=1
comment="0.8 V at 2 uA lifts the cascode gates, F1 and F2 near 0.4 V"}
N 60 200 160 200 {lab=IBIAS}
N 160 200 160 230 {lab=IBIAS}
N 140 260 100 260 {lab=VSS}
N 100 260 100 1300 {lab=VSS}
N 160 290 160 970 {lab=NB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 140 1000 0 0 {name=MB0 L=2 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="IBIAS diode, half of it is the 1 uA unit"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 1000 0 0 {name=MB1 L=2 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="IBIAS diode, half of it is the 1 uA unit"}
N 120 1000 120 940 {lab=NB}
N 120 940 160 940 {lab=NB}
N 160 940 440 940 {lab=NB}
N 200 1000 200 940 {lab=NB}
N 240 970 240 940 {lab=NB}
N 160 1000 160 1300 {lab=VSS}
N 240 1000 240 1300 {lab=VSS}
C {devices/lab_pin.sym} 440 940 0 1 {name=l1 sig_type=std_logic lab=NB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 200 0 0 {name=MPB L=2 W=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="pfet bias diode, 2 uA at the density of the tail units"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 1000 0 0 {name=MBP L=2 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="2 uA into the pfet bias diode, wide so the tail current matches the sinks"}
N 340 200 340 0 {lab=VDD}
N 300 200 300 250 {lab=PB}
N 300 250 340 250 {lab=PB}
N 340 230 340 970 {lab=PB}
N 300 1000 300 940 {lab=NB}
N 340 1000 340 1300 {lab=VSS}
C {devices/lab_pin.sym} 300 250 0 0 {name=l2 sig_type=std_logic lab=PB}
C {sky130_fd_pr/res_high_po.sym} 480 60 0 0 {name=Rp W=0.35 L=204.85 model=res_high_po spiceprefix=X mult=1
comment="0.2 V at 1 uA sets the drop across MP1 and MP2"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 150 0 0 {name=MBD L=1 W=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="replica of MPC1 and MPC2"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 1000 0 0 {name=MBC L=2 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="1 uA for the top cascode bias"}
N 480 0 480 30 {lab=VDD}
N 460 60 420 60 {lab=VSS}
N 420 60 420 1300 {lab=VSS}
N 480 90 480 120 {lab=PQ}
N 480 150 500 150 {lab=VDD}
N 500 150 500 0 {lab=VDD}
N 440 150 440 210 {lab=PC}
N 440 210 480 210 {lab=PC}
N 480 180 480 970 {lab=PC}
N 440 1000 440 940 {lab=NB}
N 480 1000 480 1300 {lab=VSS}
C {devices/lab_pin.sym} 440 210 0 0 {name=l3 sig_type=std_logic lab=PC}
T {Low-supply sense} 600 -160 0 0 0.5 0.5 {}
L 4 600 -120 900 -120 {}
T {Below about 2.7 V SENSE nears INN} 600 -110 0 0 0.25 0.25 {}
T {and MS0, MS1 steer the tail into F1.} 600 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 660 50 0 0 {name=RD17 W=0.35 L=225.44 model=res_high_po spiceprefix=X mult=1
comment="unit, 15 units draw 1 uA"}
C {sky130_fd_pr/res_high_po.sym} 660 120 0 0 {name=RD16 W=0.35 L=191.47 model=res_high_po spiceprefix=X mult=1
comment="0.85 of a unit, places TAPH"}
C {sky130_fd_pr/res_high_po.sym} 660 190 0 0 {name=RD15 W=0.35 L=32.98 model=res_high_po spiceprefix=X mult=1
comment="0.15 of a unit, places TAPH"}
C {sky130_fd_pr/res_high_po.sym} 660 260 0 0 {name=RD14 W=0.35 L=225.44 model=res_high_po spiceprefix=X mult=1
comment="unit, 15 units draw 1 uA"}
C {sky130_fd_pr/res_high_po.sym} 660 330 0 0 {name=RD13 W=0.35 L=225.44 model=res_high_po spiceprefix=X mult=1
comment="unit, 15 units draw 1 uA"}
C {sky130_fd_pr/res_high_po.sym} 660 400 0 0 {name=RD12 W=0.35 L=225.44 model=res_high_po spiceprefix=X mult=1
comment="unit, 15 units draw 1 uA"}
C {sky130_fd_pr/res_high_po.sym} 660 470 0 0 {name=RD11 W=0.35 L=225.44 model=res_high_po spiceprefix=X mult=1
comment="unit, 15 units draw 1 uA"}
C {sky130_fd_pr/res_high_po.sym} 660 540 0 0 {name=RD10 W=0.35 L=225.44 model=res_high_po spiceprefix=X mult=1
comment="unit, 15 units draw 1 uA"}
C {sky130_fd_pr/res_high_po.sym} 660 610 0 0 {name=RD9 W=0.35 L=197.13 model=res_high_po spiceprefix=X mult=1
comment="0.875 of a unit, places SENSE"}
C {sky130_fd_pr/res_high_po.sym} 660 680 0 0 {name=RD8 W=0.35 L=27.32 model=res_high_po spiceprefix=X mult=1
comment="0.125 of a unit, places SENSE"}
C {sky130_fd_pr/res_high_po.sym} 660 750 0 0 {name=RD7 W=0.35 L=225.44 model=res_high_po spiceprefix=X mult=1
comment="unit, 15 units draw 1 uA"}
C {sky130_fd_pr/res_high_po.sym} 660 820 0 0 {name=RD6 W=0.35 L=225.44 model=res_high_po spiceprefix=X mult=1
comment="unit, 15 units draw 1 uA"}
C {sky130_fd_pr/res_high_po.sym} 660 890 0 0 {name=RD5 W=0.35 L=225.44 model=res_high_po spiceprefix=X mult=1
comment="unit, 15 units draw 1 uA"}
C {sky130_fd_pr/res_high_po.sym} 660 960 0 0 {name=RD4 W=0.35 L=184.68 model=res_high_po spiceprefix=X mult=1
comment="0.82 of a unit, places TAPL"}
C {sky130_fd_pr/res_high_po.sym} 660 1030 0 0 {name=RD3 W=0.35 L=39.77 model=res_high_po spiceprefix=X mult=1
comment="0.18 of a unit, places TAPL"}
C {sky130_fd_pr/res_high_po.sym} 660 1100 0 0 {name=RD2 W=0.35 L=225.44 model=res_high_po spiceprefix=X mult=1
comment="unit, 15 units draw 1 uA"}
C {sky130_fd_pr/res_high_po.sym} 660 1170 0 0 {name=RD1 W=0.35 L=225.44 model=res_high_po spiceprefix=X mult=1
comment="unit, 15 units draw 1 uA"}
C {sky130_fd_pr/res_high_po.sym} 660 1240 0 0 {name=RD0 W=0.35 L=225.44 model=res_high_po spiceprefix=X mult=1
comment="unit, 15 units draw 1 uA"}
N 660 0 660 20 {lab=VDD}
N 660 80 660 90 {}
N 660 150 660 160 {lab=TAPH}
N 660 220 660 230 {}
N 660 290 660 300 {}
N 660 360 660 370 {}
N 660 430 660 440 {}
N 660 500 660 510 {}
N 660 570 660 580 {lab=DIV9}
N 660 640 660 650 {lab=SENSE}
N 660 710 660 720 {}
N 660 780 660 790 {}
N 660 850 660 860 {}
N 660 920 660 930 {}
N 660 990 660 1000 {lab=TAPL}
N 660 1060 660 1070 {}
N 660 1130 660 1140 {}
N 660 1200 660 1210 {}
N 660 1270 660 1300 {lab=VSS}
N 640 50 640 1300 {lab=VSS}
N 660 160 700 160 {lab=TAPH}
N 660 580 700 580 {lab=DIV9}
N 660 1000 700 1000 {lab=TAPL}
C {devices/lab_pin.sym} 700 160 0 1 {name=l4 sig_type=std_logic lab=TAPH}
C {devices/lab_pin.sym} 700 580 0 1 {name=l6 sig_type=std_logic lab=DIV9}
C {devices/lab_pin.sym} 700 1000 0 1 {name=l7 sig_type=std_logic lab=TAPL}
N 660 650 720 650 {lab=SENSE}
N 720 420 720 650 {lab=SENSE}
N 720 420 840 420 {lab=SENSE}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 760 330 0 0 {name=MS0 L=1 W=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="same as an input unit, so the supply threshold is a ratio"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 860 330 0 0 {name=MS1 L=1 W=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="same as an input unit, so the supply threshold is a ratio"}
N 740 330 740 420 {lab=SENSE}
N 840 330 840 420 {lab=SENSE}
N 780 330 780 230 {lab=TAIL}
N 880 330 880 230 {lab=TAIL}
N 780 360 780 520 {lab=F1}
N 880 360 880 520 {lab=F1}
T {Input pair} 920 -160 0 0 0.5 0.5 {}
L 4 920 -120 1440 -120 {}
T {One well, one row: dummy MS0 MIP0 MIN0 MIN1 MIP1 MS1 dummy.} 920 -110 0 0 0.25 0.25 {}
T {INP side MIP0 and MIP1, INN side MIN0 and MIN1.} 920 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 150 0 0 {name=MT0 L=2 W=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="2 uA tail unit, five give 10 uA"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1060 150 0 0 {name=MT1 L=2 W=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="2 uA tail unit, five give 10 uA"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 150 0 0 {name=MT2 L=2 W=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="2 uA tail unit, five give 10 uA"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 150 0 0 {name=MT3 L=2 W=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="2 uA tail unit, five give 10 uA"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1360 150 0 0 {name=MT4 L=2 W=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="2 uA tail unit, five give 10 uA"}
N 980 150 980 0 {lab=VDD}
N 1080 150 1080 0 {lab=VDD}
N 1180 150 1180 0 {lab=VDD}
N 1280 150 1280 0 {lab=VDD}
N 1380 150 1380 0 {lab=VDD}
N 940 150 940 80 {lab=PB}
N 1040 150 1040 80 {lab=PB}
N 1140 150 1140 80 {lab=PB}
N 1240 150 1240 80 {lab=PB}
N 1340 150 1340 80 {lab=PB}
N 940 80 1340 80 {lab=PB}
C {devices/lab_pin.sym} 940 80 0 0 {name=l8 sig_type=std_logic lab=PB}
N 980 180 980 230 {lab=TAIL}
N 1080 180 1080 230 {lab=TAIL}
N 1180 180 1180 230 {lab=TAIL}
N 1280 180 1280 230 {lab=TAIL}
N 1380 180 1380 230 {lab=TAIL}
N 780 230 1420 230 {lab=TAIL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 330 0 0 {name=MIP0 L=1 W=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="input unit, weak inversion for gm near 85 uS a side"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1060 330 0 0 {name=MIP1 L=1 W=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="input unit, weak inversion for gm near 85 uS a side"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 330 0 0 {name=MIN0 L=1 W=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="input unit, weak inversion for gm near 85 uS a side"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 330 0 0 {name=MIN1 L=1 W=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="input unit, weak inversion for gm near 85 uS a side"}
N 980 330 980 230 {lab=TAIL}
N 1080 330 1080 230 {lab=TAIL}
N 1180 330 1180 230 {lab=TAIL}
N 1280 330 1280 230 {lab=TAIL}
N 940 330 940 420 {lab=INP}
N 1040 330 1040 420 {lab=INP}
N 900 420 1040 420 {lab=INP}
N 1140 330 1140 440 {lab=INN}
N 1240 330 1240 440 {lab=INN}
N 1100 440 1240 440 {lab=INN}
N 980 360 980 520 {lab=F1}
N 1080 360 1080 520 {lab=F1}
N 1180 360 1180 560 {lab=F2}
N 1280 360 1280 560 {lab=F2}
N 780 520 1500 520 {lab=F1}
N 1180 560 1780 560 {lab=F2}
T {Folded cascode and output} 1460 -160 0 0 0.5 0.5 {}
L 4 1460 -120 2000 -120 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 150 0 0 {name=MP1 L=6 W=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="long for matching at 0.75 uA"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1840 150 0 0 {name=MP2 L=6 W=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="long for matching at 0.75 uA"}
N 1580 150 1580 0 {lab=VDD}
N 1860 150 1860 0 {lab=VDD}
N 1520 60 1820 60 {lab=D1}
N 1540 60 1540 150 {lab=D1}
N 1820 60 1820 150 {lab=D1}
N 1520 60 1520 470 {lab=D1}
N 1520 470 1580 470 {lab=D1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 400 0 0 {name=MPC1 L=1 W=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="cascode, wide for headroom"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1840 400 0 0 {name=MPC2 L=1 W=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="cascode, wide so OUT reaches the high clamp"}
N 1580 180 1580 370 {lab=P1}
N 1860 180 1860 370 {lab=P2}
N 1580 400 1620 400 {lab=VDD}
N 1620 400 1620 0 {lab=VDD}
N 1860 400 1900 400 {lab=VDD}
N 1900 400 1900 0 {lab=VDD}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l9 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l10 sig_type=std_logic lab=PC}
N 1580 430 1580 770 {lab=D1}
N 1860 430 1860 770 {lab=OUT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 800 0 0 {name=MNC1 L=9 W=1.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="long and narrow so the split with MNS1 matches"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1840 800 0 0 {name=MNC2 L=9 W=1.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="long and narrow so the split with MNS2 matches"}
C {devices/lab_pin.sym} 1540 800 0 0 {name=l11 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1820 800 0 0 {name=l12 sig_type=std_logic lab=IBIAS}
N 1580 800 1700 800 {lab=VSS}
N 1700 800 1700 1300 {lab=VSS}
N 1860 800 1980 800 {lab=VSS}
N 1980 800 1980 1300 {lab=VSS}
N 1580 830 1580 1060 {lab=F1}
N 1860 830 1860 1060 {lab=F2}
N 1500 520 1500 1060 {lab=F1}
N 1780 560 1780 1060 {lab=F2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 1150 0 0 {name=MNL0 L=2 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="2 uA sink unit"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 1150 0 0 {name=MNL1 L=2 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="2 uA sink unit"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1640 1150 0 0 {name=MNL2 L=2 W=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="2.5 uA, leaves 1.5 uA for the cascodes"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 1150 0 0 {name=MNR0 L=2 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="2 uA sink unit"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1840 1150 0 0 {name=MNR1 L=2 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="2 uA sink unit"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1920 1150 0 0 {name=MNR2 L=2 W=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="2.5 uA, leaves 1.5 uA for the cascodes"}
N 1500 1120 1500 1060 {lab=F1}
N 1580 1120 1580 1060 {lab=F1}
N 1660 1120 1660 1060 {lab=F1}
N 1500 1060 1660 1060 {lab=F1}
N 1780 1120 1780 1060 {lab=F2}
N 1860 1120 1860 1060 {lab=F2}
N 1940 1120 1940 1060 {lab=F2}
N 1780 1060 1940 1060 {lab=F2}
C {devices/lab_pin.sym} 1660 1060 0 1 {name=l13 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 1940 1060 0 1 {name=l14 sig_type=std_logic lab=F2}
N 1460 1150 1460 1090 {lab=NB}
N 1540 1150 1540 1090 {lab=NB}
N 1620 1150 1620 1090 {lab=NB}
N 1740 1150 1740 1090 {lab=NB}
N 1820 1150 1820 1090 {lab=NB}
N 1900 1150 1900 1090 {lab=NB}
N 1460 1090 1900 1090 {lab=NB}
C {devices/lab_pin.sym} 1460 1090 0 0 {name=l15 sig_type=std_logic lab=NB}
N 1500 1150 1500 1300 {lab=VSS}
N 1580 1150 1580 1300 {lab=VSS}
N 1660 1150 1660 1300 {lab=VSS}
N 1780 1150 1780 1300 {lab=VSS}
N 1860 1150 1860 1300 {lab=VSS}
N 1940 1150 1940 1300 {lab=VSS}
N 1860 600 3300 600 {lab=OUT}
T {Compensation} 2040 -160 0 0 0.5 0.5 {}
L 4 2040 -120 2220 -120 {}
C {sky130_fd_pr/res_high_po.sym} 2100 700 0 0 {name=Rc W=0.35 L=1777 model=res_high_po spiceprefix=X mult=1
comment="1.73 Mohm: gm Rc near 78, so the rail settles where the bridge output is stiff"}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 900 0 0 {name=Cc W=15.6 L=15.6 MF=1 model=cap_mim_m3_1 spiceprefix=X
comment="0.5 pF: integrator three times faster, zero near 180 kHz"}
N 2100 600 2100 670 {lab=OUT}
N 2080 700 2060 700 {lab=VSS}
N 2060 700 2060 1300 {lab=VSS}
N 2100 730 2100 870 {lab=RCM}
N 2100 800 2140 800 {lab=RCM}
C {devices/lab_pin.sym} 2140 800 0 1 {name=l16 sig_type=std_logic lab=RCM}
N 2100 930 2100 1300 {lab=VSS}
T {Low clamp} 2260 -160 0 0 0.5 0.5 {}
L 4 2260 -120 2760 -120 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 150 0 0 {name=MTL L=2 W=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="1 uA comparator tail, ample for a 2 us clamp exit"}
N 2320 150 2320 0 {lab=VDD}
N 2280 150 2280 90 {lab=PB}
C {devices/lab_pin.sym} 2280 90 0 0 {name=l17 sig_type=std_logic lab=PB}
N 2320 180 2320 230 {lab=TL}
N 2320 230 2580 230 {lab=TL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 330 0 0 {name=MLA L=2 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="small gate load on OUT, body at VDD lifts TL"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2560 330 0 0 {name=MLB L=2 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="matches MLA"}
N 2320 300 2320 230 {lab=TL}
N 2580 300 2580 230 {lab=TL}
N 2320 330 2340 330 {lab=VDD}
N 2340 330 2340 0 {lab=VDD}
N 2580 330 2600 330 {lab=VDD}
N 2600 330 2600 0 {lab=VDD}
N 2280 330 2280 600 {lab=OUT}
N 2540 330 2500 330 {lab=TAPL}
C {devices/lab_pin.sym} 2500 330 0 0 {name=l18 sig_type=std_logic lab=TAPL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 800 0 0 {name=MLN L=2 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="matches MLM"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2560 800 0 0 {name=MLM L=2 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="mirror diode, small so its pole stays high"}
N 2320 360 2320 770 {lab=XL}
N 2580 360 2580 770 {lab=YL}
N 2540 740 2540 880 {lab=YL}
N 2540 740 2580 740 {lab=YL}
N 2280 800 2280 880 {lab=YL}
N 2280 880 2540 880 {lab=YL}
N 2320 800 2320 1300 {lab=VSS}
N 2580 800 2580 1300 {lab=VSS}
N 2320 700 2680 700 {lab=XL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 760 0 0 {name=CXL W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X
comment="100 fF, 70 degrees of margin in the clamp loop"}
N 2640 700 2640 730 {lab=XL}
N 2640 790 2640 1300 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 500 0 0 {name=MFL L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="follower sized for the output current limit"}
N 2680 500 2680 700 {lab=XL}
N 2720 470 2720 0 {lab=VDD}
N 2720 530 2720 600 {lab=OUT}
N 2720 500 2740 500 {lab=VSS}
N 2740 500 2740 1300 {lab=VSS}
T {High clamp} 2800 -160 0 0 0.5 0.5 {}
L 4 2800 -120 3300 -120 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2840 150 0 0 {name=MHN L=2 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="matches MHM"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3100 150 0 0 {name=MHM L=2 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="mirror diode, small so its pole stays high"}
N 2860 150 2860 0 {lab=VDD}
N 3120 150 3120 0 {lab=VDD}
N 2820 150 2820 90 {lab=YH}
N 2820 90 3080 90 {lab=YH}
N 3080 90 3080 210 {lab=YH}
N 3080 210 3120 210 {lab=YH}
N 2860 180 2860 930 {lab=XH}
N 3120 180 3120 930 {lab=YH}
N 2860 400 3220 400 {lab=XH}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3180 330 0 0 {name=CXH W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X
comment="100 fF, 60 degrees of margin in the clamp loop"}
N 3180 300 3180 0 {lab=VDD}
N 3180 360 3180 400 {lab=XH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3240 680 0 0 {name=MFH L=1 W=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="follower sized for the output current limit"}
N 3220 680 3220 400 {lab=XH}
N 3260 600 3260 680 {lab=OUT}
N 3260 710 3260 1300 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2840 960 0 0 {name=MHA L=2 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="small gate load on OUT"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3100 960 0 0 {name=MHB L=2 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="matches MHA"}
N 2820 960 2820 600 {lab=OUT}
N 3080 960 3040 960 {lab=TAPH}
C {devices/lab_pin.sym} 3040 960 0 0 {name=l19 sig_type=std_logic lab=TAPH}
N 2860 990 2860 1060 {lab=TH}
N 3120 990 3120 1060 {lab=TH}
N 2860 960 2880 960 {lab=VSS}
N 2880 960 2880 1300 {lab=VSS}
N 3120 960 3140 960 {lab=VSS}
N 3140 960 3140 1300 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2840 1150 0 0 {name=MTH L=2 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="1 uA comparator tail, ample for a 2 us clamp exit"}
N 2860 1120 2860 1060 {lab=TH}
N 2860 1060 3120 1060 {lab=TH}
N 2860 1150 2860 1300 {lab=VSS}
N 2820 1150 2820 1210 {lab=NB}
C {devices/lab_pin.sym} 2820 1210 0 0 {name=l20 sig_type=std_logic lab=NB}
T {Skip branch} 3340 -160 0 0 0.5 0.5 {}
L 4 3340 -120 4680 -120 {}
T {MNS1 and MNS2 take half of each fold current. MPSF unbalances the branch,} 3340 -110 0 0 0.25 0.25 {}
T {so SKIP asserts about 3.6 mV above balance. Without bias NOBIAS holds SKIP low.} 3340 -90 0 0 0.25 0.25 {}
T {MPF and MNF close a loop around MPK that holds ZS at its trip level, so a} 3340 -70 0 0 0.25 0.25 {}
T {decision moves ZS by tens of mV and TRIP swings about a volt either way.} 3340 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3420 150 0 0 {name=MPSD L=4 W=1.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="long for matching at 0.75 uA"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3580 150 0 0 {name=MPSO L=4 W=1.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="long for matching at 0.75 uA"}
N 3440 150 3440 0 {lab=VDD}
N 3600 150 3600 0 {lab=VDD}
N 3400 90 3400 210 {lab=DS}
N 3400 90 3560 90 {lab=DS}
N 3560 90 3560 150 {lab=DS}
N 3400 210 3440 210 {lab=DS}
N 3440 180 3440 770 {lab=DS}
N 3600 180 3600 770 {lab=ZS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3700 150 0 0 {name=MPSF L=2.4 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="0.14 uA sets the skip level near 3.6 mV above balance"}
N 3720 150 3720 0 {lab=VDD}
N 3680 150 3680 90 {lab=PB}
C {devices/lab_pin.sym} 3680 90 0 0 {name=l21 sig_type=std_logic lab=PB}
N 3720 180 3720 300 {lab=ZS}
N 3720 300 3600 300 {lab=ZS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3420 800 0 0 {name=MNS2 L=9 W=1.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="matches MNC2, takes half the F2 fold current"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3580 800 0 0 {name=MNS1 L=9 W=1.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="matches MNC1, takes half the F1 fold current"}
C {devices/lab_pin.sym} 3400 800 0 0 {name=l22 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 3560 800 0 0 {name=l23 sig_type=std_logic lab=IBIAS}
N 3440 800 3460 800 {lab=VSS}
N 3460 800 3460 1300 {lab=VSS}
N 3600 800 3620 800 {lab=VSS}
N 3620 800 3620 1300 {lab=VSS}
N 3440 830 3440 880 {lab=F2}
N 3600 830 3600 880 {lab=F1}
C {devices/lab_pin.sym} 3440 880 0 0 {name=l24 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 3600 880 0 0 {name=l25 sig_type=std_logic lab=F1}
N 3600 500 4040 500 {lab=ZS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3860 420 0 1 {name=MNF L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="minimum, its gate charge rides on ZS"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3860 580 0 1 {name=MPF L=0.5 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="minimum, its gate charge rides on ZS"}
N 3840 390 3840 0 {lab=VDD}
N 3840 450 3840 500 {lab=ZS}
N 3840 550 3840 500 {lab=ZS}
N 3840 610 3840 1300 {lab=VSS}
N 3840 420 3810 420 {lab=VSS}
C {devices/lab_pin.sym} 3810 420 0 0 {name=l26 sig_type=std_logic lab=VSS}
N 3840 580 3810 580 {lab=VDD}
C {devices/lab_pin.sym} 3810 580 0 0 {name=l38 sig_type=std_logic lab=VDD}
N 3880 420 3880 580 {lab=TRIP}
N 3880 580 3880 650 {lab=TRIP}
N 3880 650 4080 650 {lab=TRIP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4060 500 0 0 {name=MPK L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="small gate on ZS, trips about 1.0 V below VDD"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4060 800 0 0 {name=MNK L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="2 uA, sets how fast TRIP falls on release"}
N 4080 500 4080 0 {lab=VDD}
N 4080 530 4080 770 {lab=TRIP}
N 4080 800 4080 1300 {lab=VSS}
N 4040 800 4020 800 {lab=NB}
C {devices/lab_pin.sym} 4020 800 0 0 {name=l27 sig_type=std_logic lab=NB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4180 500 0 0 {name=MPI L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="minimum inverter"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4180 760 0 0 {name=MNI L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="minimum inverter"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4180 880 0 0 {name=MND L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="diode lifts the threshold near 2.2 V, above the rest level of TRIP"}
N 4080 650 4160 650 {lab=TRIP}
N 4160 500 4160 760 {lab=TRIP}
N 4200 500 4200 0 {lab=VDD}
N 4200 530 4200 730 {lab=YB}
N 4200 760 4220 760 {lab=VSS}
N 4220 760 4220 1300 {lab=VSS}
N 4200 790 4200 850 {lab=FOOT}
N 4160 880 4160 820 {lab=FOOT}
N 4160 820 4200 820 {lab=FOOT}
N 4200 880 4200 1300 {lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4300 300 0 0 {name=MPW L=20 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="weak pull-up, 0.15 uA against the 1 uA of MNW"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4300 800 0 0 {name=MNW L=2 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="1 uA unit, holds NOBIAS low while the bias runs"}
N 4320 300 4320 0 {lab=VDD}
N 4320 330 4320 770 {lab=NOBIAS}
N 4320 800 4320 1300 {lab=VSS}
N 4280 300 4280 240 {lab=DIV9}
C {devices/lab_pin.sym} 4280 240 0 0 {name=l28 sig_type=std_logic lab=DIV9}
N 4280 800 4280 860 {lab=NB}
C {devices/lab_pin.sym} 4280 860 0 0 {name=l29 sig_type=std_logic lab=NB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4440 300 0 0 {name=MPN1 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="drives 20 fF of comparator inputs"}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4440 500 0 0 {name=MPN2 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="drives 20 fF of comparator inputs"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4440 800 0 0 {name=MNN1 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="drives 20 fF of comparator inputs"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4560 800 0 0 {name=MNN2 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
comment="drives 20 fF of comparator inputs"}
N 4460 300 4460 0 {lab=VDD}
N 4460 330 4460 470 {lab=NR}
N 4460 500 4480 500 {lab=VDD}
N 4480 500 4480 0 {lab=VDD}
N 4460 530 4460 770 {lab=SKIP}
N 4460 700 4580 700 {lab=SKIP}
N 4580 700 4580 770 {lab=SKIP}
N 4580 700 4660 700 {lab=SKIP}
N 4460 800 4460 1300 {lab=VSS}
N 4580 800 4580 1300 {lab=VSS}
N 4200 650 4380 650 {lab=YB}
N 4380 500 4380 800 {lab=YB}
N 4380 500 4420 500 {lab=YB}
N 4380 800 4420 800 {lab=YB}
N 4320 400 4400 400 {lab=NOBIAS}
N 4400 400 4400 300 {lab=NOBIAS}
N 4400 300 4420 300 {lab=NOBIAS}
N 4320 600 4520 600 {lab=NOBIAS}
N 4520 600 4520 800 {lab=NOBIAS}
N 4520 800 4540 800 {lab=NOBIAS}
C {devices/lab_wire.sym} 720 550 0 0 {name=l30 sig_type=std_logic lab=SENSE}
C {devices/lab_wire.sym} 1400 230 0 0 {name=l31 sig_type=std_logic lab=TAIL}
C {devices/lab_wire.sym} 1520 300 0 0 {name=l32 sig_type=std_logic lab=D1}
C {devices/lab_wire.sym} 2380 700 0 0 {name=l33 sig_type=std_logic lab=XL}
C {devices/lab_wire.sym} 2940 400 0 0 {name=l34 sig_type=std_logic lab=XH}
C {devices/lab_wire.sym} 3440 400 0 0 {name=l35 sig_type=std_logic lab=DS}
C {devices/lab_wire.sym} 3740 500 0 0 {name=l36 sig_type=std_logic lab=ZS}
C {devices/lab_wire.sym} 4320 500 0 0 {name=l37 sig_type=std_logic lab=NOBIAS}
