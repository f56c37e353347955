==============================================================================
kavi-rectreg design notes
==============================================================================

1 Design failures
==============================================================================

Each note gives a failure met while building the first cut, its cause and the
fix. Figures come from schematic simulations at tt unless a corner is named.

1.1 Comparator disarmed without a pulse
------------------------------------------------------------------------------

On a slow rise through the turn-on threshold the on-latch started to set, its
inverted output disarmed the comparator through the arming node, and the set
path opened before the latch had flipped. The comparator then stayed disarmed
for the rest of the half-cycle with no pulse. The arming node also floated
between events and was pulled up by coupling from the set stack.

The disarm now comes from the on-state delayed by the blanking chain, so the
latch has settled before the set path opens, and the arming node has a weak
keeper.

1.2 Well droop during conduction
------------------------------------------------------------------------------

In the first open-loop run the well W of the conducting pass device fell to
2.6 to 2.9 V while its coil terminal sat at 3.5 to 3.7 V, a forward bias of up
to 1 V on the source junction. The pass gate couples the well down as it falls
by 4 V at turn-on, and neither cross-coupled well switch conducts while the
coil terminal is within a threshold of VDD.

A PMOS in each comparator now feeds W from VDD from turn-on until the
comparator re-arms, through a second level shifter. Its pull-down is driven
from the on-state as well as from the disarmed state, so that it conducts from
the turn-on edge and not 2 ns later. The remaining droop during conduction has
not yet been measured as a figure and stands pending.

1.3 Threshold range too narrow
------------------------------------------------------------------------------

With a 4/1 um shift transconductor and a shift gain of one, the threshold moved
by only 0.4 V over the amplifier's range, because the device's gate-source
voltage took most of the control voltage. The rail then climbed to 3.40 V at
4.5 V even at the high end. The transconductor is now 20/1 um and its
degeneration half of the sense resistor, a shift gain of two.

1.4 Trim code decoding in the testbench
------------------------------------------------------------------------------

A behavioural source that decoded the trim code with floor() inside its
expression gave nonsense levels (tens of volts), so the ladder saw code 0 and
the rail settled near 3.10 V. The bits are now decoded in .param lines with
int(), checked on code 21.

1.5 Overshoot from an unset compensation node
------------------------------------------------------------------------------

With only the amplifier output preset, the compensation capacitor started
empty and held the output at the most-conduction clamp. The rail then
overshot to 3.44 V and bled down at the quiescent rate, far outside any
settled window. The testbenches now preset the compensation node (RCM) with
the output.

1.6 Time step failures at 5.0 V
------------------------------------------------------------------------------

At 5.0 V the whole-macro transient stopped with a time step too small at the
VDD pin source after 0.75 to 7 us. The comparator logic holds several nodes
that no device drives while both sides of a stack are off (the set and reset
stacks and the level shifter legs). A shunt of 1 Tohm on every node
(rshunt=1e12) removes that failure. It is far below any junction leakage of the
kit at these nodes, so it does not change the circuit.

With the shunt the 5.0 V, 2.5 mA run still stalled between 10.2 and 10.5 us,
at a firing near the coil peak where the sense node of comparator 1 crosses
slowly. Gear integration and a tighter truncation tolerance (trtol=1) failed
earlier in the run, at the tie device of comparator 2, and replacing that
NMOS tie with a PMOS tie did not move the stall. A relative tolerance of 2e-3
instead of 1e-3 runs the whole 14 us in 74 s. All sign-off runs use it, and
the rail at tt, 4.5 V and 2.5 mA is compared between the two tolerances in the
results of the README. The stall itself is not understood yet.

1.7 Light-load pulses every half-cycle
------------------------------------------------------------------------------

Near the light-load set point the loop places the turn-on near the coil peak,
and the positive turn-off offset ends each pulse early. The loop then
regulates with a short pulse in every half-cycle instead of skipping, and each
comparator spends its gate charge at 13.56 MHz, about 95 uA each from VDD at
4.0 V and 0.1 mA. A larger blanking capacitor (200 fF) was tried as a minimum
on-time to force skip mode. The rail then settled at 3.23 V at 4.0 V and
0.1 mA with the amplifier at its most-conduction clamp, so the change was
withdrawn. The quiescent row stays pending.

1.8 Loop too slow to settle in the window
------------------------------------------------------------------------------

With the amplifier's first compensation (500 kohm and 3 pF, gm times Rc of
about 23) the rail at tt, 4.5 V and 0.1 mA overshot by 0.8 percent after the
3 percent start, fell 0.5 percent below the set point while the integrator
slewed back, and was still moving at 1.7 mV/us at 26 us. A faster integrator
(1.5 Mohm and 1 pF) raised the overshoot to 1.6 percent, and 1 Mohm with 3 pF
left a slow tail at 5 mA (0.36 mV/us at 14 to 20 us). The loop now uses
1 Mohm and 1.5 pF (gm times Rc near 45, zero near 100 kHz), and the steady-state
runs last 20 us, or 40 us below 1 mA, where an overshoot bleeds off at the
quiescent rate only. All three loads at 4.0 V then settle at tt.

