v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -60 -300 1760 -300 {}
T {rectreg_ladder.sch  Feedback divider with 5-bit rail trim} -60 -290 0 0 0.6 0.6 {}
L 4 -60 -240 1760 -240 {}
T {Every resistor is the same 5.2k cell (W 1.41, L 22), so the ratio holds over process and temperature.} -60 -220 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 0 0 1 {name=p1 lab=VDD}
C {devices/opin.sym} 1460 1200 0 0 {name=p2 lab=FB}
C {devices/iopin.sym} 0 1300 0 1 {name=p3 lab=VSS}
C {devices/ipin.sym} 100 930 0 0 {name=p4 lab=TRIM0}
C {devices/ipin.sym} 100 790 0 0 {name=p5 lab=TRIM1}
C {devices/ipin.sym} 100 650 0 0 {name=p6 lab=TRIM2}
C {devices/ipin.sym} 100 140 0 0 {name=p7 lab=TRIM3}
C {devices/ipin.sym} 100 410 0 0 {name=p8 lab=TRIM4}
N 0 0 1700 0 {lab=VDD}
N 0 1300 1700 1300 {lab=VSS}
T {Trim segments} 80 -160 0 0 0.5 0.5 {}
L 4 80 -120 680 -120 {}
T {A high bit opens its switch, so the rail rises with the code.} 80 -110 0 0 0.25 0.25 {}
T {Switch resistance scales with segment weight. Wells are tied to VDD.} 80 -90 0 0 0.25 0.25 {}
T {The 8-unit segment sits above the 16-unit one, so at the major carry} 80 -70 0 0 0.25 0.25 {}
T {the MSB switch is as far below VDD as the lower four on average.} 80 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 140 0 0 {name=MB3 L=0.5 W=160 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="twice the 80/4 cell, Ron 0.4 % of its segment"}
N 100 140 280 140 {lab=TRIM3}
N 320 110 320 0 {lab=VDD}
N 320 170 320 230 {lab=#net1}
N 320 230 400 230 {lab=#net1}
N 320 140 340 140 {lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 400 100 0 0 {name=RT1 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="two cells make eight units"}
C {sky130_fd_pr/res_high_po.sym} 400 180 0 0 {name=RT2 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="two cells make eight units"}
N 400 0 400 70 {lab=VDD}
N 400 130 400 150 {lab=#net2}
N 400 210 400 270 {lab=#net1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 410 0 0 {name=MB4 L=0.5 W=80 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="one 80/4 cell, Ron 0.4 % of its segment"}
N 100 410 280 410 {lab=TRIM4}
N 320 380 320 230 {lab=#net1}
N 320 440 320 590 {lab=#net3}
N 320 590 400 590 {lab=#net3}
N 320 410 340 410 {lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=RT3 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="four cells make 16 units"}
C {sky130_fd_pr/res_high_po.sym} 400 380 0 0 {name=RT4 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="four cells make 16 units"}
C {sky130_fd_pr/res_high_po.sym} 400 460 0 0 {name=RT5 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="four cells make 16 units"}
C {sky130_fd_pr/res_high_po.sym} 400 540 0 0 {name=RT6 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="four cells make 16 units"}
N 400 330 400 350 {lab=#net4}
N 400 410 400 430 {lab=#net5}
N 400 490 400 510 {lab=#net6}
N 400 570 400 630 {lab=#net3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 650 0 0 {name=MB2 L=0.5 W=320 nf=16 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="four 80/4 cells, Ron 0.4 % of its segment"}
N 100 650 280 650 {lab=TRIM2}
N 320 620 320 590 {lab=#net3}
N 320 680 320 710 {lab=#net7}
N 320 710 400 710 {lab=#net7}
N 320 650 340 650 {lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 400 660 0 0 {name=RT7 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="one cell is four units"}
N 400 690 400 750 {lab=#net7}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 790 0 0 {name=MB1 L=0.5 W=640 nf=32 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="eight 80/4 cells, Ron 0.4 % of its segment"}
N 100 790 280 790 {lab=TRIM1}
N 320 760 320 710 {lab=#net7}
N 320 820 320 850 {lab=#net8}
N 320 850 400 850 {lab=#net8}
N 320 790 340 790 {lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 400 780 0 0 {name=RT8 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="two in parallel make two units"}
C {sky130_fd_pr/res_high_po.sym} 480 780 0 0 {name=RT9 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="two in parallel make two units"}
N 400 730 480 730 {lab=#net7}
N 480 730 480 750 {lab=#net7}
N 400 810 400 890 {lab=#net8}
N 400 830 480 830 {lab=#net8}
N 480 810 480 830 {lab=#net8}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 930 0 0 {name=MB0 L=0.5 W=1280 nf=64 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
comment="16 80/4 cells, Ron 0.4 % of its segment"}
N 100 930 280 930 {lab=TRIM0}
N 320 900 320 850 {lab=#net8}
N 320 960 320 990 {lab=#net9}
N 320 990 400 990 {lab=#net9}
N 320 930 340 930 {lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 400 920 0 0 {name=RT10 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="four in parallel make one unit"}
C {sky130_fd_pr/res_high_po.sym} 480 920 0 0 {name=RT11 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="four in parallel make one unit"}
C {sky130_fd_pr/res_high_po.sym} 560 920 0 0 {name=RT12 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="four in parallel make one unit"}
C {sky130_fd_pr/res_high_po.sym} 640 920 0 0 {name=RT13 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="four in parallel make one unit"}
N 400 870 640 870 {lab=#net8}
N 480 870 480 890 {lab=#net8}
N 560 870 560 890 {lab=#net8}
N 640 870 640 890 {lab=#net8}
N 400 950 400 1020 {lab=#net9}
N 400 970 640 970 {lab=#net9}
N 480 950 480 970 {lab=#net9}
N 560 950 560 970 {lab=#net9}
N 640 950 640 970 {lab=#net9}
N 340 0 340 930 {lab=VDD}
N 380 100 380 1300 {lab=VSS}
N 460 780 460 1300 {lab=VSS}
N 540 920 540 1300 {lab=VSS}
N 620 920 620 1300 {lab=VSS}
N 400 1020 800 1020 {lab=#net9}
N 800 1020 800 970 {lab=#net9}
T {Upper leg} 760 -160 0 0 0.5 0.5 {}
L 4 760 -120 1240 -120 {}
C {sky130_fd_pr/res_high_po.sym} 800 300 0 0 {name=RU1 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="36 1/3 cells put mid-code at 3.30 V"}
C {sky130_fd_pr/res_high_po.sym} 800 380 0 0 {name=RU2 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="36 1/3 cells put mid-code at 3.30 V"}
C {sky130_fd_pr/res_high_po.sym} 800 460 0 0 {name=RU3 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="36 1/3 cells put mid-code at 3.30 V"}
C {sky130_fd_pr/res_high_po.sym} 800 540 0 0 {name=RU4 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="36 1/3 cells put mid-code at 3.30 V"}
C {sky130_fd_pr/res_high_po.sym} 800 620 0 0 {name=RU5 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="36 1/3 cells put mid-code at 3.30 V"}
C {sky130_fd_pr/res_high_po.sym} 800 700 0 0 {name=RU6 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="36 1/3 cells put mid-code at 3.30 V"}
C {sky130_fd_pr/res_high_po.sym} 800 780 0 0 {name=RU7 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="36 1/3 cells put mid-code at 3.30 V"}
C {sky130_fd_pr/res_high_po.sym} 800 860 0 0 {name=RU8 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="36 1/3 cells put mid-code at 3.30 V"}
C {sky130_fd_pr/res_high_po.sym} 800 940 0 0 {name=RU9 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="36 1/3 cells put mid-code at 3.30 V"}
N 800 330 800 350 {}
N 800 410 800 430 {}
N 800 490 800 510 {}
N 800 570 800 590 {}
N 800 650 800 670 {}
N 800 730 800 750 {}
N 800 810 800 830 {}
N 800 890 800 910 {}
N 780 300 780 1300 {lab=VSS}
N 800 270 800 240 {}
N 800 240 880 240 {}
N 880 240 880 270 {}
C {sky130_fd_pr/res_high_po.sym} 880 300 0 0 {name=RU10 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="36 1/3 cells put mid-code at 3.30 V"}
C {sky130_fd_pr/res_high_po.sym} 880 380 0 0 {name=RU11 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="36 1/3 cells put mid-code at 3.30 V"}
C {sky130_fd_pr/res_high_po.sym} 880 460 0 0 {name=RU12 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="36 1/3 cells put mid-code at 3.30 V"}
C {sky130_fd_pr/res_high_po.sym} 880 540 0 0 {name=RU13 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="36 1/3 cells put mid-code at 3.30 V"}
C {sky130_fd_pr/res_high_po.sym} 880 620 0 0 {name=RU14 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="36 1/3 cells put mid-code at 3.30 V"}
C {sky130_fd_pr/res_high_po.sym} 880 700 0 0 {name=RU15 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="36 1/3 cells put mid-code at 3.30 V"}
C {sky130_fd_pr/res_high_po.sym} 880 780 0 0 {name=RU16 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="36 1/3 cells put mid-code at 3.30 V"}
C {sky130_fd_pr/res_high_po.sym} 880 860 0 0 {name=RU17 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="36 1/3 cells put mid-code at 3.30 V"}
C {sky130_fd_pr/res_high_po.sym} 880 940 0 0 {name=RU18 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="36 1/3 cells put mid-code at 3.30 V"}
N 880 330 880 350 {}
N 880 410 880 430 {}
N 880 490 880 510 {}
N 880 570 880 590 {}
N 880 650 880 670 {}
N 880 730 880 750 {}
N 880 810 880 830 {}
N 880 890 880 910 {}
N 860 300 860 1300 {lab=VSS}
N 880 970 880 1000 {}
N 880 1000 960 1000 {}
N 960 1000 960 970 {}
C {sky130_fd_pr/res_high_po.sym} 960 300 0 0 {name=RU19 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="36 1/3 cells put mid-code at 3.30 V"}
C {sky130_fd_pr/res_high_po.sym} 960 380 0 0 {name=RU20 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="36 1/3 cells put mid-code at 3.30 V"}
C {sky130_fd_pr/res_high_po.sym} 960 460 0 0 {name=RU21 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="36 1/3 cells put mid-code at 3.30 V"}
C {sky130_fd_pr/res_high_po.sym} 960 540 0 0 {name=RU22 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="36 1/3 cells put mid-code at 3.30 V"}
C {sky130_fd_pr/res_high_po.sym} 960 620 0 0 {name=RU23 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="36 1/3 cells put mid-code at 3.30 V"}
C {sky130_fd_pr/res_high_po.sym} 960 700 0 0 {name=RU24 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="36 1/3 cells put mid-code at 3.30 V"}
C {sky130_fd_pr/res_high_po.sym} 960 780 0 0 {name=RU25 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="36 1/3 cells put mid-code at 3.30 V"}
C {sky130_fd_pr/res_high_po.sym} 960 860 0 0 {name=RU26 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="36 1/3 cells put mid-code at 3.30 V"}
C {sky130_fd_pr/res_high_po.sym} 960 940 0 0 {name=RU27 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="36 1/3 cells put mid-code at 3.30 V"}
N 960 330 960 350 {}
N 960 410 960 430 {}
N 960 490 960 510 {}
N 960 570 960 590 {}
N 960 650 960 670 {}
N 960 730 960 750 {}
N 960 810 960 830 {}
N 960 890 960 910 {}
N 940 300 940 1300 {lab=VSS}
N 960 270 960 240 {}
N 960 240 1040 240 {}
N 1040 240 1040 270 {}
C {sky130_fd_pr/res_high_po.sym} 1040 300 0 0 {name=RU28 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="36 1/3 cells put mid-code at 3.30 V"}
C {sky130_fd_pr/res_high_po.sym} 1040 380 0 0 {name=RU29 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="36 1/3 cells put mid-code at 3.30 V"}
C {sky130_fd_pr/res_high_po.sym} 1040 460 0 0 {name=RU30 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="36 1/3 cells put mid-code at 3.30 V"}
C {sky130_fd_pr/res_high_po.sym} 1040 540 0 0 {name=RU31 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="36 1/3 cells put mid-code at 3.30 V"}
C {sky130_fd_pr/res_high_po.sym} 1040 620 0 0 {name=RU32 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="36 1/3 cells put mid-code at 3.30 V"}
C {sky130_fd_pr/res_high_po.sym} 1040 700 0 0 {name=RU33 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="36 1/3 cells put mid-code at 3.30 V"}
C {sky130_fd_pr/res_high_po.sym} 1040 780 0 0 {name=RU34 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="36 1/3 cells put mid-code at 3.30 V"}
C {sky130_fd_pr/res_high_po.sym} 1040 860 0 0 {name=RU35 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="36 1/3 cells put mid-code at 3.30 V"}
C {sky130_fd_pr/res_high_po.sym} 1040 940 0 0 {name=RU36 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="36 1/3 cells put mid-code at 3.30 V"}
N 1040 330 1040 350 {}
N 1040 410 1040 430 {}
N 1040 490 1040 510 {}
N 1040 570 1040 590 {}
N 1040 650 1040 670 {}
N 1040 730 1040 750 {}
N 1040 810 1040 830 {}
N 1040 890 1040 910 {}
N 1020 300 1020 1300 {lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 1100 0 0 {name=RU37 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="three in parallel make the third of a cell"}
C {sky130_fd_pr/res_high_po.sym} 1120 1100 0 0 {name=RU38 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="three in parallel make the third of a cell"}
C {sky130_fd_pr/res_high_po.sym} 1200 1100 0 0 {name=RU39 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="three in parallel make the third of a cell"}
N 1040 970 1040 1070 {}
N 1040 1040 1200 1040 {}
N 1120 1040 1120 1070 {}
N 1200 1040 1200 1070 {}
N 1040 1130 1040 1160 {lab=FB}
N 1120 1130 1120 1160 {lab=FB}
N 1200 1130 1200 1160 {lab=FB}
N 1100 1100 1100 1300 {lab=VSS}
N 1180 1100 1180 1300 {lab=VSS}
N 1040 1160 1520 1160 {lab=FB}
T {Feed-forward} 1280 -160 0 0 0.5 0.5 {}
L 4 1280 -120 1440 -120 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 600 0 0 {name=CFF W=27.2 L=27.2 MF=1 model=cap_mim_m3_1 spiceprefix=X
comment="1.5 pF against about 0.2 pF on FB (amplifier input, wiring, resistor bodies), so a rail step reaches FB at 0.87 of its size"}
N 1320 0 1320 570 {lab=VDD}
N 1320 630 1320 1160 {lab=FB}
C {devices/capa.sym} 1400 1230 0 0 {name=CW1 value=20f
comment="FB route to the amplifier input"}
N 1400 1160 1400 1200 {lab=FB}
N 1400 1260 1400 1300 {lab=VSS}
N 1460 1160 1460 1200 {lab=FB}
T {Lower leg} 1480 -160 0 0 0.5 0.5 {}
L 4 1480 -120 1680 -120 {}
C {sky130_fd_pr/res_high_po.sym} 1520 1100 0 0 {name=RL1 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {sky130_fd_pr/res_high_po.sym} 1520 1020 0 0 {name=RL2 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {sky130_fd_pr/res_high_po.sym} 1520 940 0 0 {name=RL3 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {sky130_fd_pr/res_high_po.sym} 1520 860 0 0 {name=RL4 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {sky130_fd_pr/res_high_po.sym} 1520 780 0 0 {name=RL5 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {sky130_fd_pr/res_high_po.sym} 1520 700 0 0 {name=RL6 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {sky130_fd_pr/res_high_po.sym} 1520 620 0 0 {name=RL7 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {sky130_fd_pr/res_high_po.sym} 1520 540 0 0 {name=RL8 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {sky130_fd_pr/res_high_po.sym} 1520 460 0 0 {name=RL9 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {sky130_fd_pr/res_high_po.sym} 1520 380 0 0 {name=RL10 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {sky130_fd_pr/res_high_po.sym} 1520 300 0 0 {name=RL11 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {sky130_fd_pr/res_high_po.sym} 1520 220 0 0 {name=RL12 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="23 cells make the step 1.2 V over 92 units"}
N 1520 1130 1520 1160 {lab=FB}
N 1520 1050 1520 1070 {}
N 1520 970 1520 990 {}
N 1520 890 1520 910 {}
N 1520 810 1520 830 {}
N 1520 730 1520 750 {}
N 1520 650 1520 670 {}
N 1520 570 1520 590 {}
N 1520 490 1520 510 {}
N 1520 410 1520 430 {}
N 1520 330 1520 350 {}
N 1520 250 1520 270 {}
N 1500 220 1500 1300 {lab=VSS}
N 1520 190 1520 160 {}
N 1520 160 1600 160 {}
N 1600 160 1600 190 {}
C {sky130_fd_pr/res_high_po.sym} 1600 220 0 0 {name=RL13 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {sky130_fd_pr/res_high_po.sym} 1600 300 0 0 {name=RL14 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {sky130_fd_pr/res_high_po.sym} 1600 380 0 0 {name=RL15 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {sky130_fd_pr/res_high_po.sym} 1600 460 0 0 {name=RL16 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {sky130_fd_pr/res_high_po.sym} 1600 540 0 0 {name=RL17 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {sky130_fd_pr/res_high_po.sym} 1600 620 0 0 {name=RL18 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {sky130_fd_pr/res_high_po.sym} 1600 700 0 0 {name=RL19 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {sky130_fd_pr/res_high_po.sym} 1600 780 0 0 {name=RL20 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {sky130_fd_pr/res_high_po.sym} 1600 860 0 0 {name=RL21 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {sky130_fd_pr/res_high_po.sym} 1600 940 0 0 {name=RL22 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="23 cells make the step 1.2 V over 92 units"}
C {sky130_fd_pr/res_high_po.sym} 1600 1020 0 0 {name=RL23 W=1.41 L=22 model=res_high_po spiceprefix=X mult=1
comment="23 cells make the step 1.2 V over 92 units"}
N 1600 250 1600 270 {}
N 1600 330 1600 350 {}
N 1600 410 1600 430 {}
N 1600 490 1600 510 {}
N 1600 570 1600 590 {}
N 1600 650 1600 670 {}
N 1600 730 1600 750 {}
N 1600 810 1600 830 {}
N 1600 890 1600 910 {}
N 1600 970 1600 990 {}
N 1600 1050 1600 1300 {lab=VSS}
N 1580 220 1580 1300 {lab=VSS}
