* ------------------------------------------------------------------------------
* fixture.spice  Coil, output capacitor and reference of the benches
* ------------------------------------------------------------------------------

* loop preset
* Settled amplifier output at tt: near 2.0 V at 4.0 V and 5 mA, at the
* least-conduction clamp (2.9 V) wherever the loop skips half-cycles.
.func preset(amplitude, load) {min(2.9, 2.0 + 2.0 * (amplitude - 4.0) + 200 * (5m - load))}

* receiving coil
* The open-circuit amplitude drives a 1.0 uH, 137.8 pF tank (13.56 MHz, Q of 20)
* behind 10 ohm. Each terminal has a 100 Mohm leak so that the floating source
* has a DC path before the bridge conducts.
.subckt coil AC1 AC2 voc=4.5 fam=0 depth=0
Bsrc   drive AC2  v = {voc} * (1 + {depth} * sin(6.283185307 * {fam} * time)) * sin(6.283185307 * 13.56e6 * time)
Rsrc   drive AC1  10
Ltank  AC1   AC2  1.0u
Ctank  AC1   AC2  137.8p
Rtank  AC1   AC2  1704
Rleak1 AC1   0    100meg
Rleak2 AC2   0    100meg
.ends coil

* output capacitor, 100 nF with 10 mohm ESR
.subckt railcap RAIL VSS vinit=0
Cout   RAIL  esr  100n ic={vinit}
Resr   esr   VSS  10m
.ends railcap

* 1.2 V reference through 1 kohm
.subckt reference VREF VSS
Vref   ref   VSS  1.2
Rref   ref   VREF 1k
.ends reference

* trim pins, each through 10 kohm to VDD or VSS
.subckt trimcode TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS code=16
.param bit0 = {code - 2 * int(code / 2)}
.param bit1 = {int(code / 2)  - 2 * int(code / 4)}
.param bit2 = {int(code / 4)  - 2 * int(code / 8)}
.param bit3 = {int(code / 8)  - 2 * int(code / 16)}
.param bit4 = {int(code / 16) - 2 * int(code / 32)}
Bt0    t0    VSS  v = {bit0} * v(VDD)
Bt1    t1    VSS  v = {bit1} * v(VDD)
Bt2    t2    VSS  v = {bit2} * v(VDD)
Bt3    t3    VSS  v = {bit3} * v(VDD)
Bt4    t4    VSS  v = {bit4} * v(VDD)
Rt0    t0    TRIM0 10k
Rt1    t1    TRIM1 10k
Rt2    t2    TRIM2 10k
Rt3    t3    TRIM3 10k
Rt4    t4    TRIM4 10k
.ends trimcode
