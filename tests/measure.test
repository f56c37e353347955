# ------------------------------------------------------------------------------
# measure.test  Tests of the shared waveform measures
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root tests waves.tcl]
set folder [makeDirectory measure_cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

test load-columns {names are lower case and the scale is time} -body {
    set path [waves::write [file join $folder ramp.txt] {v(RAIL)} {{3.0 + 1e5 * $t}} 1e-6]
    set data [measure::load $path {v(rail)}]
    set last [lindex [dict get $data time] end]
    list [lsort [dict keys $data]] [near [lindex [dict get $data v(rail)] end] [expr {3.0 + 1e5 * $last}] 1e-9]
} -result {{time v(rail)} 1}

test load-missing-file {a missing file is an error} -body {
    measure::load [file join $folder none.txt]
} -returnCodes error -match glob -result {no waveform file *}

test load-missing-vector {a required vector that is absent is an error} -body {
    set path [waves::write [file join $folder ramp.txt] {v(rail)} {3.0} 1e-7]
    measure::load $path {v(xdut.g1)}
} -returnCodes error -match glob -result {*has no vector v(xdut.g1)}

test load-garbled {a value that is no number is an error} -body {
    set path [makeFile "time v(rail)\n0 3.3\n1e-9 nan?\n2e-9 3.3\n" garbled.txt $folder]
    measure::load $path
} -returnCodes error -match glob -result {*is not a number}

test load-short-row {a row with a value missing is an error} -body {
    set path [makeFile "time v(rail)\n0 3.3\n1e-9\n2e-9 3.3\n" short.txt $folder]
    measure::load $path
} -returnCodes error -match glob -result {*2 values expected}

test load-empty {a header alone is no waveform} -body {
    set path [makeFile "time v(rail)\n" empty.txt $folder]
    measure::load $path
} -returnCodes error -match glob -result {*holds no waveform}

# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

test mean-ramp {the mean of a ramp is its midpoint} -body {
    set time {0 1e-6 2e-6}
    near [measure::mean $time {1.0 2.0 3.0} 0 2e-6] 2.0 1e-12
} -result 1

test mean-partial {window ends are interpolated} -body {
    set time {0 1e-6 2e-6}
    near [measure::mean $time {1.0 2.0 3.0} 0.5e-6 1.5e-6] 2.0 1e-12
} -result 1

test slope-sign {a falling rail gives a negative slope of the right size} -body {
    set time {}
    set values {}
    for {set i 0} {$i <= 100} {incr i} {
        lappend time [expr {$i * 1e-8}]
        lappend values [expr {3.3 - 500.0 * $i * 1e-8}]
    }
    near [measure::slope $time $values 0 1e-6] -500.0 1e-6
} -result 1

test slope-dense-edge {dense samples in one place do not bend the slope} -body {
    set time {0 1e-6 1.0001e-6 1.0002e-6 1.0003e-6 2e-6}
    set values {0 1 1 1 1 2}
    near [measure::slope $time $values 0 2e-6] 1e6 1e3
} -result 1

test tail-window {the window is a whole number of RF periods ending at the end} -body {
    set time {0 10e-6}
    lassign [measure::tail_window $time 1e-6] start stop
    set periods [expr {($stop - $start) * 13.56e6}]
    list [near $periods [expr {round($periods)}] 1e-6] [expr {$stop == 10e-6}] [expr {$periods >= 13.56}]
} -result {1 1 1}

test tail-window-short {a run shorter than the window is an error} -body {
    measure::tail_window {0 1e-7} 1e-6
} -returnCodes error -match glob -result {run too short*}

# ------------------------------------------------------------------------------
# Gate pulses and settling
# ------------------------------------------------------------------------------

test gate-count {one pulse per period is counted once} -body {
    set path [waves::write [file join $folder gate.txt] {v(g)} {{[waves::gate $t]}} 1e-6 80]
    set data [measure::load $path]
    llength [measure::gate_on_times [dict get $data time] [dict get $data v(g)] 1.65 0 [expr {10 * $waves::period}]]
} -result 10

test gate-intervals {an interval lasts as long as the gate is low} -body {
    set path [waves::write [file join $folder gate.txt] {v(g)} {{[waves::gate $t 0.1 0.25]}} 1e-6 400]
    set data [measure::load $path]
    set first [lindex [measure::gate_intervals [dict get $data time] [dict get $data v(g)] 1.65 0 1e-6] 0]
    near [expr {([lindex $first 1] - [lindex $first 0]) / $waves::period}] 0.25 0.01
} -result 1

test settled-flat {a flat rail with pulses is settled} -body {
    set path [waves::write [file join $folder flat.txt] {v(rail) v(g)} {{3.3 + 0.002 * sin(2e7 * $t)} {[waves::gate $t]}} 4e-6]
    set data [measure::load $path]
    set time [dict get $data time]
    measure::require_settled $time [dict get $data v(rail)] [list [dict get $data v(g)]] 1.65 1e-6 4e-6 3
    expr 1
} -result 1

foreach {name slope} {rising 1e3 falling -1e3} {
    test settled-$name "a $name rail of 1 mV/us is refused" -body {
        set path [waves::write [file join $folder drift.txt] {v(rail) v(g)} [list "3.3 + $slope * \$t" {[waves::gate $t]}] 4e-6]
        set data [measure::load $path]
        measure::require_settled [dict get $data time] [dict get $data v(rail)] [list [dict get $data v(g)]] 1.65 1e-6 4e-6 3
    } -returnCodes error -match glob -result {rail unsettled*}
}

test settled-no-pulses {a flat rail with no driven pulse is refused} -body {
    set path [waves::write [file join $folder idle.txt] {v(rail) v(g)} {3.3 3.3} 4e-6]
    set data [measure::load $path]
    measure::require_settled [dict get $data time] [dict get $data v(rail)] [list [dict get $data v(g)]] 1.65 1e-6 4e-6 3
} -returnCodes error -match glob -result {only 0 gate pulses*}

# Skip regime: a burst of three driven periods every cycle, after which the
# rail bleeds down by 8 mV until the next burst.
proc skip_gate {t cycle} {
    if {fmod($t - 0.3e-6, $cycle) < 3 * $waves::period && $t >= 0.3e-6} {
        return [waves::gate $t]
    }
    return 3.3
}

proc skip_rail {t cycle drift} {
    set phase [expr {fmod($t - 0.3e-6 + $cycle, $cycle) / $cycle}]
    expr {3.3 + 0.008 * (1.0 - $phase) + $drift * $t}
}

test bursts-skip {a burst after a long gap is a skip burst, its pulses are not} -body {
    set path [waves::write [file join $folder skip.txt] {v(g)} {{[skip_gate $t 4e-6]}} 20e-6 20]
    set data [measure::load $path]
    set bursts [measure::burst_starts [dict get $data time] [list [dict get $data v(g)]] 1.65 0 20e-6]
    set cycles {}
    foreach t $bursts {
        lappend cycles [expr {round(($t - 0.3e-6) / 4e-6)}]
    }
    set cycles
} -result {1 2 3 4}

test bursts-continuous {pulses in every period make no skip burst} -body {
    set path [waves::write [file join $folder flat.txt] {v(g)} {{[waves::gate $t]}} 4e-6]
    set data [measure::load $path]
    measure::burst_starts [dict get $data time] [list [dict get $data v(g)]] 1.65 0 4e-6
} -result {}

test settled-skip {a steady sawtooth of 4 us cycles is settled over an 8 us window} -body {
    set path [waves::write [file join $folder sawtooth.txt] {v(rail) v(g)} {{[skip_rail $t 4e-6 0.0]} {[skip_gate $t 4e-6]}} 20e-6 20]
    set data [measure::load $path]
    set time [dict get $data time]
    set rail [dict get $data v(rail)]
    set plain [measure::slope $time $rail 12e-6 20e-6]
    lassign [measure::require_settled $time $rail [list [dict get $data v(g)]] 1.65 12e-6 20e-6 2] start stop
    list [expr {abs($plain) >= $measure::max_slope}] \
        [near [expr {($start - 0.3e-6) / 4e-6}] 2 0.01] [near [expr {($stop - $start) / 4e-6}] 2 0.01] \
        [near [measure::mean $time $rail $start $stop] 3.304 1e-4]
} -result {1 1 1 1}

# One decision admits one pulse and the next two, so the cycles alternate
# between 4 us and 8 us while every burst starts from the same level. The
# rail steps up 0.1 us after the burst's first gate pulse.
proc uneven_rail {t} {
    set phase [expr {fmod($t - 0.4e-6 + 12e-6, 12e-6)}]
    if {$phase < 4e-6} {
        return [expr {3.308 - 2e3 * $phase}]
    }
    expr {3.316 - 2e3 * ($phase - 4e-6)}
}

proc uneven_gate {t} {
    set phase [expr {fmod($t - 0.3e-6 + 12e-6, 12e-6)}]
    if {$t >= 0.3e-6 && ($phase < 3 * $waves::period || ($phase >= 4e-6 && $phase < 4e-6 + 3 * $waves::period))} {
        return [waves::gate $t]
    }
    return 3.3
}

test settled-skip-uneven {bursts of uneven size from one level are settled} -body {
    set path [waves::write [file join $folder uneven.txt] {v(rail) v(g)} {{[uneven_rail $t]} {[uneven_gate $t]}} 20e-6 20]
    set data [measure::load $path]
    lassign [measure::require_settled [dict get $data time] [dict get $data v(rail)] [list [dict get $data v(g)]] 1.65 12e-6 20e-6 2] start stop
    list [near $start 4.3e-6 0.1e-6] [near $stop 16.3e-6 0.1e-6]
} -result {1 1}

foreach {name slope} {rising 1e3 falling -1e3} {
    test settled-skip-$name "a sawtooth on a $name rail of 1 mV/us is refused" -body {
        set path [waves::write [file join $folder sawtooth.txt] {v(rail) v(g)} [list "\[skip_rail \$t 4e-6 $slope\]" {[skip_gate $t 4e-6]}] 20e-6 20]
        set data [measure::load $path]
        measure::require_settled [dict get $data time] [dict get $data v(rail)] [list [dict get $data v(g)]] 1.65 12e-6 20e-6 2
    } -returnCodes error -match glob -result {rail unsettled: [-0-9]*.* mV/us over * skip cycles}
}

test settled-skip-long-cycle {a cycle longer than the reach falls back to the plain slope} -body {
    set path [waves::write [file join $folder sawtooth.txt] {v(rail) v(g)} {{[skip_rail $t 12e-6 0.0]} {[skip_gate $t 12e-6]}} 20e-6 20]
    set data [measure::load $path]
    measure::require_settled [dict get $data time] [dict get $data v(rail)] [list [dict get $data v(g)]] 1.65 16e-6 20e-6 2
} -returnCodes error -match glob -result {rail unsettled: * over the window}

cleanupTests
