Error amplifier open-loop bench
* ------------------------------------------------------------------------------
* amplifier.sp  Gain, clamps, clamp exit and current of rectreg_amplifier
* ------------------------------------------------------------------------------

* ==============================================================================
* Supplies and references
* ==============================================================================
Vrail    rail     0        {vrail}
Vlow     low      0        2.5
Vss      vss      0        0
Vref     ref      0        1.2
Vpivot   pivot    0        3.0
Vdrive   drive    0        DC 0 AC 1

* ==============================================================================
* Open loop
* ==============================================================================
* The inverting source closes a DC loop through 1 GH that holds OUT at 1.8 V,
* so the AC drive on the tap sees the open-loop gain.
Vopen    rail     vdd_open  0
Iopen    rail     bias_open 2u
Rinn1    ref      inn_open  1k
Ehold    hold     0         pivot out_open 1
Lhold    hold     tap_open  1G
Cdrive   drive    tap_open  1m
Rinp1    tap_open inp_open  1k
Xopen    inp_open inn_open out_open vdd_open vss bias_open rectreg_amplifier
XLO1     rail     out_open  vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1
XLO2     rail     out_open  vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1

* ==============================================================================
* Transconductance, OUT held at 1.8 V
* ==============================================================================
Vgm      rail     vdd_gm    0
Igm      rail     bias_gm   2u
Rinn2    ref      inn_gm    1k
Lbias    ref      tap_gm    1G
Cdrive2  drive    tap_gm    1m
Rinp2    tap_gm   inp_gm    1k
Xgm      inp_gm   inn_gm    out_gm vdd_gm vss bias_gm rectreg_amplifier
Vforce   out_gm   held      0
Vheld    held     0         1.8

* ==============================================================================
* Large steps into both clamps
* ==============================================================================
Vstep    rail     vdd_step  0
Istep    rail     bias_step 2u
Rinn3    ref      inn_step  1k
Vtap     tap_step 0         PULSE(1.0 1.4 10u 10n 10n 10u 30u)
Rinp3    tap_step inp_step  1k
Xstep    inp_step inn_step  out_step vdd_step vss bias_step rectreg_amplifier
XLS1     rail     out_step  vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1
XLS2     rail     out_step  vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1

* ==============================================================================
* Low supply, INP 50 mV above INN
* ==============================================================================
Vsupply  low      vdd_low   0
Ilow     low      bias_low  2u
Rinn4    ref      inn_low   1k
Vabove   tap_low  0         1.25
Rinp4    tap_low  inp_low   1k
Xlow     inp_low  inn_low   out_low vdd_low vss bias_low rectreg_amplifier
XLL1     low      out_low   vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1
XLL2     low      out_low   vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1

.control
set wr_singlescale
set wr_vecnames

op
wrdata amplifier_op.txt v(out_open) i(Vopen) v(out_low)

ac dec 10 1 10
let gain = mag(v(out_open) / (v(inp_open) - v(inn_open)))
let gm = mag(i(Vforce) / (v(inp_gm) - v(inn_gm)))
wrdata amplifier_ac.txt gain gm

* The 1 mF drive capacitors carry only the AC drive. Left in, they make the
* trapezoidal steps crawl once OUT reaches the low clamp, so they are shrunk.
alter Cdrive = 1p
alter Cdrive2 = 1p
tran 5n 30u
wrdata amplifier_tran.txt v(inp_step) v(out_step) i(Vstep)
.endc

.end
