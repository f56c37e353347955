# ------------------------------------------------------------------------------
# trim.test  Tests of the trim procedure
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim.tcl]
set folder [makeDirectory trim_cases]

# ------------------------------------------------------------------------------
# Code arithmetic
# ------------------------------------------------------------------------------

test code-low-rail {a rail two steps low raises the code by two} -body {
    trim::code_for [expr {3.30 - 2 * $trim::step}]
} -result 18

test code-high-rail {a rail three steps high lowers the code by three} -body {
    trim::code_for [expr {3.30 + 3 * $trim::step}]
} -result 13

test code-rounding {a rail 0.4 step low keeps the code} -body {
    trim::code_for [expr {3.30 - 0.4 * $trim::step}]
} -result 16

test code-limits {the code stays inside 0 to 31} -body {
    list [trim::code_for 2.9] [trim::code_for 3.7]
} -result {31 0}

test error-sign {a high rail is a positive error} -body {
    list [format %.3f [trim::error_pct 3.333]] [format %.3f [trim::error_pct 3.267]]
} -result {1.000 -1.000}

# ------------------------------------------------------------------------------
# Procedure with simulated rails
# ------------------------------------------------------------------------------

# Stand-in for the simulator: the rail follows the code with a fixed offset
# at the trim point, and the extremes add their own load regulation.
proc fake_rail {offset} {
    proc trim::simulate {name vdd iload code {temp ""}} [string map [list @offset $offset] {
        lappend ::runs [list $name $vdd $iload $code $temp]
        set rail [expr {3.30 + @offset + ($code - 16) * $trim::step}]
        if {[string match extreme_* $name]} {
            set rail [expr {$rail - 2.0 * $iload}]
        }
        return [dict create vout $rail]
    }]
    proc trim::ripple_mv {name} {
        return 4.0
    }
}

# Figures are collected instead of printed.
proc measure::report {name value {format %.6g}} {
    append ::printed [format "%s = $format\n" $name $value]
}

proc run_main {mode} {
    set ::env(SIGNOFF_DIR) $::folder
    set ::runs {}
    set ::printed ""
    set trim::log {}
    set code [catch {trim::main $mode}]
    list $code $::printed
}

test trim-low-part {a part 30 mV low is trimmed up and checked at 4 V, 5 mA} -body {
    fake_rail -0.030
    lassign [run_main verify] code text
    list $code [regexp {untrimmed_pct = -0\.909} $text] \
        [lmap run $::runs {lrange $run 0 3}] \
        [regexp {vout_low_full = 3\.286\n} $text]
} -result {0 1 {{trim_mid 4.5 2.5e-3 16} {extreme_4_5m 4.0 5e-3 18}} 1}

test trim-at-room {the trim runs at 27 C and the extremes at the corner} -body {
    fake_rail 0.020
    lassign [run_main extremes] code text
    list $code [lmap run $::runs {lindex $run 4}] [llength [regexp -all -inline {vout = } $text]] \
        [llength [regexp -all -inline {ripple_mv = } $text]]
} -result {0 {27 {} {} {} {}} 4 4}

test trim-extremes-keep-code {each extreme uses the trimmed code} -body {
    fake_rail 0.020
    run_main extremes
    lsort -unique [lmap run [lrange $::runs 1 end] {lindex $run 3}]
} -result 14

test trim-failed-run {a failed simulation fails the procedure and prints nothing} -body {
    proc trim::simulate {args} {
        error "simulation trim_mid failed"
    }
    lassign [run_main verify] code text
    list $code $text
} -result {1 {}}

cleanupTests
