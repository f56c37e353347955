Error amplifier open-loop bench
* ------------------------------------------------------------------------------
* amplifier.sp  Error amplifier and skip comparator figures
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
Ehalf    half     0        rail 0 0.5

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
Xopen    inp_open inn_open out_open skip_open vdd_open vss bias_open rectreg_amplifier
Cso      skip_open vss      20f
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
Xgm      inp_gm   inn_gm    out_gm skip_gm vdd_gm vss bias_gm rectreg_amplifier
Csg      skip_gm  vss       20f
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
Xstep    inp_step inn_step  out_step skip_step vdd_step vss bias_step rectreg_amplifier
Css      skip_step vss      20f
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
Xlow     inp_low  inn_low   out_low skip_low vdd_low vss bias_low rectreg_amplifier
Csl      skip_low vss       20f
XLL1     low      out_low   vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1
XLL2     low      out_low   vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1

* ==============================================================================
* No bias current, INP 50 mV above INN
* ==============================================================================
Inone    rail     bias_none 0
Rinn6    ref      inn_none  1k
Vnone    tap_none 0         1.25
Rinp6    tap_none inp_none  1k
Xnone    inp_none inn_none  out_none skip_none rail vss bias_none rectreg_amplifier
Csn      skip_none vss      20f

* ==============================================================================
* Skip level and decision, OUT held at 1.8 V
* ==============================================================================
* INP ramps from 25 mV below INN to 30 mV above and back, wide enough for the
* input offset of a mismatch sample. The step source stays flat until the
* ramp has placed the skip level.
Vskipdd  rail     vdd_skip  0
Iskip    rail     bias_skip 2u
Rinn5    ref      inn_skip  1k
Vbase    base     0         1.2
Vramp    ramp     base      PWL(0 -25m 2u -25m 14u 30m 16u 30m 28u -25m 30u -25m)
Vkick    tap_skip ramp      PULSE(0 0 1u 1n 1n 1u 100u)
Rinp5    tap_skip inp_skip  1k
Xskip    inp_skip inn_skip  out_skip skip_skip vdd_skip vss bias_skip rectreg_amplifier
Csk      skip_skip vss      20f
Vforce2  out_skip held2     0
Vheld2   held2    0         1.8

.control
set wr_singlescale
set wr_vecnames

op
wrdata amplifier_op.txt v(out_open) i(Vopen) v(out_low) v(skip_low) v(skip_none) v(low)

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
wrdata amplifier_ramp.txt v(inp_skip) i(Vforce2) v(skip_skip) v(vdd_skip)

* 10 mV steps centred on the skip level that the ramps found, then one from
* 1 mV below it, as a pulse step reaches FB in skip mode. The second start is
* kept as text because the next analysis hides the vectors of this one.
meas tran skip_rise_v find v(inp_skip) when v(skip_skip)=v(half) rise=1
meas tran skip_fall_v find v(inp_skip) when v(skip_skip)=v(half) fall=1
let start = (skip_rise_v + skip_fall_v) / 2 - 5m
let near = (skip_rise_v + skip_fall_v) / 2 - 1m
set near = "$&near"
alter @Vramp[pwl] = [ 0 0 30u 0 ]
alter Vbase dc = $&start
alter @Vkick[pulse] = [ 0 10m 1u 1n 1n 1u 100u ]
tran 0.5n 3u
wrdata amplifier_skip.txt v(inp_skip) v(skip_skip) v(vdd_skip)

alter Vbase dc = $near
tran 0.5n 3u
wrdata amplifier_near.txt v(inp_skip) v(skip_skip) v(vdd_skip)
.endc

.end
