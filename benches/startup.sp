* rectreg start-up bench
* ------------------------------------------------------------------------------
* startup.sp  Bias, READY and rail from an empty rail
* ------------------------------------------------------------------------------

.include $ROOT/spice/rectreg.spice
.include $ROOT/benches/fixture.spice

.param iload        = 1m
.param code         = 16

* coil and macro
Xcoil    AC1      AC2      coil voc={vdd}
Vac1     AC1      AC1P     0
Vac2     AC2      AC2P     0
Xdut     AC1P AC2P VOUTP VDDP VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 0 rectreg

* empty rail, pin currents and resistive load
Vout     RAIL     VOUTP    0
Vdd      RAIL     VDDP     0
Xcap     RAIL     0        railcap vinit=0
Vload    RAIL     LOAD     0
Rload    LOAD     0        {3.3 / iload}

* reference and trim
Xref     VREF     0        reference
Xtrim    TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 RAIL 0 trimcode code={code}

* Damp the trapezoidal rule slightly, because the pin currents otherwise ring
* from one time point to the next and can stall the time step.
.option xmu=0.45

.tran 1n 34u uic
.save v(RAIL) v(xdut.ready) v(xdut.skip) v(xdut.g1) v(xdut.g2) @m.xdut.xbias.xm14.msky130_fd_pr__pfet_g5v0d10v5[id]

.control
run
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(RAIL) v(xdut.ready) v(xdut.skip) v(xdut.g1) v(xdut.g2) @m.xdut.xbias.xm14.msky130_fd_pr__pfet_g5v0d10v5[id]
.endc
.end
