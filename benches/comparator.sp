* comparator  Turn-on threshold, turn-off offset and delay of one comparator
* ------------------------------------------------------------------------------
* comparator.sp  Threshold, offset and delay of rectreg_comparator
* ------------------------------------------------------------------------------

* Four copies of one half-bridge, each comparator driving the gate of its pass
* device, with the coil terminal driven through 10 ohm:
*   most   slow rise through the turn-on threshold, VCTRL at its most-conduction clamp
*   least  slow rise, VCTRL at its least-conduction clamp
*   hold   fast turn-on, hold on, slow fall through the turn-off offset
*   fast   fast turn-on, hold on, fall at 0.2 V/ns through the offset (12 mA/ns in the pass device)
* The rail is {vrail} behind 0.5 ohm and 100 nF. Every terminal starts low for
* 100 ns so that each comparator arms first.

.param vmost  = 0.7
.param vleast = 2.9
.param vhigh  = {vrail + 0.5}
.param vtop   = {vrail + 1.0}
.param vlow   = {vrail - 0.8}
.param t0     = 100n

* rail and controls
Vrail    RSRC     0        {vrail}
Rrail    RSRC     RAIL     0.5
Crail    RAIL     0        100n
Vmost    VMOST    0        {vmost}
Vleast   VLEAST   0        {vleast}
Vready   READY    0        {vrail}
Vskip    SKIP     0        0

* most conduction: turn-on threshold
Vinm     INM      0        pwl(0 0 {t0} 0 {t0+10n} {vlow} {t0+1010n} {vtop})
Rinm     INM      ACM      10
Xbm      ACM 0 RAIL RAIL 0 GM GM2 WM WM2 rectreg_bridge
Xcm      ACM RAIL RAIL 0 WM IBM VMOST SKIP READY GM rectreg_comparator
Ibm      RAIL     IBM      2u
Vgm2     GM2      0        {vrail}

* least conduction: turn-on threshold
Vinl     INL      0        pwl(0 0 {t0} 0 {t0+10n} {vlow} {t0+1010n} {vtop})
Rinl     INL      ACL      10
Xbl      ACL 0 RAIL RAIL 0 GL GL2 WL WL2 rectreg_bridge
Xcl      ACL RAIL RAIL 0 WL IBL VLEAST SKIP READY GL rectreg_comparator
Ibl      RAIL     IBL      2u
Vgl2     GL2      0        {vrail}

* slow fall: turn-off offset
Vinh     INH      0        pwl(0 0 {t0} 0 {t0+5n} {vhigh} {t0+150n} {vhigh} {t0+1150n} {vrail - 0.3})
Rinh     INH      ACH      10
Xbh      ACH 0 RAIL RAIL 0 GH GH2 WH WH2 rectreg_bridge
Xch      ACH RAIL RAIL 0 WH IBH VMOST SKIP READY GH rectreg_comparator
Ibh      RAIL     IBH      2u
Vgh2     GH2      0        {vrail}

* fast fall: turn-off delay
Vinf     INF      0        pwl(0 0 {t0} 0 {t0+5n} {vhigh} {t0+150n} {vhigh} {t0+154n} {vrail - 0.3})
Rinf     INF      ACF      10
Xbf      ACF 0 RAIL RAIL 0 GF GF2 WF WF2 rectreg_bridge
Xcf      ACF RAIL RAIL 0 WF IBF VMOST SKIP READY GF rectreg_comparator
Ibf      RAIL     IBF      2u
Vgf2     GF2      0        {vrail}

.tran 0.05n 1160n
.save v(RAIL) v(INM) v(GM) v(INL) v(GL) v(ACH) v(GH) v(ACF) v(GF)

.control
run
set wr_singlescale
set wr_vecnames
wrdata comparator.txt v(RAIL) v(INM) v(GM) v(INL) v(GL) v(ACH) v(GH) v(ACF) v(GF)
.endc
.end
