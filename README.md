# kavi-rectreg

kavi-rectreg is a regulating-rectifier hard macro on SKY130 for the receiver of
a wireless power link. It takes a 13.56 MHz coil voltage of 4.0 to 5.0 V peak
and delivers a trimmed 3.30 V rail at up to 5 mA. Each high-side PMOS both
rectifies and regulates. A common-gate comparator turns its pass device on
when the coil terminal rises above the rail by a threshold, and off just
before the current reverses. The error amplifier moves that threshold, so the
conduction in each half-cycle sets the rail and no regulator dropout is paid.
Until the rail is up, the pass devices are diode-connected and the bridge
conducts passively.

This is the first cut: every block is transistors on the schematic, the
whole macro regulates at the typical corner, and every transistor row has its
testbench. Layout, the cycle-averaged model and the closing of the corners are
not done yet.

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

The leaves are xschem schematics in `xschem/`, and the top level
`spice/rectreg.spice` only wires them. The bridge, comparator and bias
schematics are generated from device tables in `tools/cells/` by the scripts
in `tools/` (`make schematics`), and each says so in its title; the ladder and
amplifier schematics are edited directly.

| Leaf | Contents | MOS |
|---|---|---|
| rectreg_bridge | MP1, MP2 1200/0.5 um, MN1, MN2 600/0.5 um cross-coupled, two cross-coupled well switches per pass device | 8 |
| rectreg_comparator | common-gate sense pair, threshold shift from VCTRL, re-arm detector, on-latch with 2 ns blanking, level shifters, driver between VSS and W, READY tie, well feed from VDD | 60 (two instances) |
| rectreg_amplifier | folded cascode with a split PMOS input pair, series RC to VSS, output clamps | 45 |
| rectreg_ladder | 330 kohm res_high_po divider, five binary trim segments with weighted PMOS bypass switches | 5 |
| rectreg_bias | beta multiplier with start-up, three 2 uA outputs, READY detector with hysteresis | 28 |

## 2 Pins

The macro has the following pins.

| Pin | Direction | Function |
|---|---|---|
| AC1, AC2 | power in | Coil terminals, 4.0 to 5.0 V peak, 13.56 MHz |
| VOUT | power out | Pass-device output, 3.30 V, 0 to 5 mA, 100 nF to VSS |
| VDD | supply in | Control supply and rail sense, joined to VOUT at the capacitor |
| VREF | input | 1.2 V reference, no DC current |
| TRIM0 to TRIM4 | input | Trim code, TRIM4 the MSB, CMOS levels. The rail rises with the code; mid-code is 16 |
| VSS | ground | Substrate and ground |

VOUT carries only the pass-device channels. Every control circuit, the
comparators' reference inputs included, draws from VDD.

## 3 Results

The following table gives every row of the specification's sign-off with its
limit, the figure at tt and the worst figure over the corners. Every figure
comes from the schematic netlists, with estimated wire loads and no extracted
layout, in the `signoff run signoff/rectreg.toml` that `bash .ci/run` made on
a clean clone of this revision. "Unsettled" marks a run whose measure refused
a rail still moving at the end, and every row not met stands in
`signoff/pending` with its reason.

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| function_typical | 3.2505 to 3.3495 V | 3.3053 V | 3.3053 V | met |
| function_corners | 3.201 to 3.399 V | 3.3051, 3.3052 V | 3.3126 V (ss_hot, 5 mA); ss_cold unsettled | pending |
| vout_trimmed | 3.2505 to 3.3495 V | 3.3050, 3.3051 V; 5.0 V, 0.1 mA unsettled | 3.3126 V (ss_hot); ss_cold unsettled | pending |
| untrimmed_in_span | -6 to 6 % (8 samples) | -0.05 to 0.62 % | 0.62 % | met |
| trim_step | at most 0.4 % | 0.3952 % | 0.3953 % (ss_cold) | met |
| trim_span_down | at least 6 % | 6.104 % | 6.102 % (ss_hot) | met |
| trim_span_up | at least 6 % | 6.102 % | 6.099 % (ss_hot) | met |
| efficiency | at least 70 % | 81.4 % | 81.4 % (tt); ss_hot unsettled | pending |
| efficiency_stretch | at least 80 % (tt) | 81.4 % | 81.4 % | met (stretch) |
| reverse_charge | at most 5 % | 31.3 % | 137 % (ss_hot) | pending |
| reverse_charge_mismatch | at most 5 % (8 samples) | 21.5 to 41.4 % | 41.4 % (sample 8) | pending |
| quiescent | at most 230 uA | unsettled | unsettled | pending |
| load_step_droop | at most 80 mV | 16.1, 14.3 mV | 16.1 mV (tt, 4.0 V); 3 runs unsettled | pending |
| load_step_ringing | at most 30 % | 6.4, 1.5 % | 6.4 % (tt, 4.0 V); 3 runs unsettled | pending |
| loop_ripple | at most 20 mV | 3.6, 3.7 mV | 22.1 mV (ff_cold, 5.0 V, 5 mA) | pending |
| loop_phase_margin | at least 45 deg | no model | no model | pending |
| am_rejection | at least 20 dB | no model | no model | pending |
| am_rejection_stretch | at least 30 dB (tt) | no model | no model | stretch |
| startup_settle | at most 60 us | no model | no model | pending |
| startup_bias | at most 40 us | 15.5 us | 18.2 us (ss_cold) | met |
| startup_comparators | at most 40 us | 25.6 us | 29.6 us (ss_hot) | met |
| bias_startup | at most 5 us | 0 us | 0.09 us (ss_hot, 1 us ramp) | met |
| model_agreement | at most 3 points | no model | no model | pending |

