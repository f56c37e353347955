# ==============================================================================
# biasstart.test  Tests of the biasstart measure
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases biasstart]
source [file join $root scripts biasstart.tcl]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc ramp {t t0 t1 final} {
    if {$t <= $t0} {return 0.0}
    if {$t >= $t1} {return $final}
    return [expr {$final * ($t - $t0) / ($t1 - $t0)}]
}

# Start table with the rail at 90 percent at 1.9 us and the three currents at
# 90 percent at 3.3, 5.6 and 2.1 us, in the column order given.
proc start_table {order} {
    set edges {i1 {1.5e-6 3.5e-6 2.0e-6} i2 {2.0e-6 6.0e-6 2.1e-6} i3 {1.2e-6 2.2e-6 1.9e-6}}
    set rows {}
    for {set k 0} {$k <= 300} {incr k} {
        set t [expr {$k * 0.1e-6}]
        set rail [ramp $t 1e-6 2e-6 3.3]
        set row [list $t $rail $rail]
        foreach name $order {
            lassign [dict get $edges $name] t0 t1 final
            lappend row [ramp $t $t0 $t1 $final]
        }
        lappend row -12.5e-6 $rail
        lappend rows $row
    }
    set names {time v(ramp_src) v(vdd_a) i(vib1) i(vib2) i(vib3) i(vramp) v(ready_a)}
    return [dict create names $names rows $rows path memory]
}

proc sweep_table {rise fall {invert 0}} {
    set rails {}
    for {set k 0} {$k <= 110} {incr k} {lappend rails [expr {1.5 + 0.01 * $k}]}
    for {set k 1} {$k <= 110} {incr k} {lappend rails [expr {2.6 - 0.01 * $k}]}
    set state 0
    set rows {}
    set top [expr {[llength $rails] / 2}]
    for {set n 0} {$n < [llength $rails]} {incr n} {
        set rail [lindex $rails $n]
        if {$n <= $top && $rail >= $rise} {set state 1}
        if {$n > $top && $rail < $fall} {set state 0}
        set high [expr {$invert ? !$state : $state}]
        lappend rows [list [expr {$n * 10e-6}] $rail [expr {$high ? $rail : 0.0}] [expr {1e-6 * $rail}]]
    }
    return [dict create names {time v(vdd_b) v(ready_b) i(vib1b)} rows $rows path memory]
}

proc run_script {folder} {
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $::root scripts biasstart.tcl] 2>@1} output]
    return [list $status $output]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ------------------------------------------------------------------------------
# Waveform measures
# ------------------------------------------------------------------------------

test rise-time-interpolates {} -body {
    near [biasstart::rise_time {0 1 2 3} {0 0 2 4} 1.0] 1.5 1e-12
} -result 1

test rise-time-missing {} -body {
    biasstart::rise_time {0 1 2} {0 0.5 0.8} 1.0
} -returnCodes error -match glob -result "*never reaches*"

test entry-time-last-crossing {a dip after the first crossing counts} -body {
    near [biasstart::entry_time {0 1 2 3 4 5} {0 1 0 1 1 1} 0.5 0] 2.5 1e-12
} -result 1

test entry-time-clamped {already above at the start time} -body {
    biasstart::entry_time {0 1 2 3} {1 1 1 1} 0.9 1.5
} -result 1.5

test entry-time-ends-low {} -body {
    biasstart::entry_time {0 1 2} {1 1 0} 0.5 0
} -returnCodes error -match glob -result "*ends below*"

test drift-share {} -body {
    near [biasstart::final_drift {0 1 2 3} {0 1.9 2.1 2.0} 1.5] 0.05 1e-12
} -result 1

# ------------------------------------------------------------------------------
# Start-up figures
# ------------------------------------------------------------------------------

test start-slowest-middle {} -body {
    near [dict get [biasstart::start_figures [start_table {i1 i2 i3}]] t_start_us] 3.7 1e-6
} -result 1

test start-slowest-first {} -body {
    near [dict get [biasstart::start_figures [start_table {i2 i1 i3}]] t_start_us] 3.7 1e-6
} -result 1

test start-slowest-last {} -body {
    near [dict get [biasstart::start_figures [start_table {i3 i1 i2}]] t_start_us] 3.7 1e-6
} -result 1

test start-levels {current and supply in uA, supply positive} -body {
    set figures [biasstart::start_figures [start_table {i1 i2 i3}]]
    list [near [dict get $figures ibias_ua] 2.0 1e-9] \
         [near [dict get $figures idd_ua] 12.5 1e-9] \
         [near [dict get $figures ready_v] 3.3 1e-9]
} -result {1 1 1}

