==============================================================================
kavi-rectreg design notes
==============================================================================

1 Design failures
==============================================================================

Each note gives a failure met while building, its cause and the fix. Notes
1.1 to 1.11 belong to the first cut and notes from 1.12 on to the rebuilt
comparator, the skip regime and the drawn leaves. Figures come from schematic
simulations at tt unless a corner or an extracted layout is named.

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

1.12 Turn-off sense slowed by its own drain
------------------------------------------------------------------------------

The first rebuilt comparator sensed the turn-off offset through an NMOS
cascode into a VDD-domain inverter. At 12 mA/ns in the pass device the drain
voltage falls only 0.075 V/ns, and the sense device's drain had to fall
1.4 V from VIN before the cascode let the sense node move, so the path read
2.2 to 3.1 ns over the corners (comparator bench). The cascode was removed and
the sense node ZB now drives a detector in the W domain that trips a PMOS
threshold below W, and a 100 uA sense current is switched in only while the
device conducts. Section 2.1 gives the attempts on the delay row.

1.13 Pulse fired at the coil peak left on into reverse
------------------------------------------------------------------------------

With the conduction bench at 2.6 V on VCTRL, a pulse fired at the coil peak
saw 0.17 V of drain voltage at turn-on, which fell below the offset before
the 2 ns blanking ended. Turn-off was never armed and the device stayed on
until VIN fell to the re-arm level, with up to 108 mA flowing back, so the
step read -50 pC per half-cycle. A latch now notes the drain above the offset
at any time after turn-on, the blanking only delays its effect, and a timeout
about 5 ns after blanking arms turn-off in any case. Every step of the
conduction bench now rises toward most conduction at the four corners.

1.14 Offset raised for 20 ns after each turn-on
------------------------------------------------------------------------------

At ff_cold the turn-off sense never reported the drain above the offset
while 0.16 V stood across the pass device, and the timeout then cut the
pulse. The 100 uA sense mirror with L = 2 um changed its channel charge when
switched in and kicked the shared IBIAS gate, which pulled the reference node
NG2 down by 0.13 V, and MB's own gate charge lifted NGB. The sense mirror is
now L = 1 um, IBIAS carries 1 pF and NG2 1 pF to their rails, and NGB 2 pF.

1.15 Well pulled under VIN at turn-on and under the rail at turn-off
------------------------------------------------------------------------------

The first whole-macro runs put the pass device's well 0.45 V under its coil
terminal as the gate fell at turn-on, and 0.6 V under the rail after a late
turn-off at 5.0 V (efficiency and reverse benches). The gate couples the
well, and between the two cross-coupled well switches' thresholds nothing
holds it. A third level shifter now ties the well to VIN through MFE as soon
as ON rises, MNF is slower (12 um), and MWX holds the well at the rail from
turn-off to re-arm. The well_forward rows read 0.16 to 0.28 V.

1.16 Empty rail charged at 1 mA
------------------------------------------------------------------------------

From an empty rail the rail rose at only 10 mV/us. With VDD near 0 V no
driver is powered, and each pass gate floated up with its coil terminal, so
the pass devices barely conducted, while the level shifters' outputs drifted
low and turned the hold pull-up and the well holder on. A node powered from
the well (XS) now pulls the gate low while VIN is a threshold above VDD and
READY is low, and a weak PMOS from W holds each level shifter's output at W
while VDD is too low for its pull-downs. The start-up bench now reaches READY
after 5 us and the rail in 13 us at 4.0 V and 1 mA.

1.17 Least-conduction clamp above the 4.0 V coil peak
------------------------------------------------------------------------------

At ff_cold and 4.0 V the least-conduction threshold (+0.56 V) lay above what
the loaded coil reached over the rail, so no pulse fired at the clamp and the
start-up rail wandered while the amplifier left it. RGA was shortened to
move the clamp down to +0.47 to +0.52 V.

1.18 Quiescent current at 223 uA
------------------------------------------------------------------------------

With 8 uA of offset current and a 10 uA reference branch in each turn-off
sense, and the threshold transconductor at 5 uA, each comparator drew about
57 uA, and the quiescent bench read 223 uA at 4.0 V. The turn-off reference
now runs at 5 uA with 4 uA of offset current through 25 kohm, the
transconductor and RGA were raised by half, and each comparator draws about
46 uA. The quiescent row reads 171 uA at 4.0 V and 127 uA at 5.0 V. The
longer RGB slowed the turn-off path by about 0.4 ns (section 2.1).

1.19 Settled runs refused by slow tails
------------------------------------------------------------------------------

Starting 3 percent low, runs at ss_hot with 4.0 V and 5 mA spent 7 us at the
most-conduction clamp before reaching the rail, and several skip-mode runs
read their ripple as a slope over a 6 us window. The runs now start
1.5 percent low, which is still below every settled rail, the loop preset
follows one function of amplitude and load in the fixture, and the function
and reverse measures judge 8 and 10 us windows.

