# kavi-rectreg

kavi-rectreg is a regulating-rectifier hard macro on SKY130 for the receiver of
a wireless power link. It takes a 13.56 MHz coil voltage of 4.0 to 5.0 V peak
and delivers a trimmed 3.30 V rail at up to 5 mA. Each high-side PMOS both
rectifies and regulates. A common-gate comparator turns its pass device on
when the coil terminal rises above the rail by a threshold, and off just
before the current reverses. The error amplifier moves that threshold, so the
conduction in each half-cycle sets the rail and no regulator dropout is paid.
Until the rail is up, each pass gate is held about an NMOS threshold below VDD
and the bridge conducts passively.

The bridge, the comparator and the amplifier are drawn in Magic, checked (DRC,
LVS) and extracted, and the whole-macro rows run on their extraction; the
ladder and the bias are simulated from their schematics. The cycle-averaged
model is not built yet, and many whole-macro rows are still unmet or refused as
unsettled at some corners (section 3 and `signoff/pending`).

## 1 Block diagram

```
  AC1 ─┬──────────────┬──────[MP1]────┬──────────── VOUT ──┐
       │  comparator 1 ──G1──┘  W1                          │ 100 nF
  AC2 ─┼──┬───────────┼──────[MP2]────┘                     │ (off chip)
       │  │  comparator 2 ──G2──┘  W2                VDD ───┤
     [MN1][MN2]                 ▲ VCTRL                     │
       │  │           amplifier ◄── FB ── ladder ◄──────────┤ (TRIM0..4)
  VSS ─┴──┴──                   ▲ VREF 1.2 V     bias ◄─────┘ (READY, IBIAS)
```

The leaves are xschem schematics in `xschem/`, drawn stage by stage in
signal-flow order, and the top level `spice/rectreg.spice` only wires them.
The comparator's sheet is read in five rows, left to right: sense, logic,
timing, level shifters, then the output stage and the passive hold.
`make netlists` writes each leaf's netlist from its schematic with xschem.
The bridge, the comparator and the amplifier are drawn by the Magic Tcl
scripts in `layout/` (`make layout`, pictures in `doc/`), and `make extract`
extracts them.

| Leaf | Contents | MOS |
|---|---|---|
| rectreg_bridge | MP1, MP2 1320/0.5 um pass devices, MN1, MN2 720/0.5 um cross-coupled low side, two cross-coupled well switches per pass device | 8 |
| rectreg_comparator | common-gate turn-on and turn-off sense, threshold shift from VCTRL, arm latch sampling SKIP, on-latch, 2.5 ns blanking with drain-seen latch and timeout, level shifters, driver between VSS and W, well feeds, passive hold while READY is low | 142 (two instances) |
| rectreg_amplifier | folded cascode with a common-centroid PMOS input pair, series RC to VSS, output clamps, skip branch of the same input pair | 59 |
| rectreg_ladder | 330 kohm res_high_po divider, five binary trim segments with weighted PMOS bypass switches, feed-forward capacitor across the upper leg | 5 |
| rectreg_bias | beta multiplier with start-up, three 2 uA outputs, READY detector with hysteresis | 28 |

## 2 Pins

The macro has the following pins.

| Pin | Direction | Function |
|---|---|---|
| AC1, AC2 | power in | Coil terminals, 4.0 to 5.0 V peak, 13.56 MHz |
| VOUT | power out | Pass-device output, 3.30 V, 0 to 5 mA, 100 nF to VSS |
| VDD | supply in | Control supply and rail sense, joined to VOUT at the capacitor |
| VREF | input | 1.2 V reference, no DC current |
| TRIM0 to TRIM4 | input | Trim code, TRIM4 the MSB, CMOS levels between VSS and VDD. A one from a lower logic supply can leave its switch on. The rail rises with the code, and mid-code is 16 |
| VSS | ground | Substrate and ground |

VOUT carries only the pass-device channels. Every control circuit, the
comparators' reference inputs included, draws from VDD.

## 3 Results

