==============================================================================
kavi-rectreg design review
==============================================================================

1 Scope
==============================================================================

The plan was reviewed before design work by reviewers who had no part in it
and who were given only the specification and the plan. Each finding below is
a failing case worked through by hand at a stated condition. A second reading
of the plan added cases S1 to S6, and building the first cut added B1 to B4.
Each row gives the fix in the design and the test or run that covers it. A
row whose cover is not built yet says so, and its item stands in the pending
list of the sign-off.

2 Findings of the first review
==============================================================================

The following table lists the findings on the first plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the driver's off level at VDD, a pass device with 5.0 V on its
       coil terminal sees 1.7 V of source-gate voltage and conducts as a
       diode. At 0.1 mA the rail then climbs to 3.7 to 4.0 V.
     - Blocks the trimmed rail at 5.0 V.
     - The last driver stage swings from VSS to the well node W. While READY
       is low an NMOS ties the gate to VDD and a series PMOS cuts the
       driver's pull-up, so the pass device is diode-connected.
     - ``trim`` extremes at 5.0 V and 0.1 mA, ``function`` at ff_cold.
       The off-state pass current at 5.0 V with the gate held off is not
       printed yet (pending).
   * - R2
     - A pulse that starts at the coil peak still delivers the whole falling
       side, so light loads skip half-cycles. A worst-of-N reverse ratio
       reads 100 percent on a skipped half-cycle.
     - Voids the reverse row and the cycle-averaged margin.
     - Skip mode is the light-load regime. Reverse charge is judged only in
       half-cycles whose gate was driven, and phase margin at 4.0 V, 5 mA.
     - ``reverse`` measure tests with a skipped half-cycle and with fewer
       than 8 driven half-cycles, ``trim`` ripple at the extremes, ``swing``
       run at tt.
   * - R3
     - The current falls at 11 to 17 mA/ns at the zero, so 5 percent allows
       only 1.2 ns of lateness. A 3 to 5 ns comparator cannot be corrected
       by any fixed offset.
     - Blocks reverse charge at ss_hot.
     - Comparator delay of 1.5 ns and a turn-off offset of 0.2 V or less,
       with 2 ns blanking after turn-on.
     - ``comparator`` bench (delay and offset at every corner), ``reverse``,
       gate pulses per half-cycle in ``efficiency``. The first cut misses
       the delay (pending).
   * - R4
     - At 4.0 V, 5 mA and ss_hot a 17 ohm path with 5 ns turn-on delay
       delivers less than the load needs.
     - Blocks the trimmed rail and the load step at ss_hot.
     - MP 1200 um, MN 600 um, turn-on threshold reaching below zero to
       anticipate the delay.
     - ``efficiency`` prints the amplifier output at 4.0 V and 5 mA at
       every corner. In the first sign-off run it sat at 1.31 to 1.48 V,
       0.6 V or more above its clamp (0.68 to 0.70 V), at tt, ss_cold and
       ff_cold; the ss_hot run did not settle.
   * - R5
     - A fixed bypass switch makes the step at the major carry 30 percent
       too large, and an inverter made the rail fall with the code.
     - Blocks the step and span rows.
     - Switch resistance scales with bit weight, segments at the top of the
       upper leg, a high bit opens its switch.
     - ``ladder`` over all 32 codes at every corner, every step printed.
   * - R6
     - The bridge cannot pull the rail down, so a run started above the set
       point reads its start value.
     - False passes on the rail, trim and quiescent rows.
     - Steady-state runs start 3 percent low with the loop preset, and every
       measure refuses a rail slope of 0.2 mV/us or more, or a window
       without enough driven pulses.
     - ``function`` and ``measure`` tests on drifting rails in both
       directions and on a rail with no driven pulse.
   * - R7
     - An amplifier that stays at most conduction for 5 us after READY
       overshoots the rail by 0.25 to 0.32 V.
     - Blocks the start-up settling row.
     - Amplifier output clamped to the comparators' range and leaving its
       clamp within 2 us.
     - ``startup`` prints the passive rail, READY level, overshoot and
       settling time. The first run shows an overshoot of 1.4 to 1.9 percent
       and settling within 1 percent by 36 to 42 us, so the 1 percent aim is
       missed. The model row is not built yet (pending).
   * - R8
     - The output capacitor and the bridge output resistance reject a
       100 kHz swing by 12 dB, not 16 dB.
     - Costs margin on the rejection row.
     - The loop adds at least 8 dB at 100 kHz.
     - ``swing`` run at tt, model row pending.
   * - R9
     - About 100 MOS devices and 80 whole-circuit runs risk the CI time.
     - Risks the CI aim.
     - Budget of 100 devices and 10 s per simulated microsecond.
     - The README records the device count, the processor time per
       simulated microsecond and the CI wall time.

