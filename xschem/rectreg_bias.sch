v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
L 4 -300 -940 4100 -940 {}
T {rectreg_bias.sch  Beta-multiplier bias with start-up and READY} -300 -920 0 0 0.6 0.6 {}
L 4 -300 -860 4100 -860 {}
C {devices/iopin.sym} -200 -600 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 600 0 1 {name=p2 lab=VSS}
C {devices/opin.sym} 2060 -300 0 0 {name=p3 lab=IBIAS1}
C {devices/opin.sym} 2260 -300 0 0 {name=p4 lab=IBIAS2}
C {devices/opin.sym} 2460 -300 0 0 {name=p5 lab=IBIAS3}
C {devices/opin.sym} 3960 -200 0 0 {name=p6 lab=READY}
N -200 -600 3860 -600 {lab=VDD}
N -200 600 3860 600 {lab=VSS}
T {Beta multiplier} 0 -780 0 0 0.6 0.6 {}
L 4 0 -740 960 -740 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 -450 0 1 {name=M1
W=8
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
comment="8/4 at low overdrive leaves 1.8 V of headroom"}
N 100 -480 100 -600 {lab=VDD}
N 100 -450 60 -450 {lab=VDD}
N 60 -450 60 -600 {lab=VDD}
N 100 -420 100 -180 {lab=NGATE}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -450 0 0 {name=M2
W=8
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
comment="diode, same 8/4 as M1"}
N 300 -480 300 -600 {lab=VDD}
N 300 -450 340 -450 {lab=VDD}
N 340 -450 340 -600 {lab=VDD}
N 140 -450 260 -450 {lab=PGATE}
N 200 -450 200 -380 {lab=PGATE}
N 200 -380 300 -380 {lab=PGATE}
N 300 -420 300 -180 {lab=PGATE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -450 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X
comment="10x10 holds PGATE to the rail through ripple"}
N 780 -480 780 -600 {lab=VDD}
N 780 -420 780 -300 {lab=PGATE}
N 300 -300 960 -300 {lab=PGATE}
C {devices/lab_pin.sym} 960 -300 0 1 {name=l1 sig_type=std_logic lab=PGATE}
C {devices/capa.sym} 900 -200 0 0 {name=CW1
m=1
value=20f
comment="estimated wire load, route to the seven mirror gates"}
N 900 -230 900 -300 {lab=PGATE}
N 900 -170 900 600 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 -150 0 1 {name=M3
W=2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
comment="2/4 in strong inversion, its VGS is the detector reference"}
N 100 -120 100 600 {lab=VSS}
N 100 -150 60 -150 {lab=VSS}
N 60 -150 60 -90 {lab=VSS}
N 60 -90 100 -90 {lab=VSS}
N 140 -150 140 -220 {lab=NGATE}
N 100 -220 620 -220 {lab=NGATE}
N 100 -220 20 -220 {lab=NGATE}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l2 sig_type=std_logic lab=NGATE}
C {devices/capa.sym} 200 -40 0 0 {name=CW2
m=1
value=5f
comment="estimated wire load, core route"}
N 200 -70 200 -220 {lab=NGATE}
N 200 -10 200 600 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 -150 0 0 {name=M4
W=2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
comment="copy of M3, four in parallel set K = 4"}
N 260 -150 260 -220 {lab=NGATE}
N 300 -120 300 -60 {lab=#net1}
N 300 -150 330 -150 {lab=VSS}
N 330 -150 330 -20 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -150 0 0 {name=M5
W=2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
comment="copy of M3, four in parallel set K = 4"}
N 380 -150 380 -220 {lab=NGATE}
N 420 -180 420 -300 {lab=PGATE}
N 420 -120 420 -60 {lab=#net1}
N 420 -150 450 -150 {lab=VSS}
N 450 -150 450 -20 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 -150 0 0 {name=M6
W=2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
comment="copy of M3, four in parallel set K = 4"}
N 500 -150 500 -220 {lab=NGATE}
N 540 -180 540 -300 {lab=PGATE}
N 540 -120 540 -60 {lab=#net1}
N 540 -150 570 -150 {lab=VSS}
N 570 -150 570 -20 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 -150 0 0 {name=M7
W=2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
comment="copy of M3, four in parallel set K = 4"}
N 620 -150 620 -220 {lab=NGATE}
N 660 -180 660 -300 {lab=PGATE}
N 660 -120 660 -60 {lab=#net1}
N 660 -150 690 -150 {lab=VSS}
N 690 -150 690 -20 {lab=VSS}
N 300 -60 760 -60 {lab=#net1}
N 330 -20 720 -20 {lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 760 0 0 0 {name=R1
W=0.35
L=58
model=res_high_po
spiceprefix=X
mult=1
comment="58 um sets 2 uA at tt"}
N 760 -60 760 -30 {lab=#net1}
N 760 30 760 600 {lab=VSS}
N 740 0 720 0 {lab=VSS}
N 720 -20 720 60 {lab=VSS}
N 720 60 760 60 {lab=VSS}
T {Start-up} 1200 -780 0 0 0.6 0.6 {}
L 4 1200 -740 1700 -740 {}
T {The pull-up gates are tied to VSS, not to NGATE.} 1200 -710 0 0 0.3 0.3 {}
T {NGATE couples up during a fast ramp and would starve the pull-up.} 1200 -685 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 -520 0 0 {name=M8
W=0.42
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
comment="0.42/20, four in series give a 0.4 uA pull-up"}
N 1300 -550 1300 -600 {lab=VDD}
N 1300 -490 1300 -450 {lab=#net2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 -420 0 0 {name=M9
W=0.42
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
comment="0.42/20, four in series give a 0.4 uA pull-up"}
N 1300 -390 1300 -350 {lab=#net3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 -320 0 0 {name=M10
W=0.42
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
comment="0.42/20, four in series give a 0.4 uA pull-up"}
N 1300 -290 1300 -250 {lab=#net4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 -220 0 0 {name=M11
W=0.42
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
comment="0.42/20, four in series give a 0.4 uA pull-up"}
N 1300 -190 1300 -80 {lab=KICK}
N 1260 -520 1240 -520 {lab=VSS}
N 1260 -420 1240 -420 {lab=VSS}
N 1260 -320 1240 -320 {lab=VSS}
N 1260 -220 1240 -220 {lab=VSS}
N 1240 -520 1240 600 {lab=VSS}
N 1300 -520 1340 -520 {lab=VDD}
N 1300 -420 1340 -420 {lab=VDD}
N 1300 -320 1340 -320 {lab=VDD}
N 1300 -220 1340 -220 {lab=VDD}
N 1340 -220 1340 -600 {lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 -50 0 1 {name=M12
W=2
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
comment="copy of M3, overpowers the pull-up once the core runs"}
N 1300 -20 1300 600 {lab=VSS}
N 1300 -50 1240 -50 {lab=VSS}
N 1340 -50 1380 -50 {lab=NGATE}
C {devices/lab_pin.sym} 1380 -50 0 1 {name=l3 sig_type=std_logic lab=NGATE}
N 1300 -130 1560 -130 {lab=KICK}
N 1420 -130 1420 -200 {lab=KICK}
N 1420 -200 1460 -200 {lab=KICK}
C {devices/lab_pin.sym} 1460 -200 0 1 {name=l4 sig_type=std_logic lab=KICK}
C {devices/capa.sym} 1500 -40 0 0 {name=CW5
m=1
value=3f
comment="estimated wire load, local route"}
N 1500 -70 1500 -130 {lab=KICK}
N 1500 -10 1500 600 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1580 -130 0 0 {name=M13
W=0.42
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
comment="0.42/2 limits the kick current"}
N 1600 -160 1600 -300 {lab=PGATE}
N 1600 -300 1640 -300 {lab=PGATE}
C {devices/lab_pin.sym} 1640 -300 0 1 {name=l5 sig_type=std_logic lab=PGATE}
N 1600 -100 1600 600 {lab=VSS}
N 1600 -130 1640 -130 {lab=VSS}
N 1640 -130 1640 -70 {lab=VSS}
N 1640 -70 1600 -70 {lab=VSS}
T {Output mirrors} 1900 -780 0 0 0.6 0.6 {}
L 4 1900 -740 2500 -740 {}
C {devices/lab_pin.sym} 1900 -380 0 0 {name=l6 sig_type=std_logic lab=PGATE}
N 1900 -380 2360 -380 {lab=PGATE}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1980 -450 0 0 {name=M14
W=8
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
comment="copy of M2, 2 uA out"}
N 1960 -450 1960 -380 {lab=PGATE}
N 2000 -480 2000 -600 {lab=VDD}
N 2000 -450 2030 -450 {lab=VDD}
N 2030 -450 2030 -520 {lab=VDD}
N 2030 -520 2000 -520 {lab=VDD}
N 2000 -420 2000 -300 {lab=IBIAS1}
N 2000 -300 2060 -300 {lab=IBIAS1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2180 -450 0 0 {name=M15
W=8
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
comment="copy of M2, 2 uA out"}
N 2160 -450 2160 -380 {lab=PGATE}
N 2200 -480 2200 -600 {lab=VDD}
N 2200 -450 2230 -450 {lab=VDD}
N 2230 -450 2230 -520 {lab=VDD}
N 2230 -520 2200 -520 {lab=VDD}
N 2200 -420 2200 -300 {lab=IBIAS2}
N 2200 -300 2260 -300 {lab=IBIAS2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2380 -450 0 0 {name=M16
W=8
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
comment="copy of M2, 2 uA out"}
N 2360 -450 2360 -380 {lab=PGATE}
N 2400 -480 2400 -600 {lab=VDD}
N 2400 -450 2430 -450 {lab=VDD}
N 2430 -450 2430 -520 {lab=VDD}
N 2430 -520 2400 -520 {lab=VDD}
N 2400 -420 2400 -300 {lab=IBIAS3}
N 2400 -300 2460 -300 {lab=IBIAS3}
T {READY detector} 2640 -780 0 0 0.6 0.6 {}
L 4 2640 -740 3980 -740 {}
T {READY_PRE is fed from the bias mirror, so READY stays low until the core runs.} 2640 -710 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2700 -530 0 0 {name=R2
W=0.35
L=94
model=res_high_po
spiceprefix=X
mult=1
comment="94 um sets 100 mV of hysteresis"}
N 2700 -600 2700 -560 {lab=VDD}
N 2700 -500 2700 -460 {lab=#net5}
C {sky130_fd_pr/res_high_po.sym} 2700 -430 0 0 {name=R3
W=0.35
L=210
model=res_high_po
spiceprefix=X
mult=1
comment="upper leg, one of four, the ratio sets the 2.1 V rise"}
N 2700 -400 2700 -360 {lab=#net6}
C {sky130_fd_pr/res_high_po.sym} 2700 -330 0 0 {name=R4
W=0.35
L=210
model=res_high_po
spiceprefix=X
mult=1
comment="upper leg, one of four, the ratio sets the 2.1 V rise"}
N 2700 -300 2700 -260 {lab=#net7}
C {sky130_fd_pr/res_high_po.sym} 2700 -230 0 0 {name=R5
W=0.35
L=210
model=res_high_po
spiceprefix=X
mult=1
comment="upper leg, one of four, the ratio sets the 2.1 V rise"}
N 2700 -200 2700 -160 {lab=#net8}
C {sky130_fd_pr/res_high_po.sym} 2700 -130 0 0 {name=R6
W=0.35
L=210
model=res_high_po
spiceprefix=X
mult=1
comment="upper leg, one of four, the ratio sets the 2.1 V rise"}
N 2700 -100 2700 -60 {lab=#net9}
C {sky130_fd_pr/res_high_po.sym} 2700 -30 0 0 {name=R7
W=0.35
L=213
model=res_high_po
spiceprefix=X
mult=1
comment="lower leg, one of five"}
N 2700 0 2700 40 {lab=#net10}
C {sky130_fd_pr/res_high_po.sym} 2700 70 0 0 {name=R8
W=0.35
L=213
model=res_high_po
spiceprefix=X
mult=1
comment="lower leg, one of five"}
N 2700 100 2700 140 {lab=#net11}
C {sky130_fd_pr/res_high_po.sym} 2700 170 0 0 {name=R9
W=0.35
L=213
model=res_high_po
spiceprefix=X
mult=1
comment="lower leg, one of five"}
N 2700 200 2700 240 {lab=#net12}
C {sky130_fd_pr/res_high_po.sym} 2700 270 0 0 {name=R10
W=0.35
L=213
model=res_high_po
spiceprefix=X
mult=1
comment="lower leg, one of five"}
N 2700 300 2700 340 {lab=#net13}
C {sky130_fd_pr/res_high_po.sym} 2700 370 0 0 {name=R11
W=0.35
L=213
model=res_high_po
spiceprefix=X
mult=1
comment="lower leg, one of five"}
N 2700 400 2700 600 {lab=VSS}
N 2680 -530 2660 -530 {lab=VSS}
N 2680 -430 2660 -430 {lab=VSS}
N 2680 -330 2660 -330 {lab=VSS}
N 2680 -230 2660 -230 {lab=VSS}
N 2680 -130 2660 -130 {lab=VSS}
N 2680 -30 2660 -30 {lab=VSS}
N 2680 70 2660 70 {lab=VSS}
N 2680 170 2660 170 {lab=VSS}
N 2680 270 2660 270 {lab=VSS}
N 2680 370 2660 370 {lab=VSS}
N 2660 -530 2660 600 {lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2820 -540 0 1 {name=M19
W=2
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
comment="2/0.5, on-resistance small against R2"}
N 2800 -570 2800 -600 {lab=VDD}
N 2800 -540 2770 -540 {lab=VDD}
N 2770 -540 2770 -600 {lab=VDD}
N 2800 -510 2800 -480 {lab=#net5}
N 2800 -480 2700 -480 {lab=#net5}
C {devices/lab_pin.sym} 2840 -540 0 1 {name=l7 sig_type=std_logic lab=READY_B}
N 2700 -80 2920 -80 {lab=#net9}
C {devices/capa.sym} 2800 -20 0 0 {name=CW3
m=1
value=5f
comment="estimated wire load, divider tap route"}
N 2800 -50 2800 -80 {lab=#net9}
N 2800 10 2800 600 {lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2940 -300 0 0 {name=M17
W=2
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
comment="quarter of M2, 0.5 uA load"}
C {devices/lab_pin.sym} 2920 -300 0 0 {name=l8 sig_type=std_logic lab=PGATE}
N 2960 -330 2960 -600 {lab=VDD}
N 2960 -300 3000 -300 {lab=VDD}
N 3000 -300 3000 -360 {lab=VDD}
N 3000 -360 2960 -360 {lab=VDD}
N 2960 -270 2960 -110 {lab=#net14}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2940 -80 0 0 {name=M18
W=2
L=16
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
comment="2/16 runs 0.5 uA at the current density of M3"}
N 2960 -50 2960 600 {lab=VSS}
N 2960 -80 3000 -80 {lab=VSS}
N 3000 -80 3000 -20 {lab=VSS}
N 3000 -20 2960 -20 {lab=VSS}
N 2960 -190 3080 -190 {lab=#net14}
C {devices/capa.sym} 3040 -120 0 0 {name=CW4
m=1
value=3f
comment="estimated wire load, local route"}
N 3040 -150 3040 -190 {lab=#net14}
N 3040 -90 3040 600 {lab=VSS}
N 3080 -380 3080 -100 {lab=#net14}
N 3080 -380 3160 -380 {lab=#net14}
N 3080 -100 3160 -100 {lab=#net14}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3180 -500 0 0 {name=M20
W=2
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
comment="copy of M17, so READY_PRE rises only on bias current"}
C {devices/lab_pin.sym} 3160 -500 0 0 {name=l9 sig_type=std_logic lab=PGATE}
N 3200 -530 3200 -600 {lab=VDD}
N 3200 -470 3200 -410 {lab=#net15}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3180 -380 0 0 {name=M21
W=1
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
comment="NOR pull-up, speed does not matter"}
N 3200 -350 3200 -290 {lab=#net16}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3180 -260 0 0 {name=M22
W=1
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
comment="NOR pull-up, speed does not matter"}
C {devices/lab_pin.sym} 3160 -260 0 0 {name=l10 sig_type=std_logic lab=KICK}
N 3200 -500 3240 -500 {lab=VDD}
N 3200 -380 3240 -380 {lab=VDD}
N 3200 -260 3240 -260 {lab=VDD}
N 3240 -260 3240 -600 {lab=VDD}
N 3200 -230 3200 -130 {lab=#net17}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3180 -100 0 0 {name=M23
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
comment="NOR pull-down, minimum width"}
N 3200 -70 3200 600 {lab=VSS}
N 3200 -100 3230 -100 {lab=VSS}
N 3230 -100 3230 -40 {lab=VSS}
N 3230 -40 3200 -40 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3340 -100 0 0 {name=M24
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
comment="NOR pull-down, minimum width"}
C {devices/lab_pin.sym} 3320 -100 0 0 {name=l11 sig_type=std_logic lab=KICK}
N 3360 -180 3360 -130 {lab=#net17}
N 3360 -70 3360 600 {lab=VSS}
N 3360 -100 3390 -100 {lab=VSS}
N 3390 -100 3390 -40 {lab=VSS}
N 3390 -40 3360 -40 {lab=VSS}
N 3200 -180 3620 -180 {lab=#net17}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3480 -100 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X
comment="7x7 slows READY_PRE so that DETECT settles first"}
N 3480 -130 3480 -180 {lab=#net17}
N 3480 -70 3480 600 {lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3640 -300 0 0 {name=M25
W=1
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
comment="inverter, drives M19 and the output stage"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3640 -100 0 0 {name=M26
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
comment="inverter, minimum width"}
N 3620 -300 3620 -100 {lab=#net17}
N 3660 -330 3660 -600 {lab=VDD}
N 3660 -300 3700 -300 {lab=VDD}
N 3700 -300 3700 -360 {lab=VDD}
N 3700 -360 3660 -360 {lab=VDD}
N 3660 -270 3660 -130 {lab=READY_B}
N 3660 -70 3660 600 {lab=VSS}
N 3660 -100 3700 -100 {lab=VSS}
N 3700 -100 3700 -40 {lab=VSS}
N 3700 -40 3660 -40 {lab=VSS}
N 3660 -200 3820 -200 {lab=READY_B}
C {devices/lab_wire.sym} 3740 -200 0 0 {name=l12 sig_type=std_logic lab=READY_B}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3840 -300 0 0 {name=M27
W=2
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
comment="2/0.5 drives the 50 fF load"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3840 -100 0 0 {name=M28
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
comment="1/0.5 drives the 50 fF load"}
N 3820 -300 3820 -100 {lab=READY_B}
N 3860 -330 3860 -600 {lab=VDD}
N 3860 -300 3900 -300 {lab=VDD}
N 3900 -300 3900 -360 {lab=VDD}
N 3900 -360 3860 -360 {lab=VDD}
N 3860 -270 3860 -130 {lab=READY}
N 3860 -70 3860 600 {lab=VSS}
N 3860 -100 3900 -100 {lab=VSS}
N 3900 -100 3900 -40 {lab=VSS}
N 3900 -40 3860 -40 {lab=VSS}
N 3860 -200 3960 -200 {lab=READY}