The table gives every row of `signoff/rectreg.toml` as the clean-clone run of
`bash .ci/run` printed it on commit 261c777 (SIGNOFF OPEN, 36 of 50 rows met,
2659 s of wall time on 8 cores); the column View says which netlists the
figure comes from. The bridge, the comparator and the amplifier are simulated
from their extracted layouts (capacitance only, fingers merged by `make
extract`); the ladder and the bias from their schematics. Block rows name
their cell. "Unsettled" marks a run whose measure refused a rail still moving
over its window; every row not met stands in `signoff/pending` with its
figures and reason. Figures of whole-macro runs vary between clean clones by
a few tenths of a percent, and runs near the 0.2 mV/us settling limit can
pass in one clone and be refused in another (design notes, section 2.4).
vout_trimmed, startup_overshoot_5v and function_corners are met in this run
but stay listed, because a later clean-clone run refused one of their runs as
unsettled (the ss_hot trim at 5.0 V and 5 mA, the start-up at ss_cold, 5.0 V
and 0.1 mA, and function at ss_cold, 4.0 V and 5 mA).

| Row | Status | View | Figure (limit, worst corner, spread) |
|---|---|---|---|
| function_typical | met | extracted core, schematic ladder and bias | 3.31704 V (at least 3.2505, at most 3.3495) at tt iload=2.5m |
| function_corners | met, listed | extracted core, schematic ladder and bias | 3.3222 V (at least 3.201, at most 3.399) at ff_cold iload=5m; 8 values from 3.3049 to 3.3222 |
| vout_trimmed | met, listed | extracted core, schematic ladder and bias | 3.31078 V (at least 3.2505, at most 3.3495) at tt; 16 values from 3.2921 to 3.3108 |
| untrimmed_in_span | met | extracted core, schematic ladder and bias | 0.96633 % (at least -6, at most 6) at tt sample 8; 8 values from 0.25605 to 0.96633 |
| trim_step | met | extracted amplifier, schematic ladder | 0.39527 % (at most 0.4) at ss_cold; 4 values from 0.39509 to 0.39527 |
| trim_span_down | met | extracted amplifier, schematic ladder | 6.10174 % (at least 6) at ss_hot; 4 values from 6.1017 to 6.1098 |
| trim_span_up | met | extracted amplifier, schematic ladder | 6.09941 % (at least 6) at ss_hot; 4 values from 6.0994 to 6.1081 |
| efficiency | pending | extracted core, schematic ladder and bias | 1 of 4 runs gave no value: at ss_hot iload=5m vdd=4.0, the post of bench efficiency exited with 1: measure failed: rail unsettled: 0.557 mV/us over the window |
| reverse_charge | pending | extracted core, schematic ladder and bias | 5.42114 % (at most 5) at ss_cold iload=5m vdd=5.0; 4 values from 0.92611 to 5.4211, 1 outside |
| reverse_charge_mismatch | met | extracted core, schematic ladder and bias | 3.24304 % (at most 5) at tt iload=5m vdd=5.0 sample 2; 8 values from 1.2567 to 3.243 |
| quiescent | met | extracted core, schematic ladder and bias | 193.139 uA (at most 230) at tt vdd=4.0; 2 values from 125.79 to 193.14 |
| load_step_droop | pending | extracted core, schematic ladder and bias | 3 of 8 runs gave no value: at ss_cold vdd=5.0, the post of bench loadstep exited with 1: measure failed: at the end, rail unsettled: -0.334 mV/us over the window |
| load_step_ringing | pending | extracted core, schematic ladder and bias | 3 of 8 runs gave no value: at ss_cold vdd=5.0, the post of bench loadstep exited with 1: measure failed: at the end, rail unsettled: -0.334 mV/us over the window |
| loop_ripple | pending | extracted core, schematic ladder and bias | 20.5657 mV (at most 20) at ff_cold; 16 values from 1.9044 to 20.566, 2 outside |
| loop_phase_margin | pending | model (not built) | there is no [[bench]] named model yet |
| am_rejection | pending | model (not built) | there is no [[bench]] named model yet |
| startup_settle | pending | model (not built) | there is no [[bench]] named model yet |
| startup_bias | pending | extracted core, schematic ladder and bias | 2 of 4 runs gave no value: at ss_cold iload=1m vdd=4.0, the post of bench startup exited with 1: measure failed: rail unsettled: -1.266 mV/us over the window |
| startup_comparators | pending | extracted core, schematic ladder and bias | 2 of 4 runs gave no value: at ss_cold iload=1m vdd=4.0, the post of bench startup exited with 1: measure failed: rail unsettled: -1.266 mV/us over the window |
| bias_startup | met | schematic | 0.0927 us (at most 5) at ss_hot tramp=1u; 8 values from 0 to 0.0927 |
| model_agreement | pending | model (not built) | there is no [[bench]] named model yet |
| swing_rejection | met | extracted core, schematic ladder and bias | 27.7115 dB (at least 20) at tt iload=5m vdd=4.3 |
| trim_mc_low_full | met | extracted core, schematic ladder and bias | 3.28286 V (at least 3.2505, at most 3.3495) at tt sample 5; 8 values from 3.2829 to 3.2998 |
| well_forward | pending | extracted core, schematic ladder and bias | 1 of 4 runs gave no value: at ss_hot iload=5m vdd=4.0, the post of bench efficiency exited with 1: measure failed: rail unsettled: 0.557 mV/us over the window |
| well_forward_5v | pending | extracted core, schematic ladder and bias | 0.399139 V (at most 0.3) at ss_cold iload=5m vdd=5.0; 4 values from 0.28972 to 0.39914, 3 outside |
| startup_overshoot_5v | met, listed | extracted core, schematic ladder and bias | 0.394923 % (at most 1) at ss_hot iload=0.1m vdd=5.0; 4 values from 0.10563 to 0.39492 |
| bridge_passive_rail | met | extracted | 2.51537 V (at least 2.5) at ss_hot vdd=4.0; 4 values from 2.5154 to 2.8327 |
| bridge_offstate | met | extracted | 0.147893 uA (at least -10, at most 10) at ss_hot vdd=5.0; 4 values from -0.033153 to 0.14789 |
| conduction_rise | met | extracted | 5.26497 pC (at least 0) at ss_cold vdd=4.0; 4 values from 5.265 to 12.815 |
| comparator_threshold_most | met | extracted | -0.328741 V (at most -0.3) at ff_cold; 4 values from -0.38298 to -0.32874 |
| comparator_threshold_least | met | extracted | 0.361598 V (at least 0.35, at most 0.6) at ss_hot; 4 values from 0.3616 to 0.42454 |
| comparator_delay | pending | extracted | 3.6808 ns (at most 1.5) at ss_cold; 4 values from 3.5048 to 3.6808, 4 outside |
| comparator_offset | met | extracted | 0.0898858 V (at least 0, at most 0.2) at ss_cold; 4 values from 0.089886 to 0.10748 |
| amplifier_gain | met | extracted | 73.336 dB (at least 60) at ss_hot; 4 values from 73.336 to 78.548 |
| amplifier_clamp_low | met | extracted | 0.67963 V (at least 0.6, at most 0.8) at ss_hot; 4 values from 0.67963 to 0.70269 |
| amplifier_clamp_high | met | extracted | 2.8526 V (at least 2.8, at most 3) at ss_hot; 4 values from 2.8526 to 2.9393 |
| amplifier_clamp_exit | met | extracted | 0.12399 us (at most 2) at ss_hot; 4 values from 0.089499 to 0.12399 |
| amplifier_current | met | extracted | 24.082 uA (at most 25) at ff_cold; 4 values from 23.001 to 24.082 |
| amplifier_low_supply | met | extracted | 0.52429 V (at most 0.8) at ff_cold; 4 values from 0.52288 to 0.52429 |
| skip_offset | met | extracted | 2.9555 mV (at least 2, at most 6) at ss_cold; 4 values from 2.9555 to 3.8896 |
| skip_delay | met | extracted | 62.407 ns (at most 75) at ss_hot; 4 values from 38.502 to 62.407 |
| skip_low_supply | met | extracted | 2.4765e-08 V (at most 0.3) at ss_hot; 4 values from 5.0177e-09 to 2.4765e-08 |
| skip_no_bias | met | extracted | 3.8137e-08 V (at most 0.3) at ss_hot; 4 values from 1.2118e-08 to 3.8137e-08 |
| feedforward | met | extracted amplifier, schematic ladder | 0.86412 (at least 0.8) at ff_cold; 4 values from 0.86412 to 0.88952 |
| bias_ready_rise | met | schematic | 2.1219 V (at least 1.9, at most 2.3) at ss_hot; 4 values from 2.0926 to 2.1219 |
| bias_ready_fall | met | schematic | 1.996 V (at least 1.9) at ff_cold; 4 values from 1.996 to 2.0234 |
| bias_ready_pulses | met | schematic | 1 (at least 1, at most 1) at tt; 4 values from 1 to 1 |
| bias_supply | met | schematic | 12.7304 uA (at most 15) at tt |
| bias_low_rail | met | schematic | 1.1135 uA (at least 1) at ss_cold |
| trim_monotonic | met | extracted amplifier, schematic ladder | 0.39315 % (at least 0.2) at ss_hot; 4 values from 0.39315 to 0.39372 |

