# ==============================================================================
# bridge_path.test  Tests of the bridge path measure
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases bridge_path]
source [file join $root scripts bridge_path.tcl]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc figures_of {case} {
    bridge_path::figures [bridge_path::read_point \
        [file join $::cases $case bridge_path.txt]]
}

proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance}
}

# Runs the post script as signoff does and returns its exit code and output.
proc run_post {folder} {
    set script [file join $::root scripts bridge_path.tcl]
    set code [catch {
        exec env SIGNOFF_DIR=$folder [info nameofexecutable] $script 2>@1
    } output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] end]
    } else {
        set status 0
    }
    list $status $output
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
# Every case holds AC1 at 3.40 V, VOUT at 3.33 V and AC2 at -40 mV, so at
# 10 mA the high side reads 7 ohm and the low side 4 ohm.

test good-path {70 mV and 40 mV at 10 mA give 11 ohm} -body {
    set all [figures_of good]
    list [near [dict get $all path_ohm] 11.0] \
        [near [dict get $all high_ohm] 7.0] \
        [near [dict get $all low_ohm] 4.0]
} -result {1 1 1}

test unequal-currents {each side is divided by its own current} -body {
    set all [figures_of unequal]
    list [near [dict get $all high_ohm] 7.0] \
        [near [dict get $all low_ohm] 8.0] \
        [near [dict get $all path_ohm] 15.0]
} -result {1 1 1}

test reordered-columns {columns are found by name} -body {
    set all [figures_of reordered]
    list [near [dict get $all high_ohm] 7.0] [near [dict get $all low_ohm] 4.0]
} -result {1 1}

# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------
foreach {case pattern} {
    garbled       {v(vout) is '3.33000e+00#x', not a finite number}
    not_a_number  {v(vout) is 'nan', not a finite number}
    no_column     {column i(vlow) missing from *}
    two_rows      {* holds 2 data rows, not 1}
    open          {i(vlow) is 2e-09 A, below the 0.001 A test floor}
    reversed      {a side reads no drop (high -7 ohm, low 4 ohm)}
} {
    test bad-$case "figures refuse $case" -body {
        figures_of $case
    } -returnCodes error -match glob -result $pattern
}

test bad-no-file {a missing operating point file is refused} -body {
    bridge_path::read_point [file join $cases none bridge_path.txt]
} -returnCodes error -match glob -result {no operating point file *}

# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------
test post-prints {the script prints the path and both sides} -body {
    run_post [file join $cases good]
} -result {0 {path_ohm = 11.0000
high_ohm = 7.0000
low_ohm = 4.0000}}

test post-fails-garbled {the script fails on a garbled file and prints no figure} -body {
    lassign [run_post [file join $cases garbled]] status output
    list $status [string match "*=*" $output]
} -result {1 0}

test post-fails-no-file {the script fails without an operating point file} -body {
    lassign [run_post $cases] status output
    list $status [string match "bridge_path: no operating point file*" $output]
} -result {1 1}

cleanupTests