1.20 Bridge path over its limit once drawn
------------------------------------------------------------------------------

With 60 and 30 fingers the drawn bridge read 14.02 ohm at ss_hot against
13 ohm (bridge_path, extracted with wiring resistance), where the schematic
read 12.82 ohm. Straps, vias and diffusion contacts add about 0.6 ohm on each
side. MP1 and MP2 now have 66 fingers and MN1 and MN2 36, since the coil
drives the low-side gates, and the row reads 12.31 ohm. The pass-gate charge
rises to about 5.8 pC.

1.21 Magic's device merge
------------------------------------------------------------------------------

ext2spice merge aggressive writes the first finger's width with M set to the
finger count and keeps only that finger's junction area (383 um2 on MP1's
AC1 side against 197 um2 drawn). The bridge's merged extraction therefore
sums widths, areas and perimeters itself, so the whole-macro runs see eight
bridge devices instead of 220 fingers, at 105 s instead of 227 s on the
function bench.

1.22 Skip decision on a rail-to-rail node
------------------------------------------------------------------------------

The first skip branch let its node ZS swing between the rails behind wide
cascodes and mirrors, and a 10 mV step across the skip level took 75 to
187 ns. The devices on ZS are now small and a follower holds ZS near 1.8 V,
so the same step takes 35 to 52 ns on the schematic. Main and skip cascodes
are the same long device (W 1.5, L 9), because with L 0.5 drain-induced
barrier lowering let the skip cascode take 90 percent of the fold current.

1.23 Skip decision slowed by the drawn wiring
------------------------------------------------------------------------------

The drawn amplifier put 5.6 fF on ZS and 5.9 fF on the trip node, and the
skip delay rose to 70 to 102 ns (amplifier bench, extracted) against 75 ns.
The skip stage was then rebuilt for more current (section 2.6).

1.24 Bias current with low passives
------------------------------------------------------------------------------

With typical transistors and the resistors and MIM capacitors low (27 C) the
bias drew 16.53 uA against its 15 uA typical budget (biasstart at the
crossings). R1 sets the beta-multiplier current, so IBIAS rises by a third.
A lower nominal current would leave bias_low_rail at ss_cold (1.11 uA against
1.0 uA) without margin, so the case is listed and not mended.
1.25 Finger width of the turn-off sense pair
------------------------------------------------------------------------------

With MR2 at 2 um, MB was first kept as ten 4 um fingers. On the comparator
bench (extracted) that gave an offset of 0.1305 V at tt against 0.1022 V with
twenty 2 um fingers, and at ff_cold the bench failed with no rise through
1.692 V after 250 ns; the cause of the ff_cold failure was not looked into.
The wider fingers saved only 0.03 ns of delay at tt and 4.4 fF on ZB, so MB
is drawn as twenty 2 um fingers, each matching a finger of MR2.

1.26 Delay added by the drawn comparator
------------------------------------------------------------------------------

The comparator bench reads a turn-off delay of 2.50 to 2.90 ns on the
schematic and 3.51 to 3.69 ns on the merged extraction (four corners), and an
offset of 0.102 to 0.130 V against 0.090 to 0.107 V. The drawn wiring puts
24.2 fF on ZB, 37.1 fF on ZD, 38.3 fF on PGF and 61.4 fF on GATE.

1.27 Start-up probe lost in extraction
------------------------------------------------------------------------------

The start-up bench took the bias current on comparator 1's bias diode by its
device name. Once the whole macro ran on the extracted comparator, whose
devices are renumbered, every start-up run stopped with "no such vector" and
the three start-up rows gave no figure. The bench now probes the bias cell's
output PMOS that feeds comparator 1 (same current, and the bias cell is
simulated from its schematic), with the sign turned in the measure.

1.28 Sign-off without the drawn cells
------------------------------------------------------------------------------

A clean-clone run of the CI script failed after 2730 s: it built the netlists
but not the layouts, so every drawn cell reported a missing .mag file and the
bridge's planted fault had nothing to break. The CI script now runs
`make netlists layout extract` before the tests and the sign-off.

1.29 Extraction of resistors and MIM capacitors
------------------------------------------------------------------------------

The finger merge of the extraction was written for the bridge, which holds
only transistors. On the comparator it stopped at the first poly resistor
("has no w") and on the amplifier at a length written with a unit suffix. The
merge now passes resistor and MIM capacitor lines through as written, with a
test case of its own.

1.30 Latches left unresolved on the extracted comparator
------------------------------------------------------------------------------