test start-dead {} -body {
    set table [start_table {i1 i2 i3}]
    set rows {}
    foreach row [dict get $table rows] {lappend rows [lreplace $row 3 5 1e-12 1e-12 1e-12]}
    biasstart::start_figures [dict replace $table rows $rows]
} -returnCodes error -match glob -result "*has not started*"

test read-refuses-nan {} -body {
    set path [file join [tcltest::temporaryDirectory] nan.txt]
    tcltest::makeFile "time v(x)\n0 1.0\n1e-6 nan\n" nan.txt
    biasstart::read_table $path
} -returnCodes error -match glob -result "*holds 'nan'*"

test read-numbers {} -body {
    set path [file join [tcltest::temporaryDirectory] numbers.txt]
    tcltest::makeFile "time v(x)\n 0.0000000e+00 -1.5e-3\n1e-6 .5\n" numbers.txt
    biasstart::column [biasstart::read_table $path] v(x)
} -result {-1.5e-3 .5}

test start-missing-column {} -body {
    set table [start_table {i1 i2 i3}]
    biasstart::start_figures [dict replace $table names {time v(ramp_src) v(vdd_a) i(vib1) i(vib2) i(x) i(vramp) v(ready_a)}]
} -returnCodes error -match glob -result "*no column i(vib3)*"

# ------------------------------------------------------------------------------
# READY thresholds
# ------------------------------------------------------------------------------

test thresholds-known {crossings of half the rail, interpolated} -body {
    lassign [biasstart::thresholds {1.8 2.0 2.2 2.4 2.2 2.0 1.8} {0 0 2.2 2.4 2.2 2.0 0}] rise fall
    list [near $rise [expr {2.0 + 0.2 / 2.1}] 1e-9] [near $fall [expr {2.0 - 0.2 / 1.9}] 1e-9]
} -result {1 1}

test thresholds-sweep {} -body {
    set figures [biasstart::sweep_figures [sweep_table 2.105 1.995]]
    list [near [dict get $figures ready_rise_v] 2.105 0.006] \
         [near [dict get $figures ready_fall_v] 1.995 0.006] \
         [near [dict get $figures ibias_1v8_ua] 1.8 1e-6]
} -result {1 1 1}

test thresholds-swapped-order {a fall above the rise is reported as it is} -body {
    set figures [biasstart::sweep_figures [sweep_table 2.005 2.205]]
    list [near [dict get $figures ready_rise_v] 2.005 0.006] \
         [near [dict get $figures ready_fall_v] 2.205 0.006]
} -result {1 1}

test pulses-single {} -body {
    dict get [biasstart::sweep_figures [sweep_table 2.105 1.995]] ready_pulses
} -result 1

test pulses-glitch {an early pulse is counted, not read as the threshold} -body {
    set table [sweep_table 2.105 1.995]
    set rows [dict get $table rows]
    set row [lindex $rows 10]
    set rows [lreplace $rows 10 10 [lreplace $row 2 2 [lindex $row 1]]]
    set figures [biasstart::sweep_figures [dict replace $table rows $rows]]
    list [dict get $figures ready_pulses] [near [dict get $figures ready_rise_v] 2.105 0.006]
} -result {2 1}

test pulses-below-floor {edges under a quarter of the peak rail are ignored} -body {
    biasstart::rise_count {0.1 0.2 0.1 1.0 2.0 1.0} {0.1 0.0 0.1 0.0 2.0 0.0}
} -result 1

test thresholds-inverted {} -body {
    biasstart::sweep_figures [sweep_table 2.105 1.995 1]
} -returnCodes error -match glob -result "*low at the top*"

test thresholds-stuck-high {} -body {
    biasstart::thresholds {1.8 2.2 2.4 2.2 1.8} {0 2.2 2.4 2.2 1.8}
} -returnCodes error -match glob -result "*still high*"

# ------------------------------------------------------------------------------
# Script on committed cases
# ------------------------------------------------------------------------------

test script-good {} -body {
    lassign [run_script [file join $cases good]] status output
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {dict set figures $name $value}
    }
    list $status [dict size $figures] \
         [near [dict get $figures t_start_us] 3.7 1e-3] \
         [near [dict get $figures ready_rise_v] 2.105 0.006] \
         [near [dict get $figures ready_fall_v] 1.995 0.006] \
         [near [dict get $figures ibias_1v8_ua] 1.2 1e-3]
} -result {0 8 1 1 1 1}

foreach {case reason} {
    garbled  {*holds 'nan(ind)'*}
    moving   {*still moves*}
    dead     {*has not started*}
    no_sweep {*cannot read*sweep.txt*}
    absent   {*cannot read*start.txt*}
} {
    test script-$case {fails and prints no figure} -body {
        lassign [run_script [file join $cases $case]] status output
        list $status [regexp -line {^\w+ = } $output] [string match $reason $output]
    } -result {1 0 1}
}

cleanupTests
