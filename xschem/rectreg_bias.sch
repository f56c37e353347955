v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* rectreg_bias.sch  Beta-multiplier bias with start-up and READY
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -1400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -700 -1360 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -700 -1320 0 0 {name=p3 lab=IBIAS1}
C {devices/opin.sym} -700 -1280 0 0 {name=p4 lab=IBIAS2}
C {devices/opin.sym} -700 -1240 0 0 {name=p5 lab=IBIAS3}
C {devices/opin.sym} -700 -1200 0 0 {name=p6 lab=READY}
T {Core} -100 -1330 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -1200 0 0 {name=M1
W=8
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 20 -1170 0 1 {name=l7 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} -20 -1200 0 0 {name=l8 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 20 -1230 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -1200 0 1 {name=l10 sig_type=std_logic lab=VDD}
T {8/4: low overdrive leaves 1.8 V headroom} -60 -1140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 -1200 0 0 {name=M2
W=8
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 400 -1170 0 1 {name=l11 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 360 -1200 0 0 {name=l12 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 400 -1230 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 -1200 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {diode, copy of M1} 320 -1140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 -1200 0 0 {name=M3
W=2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 780 -1230 0 1 {name=l15 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 740 -1200 0 0 {name=l16 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 780 -1170 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 -1200 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {2/4: strong inversion, its VGS is the detector reference} 700 -1140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1140 -1200 0 0 {name=M4
W=2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1160 -1230 0 1 {name=l19 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 1120 -1200 0 0 {name=l20 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 1160 -1170 0 1 {name=l21 sig_type=std_logic lab=DEGEN}
C {devices/lab_pin.sym} 1160 -1200 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {copy of M3, four in parallel set K = 4} 1080 -1140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1520 -1200 0 0 {name=M5
W=2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1540 -1230 0 1 {name=l23 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 1500 -1200 0 0 {name=l24 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 1540 -1170 0 1 {name=l25 sig_type=std_logic lab=DEGEN}
C {devices/lab_pin.sym} 1540 -1200 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {copy of M3, four in parallel set K = 4} 1460 -1140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 -1200 0 0 {name=M6
W=2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1920 -1230 0 1 {name=l27 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 1880 -1200 0 0 {name=l28 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 1920 -1170 0 1 {name=l29 sig_type=std_logic lab=DEGEN}
C {devices/lab_pin.sym} 1920 -1200 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {copy of M3, four in parallel set K = 4} 1840 -1140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2280 -1200 0 0 {name=M7
W=2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 2300 -1230 0 1 {name=l31 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 2260 -1200 0 0 {name=l32 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 2300 -1170 0 1 {name=l33 sig_type=std_logic lab=DEGEN}
C {devices/lab_pin.sym} 2300 -1200 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {copy of M3, four in parallel set K = 4} 2220 -1140 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2660 -1200 0 0 {name=R1
W=0.35
L=58
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2660 -1230 0 1 {name=l35 sig_type=std_logic lab=DEGEN}
C {devices/lab_pin.sym} 2660 -1170 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2640 -1200 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {58 um sets 2 uA at tt} 2600 -1140 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3040 -1200 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3040 -1230 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3040 -1170 0 1 {name=l39 sig_type=std_logic lab=PGATE}
T {10x10 holds PGATE to the rail through ripple} 2980 -1140 0 0 0.25 0.25 {}
T {Start-up} -100 -930 0 0 0.5 0.5 {}
T {The pull-up gates sit at VSS, not NGATE, because NGATE couples up
during a fast ramp and would starve the pull-up.} 300 -925 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -800 0 0 {name=M8
W=0.42
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l40 sig_type=std_logic lab=PULLUP1}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {0.42/20, four in series: 0.4 uA pull-up} -60 -740 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 -800 0 0 {name=M9
W=0.42
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 400 -770 0 1 {name=l44 sig_type=std_logic lab=PULLUP2}
C {devices/lab_pin.sym} 360 -800 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 -830 0 1 {name=l46 sig_type=std_logic lab=PULLUP1}
C {devices/lab_pin.sym} 400 -800 0 1 {name=l47 sig_type=std_logic lab=VDD}
T {0.42/20, four in series: 0.4 uA pull-up} 320 -740 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 760 -800 0 0 {name=M10
W=0.42
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 780 -770 0 1 {name=l48 sig_type=std_logic lab=PULLUP3}
C {devices/lab_pin.sym} 740 -800 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 -830 0 1 {name=l50 sig_type=std_logic lab=PULLUP2}
C {devices/lab_pin.sym} 780 -800 0 1 {name=l51 sig_type=std_logic lab=VDD}
T {0.42/20, four in series: 0.4 uA pull-up} 700 -740 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1140 -800 0 0 {name=M11
W=0.42
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1160 -770 0 1 {name=l52 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 1120 -800 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 -830 0 1 {name=l54 sig_type=std_logic lab=PULLUP3}
C {devices/lab_pin.sym} 1160 -800 0 1 {name=l55 sig_type=std_logic lab=VDD}
T {0.42/20, four in series: 0.4 uA pull-up} 1080 -740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1520 -800 0 0 {name=M12
W=2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1540 -830 0 1 {name=l56 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 1500 -800 0 0 {name=l57 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 1540 -770 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 -800 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {copy of M3, overpowers the pull-up once the core runs} 1460 -740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 -800 0 0 {name=M13
W=0.42
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1920 -830 0 1 {name=l60 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 1880 -800 0 0 {name=l61 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 1920 -770 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 -800 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {0.42/2 limits the kick current} 1840 -740 0 0 0.25 0.25 {}
T {Outputs} -100 -530 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=M14
W=8
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l64 sig_type=std_logic lab=IBIAS1}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l65 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l67 sig_type=std_logic lab=VDD}
T {copy of M2, 2 uA out} -60 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 -400 0 0 {name=M15
W=8
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 400 -370 0 1 {name=l68 sig_type=std_logic lab=IBIAS2}
C {devices/lab_pin.sym} 360 -400 0 0 {name=l69 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 400 -430 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 -400 0 1 {name=l71 sig_type=std_logic lab=VDD}
T {copy of M2, 2 uA out} 320 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 760 -400 0 0 {name=M16
W=8
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 780 -370 0 1 {name=l72 sig_type=std_logic lab=IBIAS3}
C {devices/lab_pin.sym} 740 -400 0 0 {name=l73 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 780 -430 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -400 0 1 {name=l75 sig_type=std_logic lab=VDD}
T {copy of M2, 2 uA out} 700 -340 0 0 0.25 0.25 {}
T {Detector} -100 -130 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M17
W=2
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l76 sig_type=std_logic lab=DETECT}
C {devices/lab_pin.sym} -20 0 0 0 {name=l77 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l79 sig_type=std_logic lab=VDD}
T {quarter width of M2, 0.5 uA load} -60 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 0 0 0 {name=M18
W=2
L=16
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l80 sig_type=std_logic lab=DETECT}
C {devices/lab_pin.sym} 360 0 0 0 {name=l81 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 400 30 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 0 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {2/16 runs 0.5 uA at the current density of M3} 320 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 760 0 0 0 {name=R2
W=0.35
L=94
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 760 -30 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 30 0 1 {name=l85 sig_type=std_logic lab=HYST}
C {devices/lab_pin.sym} 740 0 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {94 um sets 100 mV of hysteresis} 700 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1140 0 0 0 {name=R3
W=0.35
L=210
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=l87 sig_type=std_logic lab=HYST}
C {devices/lab_pin.sym} 1140 30 0 1 {name=l88 sig_type=std_logic lab=UPPER1}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l89 sig_type=std_logic lab=VSS}
T {divider top, one of four: the ratio sets the 2.1 V rise} 1080 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1520 0 0 0 {name=R4
W=0.35
L=210
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l90 sig_type=std_logic lab=UPPER1}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l91 sig_type=std_logic lab=UPPER2}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {divider top, one of four: the ratio sets the 2.1 V rise} 1460 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1900 0 0 0 {name=R5
W=0.35
L=210
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l93 sig_type=std_logic lab=UPPER2}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l94 sig_type=std_logic lab=UPPER3}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l95 sig_type=std_logic lab=VSS}
T {divider top, one of four: the ratio sets the 2.1 V rise} 1840 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2280 0 0 0 {name=R6
W=0.35
L=210
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2280 -30 0 1 {name=l96 sig_type=std_logic lab=UPPER3}
C {devices/lab_pin.sym} 2280 30 0 1 {name=l97 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 2260 0 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {divider top, one of four: the ratio sets the 2.1 V rise} 2220 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2660 0 0 0 {name=R7
W=0.35
L=213
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2660 -30 0 1 {name=l99 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 2660 30 0 1 {name=l100 sig_type=std_logic lab=LOWER1}
C {devices/lab_pin.sym} 2640 0 0 0 {name=l101 sig_type=std_logic lab=VSS}
T {divider bottom, one of five} 2600 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 3040 0 0 0 {name=R8
W=0.35
L=213
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3040 -30 0 1 {name=l102 sig_type=std_logic lab=LOWER1}
C {devices/lab_pin.sym} 3040 30 0 1 {name=l103 sig_type=std_logic lab=LOWER2}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {divider bottom, one of five} 2980 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 3420 0 0 0 {name=R9
W=0.35
L=213
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3420 -30 0 1 {name=l105 sig_type=std_logic lab=LOWER2}
C {devices/lab_pin.sym} 3420 30 0 1 {name=l106 sig_type=std_logic lab=LOWER3}
C {devices/lab_pin.sym} 3400 0 0 0 {name=l107 sig_type=std_logic lab=VSS}
T {divider bottom, one of five} 3360 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 3800 0 0 0 {name=R10
W=0.35
L=213
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3800 -30 0 1 {name=l108 sig_type=std_logic lab=LOWER3}
C {devices/lab_pin.sym} 3800 30 0 1 {name=l109 sig_type=std_logic lab=LOWER4}
C {devices/lab_pin.sym} 3780 0 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {divider bottom, one of five} 3740 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 4180 0 0 0 {name=R11
W=0.35
L=213
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4180 -30 0 1 {name=l111 sig_type=std_logic lab=LOWER4}
C {devices/lab_pin.sym} 4180 30 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4160 0 0 0 {name=l113 sig_type=std_logic lab=VSS}
T {divider bottom, one of five} 4120 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4560 0 0 0 {name=M19
W=2
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 4580 30 0 1 {name=l114 sig_type=std_logic lab=HYST}
C {devices/lab_pin.sym} 4540 0 0 0 {name=l115 sig_type=std_logic lab=READY_B}
C {devices/lab_pin.sym} 4580 -30 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4580 0 0 1 {name=l117 sig_type=std_logic lab=VDD}
T {2/0.5: on-resistance small against R2} 4500 60 0 0 0.25 0.25 {}
T {READY logic} -100 270 0 0 0.5 0.5 {}
T {READY_PRE is fed from the bias mirror, so READY stays low until the core runs.} 300 275 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=M20
W=2
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l118 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} -20 400 0 0 {name=l119 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 20 370 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 400 0 1 {name=l121 sig_type=std_logic lab=VDD}
T {copy of M17: READY_PRE rises only on bias current} -60 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 400 0 0 {name=M21
W=1
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 400 430 0 1 {name=l122 sig_type=std_logic lab=STACK}
C {devices/lab_pin.sym} 360 400 0 0 {name=l123 sig_type=std_logic lab=DETECT}
C {devices/lab_pin.sym} 400 370 0 1 {name=l124 sig_type=std_logic lab=FEED}
C {devices/lab_pin.sym} 400 400 0 1 {name=l125 sig_type=std_logic lab=VDD}
T {NOR, speed does not matter} 320 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 760 400 0 0 {name=M22
W=1
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 780 430 0 1 {name=l126 sig_type=std_logic lab=READY_PRE}
C {devices/lab_pin.sym} 740 400 0 0 {name=l127 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 780 370 0 1 {name=l128 sig_type=std_logic lab=STACK}
C {devices/lab_pin.sym} 780 400 0 1 {name=l129 sig_type=std_logic lab=VDD}
T {NOR, speed does not matter} 700 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1140 400 0 0 {name=M23
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1160 370 0 1 {name=l130 sig_type=std_logic lab=READY_PRE}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l131 sig_type=std_logic lab=DETECT}
C {devices/lab_pin.sym} 1160 430 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 400 0 1 {name=l133 sig_type=std_logic lab=VSS}
T {NOR, minimum width} 1080 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1520 400 0 0 {name=M24
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1540 370 0 1 {name=l134 sig_type=std_logic lab=READY_PRE}
C {devices/lab_pin.sym} 1500 400 0 0 {name=l135 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 1540 430 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 400 0 1 {name=l137 sig_type=std_logic lab=VSS}
T {NOR, minimum width} 1460 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 400 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 370 0 1 {name=l138 sig_type=std_logic lab=READY_PRE}
C {devices/lab_pin.sym} 1900 430 0 1 {name=l139 sig_type=std_logic lab=VSS}
T {slows READY_PRE so that DETECT settles first} 1840 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2280 400 0 0 {name=M25
W=1
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 2300 430 0 1 {name=l140 sig_type=std_logic lab=READY_B}
C {devices/lab_pin.sym} 2260 400 0 0 {name=l141 sig_type=std_logic lab=READY_PRE}
C {devices/lab_pin.sym} 2300 370 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2300 400 0 1 {name=l143 sig_type=std_logic lab=VDD}
T {inverter, drives M19 and the output stage} 2220 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2660 400 0 0 {name=M26
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 2680 370 0 1 {name=l144 sig_type=std_logic lab=READY_B}
C {devices/lab_pin.sym} 2640 400 0 0 {name=l145 sig_type=std_logic lab=READY_PRE}
C {devices/lab_pin.sym} 2680 430 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2680 400 0 1 {name=l147 sig_type=std_logic lab=VSS}
T {inverter, minimum width} 2600 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3040 400 0 0 {name=M27
W=2
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 3060 430 0 1 {name=l148 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 3020 400 0 0 {name=l149 sig_type=std_logic lab=READY_B}
C {devices/lab_pin.sym} 3060 370 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3060 400 0 1 {name=l151 sig_type=std_logic lab=VDD}
T {2/0.5 drives the 50 fF load} 2980 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3420 400 0 0 {name=M28
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 3440 370 0 1 {name=l152 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 3400 400 0 0 {name=l153 sig_type=std_logic lab=READY_B}
C {devices/lab_pin.sym} 3440 430 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3440 400 0 1 {name=l155 sig_type=std_logic lab=VSS}
T {1/0.5 drives the 50 fF load} 3360 460 0 0 0.25 0.25 {}
T {Wire loads} -100 670 0 0 0.5 0.5 {}
C {devices/capa.sym} 0 800 0 0 {name=CW1
m=1
value=20f}
C {devices/lab_pin.sym} 0 770 0 1 {name=l156 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 0 830 0 1 {name=l157 sig_type=std_logic lab=VSS}
T {route to the seven mirror gates} -60 860 0 0 0.25 0.25 {}
C {devices/capa.sym} 380 800 0 0 {name=CW2
m=1
value=5f}
C {devices/lab_pin.sym} 380 770 0 1 {name=l158 sig_type=std_logic lab=NGATE}
C {devices/lab_pin.sym} 380 830 0 1 {name=l159 sig_type=std_logic lab=VSS}
T {core route} 320 860 0 0 0.25 0.25 {}
C {devices/capa.sym} 760 800 0 0 {name=CW3
m=1
value=5f}
C {devices/lab_pin.sym} 760 770 0 1 {name=l160 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 760 830 0 1 {name=l161 sig_type=std_logic lab=VSS}
T {divider tap route} 700 860 0 0 0.25 0.25 {}
C {devices/capa.sym} 1140 800 0 0 {name=CW4
m=1
value=3f}
C {devices/lab_pin.sym} 1140 770 0 1 {name=l162 sig_type=std_logic lab=DETECT}
C {devices/lab_pin.sym} 1140 830 0 1 {name=l163 sig_type=std_logic lab=VSS}
T {local route} 1080 860 0 0 0.25 0.25 {}
C {devices/capa.sym} 1520 800 0 0 {name=CW5
m=1
value=3f}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l164 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l165 sig_type=std_logic lab=VSS}
T {local route} 1460 860 0 0 0.25 0.25 {}