On the extracted core the quiescent run at tt, 4.0 V drew 1090 uA, and the
conduction bench (extracted, tt, rail held at 3.30 V) read -260.5 pC at the
least-conduction step and -29.9 pC at the next, against +124.7 and
+182.8 pC on the schematic. The waveforms of the internal nodes of a pulse
fired near the coil peak showed three faults. The blanking node ONDB followed
ONB after 6 to 7 ns instead of 2 ns, because MB1P (0.5/2 um) charged CBL and
16 fF of drawn wiring slowly. The on-latch sat near 2.0 V for more than 10 ns
once the set path opened, because its keepers (0.5/4 um) were too weak to
finish a marginal set. The drain-seen latch (keepers 0.5/4 um) fell back when
ZD rose, so turn-off was armed only by the timeout, and up to 100 mA flowed
back: -776 pC in one half-cycle. MB1P is now 0.5/0.5 um (2.5 ns blanking
with CBL, extracted), MB3P 0.5/1 um (timeout about 3 ns after blanking) and
the keepers of both latches 0.5/1 um. The conduction bench (extracted, four
corners) then read -3.5 pC (tt), -46.2 (ss_cold), -84.1 (ss_hot) and
+0.04 pC (ff_cold) at the least-conduction step and 47.9 to 120.2 pC at the
next, and conduction_rise stayed met. The comparator's sign-off (DRC, LVS,
offset) passed with these sizes; the turn-off delay did not move (3.50 to
3.68 ns extracted).

1.31 Skip pulse that pays only its own gate charge
------------------------------------------------------------------------------

With the latches of section 1.30 the least-conduction pulse still carried
little charge on the extracted core, because the 3.5 ns turn-off returns much
of it. At no load the amplifier then sat at its least-conduction clamp
(VCTRL 2.905 V) with the rail at 3.313 V, 2 mV under the level at which SKIP
asserts, and both comparators fired in every half-cycle: each pulse brought
about 33 pC, just what the macro drew per half-cycle, most of it the gate
charge of that pulse. The rail never reached the skip level, and the
quiescent run at tt, 4.0 V read 909 uA (RT at 660 um, below). Each fired
pulse costs about 40 pC from VDD (the 5.0 V run draws 140 uA between pulses
and the 4.0 V run 91 uA more at about 2.7 pulses per us), so a skip pulse
must carry well over 40 pC for the skip regime to take over.

RT sets the transconductor current at the least-conduction clamp and so the
least-conduction threshold, without moving the most-conduction end. It was
lengthened in three steps (comparator, conduction and quiescent benches,
extracted):

=======  ===================  ================================  ===============================
RT (um)  threshold_least (V)  least charge, tt and ss_hot (pC)  quiescent, tt (uA)
=======  ===================  ================================  ===============================
612      0.474 to 0.530       -3.5 and -84.1                    1090 at 4.0 V, before 1.30
660      0.422 to 0.479       51.0 and -6.1                     909 at 4.0 V; 5.0 V unsettled
700      0.380 to 0.437       89.6 and 43.7                     241.0 at 4.0 V, 143.0 at 5.0 V
720      0.360 to 0.418       102.9 and 57.4                    231.2 at 4.0 V; 5.0 V unsettled
=======  ===================  ================================  ===============================

The quiescent figure at 612 um predates the latch sizes of section 1.30;
every other figure is taken with them.

From 700 um on the macro skips at no load: about one pulse in ten
half-cycles at 4.0 V, and at 5.0 V one decision admits a pulse from each
comparator about every 12 us, with a rail step of about 18 mV. RT stays at
720 um; the least-conduction threshold then keeps 10 mV above its 0.35 V
floor at ss_hot. The 5.0 V run at 720 um is refused at 0.215 mV/us because
its 16 us window spans only 1.3 periods of that 12 us cycle; the same
waveform reads -0.016 mV/us over 20 us. The window was not changed.


1.32 Comparators that never re-armed at ss and 125 C
------------------------------------------------------------------------------

In the clean-clone sign-off every whole-macro run at ss_hot was refused with
the rail collapsing (-31 mV/us for function at 5 mA, -35 mV/us for
efficiency, -51 mV/us for reverse), and the load sweep at 4.0 V and ss_hot
collapsed at 5, 6, 7 and 8 mA, while the same function run on the schematic
regulated at 3.3143 V. The internal nodes, read from an extraction with every
track labelled (a scratch copy of the layout script, not committed), showed
comparator 2 never firing and comparator 1 stopping after three pulses: the
arm latch never flipped. Its arming path is gated by RN, the re-arm detector
node, which MRAL (0.5/16 um, gate at VSS) pulled up at about 0.02 V/ns, so RN
reached only 0.9 V in the 35 ns that VIN stays low, and ARMB fell to 1.6 V
and came back. MRAL is now 0.5/2 um with its gate on VIN: it is off while VIN
is high, so it draws only on the VIN edges, and it lifts RN within a few ns
once VIN is low. MRAN still sets the trip near 0.8 V. With this change
(extracted): function at ss_hot and 5 mA regulates (3.3106 V at 20 us, still
settling at -0.52 mV/us), the quiescent run at tt and 4.0 V reads
211.03 uA, the conduction bench at ss_hot reads 233.0 pC at most conduction
instead of 204.0, and the comparator's rows and sign-off (DRC, LVS, offset)
are unchanged.