The drawn leaves have their own sign-offs: `signoff/rectreg_bridge.toml`,
`signoff/rectreg_comparator.toml` (SIGNOFF PASS on its offset row, extracted)
and `signoff/rectreg_amplifier.toml`.

## 4 Cost of simulation

The macro simulates 142 MOS devices in each comparator and 50 in the
amplifier (merged extractions), 8 in the bridge, and the schematic ladder and
bias. The clean-clone run of `bash .ci/run` named in section 3 took 2659 s of wall time
and 317 processor-minutes on 8 cores, over the 180 processor-minutes that CI
may spend; this stands in `signoff/pending` as ci_processor_time. Most of it
is the sign-off of the whole macro. `bash .ci/run` prints its wall time and
its processor time at the end.

## 5 Set-up

The project needs the SKY130 PDK (sky130A) under `PDK_ROOT`, ngspice 45,
xschem, Magic, and `signoff`, the project's sign-off command. Only `SIGNOFF PASS`,
the last line of `signoff run`, is signed off; `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending`. Debian's `make` and `tcl8.6` do the
rest. On a fresh machine with those tools, the main job (the whole macro at
the typical corner, printing its figures) is

    apt-get install -y make tcl8.6 && make sim

and the tests, followed by the sign-off of every configuration, are

    apt-get install -y make tcl8.6 && make check