3 Findings of the second review
==============================================================================

The following table lists the cases of the second reading and what became of
each in the first cut.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At turn-off the coil terminal is within 0.2 V of VDD, so neither
       cross-coupled well switch conducts while the driver draws the gate
       charge from W. The well falls until the junctions of the pass device
       conduct.
     - Substrate current and latch-up risk, unseen by MOS models.
     - A PMOS in each comparator feeds W from VDD from turn-on until the
       comparator re-arms, driven through its own level shifter.
     - Not yet shown by a printed figure. The well droop during conduction
       is listed in the design notes and stands pending.
   * - S2
     - After a turn-off near the current zero a comparator armed with a
       threshold of -0.4 V fires again and conducts in reverse.
     - Loses 20 percent of the charge at ss_hot, 4.0 V.
     - One pulse per half-cycle. A comparator re-arms only when its coil
       terminal falls below about 0.8 V.
     - ``efficiency`` prints the most gate pulses in a half-cycle. It read
       1 at tt, ss_cold and ff_cold in the first sign-off run. No project row
       holds it yet.
   * - S3
     - From an empty rail at 5.0 V and 0.1 mA the amplifier leaves its
       clamp too late and the rail overshoots by about 0.5 V.
     - Unseen by every start-up row.
     - Not built yet. A fast path that blocks turn-on above 1 percent over
       the set point is the planned fix.
     - Pending: a transistor start-up run at 5.0 V and 0.1 mA.
   * - S4
     - Re-trimming at each corner's temperature hides drift after trim.
     - False pass of the trimmed rail at 125 C.
     - The trim procedure always runs at 27 C and keeps its code for the
       extremes at the corner's temperature.
     - ``trim`` and its tests.
   * - S5
     - The start-up model has no parameters for the passive phase or the
       clamp exit, so it reports a settling time it cannot have.
     - Blocks the model's start-up row.
     - Not built yet (the model).
     - Pending with the model.
   * - S6
     - The comparator reference devices draw from VOUT, so the VDD pin
       current misses part of the quiescent current.
     - False pass of the quiescent row.
     - The comparators' reference input is wired to VDD at the top level,
       so every control current flows through the VDD pin and VOUT carries
       only the pass channels.
     - ``quiescent``.

4 Findings while building
==============================================================================

The following table lists the faults found in simulation of the first cut.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The disarm signal reached the arming node before the on-latch had
       set, so a slow crossing disarmed the comparator with no pulse.
     - No pulse at all on a slow edge.
     - Disarm from the delayed on-state, and a weak keeper on the arming
       node.
     - ``comparator`` bench.
   * - B2
     - Near the light-load set point the loop keeps firing short pulses every
       half-cycle instead of skipping, so each comparator spends its gate
       charge at 13.56 MHz.
     - Quiescent current above its limit.
     - Not fixed in the first cut. A minimum on-time that forces skip mode
       is the candidate.
     - ``quiescent`` (pending).
   * - B3
     - From an empty rail at 4.0 V and 1 mA the passive rail tops out near
       2.1 V, where READY rises (2.11 to 2.13 V), instead of 0.3 V above it.
     - A READY threshold near its upper limit would hang the start.
     - Not fixed in the first cut. The passive rail must be raised or READY
       lowered with the bias's spread in mind.
     - ``startup`` prints the passive rail and the READY level at every
       corner.
   * - B4
     - At 5.0 V the pass device fires at the coil peak and stays on about
       3.5 ns after its terminal falls through the rail, with up to 51 mA
       flowing back.
     - Reverse charge 20 to 45 percent against 5 percent.
     - Not fixed in the first cut. A faster turn-off path, or a turn-off
       offset scaled to the slope, is needed (comparator delay row).
     - ``reverse`` and ``comparator``.