1.33 Start-up bias current taken with the wrong sign
------------------------------------------------------------------------------

Section 1.27 moved the start-up bench's bias probe onto the bias cell's
output PMOS and turned the sign in the measure, on the belief that ngspice
gives a conducting PMOS a negative drain current. No start-up run had settled
until section 1.32, so the sign was never exercised. Once the 4.0 V, 1 mA
runs settled, every one was refused with "the bias current ends at
-2.002e-06 A": ngspice gives this device's id as +2.0 uA. The measure now
takes the current as ngspice gives it, its test waveform carries a positive
current, and a new test case refuses a current of the wrong sign. Run again
on the clean-clone waveforms, the measure reads a bias time of 4.2 to 5.5 us
and a first driven pulse at 6.0 to 9.1 us at tt, ss_hot and ff_cold; the
ss_cold run stays unsettled.


1.34 Skip cycles read as a drift
------------------------------------------------------------------------------

At light load the rail is a sawtooth. A burst of pulses lifts it and it bleeds
until the next skip decision, every 4 to 5 us at 0.1 mA and every 14 us at
5.0 V with no load, with 8 to 18 mV from peak to trough. The settling test
took a least-squares slope over a fixed window, which reads a sawtooth cut
at an arbitrary phase as a drift of up to a quarter of its bleed rate. A
synthetic 4 us sawtooth of 8 mV read -0.29 to +0.24 mV/us over 8 us windows
of different phase, against the 0.2 mV/us bound. This is why the function runs
at 0.1 mA and the quiescent run at 5.0 V passed in one clean-clone run and
were refused in the next. A burst is now a gate pulse after at least 0.5 us
without one. Where the window holds at least two burst starts, it is moved
back to a burst start (at most twice its own length before the end of the
run, 24 us for the start-up measure), the mean figures are taken over whole cycles, and the drift is the
slope of the rail at the burst starts, the level at which each skip decision
releases its burst. A first version compared the means of two spans a whole
number of cycles apart. It failed on the clean-clone quiescent run at 5.0 V,
where one decision admitted one pulse and the next two: cycles of 7.9 and
15.1 us with steps of 8 and 18 mV, whose means differ although every burst
started within 0.5 mV of 3.3149 V. Elsewhere the least-squares slope stands as
before, and the bound is unchanged. Test cases: a steady sawtooth is settled
and its mean is exact, bursts of alternating size from one level are settled,
the sawtooth on a 1 mV/us ramp is refused in both directions, and a cycle
longer than the reach falls back to the slope. Read again on the waveforms
of the clean-clone run of this tree, the quiescent run at 5.0 V reads
125.6 uA and the start-up runs at 5.0 V and 0.1 mA settle at every corner.

1.35 Comparators silent after READY at ss_cold
------------------------------------------------------------------------------

The start-up run at ss_cold (4.0 V, 1 mA, empty rail, extracted core) never
started. The passive rail reached 2.17 V, READY rose, four late pulses fired
and then no pass gate was driven again. The rail decayed at the load current
to READY's falling level, READY fell, and the cycle repeated. Earlier
sign-offs reported this run only as unsettled. The schematic comparator
started in the same run, so every extracted node was matched to its
schematic name and saved. The turn-on sense node XA can rise only to VDD less
the gate-source voltage of its cascode MCA, about 1.0 V at a 2.1 V rail, and
the inverter MXAP/MXAN that follows it just switched there (XAB 1.49 V at
VDD 2.0 V and 0.16 V at 2.1 V, ss_cold). The drawn XAB net carries 41 fF,
21 fF of it coupled to nodes that rise with the coil, so the coil edge kicked
XAB above VDD and it took 18 ns to fall. The on-latch then set with the coil
terminal already under the rail, each pulse ran backwards until the timeout
and took 20 to 30 mV from the rail, and after four of them XA no longer
reached the trip point. MXAN is now 8/0.5 um in two fingers and MXAP 1/2 um.
With XA held 1.09 V under the rail, XAB now reads 0.013 V at a 1.9 V rail
(DC, ss_cold), and it falls within a few ns after the coil edge. The change lowered the least-conduction threshold by 7
to 13 mV (0.347 V at ss_hot against the 0.35 V floor), so RT was shortened
from 720 to 705 um. With both changes (extracted, comparator bench): the
threshold is -0.383 to -0.329 V at the most-conduction clamp and 0.362 to
0.425 V at the least-conduction clamp, the offset 0.090 to 0.107 V, the
delay 3.50 to 3.68 ns as before, and conduction_rise at least 6.17 pC. The
comparator's sign-off passes (DRC, LVS, offset). The start-up run at ss_cold
now fires its first driven pulse at 7.40 us, 15 ns after READY at a 2.17 V
rail, and the rail is within 1 percent at 14.7 us (signoff sim startup,
ss_cold, extracted).

1.36 Integrator too slow where the bridge output is stiff
------------------------------------------------------------------------------