The project adds rows of its own on the blocks and on the review's cases.

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| swing_rejection | at least 20 dB (tt) | 23.3 dB | 23.3 dB | met |
| comparator_delay | at most 1.5 ns | 4.09 ns | 4.19 ns (ss_cold) | pending |
| comparator_offset | 0 to 0.2 V | 0.077 V | 0.100 V | met |
| amplifier_gain | at least 60 dB | 80.0 dB | 78.4 dB (ss_hot) | met |
| amplifier_clamp_low | 0.6 to 0.8 V | 0.691 V | 0.679 V (ss_hot) | met |
| amplifier_clamp_high | 2.8 to 3.0 V | 2.897 V | 2.853 V (ss_hot) | met |
| amplifier_clamp_exit | at most 2 us | 0.070 us | 0.074 us (ss_hot) | met |
| amplifier_current | at most 25 uA | 17.7 uA | 17.8 uA (ff_cold) | met |
| amplifier_low_supply | at most 0.8 V | 0.524 V | 0.524 V (ff_cold) | met |
| bias_ready_rise | 1.9 to 2.3 V | 2.103 V | 2.122 V (ss_hot) | met |
| bias_ready_fall | at least 1.9 V | 2.006 V | 1.996 V (ff_cold) | met |
| bias_ready_pulses | exactly 1 | 1 | 1 | met |
| bias_supply | at most 15 uA (tt) | 12.7 uA | 12.7 uA | met |
| bias_low_rail | at least 1.0 uA (ss_cold) | | 1.11 uA | met |

The benches print further figures that the review asks for. At 4.0 V and
5 mA the efficiency bench reads at most one gate pulse in any half-cycle at
every settled corner, and the amplifier output sits 0.6 to 0.8 V above its
most-conduction clamp (1.31 to 1.48 V against 0.68 to 0.70 V). From an empty
rail at 4.0 V and 1 mA, READY rises with the passive rail at 2.11 to 2.13 V,
the rail overshoots its final value by 1.4 to 1.9 percent after the first
driven pulse, and it stays within 1 percent from 36.1 to 42.2 us on. The
swing between 4.0 and 4.6 V at 5 mA leaves 20.6 mV of rail ripple at 100 kHz
at tt. An earlier sign-off run centred that swing on the corner's 4.5 V by
mistake and read 25.8 dB; the row now sets 4.3 V.

## 4 Cost of simulation

The macro holds 206 MOS devices, against a budget of 100 (design notes,
section 1.9). A whole-macro transient at tt, 5.0 V and 2.5 mA took 74 s of
processor time for 14 us, about 5.3 s per simulated microsecond, with the
amplifier's first compensation and while other simulations shared the
machine. At 4.0 V and tt the loop holds the rail at its set point up to 6 mA.
At 7 mA the amplifier sits at its clamp and the rail reaches 3.27 V after
20 us, and at 8 mA 3.21 V (the sweep of `make headroom`, schematic, run with
the compensation of 1 Mohm and 3 pF that preceded the present 1.5 pF). The last
`bash .ci/run` on a clean clone took 907 s of wall time on 8 cores (108
processor-minutes), inside the aim of 30 minutes; a machine with 2 cores would
need about four times as long.

## 5 Set-up

The project needs the SKY130 PDK (sky130A) under `PDK_ROOT`, ngspice 45,
xschem, and `signoff`, the project's sign-off command. Only `SIGNOFF PASS`,
the last line of `signoff run`, is signed off; `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending`. Debian's `make` and `tcl8.6` do the
rest. On a fresh machine with those tools, the main job (the whole macro at
the typical corner, printing its figures) is

    apt-get install -y make tcl8.6 && make sim

and the tests of the project's measures and scripts are

    apt-get install -y make tcl8.6 && make test

`bash .ci/run` builds every netlist from source, runs the tests, runs
`signoff run` whole on each configuration in `signoff/` and prints
`signoff/pending`. `make headroom` sweeps the load at 4.0 V, a run too long
for CI.

## 6 Verification

Every bench is a plain ngspice deck in `benches/`, except the trim procedure
(`scripts/trim.tcl`), which writes and runs its own decks through the netlist
and header that the sign-off gives. The decks write the few vectors they need,
and Tcl measures in `scripts/` compute the figures. The measures are tested
with tcltest on synthetic waveforms (`tests/`). Each steady-state run starts
with the rail 3 percent low and the loop preset, and every settled measure
refuses a rail that moves by 0.2 mV/us or more over its window or a window
without enough driven pulses.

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

Every sign-off run uses `rshunt=1e12 reltol=2e-3`, for the reasons given in
the design notes (section 1.6). With the amplifier's first compensation
(500 kohm, 3 pF) the function bench at tt, 4.5 V and 2.5 mA read 3.30543 V
with both relative tolerances, 1e-3 and 2e-3 (`signoff sim` of that bench,
schematic). The comparison was not repeated with the present compensation.
