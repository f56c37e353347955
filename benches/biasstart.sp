* rectreg_bias start-up and READY threshold bench
* ==============================================================================
* biasstart.sp  Bias start-up, supply current and READY thresholds
* ==============================================================================

.param    tramp   = 1u
.param    tdelay  = 1u
.param    tsettle = 25u
.param    tstop   = {tdelay + tramp + tsettle}
.param    tmax    = {min(tramp / 50, 200n)}
.csparam  tstop   = {tstop}
.csparam  tmax    = {tmax}

* ------------------------------------------------------------------------------
* Start-up from an empty rail
* ------------------------------------------------------------------------------
Vramp   ramp_src  0         PWL(0 0 {tdelay} 0 {tdelay + tramp} {vrail})
Rramp   ramp_src  vdd_a     1
XSTART  vdd_a 0 ib1_a ib2_a ib3_a ready_a rectreg_bias

* next stage of each output
Vib1    ib1_a     load1_a   0
XLOAD1  load1_a   load1_a   0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 nf=1
Vib2    ib2_a     load2_a   0
XLOAD2  load2_a   load2_a   0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 nf=1
Vib3    ib3_a     load3_a   0
XLOAD3  load3_a   load3_a   0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 nf=1
Crdy    ready_a   0         50f

* ------------------------------------------------------------------------------
* Slow rail sweep for the READY thresholds
* ------------------------------------------------------------------------------
* The rail steps to 1.5 V, then climbs to 2.6 V and falls back at 1 mV/us, so
* the detector follows within a few millivolts.
Vsweep  sweep_src 0         PWL(0 0 10u 1.5 1.11m 2.6 2.21m 1.5)
Rsweep  sweep_src vdd_b     1
XSWEEP  vdd_b 0 ib1_b ib2_b ib3_b ready_b rectreg_bias

Vib1b   ib1_b     load1_b   0
XLOAD1b load1_b   load1_b   0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 nf=1
XLOAD2b ib2_b     ib2_b     0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 nf=1
XLOAD3b ib3_b     ib3_b     0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 nf=1
Crdyb   ready_b   0         50f

.control
set wr_singlescale
set wr_vecnames
set numdgt = 7

* start-up run, sized from the ramp
let tstep = tmax / 10
tran $&tstep $&tstop 0 $&tmax
wrdata start.txt v(ramp_src) v(vdd_a) i(vib1) i(vib2) i(vib3) i(vramp) v(ready_a)

* threshold run
tran 10n 2.21m 0 200n
wrdata sweep.txt v(vdd_b) v(ready_b) i(vib1b)
.endc

.end