5 Review of the first cut
==============================================================================

The whole sign-off of the first cut was run on a clean clone and its
waveforms were read on the schematic netlists. The following table lists
the cases found and how the rebuilt circuit answers them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At 5.0 V, tt and 5 mA the gate starts to rise 2 ns after the current
       zero and is off 4.5 ns after it, with seven stages from the sense
       node to the gate and a series PMOS in the pull-up.
     - Reverse charge 31 percent, every corner failing.
     - Turn-off edge from the sense node ZB through a W-domain detector and
       a two-device stack to MPF, a pull-up from the rail with no series
       device. The latches only hold the off state.
     - ``reverse`` and ``reverse_charge_mismatch`` (met), ``comparator``
       delay row (pending, section 2.1 of the design notes).
   * - C2
     - At no load and 4.0 V the threshold winds to +1.8 V, above the coil
       peak, so no pulse fires for 37 us and the rail limit-cycles by 50 mV.
     - Quiescent and every light-load row unsettled.
     - Least-conduction clamp at +0.47 to +0.52 V, SKIP from the amplifier's
       own input pair sampled once per arming, feed-forward capacitor on the
       ladder.
     - ``quiescent`` over a 16 us settled window, ``function`` and ``trim``
       at 0.1 mA, ``loop_ripple``.
   * - C3
     - Four of five leaf schematics hold no wire, and three were written by
       generators from device tables.
     - No designer can read the leaves, and the project held a schematic
       writer.
     - Every leaf drawn by hand in signal-flow order. The generators and
       their make target are removed.
     - Reading the leaves.
   * - C4
     - The passive rail at 4.0 V and 1 mA tops out at 2.10 V while READY
       rises at 2.11 to 2.13 V.
     - Start-up hangs with a READY at its high end.
     - Pass gates held a threshold below VDD while READY is low, and pulled
       low while VIN is a threshold above VDD.
     - ``bridge`` bench row (at least 2.5 V) at every corner, ``startup``.
   * - C5
     - Every run needs rshunt=1e12 and reltol=2e-3.
     - Hides floating nodes and loosens every figure.
     - Every comparator node has a driver in every state: latches with
       keepers, level shifters with weak pull-ups for an unpowered VDD.
     - Design notes, section 3.
   * - C6
     - The README's test command runs only the tcltest suite.
     - A newcomer's test command does not sign off.
     - The README's test command is ``bash .ci/run``.
     - Reading .ci/run and the README.

6 Review of the revised plan
==============================================================================

