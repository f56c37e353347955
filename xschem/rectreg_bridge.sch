v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
L 4 -80 -1000 1100 -1000 {}
T {rectreg_bridge.sch  Rectifier bridge with well switches} -80 -980 0 0 0.6 0.6 {}
L 4 -80 -920 1100 -920 {}
T {Each pass well W is held at the higher of its coil terminal and VDD by a cross-coupled pair.} -80 -900 0 0 0.4 0.4 {}
T {The comparators drive G1, G2 and feed W1, W2 from VDD while their pass device conducts.} -80 -870 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -640 0 0 {name=p1 lab=AC1}
C {devices/iopin.sym} 0 -360 0 0 {name=p2 lab=AC2}
C {devices/iopin.sym} 1000 -370 0 1 {name=p3 lab=VOUT}
C {devices/iopin.sym} 160 -800 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 160 200 0 0 {name=p5 lab=VSS}
C {devices/ipin.sym} 620 -560 0 0 {name=p6 lab=G1}
C {devices/ipin.sym} 620 -280 0 0 {name=p7 lab=G2}
C {devices/iopin.sym} 600 -480 0 1 {name=p8 lab=W1}
C {devices/iopin.sym} 600 -200 0 1 {name=p9 lab=W2}
N 160 -800 480 -800 {lab=VDD}
N 240 -800 240 -280 {lab=VDD}
T {Half-bridge 1} 560 -760 0 0 0.5 0.5 {}
L 4 560 -725 860 -725 {}
N 0 -640 700 -640 {lab=AC1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -560 0 0 {name=MWA1
W=40
L=0.5
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
comment="ties W1 to AC1 while AC1 is above VDD; 40 um feeds the driver's gate charge"}
N 320 -640 320 -590 {lab=AC1}
N 280 -560 240 -560 {lab=VDD}
N 320 -530 320 -480 {lab=W1}
N 320 -560 360 -560 {lab=W1}
N 360 -560 360 -480 {lab=W1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 -560 0 0 {name=MWB1
W=40
L=0.5
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
comment="ties W1 to VDD while AC1 is below VDD; sized as MWA1"}
N 480 -800 480 -590 {lab=VDD}
N 440 -560 440 -640 {lab=AC1}
N 480 -530 480 -480 {lab=W1}
N 480 -560 520 -560 {lab=W1}
N 520 -560 520 -480 {lab=W1}
N 320 -480 600 -480 {lab=W1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 -560 0 0 {name=MP1
W=1320
L=0.5
nf=66
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
comment="66 fingers of 20 um: 5.3 ohm at tt, 7.0 at ss_hot, 7.5 with the drawn straps and contacts"}
N 700 -640 700 -590 {lab=AC1}
N 620 -560 660 -560 {lab=G1}
N 700 -560 740 -560 {lab=W1}
C {devices/lab_pin.sym} 740 -560 0 1 {name=l1 sig_type=std_logic lab=W1}
N 700 -530 700 -510 {lab=VOUT}
N 700 -510 900 -510 {lab=VOUT}
N 900 -510 900 -230 {lab=VOUT}
N 900 -370 1000 -370 {lab=VOUT}
T {Half-bridge 2} 560 -450 0 0 0.5 0.5 {}
L 4 560 -415 860 -415 {}
N 0 -360 700 -360 {lab=AC2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -280 0 0 {name=MWA2
W=40
L=0.5
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
comment="ties W2 to AC2 while AC2 is above VDD; 40 um feeds the driver's gate charge"}
N 320 -360 320 -310 {lab=AC2}
N 280 -280 240 -280 {lab=VDD}
N 320 -250 320 -200 {lab=W2}
N 320 -280 360 -280 {lab=W2}
N 360 -280 360 -200 {lab=W2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 -280 0 0 {name=MWB2
W=40
L=0.5
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
comment="ties W2 to VDD while AC2 is below VDD; sized as MWA2"}
N 480 -310 480 -420 {lab=VDD}
N 480 -420 240 -420 {lab=VDD}
N 440 -280 440 -360 {lab=AC2}
N 480 -250 480 -200 {lab=W2}
N 480 -280 520 -280 {lab=W2}
N 520 -280 520 -200 {lab=W2}
N 320 -200 600 -200 {lab=W2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 -280 0 0 {name=MP2
W=1320
L=0.5
nf=66
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
comment="66 fingers of 20 um: 5.3 ohm at tt, 7.0 at ss_hot, 7.5 with the drawn straps and contacts"}
N 700 -360 700 -310 {lab=AC2}
N 620 -280 660 -280 {lab=G2}
N 700 -280 740 -280 {lab=W2}
C {devices/lab_pin.sym} 740 -280 0 1 {name=l2 sig_type=std_logic lab=W2}
N 700 -250 700 -230 {lab=VOUT}
N 700 -230 900 -230 {lab=VOUT}
T {Low-side pair} 260 -130 0 0 0.5 0.5 {}
L 4 260 -95 860 -95 {}
N 60 -640 60 20 {lab=AC1}
N 100 -360 100 -20 {lab=AC2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 100 0 0 {name=MN1
W=720
L=0.5
nf=36
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
comment="36 fingers of 20 um: 3.1 ohm at tt, 4.3 at ss_hot, 4.8 drawn, gate at 3.4 V. Widened ahead of the pass devices because the coil drives its gate"}
N 260 70 260 20 {lab=AC1}
N 60 20 440 20 {lab=AC1}
N 220 100 180 100 {lab=AC2}
N 180 100 180 -20 {lab=AC2}
N 260 130 260 200 {lab=VSS}
N 260 100 300 100 {lab=VSS}
N 300 100 300 200 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 100 0 0 {name=MN2
W=720
L=0.5
nf=36
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
comment="36 fingers of 20 um: 3.1 ohm at tt, 4.3 at ss_hot, 4.8 drawn, gate at 3.4 V. Widened ahead of the pass devices because the coil drives its gate"}
N 500 70 500 -20 {lab=AC2}
N 100 -20 500 -20 {lab=AC2}
N 460 100 440 100 {lab=AC1}
N 440 100 440 20 {lab=AC1}
N 500 130 500 200 {lab=VSS}
N 500 100 540 100 {lab=VSS}
N 540 100 540 200 {lab=VSS}
N 160 200 540 200 {lab=VSS}