At 4.0 V and 5 mA the rail hardly depends on VCTRL near the set point,
because the bridge then works near the coil's own peak. In a 40 us
efficiency run at tt (extracted) VCTRL walked from 1.0 to 2.08 V between 5
and 20 us at about 0.1 V/us while the rail stood 10 mV above its final
3.305 V, and the loop is then only as fast as its integrator (gm over Cc
with 4 mV at FB). Each steady-state run made the walk from the start,
because the rail started 1.5 percent low and sagged by another 50 to 95 mV
while the bias and READY started from zero, which wound the amplifier onto
its most-conduction clamp. Two changes were made:

* The benches start the rail at 3.30 V with FB and the loop preset, and
  hold the load off for the first microsecond while the bias and READY start,
  then ramp it in over 1 us. With the old compensation the tt efficiency run
  was then flat within 1 mV from 4 us on (80.26 percent), but at ss_cold,
  ss_hot and ff_cold, where the settled VCTRL lies 0.3 to 0.7 V from the
  preset, the walk remained and the runs were refused at 0.37 to 0.84 mV/us.
* Cc is now 0.5 pF (15.6 x 15.6 um) and Rc 1.73 Mohm (1777 um), so the
  integrator is three times faster and the proportional gain gm Rc rises
  from 45 to 78, which keeps the ratio of the zero to the loop's crossover
  where the rail is a soft integrator. With this compensation and
  the new start the worst runs settled: efficiency at ss_cold 79.90 percent
  and function at ss_hot and 5 mA 3.3051 V (trial runs with Rc and Cc edited
  in the extracted netlist). The amplifier's sign-off passes with the new
  layout (DRC, LVS, gain).

At ss_hot and 4.0 V the rail still sags by about 55 mV before READY rises,
because with READY low the held pass devices conduct from the rail (section
1.37), and the loop recovers at the small margin of conduction that this
corner has. Function and efficiency at ss_hot, 4.0 V and 5 mA are still refused
(section 2.4).

1.37 Pass devices held on while READY is low above the passive rail
------------------------------------------------------------------------------

The steady-state benches start at 3.30 V, and for the first 0.5 us READY is
low while the bias starts. In that time the rail fell by 55 mV at ss_hot and
by 141 mV at ff_cold (4.0 V, 5 mA, extracted) although the load was still
off. With the coil held off for the first microsecond (a trial, not kept) the
cause was plain at ss_hot: the passive hold put both pass gates at 2.17 V
under a 3.30 V rail, 1.13 V of source-gate voltage where the plan expected
about an NMOS threshold, both coil terminals settled near 1.02 V, which turns
on both cross-coupled low-side NMOS, and 13.7 mA flowed from the rail to VSS.
With the coil running, the same drive conducts backwards near every zero
crossing. This does not occur when starting from an empty rail, which lies
under the passive level while READY is low, but a rail that is already
charged when the coil appears, or a READY that falls with the rail still
high, loses charge this way. The passive hold is not changed yet, and the
case stands in the pending list as passive_hold_leak. It may also be why the
passive rail is lowest at ss_hot (section 2.6).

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
Attempt 2, a cascoded common-gate sense, gave 2.2 to 3.1 ns (schematic).
Attempt 3, the turn-off detector in the well's domain with at most three
stages to an unseries pull-up, gave 2.1 to 2.5 ns (schematic). The final list,
with the quiescent reductions, reads 2.50 to 2.90 ns on the schematic and
3.51 to 3.69 ns extracted (sections 1.25 and 1.26). After three recorded
attempts the row stays pending with its best figure, 3.51 ns extracted.

2.2 Reverse charge
------------------------------------------------------------------------------

The reverse rows read 29 to 137 percent over the corners and 21.5 to
41.4 percent over mismatch, against 5 percent. Attempt 1 was the first cut
with a turn-off offset near 0.08 V. At 5.0 V the device fires at the coil
peak, and the comparator's 4 ns turn-off lets up to 51 mA flow back after the
terminal has fallen through the rail at about 0.1 V/ns. An offset scaled to
that slope (about 0.35 V) or a faster turn-off path is the next attempt.
Attempt 2, the rebuilt comparator (schematic), read 0.16 to 2.3 percent.
Attempt 3, the same circuit on its extracted layout, read 0.58 to
4.19 percent before the last sizes and, with them, 0.94 percent at ff_cold,
1.72 at tt and 5.87 at ss_cold, with ss_hot unsettled. With the comparator of
sections 1.30 to 1.32 the clean-clone runs read 0.88 to 1.70 percent at tt,
ss_hot and ff_cold and 5.35 percent at ss_cold, which stays pending. With
the comparator of section 1.35 and the compensation of section 1.36 the
ss_cold run reads 5.49 percent. Attempt 4 raised the turn-off offset by
lengthening RGB from 25.5 to 38 um (about 0.15 V), edited in the extracted
netlist: ss_cold read 3.80 percent. It was not adopted. In the comparator
bench's hold case (45 mA from rail + 0.5 V through 10 ohm) the pass device's
drain then stays under the offset, so the drain-seen latch never sets and the
pulse ends at the timeout, and every pulse of less current would do the same.
The conduction, quiescent and skip-mode runs would all have to be redone with
that change.

