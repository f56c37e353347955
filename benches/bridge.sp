* bridge  Passive rail and off-state current of the bridge with its comparators
* ------------------------------------------------------------------------------
* bridge.sp  Passive start and off-state leakage of the power path
* ------------------------------------------------------------------------------

* Two copies of the bridge with both comparators, each on its own coil:
*   passive  READY low, so each pass gate is held about an NMOS threshold
*            below the rail; the rail carries a 3.3 V / 1 mA resistor
*   held     READY high and SKIP high, so no comparator arms and each pass
*            gate is held at its well; the rail is held at 3.3 V
* The passive rail starts at 2.45 V and rises toward its settled level.

.include $ROOT/benches/fixture.spice

.param iload  = 1m
.param vstart = 2.45

* passive start
Xcoilp   AC1P AC2P coil voc={vdd}
Xbp      AC1P AC2P RAILP RAILP 0 G1P G2P W1P W2P rectreg_bridge
Xc1p     AC1P RAILP RAILP 0 W1P IB1P VMOST LOW LOW G1P rectreg_comparator
Xc2p     AC2P RAILP RAILP 0 W2P IB2P VMOST LOW LOW G2P rectreg_comparator
Ib1p     RAILP    IB1P     2u
Ib2p     RAILP    IB2P     2u
Xcapp    RAILP 0 railcap vinit={vstart}
Rloadp   RAILP    0        {3.3 / iload}

* off state, comparators disarmed
Xcoilh   AC1H AC2H coil voc={vdd}
Xbh      AC1H AC2H OUTH RAILH 0 G1H G2H W1H W2H rectreg_bridge
Xc1h     AC1H RAILH RAILH 0 W1H IB1H VLEAST RAILH RAILH G1H rectreg_comparator
Xc2h     AC2H RAILH RAILH 0 W2H IB2H VLEAST RAILH RAILH G2H rectreg_comparator
Ib1h     RAILH    IB1H     2u
Ib2h     RAILH    IB2H     2u
Vrailh   RAILH    0        3.3
Vouth    RAILH    OUTH     0

* controls
Vmost    VMOST    0        0.7
Vleast   VLEAST   0        2.9
Vlow     LOW      0        0

.tran 1n 8u uic
.save v(RAILP) v(AC1P) v(W1P) v(AC2P) v(W2P) i(Vouth)

.control
run
set wr_singlescale
set wr_vecnames
wrdata bridge.txt v(RAILP) v(AC1P) v(W1P) v(AC2P) v(W2P) i(Vouth)
.endc
.end
