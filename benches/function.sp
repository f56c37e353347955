* function  Rail at mid-code in steady state

.include $ROOT/spice/rectreg.spice
.include $ROOT/benches/fixture.spice

.param iload   = 2.5m
.param code    = 16
.param vstart  = 3.3

* Loop preset near the settled amplifier output at tt. The run is longer at
* light load, where a skip cycle at 5.0 V lasts up to 14 us and the settling
* test needs two burst starts, and at 4.0 V, where the rail sags while READY
* starts and the amplifier must travel from its clamp to the corner's own
* level.
.param vpreset = {preset(vdd, iload)}
.param tstop   = {iload < 1m || vdd < 4.2 ? 24u : 14u}

* coil and macro
Xcoil    AC1 AC2 coil voc={vdd}
Vac1     AC1 AC1P 0
Vac2     AC2 AC2P 0
Xdut     AC1P AC2P VOUTP VDDP VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 0 rectreg

* rail, pin currents and load
Vout     RAIL VOUTP 0
Vdd      RAIL VDDP 0
Xcap     RAIL 0 railcap vinit={vstart}
Vload    RAIL LOAD 0
Iload    LOAD 0 pwl(0 0 1u 0 2u {iload})

* reference and trim
Xref     VREF 0 reference
Xtrim    TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 RAIL 0 trimcode code={code}

* Start at the nominal rail with FB, the loop and its compensation node
* preset near their settled levels at tt. The bridge cannot pull the rail
* down, and the load waits 1 us while the bias and READY start, so that the
* rail does not sag and wind the loop onto its clamp.
.ic v(RAIL)={vstart} v(xdut.fb)={vstart * 1.2 / 3.3} v(xdut.vctrl)={vpreset} v(xdut.xamp.rcm)={vpreset}

.tran 1n {tstop} uic
.save v(RAIL) v(xdut.g1) v(xdut.g2) v(xdut.vctrl) i(Vload)

.control
run
set wr_singlescale
set wr_vecnames
wrdata function.txt v(RAIL) v(xdut.g1) v(xdut.g2) v(xdut.vctrl) i(Vload)
.endc
.end