2.3 Quiescent current
------------------------------------------------------------------------------

In the first cut the quiescent row gave no figure, because at no load the
rail still bled at 1.25 to 1.36 mV/us after 40 us. While bleeding, the macro
drew about 136 uA at 4.0 V and 125 uA at 5.0 V, inside the limit, but in
regulation each comparator fired a short pulse in most half-cycles and added
about 95 uA of gate charge (section 1.7). Attempt 1 was the first cut,
attempt 2 the 200 fF blanking capacitor of section 1.7, withdrawn. Attempt 3, the skip
regime with the rebuilt comparator, read 170.5 uA at 4.0 V and 127 uA at
5.0 V on the schematic. On the extracted final comparator the 4.0 V run
read 1093 uA and the 5.0 V run was unsettled. Attempt 4 resolved the
comparator's latches and blanking (section 1.30); the quiescent run was not
repeated with that change alone. Attempts 5 to 7 lowered the
least-conduction threshold through RT (section 1.31): 909 uA at 660 um,
241.0 uA (4.0 V) and 143.0 uA (5.0 V) at 700 um, and 231.2 uA (4.0 V) at
720 um with the 5.0 V run refused as unsettled by its window (extracted, tt,
signoff sim quiescent); the clean-clone sign-off of that tree read
230.356 uA at 4.0 V and 143.03 uA at 5.0 V. Each fired pulse costs about
40 pC from VDD, where the plan allowed about 4 pC (10 uA at one pulse in ten
half-cycles). Attempt 8, the re-arm pull-up of section 1.32, which no longer
draws while VIN is high, read 211.03 uA at 4.0 V; the 5.0 V run was refused
at 0.399 mV/us over its 16 us window, which spans little more than one
period of the no-load skip cycle at 5.0 V (section 1.31). Two clean-clone
runs of the CI script on that circuit read 210.5 and 211.8 uA at 4.0 V; at
5.0 V the first read 134.1 uA and the second was refused at -0.513 mV/us,
and a third read 211.9 and 135.6 uA, so the row has no figure in every run
and stays pending. Attempt 9 took the settling test over whole skip cycles
(section 1.34) and, with the comparator of section 1.35 and the compensation
of section 1.36, read 192.4 uA at 4.0 V and 125.4 uA at 5.0 V, both settled
(signoff sim quiescent, tt, extracted). With the settling test of section
1.34 in its final form the clean-clone run reads 193.1 uA at 4.0 V and
125.8 uA at 5.0 V, and the row is met.

2.4 Settling of the steady-state runs
------------------------------------------------------------------------------

Function at ss_cold, the light-load trim extremes, efficiency at ss_hot and
three load-step runs are refused as unsettled. Attempt 1 was the first
compensation with 14 us runs, attempt 2 the three compensations and the
longer runs of section 1.8. The loop still needed more than 20 to 40 us to
recover from the 3 percent start at these corners. Attempt 3 took the
settling test over whole skip cycles (section 1.34), which settled every
function run at 0.1 mA. Attempt 4 is the start at 3.30 V with the load held
off for 1 us and the faster integrator of section 1.36. With it (signoff sim,
extracted, before the clean-clone run) every function run settles at
3.3050 to 3.3222 V except ss_hot at 4.0 V and 5 mA (0.48 mV/us), efficiency
reads 79.72 to 82.00 percent at tt, ss_cold and ff_cold with ss_hot refused
(-0.56 mV/us), and the load-step runs at tt and ss_cold settle before and
after the step. At ss_hot and 4.0 V the rail sags before READY rises and the
loop recovers on a small conduction margin (section 1.36). The load-step run
at ss_hot and 5.0 V ends with a ripple of about 15 mV and 2.7 us under
pulses every fourth RF period, with no gap long enough to mark a skip burst,
and is refused at 0.52 mV/us. The clean-clone run of this tree (2276 s,
268 processor-minutes) then refused function at ss_hot and 5 mA at
0.354 mV/us over 12 to 20 us, although the rail had stayed within 1 mV from
13 us on, and likewise efficiency at ff_cold and ss_hot and the start-up runs
at 1 mA at ff_cold and ss_hot, each still moving at the start of its window.
The function runs at 4.0 V or below 1 mA now last 24 us instead of 20, so
that a 5.0 V skip cycle of up to 14 us leaves two burst starts in the reach,
the efficiency runs 20 us instead of 16 and the start-up runs 34 us instead
of 30. Run again alone (signoff sim, extracted), function at ss_hot and
5 mA reads 3.3059 V, efficiency at ff_cold 81.37 percent, and start-up at
ss_hot and 1 mA settles (bias 5.49 us, first driven pulse 9.08 us). Two
clean-clone runs of the tree with these lengths met 36 and 34 of the 50
rows. The second refused the ss_hot trim extreme at 5.0 V and 5 mA
(-0.241 mV/us over 8 us of bursty ripple) and the start-up at ss_cold,
5.0 V and 0.1 mA (-1.662 mV/us, fewer than two skip bursts in its window),
which the first had settled, so vout_trimmed and startup_overshoot_5v stay
listed. A third clean-clone run, with those two rows listed, settled every
trim extreme but refused function at ss_cold, 4.0 V and 5 mA at
-0.271 mV/us, with the rail within 1.3 mV of 3.305 V from 13 us on, so
function_corners is listed again too. The loop's residual wander of about
1 mV over 5 us lies close to what the 0.2 mV/us bound allows over an 8 us
window. A second cycle detector, which cut the rail
where its means over RF periods rose through their mean, was tried and
withdrawn: it cut the 5.0 V, 5 mA rails into cycles of about 0.6 us set by
the pulse pattern and refused the load-step run at tt and 5.0 V
(0.211 mV/us), which the slope passes.

