* conduction  Charge per half-cycle against the turn-on control
* ------------------------------------------------------------------------------
* conduction.sp  Bridge and comparators with the rail held at 3.30 V
* ------------------------------------------------------------------------------

* The bridge with both comparators on the coil, the rail held at 3.30 V and
* VCTRL stepped from the least-conduction clamp (2.9 V) down to the
* most-conduction clamp (0.7 V), 1 us a step. Every half-cycle fires, since
* SKIP is held low. The forward charge through VOUT is read in each step.

.include $ROOT/benches/fixture.spice

.param tstep = 1u

* coil, bridge and comparators
Xcoil    AC1 AC2 coil voc={vdd}
Xbridge  AC1 AC2 VOUT RAIL 0 G1 G2 W1 W2 rectreg_bridge
Xcomp1   AC1 RAIL RAIL 0 W1 IB1 VCTRL LOW RAIL G1 rectreg_comparator
Xcomp2   AC2 RAIL RAIL 0 W2 IB2 VCTRL LOW RAIL G2 rectreg_comparator
Ib1      RAIL     IB1      2u
Ib2      RAIL     IB2      2u
Vlow     LOW      0        0

* held rail, pass current into it
Vrail    RAIL     0        3.3
Vout     RAIL     VOUT     0

* control steps of 0.275 V
Vctrl    VCTRL    0        pwl(0 2.9
+                              {1 * tstep} 2.9   {1 * tstep + 1n} 2.625
+                              {2 * tstep} 2.625 {2 * tstep + 1n} 2.35
+                              {3 * tstep} 2.35  {3 * tstep + 1n} 2.075
+                              {4 * tstep} 2.075 {4 * tstep + 1n} 1.8
+                              {5 * tstep} 1.8   {5 * tstep + 1n} 1.525
+                              {6 * tstep} 1.525 {6 * tstep + 1n} 1.25
+                              {7 * tstep} 1.25  {7 * tstep + 1n} 0.975
+                              {8 * tstep} 0.975 {8 * tstep + 1n} 0.7)

.tran 1n {9 * tstep}
.save v(VCTRL) i(Vout) v(AC1) v(AC2) v(G1) v(G2)

.control
run
set wr_singlescale
set wr_vecnames
wrdata conduction.txt v(VCTRL) i(Vout) v(AC1) v(AC2) v(G1) v(G2)
.endc
.end