`make check` is what `bash .ci/run` runs: it builds every netlist, layout and
extraction from source, runs the tcltest suite (`make test` alone), runs
`signoff run` on each configuration in `signoff/` and prints
`signoff/pending`. `make headroom` sweeps the load at 4.0 V, a run too long
for CI.

## 6 Verification

Every bench is a plain ngspice deck in `benches/`, except the trim procedure
(`scripts/trim.tcl`), which writes and runs its own decks through the netlist
and header that the sign-off gives. The decks write the few vectors they need,
and Tcl measures in `scripts/` compute the figures. The measures are tested
with tcltest on synthetic waveforms (`tests/`). Each steady-state run starts
with the rail at 3.30 V, FB and the loop preset near their settled levels at
tt, and the load held off for the first microsecond while the bias and READY
start. Every settled measure refuses a rail that moves by 0.2 mV/us or more
over its window or a window without enough driven pulses. In the skip regime
the window is moved back to whole skip cycles and the drift is taken between
the means of spans a whole number of cycles apart (design notes, section
1.34).

The coil is the open-circuit amplitude behind 10 ohm into a 1.0 uH, 137.8 pF
tank with a Q of 20. The output capacitor is 100 nF with 10 mohm ESR, VREF
comes through 1 kohm and each trim pin through 10 kohm. Static loads are
current sinks, the start-up load is a resistor. The corners are tt (27 C,
4.5 V), ss_cold (-40 C, 4.0 V), ss_hot (125 C, 4.0 V) and ff_cold (-40 C,
5.0 V), with resistors and MIM capacitors high at ss and low at ff.

The trim procedure measures the rail at code 16, 4.5 V and 2.5 mA at 27 C,
sets the code that moves it onto 3.30 V, verifies it and logs the residual.
The four extremes then run at the corner's own temperature with that code, so
drift after trim is seen.

Every sign-off run uses `reltol=2e-3` and no node shunt; the design notes
(sections 3.1 and 3.2) give the reasons and the comparison with 1e-3 that was
made (function and efficiency at tt, schematic). The other whole-macro
benches are not compared yet (`tolerance_study` in `signoff/pending`).