2.5 Ripple after trim
------------------------------------------------------------------------------

At ff_cold, 5.0 V and 5 mA the rail ripples by 22.1 mV against 20 mV, with
the loop firing in bursts of about 12 pulses every 0.8 us. Attempt 1 is the
first cut. Attempt 2 is the tree with the comparator of section 1.35 and the
compensation of section 1.36, on which every trim command finished its four
extremes for the first time: the 5.0 V extremes ripple by 11.7 to 20.6 mV
and the 4.0 V extremes by 1.9 to 3.7 mV, with 20.57 mV at ff_cold and
20.20 mV at ss_hot, both at 5.0 V and 5 mA (clean-clone run, extracted). At
5.0 V the loop runs in bursts, and neither the skip level nor the
least-conduction charge has been tuned against this row yet.

2.6 Passive rail at ss_hot
------------------------------------------------------------------------------

The bridge bench runs the bridge and both comparators with READY low on the
coil at 4.0 V and a 3.3 kohm load, and reads the rail over the last 1 us of
an 8 us run as a lower bound of its settled level, which holds while the
rail still rises. Attempt 1 was the first cut, whose gates were tied to VDD
(2.10 V at 1 mA). Attempt 2 held each gate about an NMOS threshold below VDD
and read 2.56 to 2.82 V at tt, ss_cold and ff_cold and 2.4999 V at ss_hot,
where the rail was still rising at 5 mV/us from its 2.4 V start. Attempt 3
starts the rail at 2.45 V, still below the 2.5 V bound, so the same 8 us run
ends nearer the settled level: 2.5153 V at ss_hot (signoff sim bridge,
extracted). The circuit is unchanged. At ss_hot the held pass devices
conduct backwards near the coil's zero crossings while READY is low (section
1.37), which may be why this corner is the lowest.

2.7 Well forward bias at 5.0 V
------------------------------------------------------------------------------

The reverse bench reads the largest forward bias of a pass device's
diffusions over its well at 5.0 V and 5 mA. Attempt 1 fed the well from VDD
during conduction (section 1.2), attempt 2 tied it to VIN from turn-on and to
the rail from turn-off to re-arm (section 1.15), which brought the 4.0 V row
to 0.16 to 0.28 V. At 5.0 V the extracted core reads 0.28 V at ff_cold and
0.33 to 0.39 V at tt, ss_cold and ss_hot, against 0.3 V. Which junction
and which edge set the worst figure has not been read from the waveforms yet.
The row stays pending.

3 Simulator settings
==============================================================================

3.1 Shunt on every node
------------------------------------------------------------------------------

The first cut needed rshunt=1e12 because comparator nodes lost every driver in
some states (section 1.6). The rebuilt comparator drives every internal node
in every state: the latch and level-shifter legs have holders, and PG, PGF and
FDG have the weak pull-ups MLD1 to MLD3. The shunt is removed from every
configuration. Runs made without it: function at tt, 4.5 V, 2.5 mA gave
3.3174 V at a relative tolerance of 2e-3 (3.3174 V with the shunt), and the
reverse bench at tt, 5.0 V, 5 mA gave 0.208 percent (schematic, before the
last comparator sizes).

3.2 Relative tolerance
------------------------------------------------------------------------------

The stall of section 1.6 did not recur: with the rebuilt comparator and no
shunt, runs at reltol=1e-3 finished on the function and efficiency benches
(tt, schematic, the comparator before its last sizes). The two tolerances
compare as follows:

============  =====================  ==========  ==========  =============
Bench         Condition              1e-3        2e-3        Tenth of margin
============  =====================  ==========  ==========  =============
function      4.5 V, 2.5 mA          3.3173 V    3.3174 V    3.2 mV
efficiency    4.0 V, 5 mA            84.71 %     84.04 %     1.4 points
============  =====================  ==========  ==========  =============

