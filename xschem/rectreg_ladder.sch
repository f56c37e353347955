v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
L 4 -600 -2140 5100 -2140 {}
T {rectreg_ladder.sch  Feedback divider with 5-bit rail trim} -600 -2120 0 0 0.6 0.6 {}
L 4 -600 -2060 5100 -2060 {}
C {devices/iopin.sym} -600 -1600 0 0 {name=p1 lab=VDD}
C {devices/opin.sym} -600 -1560 0 0 {name=p2 lab=FB}
C {devices/iopin.sym} -600 -1520 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -600 -1480 0 0 {name=p4 lab=TRIM0}
C {devices/ipin.sym} -600 -1440 0 0 {name=p5 lab=TRIM1}
C {devices/ipin.sym} -600 -1400 0 0 {name=p6 lab=TRIM2}
C {devices/ipin.sym} -600 -1360 0 0 {name=p7 lab=TRIM3}
C {devices/ipin.sym} -600 -1320 0 0 {name=p8 lab=TRIM4}
T {Trim segments} -200 -1720 0 0 0.6 0.6 {}
L 4 -200 -1680 3100 -1680 {}
T {Every resistor is the same 5.2k cell (W 1.41, L 22), so the ratio holds over process and temperature.} -200 -1980 0 0 0.4 0.4 {}
T {The switches sit at the top of the leg, so a low bit gives each gate at least 2.8 V of drive. Their wells are tied to VDD.} -200 -1930 0 0 0.4 0.4 {}
T {The 8-unit segment is placed above the 16-unit one. At the major carry the MSB switch then sits about as far below VDD} -200 -1880 0 0 0.4 0.4 {}
T {as the four lower switches do on average, and their on-resistance errors cancel.} -200 -1850 0 0 0.4 0.4 {}
T {8 units, TRIM3} -200 -1650 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 -1570 0 0 {name=R1
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="two in series make eight units"}
C {devices/lab_pin.sym} -20 -1570 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 -1600 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 0 -1490 0 0 {name=R2
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="two in series make eight units"}
C {devices/lab_pin.sym} -20 -1490 0 0 {name=l3 sig_type=std_logic lab=VSS}
N 0 -1540 0 -1520 {}
C {devices/lab_pin.sym} 0 -1460 0 1 {name=l4 sig_type=std_logic lab=below8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -1570 0 0 {name=M1
L=0.5
W=160
nf=8
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
comment="W 160, nf 8: 2 times the 80/4 cell, so Ron stays 0.4 % of the segment"}
C {devices/lab_pin.sym} 380 -1570 0 0 {name=l5 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 420 -1570 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 -1570 0 0 {name=l7 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 580 -1570 0 1 {name=l8 sig_type=std_logic lab=VDD}
N 420 -1600 580 -1600 {}
N 420 -1540 580 -1540 {}
C {devices/lab_pin.sym} 580 -1600 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 -1540 0 1 {name=l10 sig_type=std_logic lab=below8}
T {16 units, TRIM4} -200 -1350 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 -1270 0 0 {name=R3
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="four in series make 16 units"}
C {devices/lab_pin.sym} -20 -1270 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 -1300 0 1 {name=l12 sig_type=std_logic lab=below8}
C {sky130_fd_pr/res_high_po.sym} 0 -1190 0 0 {name=R4
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="four in series make 16 units"}
C {devices/lab_pin.sym} -20 -1190 0 0 {name=l13 sig_type=std_logic lab=VSS}
N 0 -1240 0 -1220 {}
C {sky130_fd_pr/res_high_po.sym} 0 -1110 0 0 {name=R5
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="four in series make 16 units"}
C {devices/lab_pin.sym} -20 -1110 0 0 {name=l14 sig_type=std_logic lab=VSS}
N 0 -1160 0 -1140 {}
C {sky130_fd_pr/res_high_po.sym} 0 -1030 0 0 {name=R6
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="four in series make 16 units"}
C {devices/lab_pin.sym} -20 -1030 0 0 {name=l15 sig_type=std_logic lab=VSS}
N 0 -1080 0 -1060 {}
C {devices/lab_pin.sym} 0 -1000 0 1 {name=l16 sig_type=std_logic lab=below16}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -1270 0 0 {name=M3
L=0.5
W=80
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
comment="W 80, nf 4: 1 times the 80/4 cell, so Ron stays 0.4 % of the segment"}
C {devices/lab_pin.sym} 380 -1270 0 0 {name=l17 sig_type=std_logic lab=TRIM4}
C {devices/lab_pin.sym} 420 -1270 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -1300 0 1 {name=l19 sig_type=std_logic lab=below8}
C {devices/lab_pin.sym} 420 -1240 0 1 {name=l20 sig_type=std_logic lab=below16}
T {4 units, TRIM2} -200 -890 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 -810 0 0 {name=R7
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="one cell is four units"}
C {devices/lab_pin.sym} -20 -810 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 -840 0 1 {name=l22 sig_type=std_logic lab=below16}
C {devices/lab_pin.sym} 0 -780 0 1 {name=l23 sig_type=std_logic lab=below4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -810 0 0 {name=M4
L=0.5
W=320
nf=16
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
comment="W 320, nf 16: 4 times the 80/4 cell, so Ron stays 0.4 % of the segment"}
C {devices/lab_pin.sym} 380 -810 0 0 {name=l24 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 420 -810 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 -810 0 0 {name=l26 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 580 -810 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 -810 0 0 {name=l28 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 740 -810 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 -810 0 0 {name=l30 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 900 -810 0 1 {name=l31 sig_type=std_logic lab=VDD}
N 420 -840 580 -840 {}
N 420 -780 580 -780 {}
N 580 -840 740 -840 {}
N 580 -780 740 -780 {}
N 740 -840 900 -840 {}
N 740 -780 900 -780 {}
C {devices/lab_pin.sym} 900 -840 0 1 {name=l32 sig_type=std_logic lab=below16}
C {devices/lab_pin.sym} 900 -780 0 1 {name=l33 sig_type=std_logic lab=below4}
T {2 units, TRIM1} -200 -670 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 -590 0 0 {name=R8
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="two in parallel make two units"}
C {devices/lab_pin.sym} -20 -590 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 80 -590 0 0 {name=R9
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="two in parallel make two units"}
C {devices/lab_pin.sym} 60 -590 0 0 {name=l35 sig_type=std_logic lab=VSS}
N 0 -620 80 -620 {}
N 0 -560 80 -560 {}
C {devices/lab_pin.sym} 80 -620 0 1 {name=l36 sig_type=std_logic lab=below4}
C {devices/lab_pin.sym} 80 -560 0 1 {name=l37 sig_type=std_logic lab=below2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -590 0 0 {name=M8
L=0.5
W=640
nf=32
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
comment="W 640, nf 32: 8 times the 80/4 cell, so Ron stays 0.4 % of the segment"}
C {devices/lab_pin.sym} 380 -590 0 0 {name=l38 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 420 -590 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 -590 0 0 {name=l40 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 580 -590 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 -590 0 0 {name=l42 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 740 -590 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 -590 0 0 {name=l44 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 900 -590 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -590 0 0 {name=l46 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 1060 -590 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 -590 0 0 {name=l48 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 1220 -590 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1340 -590 0 0 {name=l50 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 1380 -590 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1500 -590 0 0 {name=l52 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 1540 -590 0 1 {name=l53 sig_type=std_logic lab=VDD}
N 420 -620 580 -620 {}
N 420 -560 580 -560 {}
N 580 -620 740 -620 {}
N 580 -560 740 -560 {}
N 740 -620 900 -620 {}
N 740 -560 900 -560 {}
N 900 -620 1060 -620 {}
N 900 -560 1060 -560 {}
N 1060 -620 1220 -620 {}
N 1060 -560 1220 -560 {}
N 1220 -620 1380 -620 {}
N 1220 -560 1380 -560 {}
N 1380 -620 1540 -620 {}
N 1380 -560 1540 -560 {}
C {devices/lab_pin.sym} 1540 -620 0 1 {name=l54 sig_type=std_logic lab=below4}
C {devices/lab_pin.sym} 1540 -560 0 1 {name=l55 sig_type=std_logic lab=below2}
T {1 units, TRIM0} -200 -450 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 -370 0 0 {name=R10
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="four in parallel make the 1.3k unit"}
C {devices/lab_pin.sym} -20 -370 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 80 -370 0 0 {name=R11
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="four in parallel make the 1.3k unit"}
C {devices/lab_pin.sym} 60 -370 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 160 -370 0 0 {name=R12
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="four in parallel make the 1.3k unit"}
C {devices/lab_pin.sym} 140 -370 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 -370 0 0 {name=R13
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="four in parallel make the 1.3k unit"}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l59 sig_type=std_logic lab=VSS}
N 0 -400 80 -400 {}
N 0 -340 80 -340 {}
N 80 -400 160 -400 {}
N 80 -340 160 -340 {}
N 160 -400 240 -400 {}
N 160 -340 240 -340 {}
C {devices/lab_pin.sym} 240 -400 0 1 {name=l60 sig_type=std_logic lab=below2}
C {devices/lab_pin.sym} 240 -340 0 1 {name=l61 sig_type=std_logic lab=below1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -370 0 0 {name=M16
L=0.5
W=1280
nf=64
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
comment="W 1280, nf 64: 16 times the 80/4 cell, so Ron stays 0.4 % of the segment"}
C {devices/lab_pin.sym} 480 -370 0 0 {name=l62 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 -370 0 0 {name=l64 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 680 -370 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 -370 0 0 {name=l66 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 840 -370 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 -370 0 0 {name=l68 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 1000 -370 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 -370 0 0 {name=l70 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 1160 -370 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 -370 0 0 {name=l72 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 1320 -370 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 -370 0 0 {name=l74 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 1480 -370 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1600 -370 0 0 {name=l76 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 1640 -370 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1760 -370 0 0 {name=l78 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 1800 -370 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 -370 0 0 {name=l80 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 1960 -370 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 -370 0 0 {name=l82 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 2120 -370 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2240 -370 0 0 {name=l84 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 2280 -370 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2400 -370 0 0 {name=l86 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 2440 -370 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2560 -370 0 0 {name=l88 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 2600 -370 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2720 -370 0 0 {name=l90 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 2760 -370 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2880 -370 0 0 {name=l92 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 2920 -370 0 1 {name=l93 sig_type=std_logic lab=VDD}
N 520 -400 680 -400 {}
N 520 -340 680 -340 {}
N 680 -400 840 -400 {}
N 680 -340 840 -340 {}
N 840 -400 1000 -400 {}
N 840 -340 1000 -340 {}
N 1000 -400 1160 -400 {}
N 1000 -340 1160 -340 {}
N 1160 -400 1320 -400 {}
N 1160 -340 1320 -340 {}
N 1320 -400 1480 -400 {}
N 1320 -340 1480 -340 {}
N 1480 -400 1640 -400 {}
N 1480 -340 1640 -340 {}
N 1640 -400 1800 -400 {}
N 1640 -340 1800 -340 {}
N 1800 -400 1960 -400 {}
N 1800 -340 1960 -340 {}
N 1960 -400 2120 -400 {}
N 1960 -340 2120 -340 {}
N 2120 -400 2280 -400 {}
N 2120 -340 2280 -340 {}
N 2280 -400 2440 -400 {}
N 2280 -340 2440 -340 {}
N 2440 -400 2600 -400 {}
N 2440 -340 2600 -340 {}
N 2600 -400 2760 -400 {}
N 2600 -340 2760 -340 {}
N 2760 -400 2920 -400 {}
N 2760 -340 2920 -340 {}
C {devices/lab_pin.sym} 2920 -400 0 1 {name=l94 sig_type=std_logic lab=below2}
C {devices/lab_pin.sym} 2920 -340 0 1 {name=l95 sig_type=std_logic lab=below1}
T {Upper leg} 3300 -1720 0 0 0.6 0.6 {}
L 4 3300 -1680 4300 -1680 {}
C {sky130_fd_pr/res_high_po.sym} 3300 -1570 0 0 {name=R14
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="36 1/3 cells put code 15.5 at 3.30 V"}
C {devices/lab_pin.sym} 3280 -1570 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3300 -1600 0 1 {name=l97 sig_type=std_logic lab=below1}
C {sky130_fd_pr/res_high_po.sym} 3300 -1490 0 0 {name=R15
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="36 1/3 cells put code 15.5 at 3.30 V"}
C {devices/lab_pin.sym} 3280 -1490 0 0 {name=l98 sig_type=std_logic lab=VSS}
N 3300 -1540 3300 -1520 {}
C {sky130_fd_pr/res_high_po.sym} 3300 -1410 0 0 {name=R16
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="36 1/3 cells put code 15.5 at 3.30 V"}
C {devices/lab_pin.sym} 3280 -1410 0 0 {name=l99 sig_type=std_logic lab=VSS}
N 3300 -1460 3300 -1440 {}
C {sky130_fd_pr/res_high_po.sym} 3300 -1330 0 0 {name=R17
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="36 1/3 cells put code 15.5 at 3.30 V"}
C {devices/lab_pin.sym} 3280 -1330 0 0 {name=l100 sig_type=std_logic lab=VSS}
N 3300 -1380 3300 -1360 {}
C {sky130_fd_pr/res_high_po.sym} 3300 -1250 0 0 {name=R18
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="36 1/3 cells put code 15.5 at 3.30 V"}
C {devices/lab_pin.sym} 3280 -1250 0 0 {name=l101 sig_type=std_logic lab=VSS}
N 3300 -1300 3300 -1280 {}
C {sky130_fd_pr/res_high_po.sym} 3300 -1170 0 0 {name=R19
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="36 1/3 cells put code 15.5 at 3.30 V"}
C {devices/lab_pin.sym} 3280 -1170 0 0 {name=l102 sig_type=std_logic lab=VSS}
N 3300 -1220 3300 -1200 {}
C {sky130_fd_pr/res_high_po.sym} 3300 -1090 0 0 {name=R20
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="36 1/3 cells put code 15.5 at 3.30 V"}
C {devices/lab_pin.sym} 3280 -1090 0 0 {name=l103 sig_type=std_logic lab=VSS}
N 3300 -1140 3300 -1120 {}
C {sky130_fd_pr/res_high_po.sym} 3300 -1010 0 0 {name=R21
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="36 1/3 cells put code 15.5 at 3.30 V"}
C {devices/lab_pin.sym} 3280 -1010 0 0 {name=l104 sig_type=std_logic lab=VSS}
N 3300 -1060 3300 -1040 {}
C {sky130_fd_pr/res_high_po.sym} 3300 -930 0 0 {name=R22
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="36 1/3 cells put code 15.5 at 3.30 V"}
C {devices/lab_pin.sym} 3280 -930 0 0 {name=l105 sig_type=std_logic lab=VSS}
N 3300 -980 3300 -960 {}
C {sky130_fd_pr/res_high_po.sym} 3300 -850 0 0 {name=R23
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="36 1/3 cells put code 15.5 at 3.30 V"}
C {devices/lab_pin.sym} 3280 -850 0 0 {name=l106 sig_type=std_logic lab=VSS}
N 3300 -900 3300 -880 {}
C {sky130_fd_pr/res_high_po.sym} 3300 -770 0 0 {name=R24
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="36 1/3 cells put code 15.5 at 3.30 V"}
C {devices/lab_pin.sym} 3280 -770 0 0 {name=l107 sig_type=std_logic lab=VSS}
N 3300 -820 3300 -800 {}
C {sky130_fd_pr/res_high_po.sym} 3300 -690 0 0 {name=R25
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="36 1/3 cells put code 15.5 at 3.30 V"}
C {devices/lab_pin.sym} 3280 -690 0 0 {name=l108 sig_type=std_logic lab=VSS}
N 3300 -740 3300 -720 {}
C {devices/lab_pin.sym} 3300 -660 0 1 {name=l109 sig_type=std_logic lab=upper1}
C {sky130_fd_pr/res_high_po.sym} 3500 -1570 0 0 {name=R26
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="36 1/3 cells put code 15.5 at 3.30 V"}
C {devices/lab_pin.sym} 3480 -1570 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3500 -1600 0 1 {name=l111 sig_type=std_logic lab=upper1}
C {sky130_fd_pr/res_high_po.sym} 3500 -1490 0 0 {name=R27
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="36 1/3 cells put code 15.5 at 3.30 V"}
C {devices/lab_pin.sym} 3480 -1490 0 0 {name=l112 sig_type=std_logic lab=VSS}
N 3500 -1540 3500 -1520 {}
C {sky130_fd_pr/res_high_po.sym} 3500 -1410 0 0 {name=R28
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="36 1/3 cells put code 15.5 at 3.30 V"}
C {devices/lab_pin.sym} 3480 -1410 0 0 {name=l113 sig_type=std_logic lab=VSS}
N 3500 -1460 3500 -1440 {}
C {sky130_fd_pr/res_high_po.sym} 3500 -1330 0 0 {name=R29
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="36 1/3 cells put code 15.5 at 3.30 V"}
C {devices/lab_pin.sym} 3480 -1330 0 0 {name=l114 sig_type=std_logic lab=VSS}
N 3500 -1380 3500 -1360 {}
C {sky130_fd_pr/res_high_po.sym} 3500 -1250 0 0 {name=R30
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="36 1/3 cells put code 15.5 at 3.30 V"}
C {devices/lab_pin.sym} 3480 -1250 0 0 {name=l115 sig_type=std_logic lab=VSS}
N 3500 -1300 3500 -1280 {}
C {sky130_fd_pr/res_high_po.sym} 3500 -1170 0 0 {name=R31
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="36 1/3 cells put code 15.5 at 3.30 V"}
C {devices/lab_pin.sym} 3480 -1170 0 0 {name=l116 sig_type=std_logic lab=VSS}
N 3500 -1220 3500 -1200 {}
C {sky130_fd_pr/res_high_po.sym} 3500 -1090 0 0 {name=R32
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="36 1/3 cells put code 15.5 at 3.30 V"}
C {devices/lab_pin.sym} 3480 -1090 0 0 {name=l117 sig_type=std_logic lab=VSS}
N 3500 -1140 3500 -1120 {}
C {sky130_fd_pr/res_high_po.sym} 3500 -1010 0 0 {name=R33
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="36 1/3 cells put code 15.5 at 3.30 V"}
C {devices/lab_pin.sym} 3480 -1010 0 0 {name=l118 sig_type=std_logic lab=VSS}
N 3500 -1060 3500 -1040 {}
C {sky130_fd_pr/res_high_po.sym} 3500 -930 0 0 {name=R34
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="36 1/3 cells put code 15.5 at 3.30 V"}
C {devices/lab_pin.sym} 3480 -930 0 0 {name=l119 sig_type=std_logic lab=VSS}
N 3500 -980 3500 -960 {}
C {sky130_fd_pr/res_high_po.sym} 3500 -850 0 0 {name=R35
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="36 1/3 cells put code 15.5 at 3.30 V"}
C {devices/lab_pin.sym} 3480 -850 0 0 {name=l120 sig_type=std_logic lab=VSS}
N 3500 -900 3500 -880 {}
C {sky130_fd_pr/res_high_po.sym} 3500 -770 0 0 {name=R36
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="36 1/3 cells put code 15.5 at 3.30 V"}
C {devices/lab_pin.sym} 3480 -770 0 0 {name=l121 sig_type=std_logic lab=VSS}
N 3500 -820 3500 -800 {}
C {sky130_fd_pr/res_high_po.sym} 3500 -690 0 0 {name=R37
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="36 1/3 cells put code 15.5 at 3.30 V"}
C {devices/lab_pin.sym} 3480 -690 0 0 {name=l122 sig_type=std_logic lab=VSS}
N 3500 -740 3500 -720 {}
C {devices/lab_pin.sym} 3500 -660 0 1 {name=l123 sig_type=std_logic lab=upper2}
C {sky130_fd_pr/res_high_po.sym} 3700 -1570 0 0 {name=R38
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="36 1/3 cells put code 15.5 at 3.30 V"}
C {devices/lab_pin.sym} 3680 -1570 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3700 -1600 0 1 {name=l125 sig_type=std_logic lab=upper2}
C {sky130_fd_pr/res_high_po.sym} 3700 -1490 0 0 {name=R39
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="36 1/3 cells put code 15.5 at 3.30 V"}
C {devices/lab_pin.sym} 3680 -1490 0 0 {name=l126 sig_type=std_logic lab=VSS}
N 3700 -1540 3700 -1520 {}
C {sky130_fd_pr/res_high_po.sym} 3700 -1410 0 0 {name=R40
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="36 1/3 cells put code 15.5 at 3.30 V"}
C {devices/lab_pin.sym} 3680 -1410 0 0 {name=l127 sig_type=std_logic lab=VSS}
N 3700 -1460 3700 -1440 {}
C {sky130_fd_pr/res_high_po.sym} 3700 -1330 0 0 {name=R41
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="36 1/3 cells put code 15.5 at 3.30 V"}
C {devices/lab_pin.sym} 3680 -1330 0 0 {name=l128 sig_type=std_logic lab=VSS}
N 3700 -1380 3700 -1360 {}
C {sky130_fd_pr/res_high_po.sym} 3700 -1250 0 0 {name=R42
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="36 1/3 cells put code 15.5 at 3.30 V"}
C {devices/lab_pin.sym} 3680 -1250 0 0 {name=l129 sig_type=std_logic lab=VSS}
N 3700 -1300 3700 -1280 {}
C {sky130_fd_pr/res_high_po.sym} 3700 -1170 0 0 {name=R43
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="36 1/3 cells put code 15.5 at 3.30 V"}
C {devices/lab_pin.sym} 3680 -1170 0 0 {name=l130 sig_type=std_logic lab=VSS}
N 3700 -1220 3700 -1200 {}
C {sky130_fd_pr/res_high_po.sym} 3700 -1090 0 0 {name=R44
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="36 1/3 cells put code 15.5 at 3.30 V"}
C {devices/lab_pin.sym} 3680 -1090 0 0 {name=l131 sig_type=std_logic lab=VSS}
N 3700 -1140 3700 -1120 {}
C {sky130_fd_pr/res_high_po.sym} 3700 -1010 0 0 {name=R45
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="36 1/3 cells put code 15.5 at 3.30 V"}
C {devices/lab_pin.sym} 3680 -1010 0 0 {name=l132 sig_type=std_logic lab=VSS}
N 3700 -1060 3700 -1040 {}
C {sky130_fd_pr/res_high_po.sym} 3700 -930 0 0 {name=R46
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="36 1/3 cells put code 15.5 at 3.30 V"}
C {devices/lab_pin.sym} 3680 -930 0 0 {name=l133 sig_type=std_logic lab=VSS}
N 3700 -980 3700 -960 {}
C {sky130_fd_pr/res_high_po.sym} 3700 -850 0 0 {name=R47
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="36 1/3 cells put code 15.5 at 3.30 V"}
C {devices/lab_pin.sym} 3680 -850 0 0 {name=l134 sig_type=std_logic lab=VSS}
N 3700 -900 3700 -880 {}
C {sky130_fd_pr/res_high_po.sym} 3700 -770 0 0 {name=R48
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="36 1/3 cells put code 15.5 at 3.30 V"}
C {devices/lab_pin.sym} 3680 -770 0 0 {name=l135 sig_type=std_logic lab=VSS}
N 3700 -820 3700 -800 {}
C {sky130_fd_pr/res_high_po.sym} 3700 -690 0 0 {name=R49
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="36 1/3 cells put code 15.5 at 3.30 V"}
C {devices/lab_pin.sym} 3680 -690 0 0 {name=l136 sig_type=std_logic lab=VSS}
N 3700 -740 3700 -720 {}
C {devices/lab_pin.sym} 3700 -660 0 1 {name=l137 sig_type=std_logic lab=upper3}
C {sky130_fd_pr/res_high_po.sym} 3900 -1570 0 0 {name=R50
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="36 1/3 cells put code 15.5 at 3.30 V"}
C {devices/lab_pin.sym} 3880 -1570 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3980 -1570 0 0 {name=R51
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="36 1/3 cells put code 15.5 at 3.30 V"}
C {devices/lab_pin.sym} 3960 -1570 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4060 -1570 0 0 {name=R52
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="36 1/3 cells put code 15.5 at 3.30 V"}
C {devices/lab_pin.sym} 4040 -1570 0 0 {name=l140 sig_type=std_logic lab=VSS}
N 3900 -1600 3980 -1600 {}
N 3900 -1540 3980 -1540 {}
N 3980 -1600 4060 -1600 {}
N 3980 -1540 4060 -1540 {}
C {devices/lab_pin.sym} 4060 -1600 0 1 {name=l141 sig_type=std_logic lab=upper3}
C {devices/lab_pin.sym} 4060 -1540 0 1 {name=l142 sig_type=std_logic lab=FB}
T {Lower leg} 4500 -1720 0 0 0.6 0.6 {}
L 4 4500 -1680 5100 -1680 {}
C {sky130_fd_pr/res_high_po.sym} 4500 -1570 0 0 {name=R53
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {devices/lab_pin.sym} 4480 -1570 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4500 -1600 0 1 {name=l144 sig_type=std_logic lab=FB}
C {sky130_fd_pr/res_high_po.sym} 4500 -1490 0 0 {name=R54
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {devices/lab_pin.sym} 4480 -1490 0 0 {name=l145 sig_type=std_logic lab=VSS}
N 4500 -1540 4500 -1520 {}
C {sky130_fd_pr/res_high_po.sym} 4500 -1410 0 0 {name=R55
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {devices/lab_pin.sym} 4480 -1410 0 0 {name=l146 sig_type=std_logic lab=VSS}
N 4500 -1460 4500 -1440 {}
C {sky130_fd_pr/res_high_po.sym} 4500 -1330 0 0 {name=R56
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {devices/lab_pin.sym} 4480 -1330 0 0 {name=l147 sig_type=std_logic lab=VSS}
N 4500 -1380 4500 -1360 {}
C {sky130_fd_pr/res_high_po.sym} 4500 -1250 0 0 {name=R57
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {devices/lab_pin.sym} 4480 -1250 0 0 {name=l148 sig_type=std_logic lab=VSS}
N 4500 -1300 4500 -1280 {}
C {sky130_fd_pr/res_high_po.sym} 4500 -1170 0 0 {name=R58
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {devices/lab_pin.sym} 4480 -1170 0 0 {name=l149 sig_type=std_logic lab=VSS}
N 4500 -1220 4500 -1200 {}
C {sky130_fd_pr/res_high_po.sym} 4500 -1090 0 0 {name=R59
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {devices/lab_pin.sym} 4480 -1090 0 0 {name=l150 sig_type=std_logic lab=VSS}
N 4500 -1140 4500 -1120 {}
C {sky130_fd_pr/res_high_po.sym} 4500 -1010 0 0 {name=R60
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {devices/lab_pin.sym} 4480 -1010 0 0 {name=l151 sig_type=std_logic lab=VSS}
N 4500 -1060 4500 -1040 {}
C {sky130_fd_pr/res_high_po.sym} 4500 -930 0 0 {name=R61
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {devices/lab_pin.sym} 4480 -930 0 0 {name=l152 sig_type=std_logic lab=VSS}
N 4500 -980 4500 -960 {}
C {sky130_fd_pr/res_high_po.sym} 4500 -850 0 0 {name=R62
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {devices/lab_pin.sym} 4480 -850 0 0 {name=l153 sig_type=std_logic lab=VSS}
N 4500 -900 4500 -880 {}
C {sky130_fd_pr/res_high_po.sym} 4500 -770 0 0 {name=R63
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {devices/lab_pin.sym} 4480 -770 0 0 {name=l154 sig_type=std_logic lab=VSS}
N 4500 -820 4500 -800 {}
C {sky130_fd_pr/res_high_po.sym} 4500 -690 0 0 {name=R64
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {devices/lab_pin.sym} 4480 -690 0 0 {name=l155 sig_type=std_logic lab=VSS}
N 4500 -740 4500 -720 {}
C {devices/lab_pin.sym} 4500 -660 0 1 {name=l156 sig_type=std_logic lab=lower1}
C {sky130_fd_pr/res_high_po.sym} 4700 -1570 0 0 {name=R65
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {devices/lab_pin.sym} 4680 -1570 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4700 -1600 0 1 {name=l158 sig_type=std_logic lab=lower1}
C {sky130_fd_pr/res_high_po.sym} 4700 -1490 0 0 {name=R66
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {devices/lab_pin.sym} 4680 -1490 0 0 {name=l159 sig_type=std_logic lab=VSS}
N 4700 -1540 4700 -1520 {}
C {sky130_fd_pr/res_high_po.sym} 4700 -1410 0 0 {name=R67
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {devices/lab_pin.sym} 4680 -1410 0 0 {name=l160 sig_type=std_logic lab=VSS}
N 4700 -1460 4700 -1440 {}
C {sky130_fd_pr/res_high_po.sym} 4700 -1330 0 0 {name=R68
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {devices/lab_pin.sym} 4680 -1330 0 0 {name=l161 sig_type=std_logic lab=VSS}
N 4700 -1380 4700 -1360 {}
C {sky130_fd_pr/res_high_po.sym} 4700 -1250 0 0 {name=R69
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {devices/lab_pin.sym} 4680 -1250 0 0 {name=l162 sig_type=std_logic lab=VSS}
N 4700 -1300 4700 -1280 {}
C {sky130_fd_pr/res_high_po.sym} 4700 -1170 0 0 {name=R70
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {devices/lab_pin.sym} 4680 -1170 0 0 {name=l163 sig_type=std_logic lab=VSS}
N 4700 -1220 4700 -1200 {}
C {sky130_fd_pr/res_high_po.sym} 4700 -1090 0 0 {name=R71
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {devices/lab_pin.sym} 4680 -1090 0 0 {name=l164 sig_type=std_logic lab=VSS}
N 4700 -1140 4700 -1120 {}
C {sky130_fd_pr/res_high_po.sym} 4700 -1010 0 0 {name=R72
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {devices/lab_pin.sym} 4680 -1010 0 0 {name=l165 sig_type=std_logic lab=VSS}
N 4700 -1060 4700 -1040 {}
C {sky130_fd_pr/res_high_po.sym} 4700 -930 0 0 {name=R73
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {devices/lab_pin.sym} 4680 -930 0 0 {name=l166 sig_type=std_logic lab=VSS}
N 4700 -980 4700 -960 {}
C {sky130_fd_pr/res_high_po.sym} 4700 -850 0 0 {name=R74
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {devices/lab_pin.sym} 4680 -850 0 0 {name=l167 sig_type=std_logic lab=VSS}
N 4700 -900 4700 -880 {}
C {sky130_fd_pr/res_high_po.sym} 4700 -770 0 0 {name=R75
W=1.41
L=22
model=res_high_po
spiceprefix=X
mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {devices/lab_pin.sym} 4680 -770 0 0 {name=l168 sig_type=std_logic lab=VSS}
N 4700 -820 4700 -800 {}
C {devices/lab_pin.sym} 4700 -740 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 5000 -1500 0 0 {name=CW1
m=1
value=20f
comment="FB route to the amplifier input"}
C {devices/lab_pin.sym} 5000 -1530 0 1 {name=l170 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 5000 -1470 0 1 {name=l171 sig_type=std_logic lab=VSS}
