* comparator  Turn-off offset and delay of one comparator driving its pass device

* Three copies of one half-bridge, each a comparator driving the gate of its
* pass device, with the coil terminal driven through 10 ohm:
*   slow  arm, slow rise through the turn-on threshold
*   hold  arm, fast turn-on, hold on, slow fall through the turn-off offset
*   fast  arm, fast turn-on, hold on, fall at 0.2 V/ns through the offset (12 mA/ns in the pass device)
* The rail is {vrail} behind 0.5 ohm and 100 nF.

.param vctrl = 1.0
.param vhigh = {vrail + 0.5}
.param vlow  = {vrail - 0.8}

* rail, reference bias and controls
Vrail    RSRC 0 {vrail}
Rrail    RSRC RAIL 0.5
Crail    RAIL 0 100n
Vctrl    VCTRL 0 {vctrl}
Vready   READY 0 {vrail}

* slow rise: turn-on threshold
Vins     INS 0 pwl(0 0 50n 0 60n {vlow} 1060n {vhigh} 1100n {vhigh})
Rins     INS ACS 10
Xbs      ACS 0 RAIL RAIL 0 GS GS2 WS WS2 rectreg_bridge
Xcs      ACS RAIL RAIL 0 WS IBS VCTRL READY GS rectreg_comparator
Ibs      RAIL IBS 2u
Vgs2     GS2 0 {vrail}

* slow fall: turn-off offset
Vinh     INH 0 pwl(0 0 50n 0 55n {vhigh} 300n {vhigh} 1300n {vrail - 0.3})
Rinh     INH ACH 10
Xbh      ACH 0 RAIL RAIL 0 GH GH2 WH WH2 rectreg_bridge
Xch      ACH RAIL RAIL 0 WH IBH VCTRL READY GH rectreg_comparator
Ibh      RAIL IBH 2u
Vgh2     GH2 0 {vrail}

* fast fall: turn-off delay
Vinf     INF 0 pwl(0 0 50n 0 55n {vhigh} 300n {vhigh} 304n {vrail - 0.3})
Rinf     INF ACF 10
Xbf      ACF 0 RAIL RAIL 0 GF GF2 WF WF2 rectreg_bridge
Xcf      ACF RAIL RAIL 0 WF IBF VCTRL READY GF rectreg_comparator
Ibf      RAIL IBF 2u
Vgf2     GF2 0 {vrail}

.tran 0.1n 1300n uic
.save v(RAIL) v(ACS) v(GS) v(WS) v(ACH) v(GH) v(WH) v(ACF) v(GF) v(WF)

.control
run
set wr_singlescale
set wr_vecnames
wrdata comparator.txt v(RAIL) v(ACS) v(GS) v(WS) v(ACH) v(GH) v(WH) v(ACF) v(GF) v(WF)
.endc
.end
