* rectreg_bridge path resistance
* ==============================================================================
* bridge_path.sp  Pass device and opposite low-side NMOS in conduction
* ==============================================================================

.param vcoil = 3.4
.param itest = 10m

* ------------------------------------------------------------------------------
* Coil terminal, rail and controls
* ------------------------------------------------------------------------------
* G1 is held at VSS and W1 at AC1. P2 is held off with its gate at VDD, and
* its well is left to the well switches.
Vac1     AC1      0        {vcoil}
Vdd      VDD      0        {vrail}

Xdut     AC1 AC2 VOUT VDD 0 0 VDD AC1 W2  rectreg_bridge

* ------------------------------------------------------------------------------
* Test current through both halves of the path
* ------------------------------------------------------------------------------
Vhigh    VOUT     LOADH    0
Ihigh    LOADH    0        {itest}
Vlow     AC2      LOADL    0
Ilow     LOADL    0        {itest}

.control
set wr_singlescale
set wr_vecnames
op
wrdata bridge_path.txt v(ac1) v(vout) v(ac2) i(vhigh) i(vlow)
.endc

.end
