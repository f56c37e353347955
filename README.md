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
`spice/rectreg.spice` only wires them.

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