1.9 Device count over budget
------------------------------------------------------------------------------

The first cut holds 206 MOS devices against the budget of 100: 60 in each
comparator, 45 in the amplifier, 28 in the bias, 8 in the bridge and 5 in the
ladder. The ladder's switches were first drawn as 31 copies of one 80/4 um
device and are now five devices with the same widths per finger. The
comparator's logic and the amplifier's three clamp comparators are the largest
items. A whole-macro transient costs about 5 s of processor time per simulated
microsecond, inside the budget of 10 s, so the count has not been reduced yet.

1.10 Measures fooled by the simulator and by burst firing
------------------------------------------------------------------------------

With the pass devices off, the VOUT pin current alternated by 0.2 to 2.5 mA
from one time point to the next under the trapezoidal rule. The reverse
measure counted that ringing as reverse charge, and one 14 us run at ff_cold
and 5.0 V stalled for over 30 minutes. Every whole-macro deck now sets
xmu=0.45, which damps the ringing; that run then took 41 s, where Gear
integration was about 60 times slower.

The bias current of comparator 1 is kicked between 1.0 and 4.7 uA in every RF
period, so the start-up bench takes it as a mean over whole periods. Before
READY the pass gates follow the coil and fall through half the rail, so the
first driven pulse is taken as the first fall below 30 percent of the rail
after READY has risen for good. A 100 kHz swing leaves about 30 mV of ripple,
so the swing bench judges settling on the drift of means over whole swing
periods, not on a slope. New interpolation procs first divided integers on
integer test data, and now convert to double.

At 5.0 V the loop fires in bursts (about 12 pulses every 0.8 us at 5 mA) with
20 mV of ripple about a flat mean, and a 5 us window can read that ripple as a
slope of 0.3 to 6 mV/us. The reverse measure now takes a 12 us window, the
load-step measure 8 us before the step and 5 us at the end, and the start-up
measure judges its slope over the last 6 us. A synthetic skip-mode sawtooth
passes an 8 us window and fails a 4 us one. On load-step ringing, means over
RF periods read the burst ripple as 40 to 88 percent of the droop, so the
overshoot is now the highest rail after the bottom above the highest rail of
the settled final window. A sign-off run made before this revision refused the
start-up runs at tt and ff_cold and every load-step run as unsettled.

1.11 Passive rail barely above READY
------------------------------------------------------------------------------

From an empty rail at 4.0 V and 1 mA, the passive rail tops out near 2.1 V,
and READY rises at 2.11 to 2.13 V over the corners. The start-up rows pass,
but with almost no margin instead of the 0.3 V that the start-up budget
assumes. A READY threshold in the upper part of its 1.9 to 2.3 V window, or a
soft READY edge, would hang the start about 15 mV below the threshold.

2 Unmet limits and their attempts
==============================================================================

2.1 Comparator delay
------------------------------------------------------------------------------

The comparator bench measures 4.05 ns from the offset crossing to the gate at
tt, against 1.5 ns. Attempt 1 was the first cut itself: a common-gate pair
biased at 40 uA with 22 uA of sense current while on, an on-latch and a
level shifter into a two-stage driver, seven stages from the input to the
gate. The slow part is the sense node, whose current grows only with the
input's slope near the zero, and the chain behind it. The turn-off offset
(0.077 V) was kept small, so the delay is not hidden by turning off early.

2.2 Reverse charge
------------------------------------------------------------------------------

The reverse rows read 29 to 137 percent over the corners and 21.5 to
41.4 percent over mismatch, against 5 percent. Attempt 1 was the first cut
with a turn-off offset near 0.08 V. At 5.0 V the device fires at the coil
peak, and the comparator's 4 ns turn-off lets up to 51 mA flow back after the
terminal has fallen through the rail at about 0.1 V/ns. An offset scaled to
that slope (about 0.35 V) or a faster turn-off path is the next attempt.

2.3 Quiescent current
------------------------------------------------------------------------------

The quiescent row gives no figure, because at no load the rail still bleeds
at 1.25 to 1.36 mV/us after 40 us. While bleeding, the macro draws about
136 uA at 4.0 V and 125 uA at 5.0 V, inside the limit, but in regulation each
comparator fires a short pulse in most half-cycles and adds about 95 uA of
gate charge (section 1.7). Attempt 1 was the first cut, attempt 2 the
200 fF blanking capacitor of section 1.7, withdrawn.

2.4 Settling of the steady-state runs
------------------------------------------------------------------------------

Function at ss_cold, the light-load trim extremes, efficiency at ss_hot and
three load-step runs are refused as unsettled. Attempt 1 was the first
compensation with 14 us runs, attempt 2 the three compensations and the
longer runs of section 1.8. The loop still needs more than 20 to 40 us to
recover from the 3 percent start at these corners.

2.5 Ripple after trim
------------------------------------------------------------------------------

At ff_cold, 5.0 V and 5 mA the rail ripples by 22.1 mV against 20 mV, with
the loop firing in bursts of about 12 pulses every 0.8 us. Attempt 1 is the
first cut; the loop has not been tuned against this row yet.