Both differences lie within a tenth of the margin to the limit (3.2505 to
3.3495 V, and 70 percent). The other whole-macro benches (reverse,
quiescent, load step, start-up, swing and the trim command) were started at
both tolerances but the runs at 1e-3 did not finish within the session, so
their comparison is not made; the key tolerance_study stays pending. The
sign-off keeps reltol=2e-3; the run time at 1e-3 was not measured on the
extracted core.

4 Crossings
==============================================================================

`make crossings` runs the block benches (comparator, amplifier, ladder,
biasstart, bridge, conduction) at four crossings of the specification's
ranges from their schematics: ss at 125 C with 5.0 V (ss_hot_5v0), ff at
125 C with 4.0 V (ff_hot_4v0), and tt at 4.5 V with resistors and MIM
capacitors high (tt_passives_high) and low (tt_passives_low). The comparator,
amplifier, bridge and conduction benches were run again on this tree, with
the comparator of section 1.35 and the compensation of section 1.36 (9.1 min
of wall time and 18.0 processor-minutes on 2 cores); the ladder and biasstart
rows come from the run before it, with the comparator of sections 1.30 to
1.32, since neither block changed. Every row was met except two:

==========================  ===================================  ======
Row                         Figure over the crossings            Status
==========================  ===================================  ======
comparator_delay            2.64 to 2.80 ns (tt_passives_high)   missed
comparator_offset           0.113 to 0.149 V                     met
comparator_threshold_most   -0.390 to -0.335 V                   met
comparator_threshold_least  0.366 to 0.428 V (tt_passives_high)  met
conduction_rise             5.04 to 8.00 pC (ff_hot_4v0)         met
amplifier_gain              73.4 to 77.6 dB                      met
amplifier_clamp_low         0.680 to 0.702 V                     met
amplifier_clamp_high        2.853 to 2.940 V                     met
amplifier_clamp_exit        0.064 to 0.093 us                    met
amplifier_current           23.18 to 24.48 uA                    met
amplifier_low_supply        0.523 to 0.524 V                     met
trim_step                   0.3950 to 0.3952 percent             met
trim_span_down              6.097 to 6.108 percent               met
trim_span_up                6.095 to 6.106 percent               met
bias_startup                0 to 0.093 us                        met
bias_ready_rise             2.043 to 2.190 V                     met
bias_ready_fall             1.948 to 2.090 V                     met
bias_ready_pulses           1                                    met
bias_supply                 10.42 to 16.53 uA (tt_passives_low)  missed
bias_low_rail               1.43 to 3.05 uA                      met
bridge_passive_rail         2.600 to 3.132 V                     met
bridge_offstate             -0.046 to 0.008 uA                   met
==========================  ===================================  ======

The delay is the pending comparator_delay row (section 2.1); the schematic
figure rose by 0.1 to 0.2 ns with the stronger latch keepers of section 1.30.
The bias current is listed as crossing_bias_supply (section 1.24). An
earlier run on the comparator before sections 1.30 and 1.31 (20.5 min of
wall time, 40.5 processor-minutes) missed the same two rows (2.46 to 2.72 ns
and 16.53 uA) and met the rest, with threshold_least at 0.471 to 0.531 V.
A run with sections 1.30 and 1.31 but before 1.32 gave the same figures
except conduction_rise (2.08 to 10.02 pC) and bridge_offstate (-0.020 to
0.019 uA).

5 Largest load at 4.0 V and ss_hot
==============================================================================

`make headroom HEADROOM_CORNER=ss_hot` runs the function bench at 4.0 V and
ss_hot with 5, 6, 7 and 8 mA on the extracted core (20 us each). It was run
twice, as `signoff sim signoff/rectreg.toml function --corner ss_hot --at
vdd=4.0 --at iload=5m,6m,7m,8m -j 4`, 3.3 min of wall time and 12.4
processor-minutes for the second:

=======  ===============================  ====================================
Load     Before section 1.32              With section 1.32
=======  ===============================  ====================================
5 mA     collapsing, -31.1 mV/us          3.3106 V at 20 us, VCTRL 1.42 V,
                                          refused at -0.52 mV/us
6 mA     collapsing, -34.7 mV/us          3.2785 V at 20 us, at the
                                          most-conduction clamp, rising
                                          2.4 mV/us
7 mA     collapsing, -37.6 mV/us          3.2133 V, at the clamp
8 mA     collapsing, -40.0 mV/us          3.1476 V, at the clamp
=======  ===============================  ====================================

With section 1.32, 5 mA is the largest load that the loop regulates at
ss_hot, with a slow tail still moving at 20 us (section 2.4). At 6 mA the
rail stands within 1.5 percent of 3.30 V (3.2505 V) at the end of the run
but the amplifier sits at its clamp and the rail has not settled, so 6 mA is
not counted as held. 7 and 8 mA fall outside 1.5 percent.