The following table lists the findings on the revised plan and where the
built design answers them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - A skip comparator answering in 100 ns lets three 1 nC pulses through
       per decision at 5.0 V.
     - loop_ripple and the 5.0 V start-up overshoot.
     - SKIP sampled once at each arming, feed-forward capacitor across the
       upper leg of the ladder.
     - ``trim`` ripple at the 5.0 V extremes, ``startup_overshoot_5v``.
   * - R11
     - A level-sensed turn-off opens the device 2 ns after a turn-on close
       to VIN = VOUT, cutting each half-cycle to about 78 pC.
     - Loop collapse at 4.0 V and 5 mA.
     - Turn-off armed once the drain has been above the offset, with the
       blanking as a floor and a timeout as a backstop.
     - ``conduction_rise`` at every corner.
   * - R12
     - Two separate comparators can place the skip level below the set
       point or 8 mV above it.
     - vout_trimmed on mismatch.
     - SKIP from an unbalanced second branch of the amplifier's input pair.
     - ``trim_mc_low_full`` on eight samples, ``skip_offset``.
   * - R13
     - The diode-connected passive start reaches only 2.10 V.
     - The bridge row and the start-up.
     - Gate held a threshold below VDD while READY is low.
     - ``bridge_passive_rail`` at every corner.
   * - R14
     - SKIP may default high between READY and 2.7 V and hold both
       comparators off.
     - Start-up cycles.
     - SKIP asserts only while its branch carries current.
     - ``skip_low_supply``, ``skip_no_bias``, ``startup`` rows.

7 Findings while rebuilding
==============================================================================

