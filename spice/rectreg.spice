* ------------------------------------------------------------------------------
* rectreg.spice  Regulating rectifier top level
* ------------------------------------------------------------------------------

* The comparators' reference input is wired to VDD, not VOUT, so that every
* control current is drawn through the VDD pin and VOUT carries only the pass
* channels. VDD and VOUT meet at the output capacitor, so both sense the same
* rail whenever the pass current is zero.

.subckt rectreg AC1 AC2 VOUT VDD VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VSS

* power path
Xbridge  AC1 AC2 VOUT VDD VSS G1 G2 W1 W2                 rectreg_bridge

* gate control
Xcomp1   AC1 VDD VDD VSS W1 IBIAS1 VCTRL SKIP READY G1    rectreg_comparator
Xcomp2   AC2 VDD VDD VSS W2 IBIAS2 VCTRL SKIP READY G2    rectreg_comparator

* regulation loop
Xamp     FB VREF VCTRL SKIP VDD VSS IBIAS3                rectreg_amplifier
Xladder  VDD FB VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4         rectreg_ladder

* bias and power-good
Xbias    VDD VSS IBIAS1 IBIAS2 IBIAS3 READY               rectreg_bias

.ends rectreg