The following table lists faults found in simulation while the comparator
was rebuilt. Each is also a note in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B5
     - A pulse fired at the coil peak has its drain voltage fall under the
       offset within the blanking, so turn-off is never armed and up to
       108 mA flows back.
     - Negative charge per half-cycle near least conduction.
     - Drain-seen latch effective after blanking, and a timeout.
     - ``conduction_rise``.
   * - B6
     - Switching in the 100 uA sense mirror kicks the shared bias gate and
       raises the turn-off offset for 20 ns.
     - A pulse cut at the timeout at ff_cold.
     - Short sense mirror, 1 pF on IBIAS and NG2, 2 pF on NGB.
     - ``comparator`` offset at every corner, ``efficiency``.
   * - B7
     - The gate edges pull the well 0.45 V under VIN and 0.6 V under the
       rail.
     - Substrate injection in every pulse.
     - Well feed from VIN at ON, holder from the rail after turn-off.
     - ``well_forward`` and ``well_forward_5v``.
   * - B8
     - With VDD near 0 V the pass gates float with the coil and the empty
       rail charges at 1 mA.
     - No start-up.
     - Gate pulled low from the well while VIN is well above VDD, level
       shifter outputs held at W.
     - ``startup`` at every corner.
   * - B9
     - On the extracted comparator a pulse fired near the coil peak leaves
       the on-latch near mid-rail for 10 ns, the drain-seen latch falls back
       and the blanking takes 6 to 7 ns, so turn-off waits for the timeout
       and up to 100 mA flows back.
     - -260 pC per half-cycle at least conduction (tt, extracted); 1090 uA
       at no load.
     - Faster blanking rise (MB1P 0.5/0.5 um, MB3P 0.5/1 um) and keepers of
       0.5/1 um in both latches (design notes, section 1.30).
     - ``conduction`` at four corners on the extracted core,
       ``conduction_rise``.
   * - B10
     - At no load the least-conduction pulse brings only the charge that
       the macro spends per half-cycle, most of it that pulse's own gate
       charge, so the rail settles under the skip level and both
       comparators fire in every half-cycle. Each pulse costs about 40 pC
       from VDD, ten times the plan's allowance.
     - Quiescent current four times its limit.
     - Least-conduction threshold lowered through RT to 0.36 to 0.42 V, so
       a skip pulse carries about 0.1 nC (design notes, section 1.31). The
       quiescent row still misses by 1.2 uA and stays pending.
     - ``quiescent`` at tt, ``comparator_threshold_least``.
   * - B11
     - At ss and 125 C on the extracted layout the re-arm node rises only to
       0.9 V while VIN is low, so the arm latch never flips and the
       comparators stop firing.
     - Rail collapse at ss_hot at every load.
     - Re-arm pull-up gated by VIN (MRAL 0.5/2 um), off while VIN is high
       (design notes, section 1.32).
     - ``function``, ``efficiency`` and ``reverse`` at ss_hot, and the load
       sweep at ss_hot (design notes, section 5).
   * - B12
     - The comparator schematic reads as placed by a program: every PMOS on
       one row and every NMOS on another across all fourteen stages, and the
       control lines in a bus channel under the drawing, so a reader cannot
       follow a stage from its neighbours.
     - The source of the largest leaf is hard to review.
     - Drawn by hand in thirteen stages from bias to passive hold, on five
       rows in signal-flow order (sense, logic, timing, level shifters,
       output stage and passive hold), with stacks drawn as stacks, latches
       and level shifters crossed, and labels for pins, supplies, bias and
       the control lines that pass between stages.
     - The netlist of a first redraw had the same 152 devices with the
       same parameters and the same connectivity as before (compared device
       by device), and the comparator's sign-off passed (DRC, LVS, offset).
       That redraw still read as placed by a program (one strip of stages
       about 14000 units wide, every PMOS on one line under a common rail).
       The sheet drawn again on five rows, about 3300 units wide, with
       each keeper under its latch, again has the same 152 devices, parameters
       and port order, with a one-to-one map of nets (compared device by
       device, and by netgen against the previous netlist: circuits match
       uniquely), and the comparator's sign-off ends in SIGNOFF PASS (DRC,
       LVS, extraction, offset).
   * - B13
     - At ss_cold, 4.0 V and 1 mA from an empty rail, READY rises at 2.17 V,
       the comparators fire four late pulses that run backwards into the
       coil, and then none at all. The rail falls back to READY's falling
       level and READY cycles.
     - The macro does not start at ss_cold.
     - The inverter after the turn-on sense trips with its input 1 V under
       a 1.9 V rail and drives its 41 fF of wiring (MXAN 8/0.5 um in two
       fingers, MXAP 1/2 um). RT is 705 um to keep the least-conduction
       threshold above its floor (design notes, section 1.35).
     - ``startup`` at ss_cold; the comparator bench at four corners.
   * - B14
     - At 4.0 V and 5 mA the bridge output barely depends on VCTRL near the
       set point. After a start 1.5 percent low the amplifier sits on its
       clamp and VCTRL then walks at 0.1 V/us for about 15 us, so the
       steady-state runs at ss_cold, ss_hot and ff_cold end unsettled.
     - Rows without a figure; slow recovery from any large disturbance.
     - Cc 0.5 pF and Rc 1.73 Mohm, an integrator three times faster with
       the same ratio of zero to crossover where the rail is a soft
       integrator. The steady-state benches start at 3.30 V with the load
       held off for 1 us (design notes, section 1.36).
     - ``function`` and ``efficiency`` at four corners, ``loadstep``
       ringing. At ss_hot, 4.0 V and 5 mA the runs are still refused
       (pending).
   * - B15
     - In the skip regime the rail is a sawtooth of 4 to 14 us. A
       least-squares slope over a window that cuts its cycles reads up to a
       quarter of the bleed rate as drift, so the same run passes in one
       clean clone and is refused in the next.
     - Rows that flip between met and unmet.
     - The settling test moves its window to whole skip cycles and takes
       the drift from the rail at each burst start, where a skip decision
       releases its burst (design notes, section 1.34).
     - Tests settled-skip, settled-skip-uneven, settled-skip-rising,
       settled-skip-falling and settled-skip-long-cycle; ``quiescent`` at
       5.0 V, ``startup`` at 5.0 V and ``function`` at 0.1 mA.
   * - B16
     - With READY low and the rail at 3.30 V (a precharged rail, or the
       first 0.5 us of every steady-state run), the passive hold gives each
       pass device 1.13 V of source-gate voltage at ss_hot. With the coil
       idle both terminals settle near 1.0 V and both low-side NMOS
       conduct: 13.7 mA from the rail to VSS.
     - The rail loses 55 mV (ss_hot) to 141 mV (ff_cold) before READY
       rises, and the plan's claim that a reversed device stays off does
       not hold above the passive level.
     - Not fixed yet (design notes, section 1.37).
     - Listed in the pending list as passive_hold_leak.
