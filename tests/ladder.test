# ==============================================================================
# ladder.test  Tests of the ladder bench measure
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases ladder]
source [file join $root scripts ladder.tcl]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc figures_of {case} {
    ladder::figures [ladder::read_sweep [file join $::cases $case ladder.txt]]
}

proc figure {case name} {
    dict get [figures_of $case] $name
}

proc near {value expected {tolerance 1e-4}} {
    expr {abs($value - $expected) <= $tolerance}
}

# Runs the post script as signoff does and returns its exit code and output.
proc run_post {folder} {
    set script [file join $::root scripts ladder.tcl]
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
# Every case holds rail(n) = 3.1 + 0.013 n V unless its name says otherwise,
# so each step is 0.39394 % of 3.30 V and mid-code is 3.3015 V.

test linear-step {equal steps give 13 mV over 3.30 V} -body {
    set all [figures_of linear]
    list [near [dict get $all step_pct] 0.393939] \
        [near [dict get $all step_min_pct] 0.393939] \
        [near [dict get $all step_00_pct] 0.393939] \
        [near [dict get $all step_30_pct] 0.393939]
} -result {1 1 1 1}

test linear-span {span is 15.5 steps over mid-code} -body {
    set all [figures_of linear]
    list [near [dict get $all rail_mid_v] 3.3015 1e-6] \
        [near [dict get $all span_down_pct] 6.103286] \
        [near [dict get $all span_up_pct] 6.103286]
} -result {1 1 1}

test linear-names {31 named steps, 00 to 30} -body {
    set names [dict keys [figures_of linear]]
    list [llength [lsearch -all -regexp $names {^step_[0-9]{2}_pct$}]] \
        [lindex $names 5] [lindex $names end]
} -result {31 step_00_pct step_30_pct}

test reversed-rows {rows in any order at vrail 3.25 V give the same rails} -body {
    set all [figures_of reversed_rows]
    list [near [dict get $all step_pct] 0.393939] \
        [near [dict get $all rail_mid_v] 3.3015 1e-6]
} -result {1 1}

test peak-early {largest step before the smallest} -body {
    set all [figures_of peak_early]
    list [near [dict get $all step_pct] 0.454545] \
        [near [dict get $all step_min_pct] 0.333333] \
        [near [dict get $all step_02_pct] 0.454545] \
        [near [dict get $all step_03_pct] 0.333333]
} -result {1 1 1 1}

test peak-late {largest step after the smallest} -body {
    set all [figures_of peak_late]
    list [near [dict get $all step_pct] 0.454545] \
        [near [dict get $all step_min_pct] 0.333333] \
        [near [dict get $all step_27_pct] 0.333333] \
        [near [dict get $all step_28_pct] 0.454545]
} -result {1 1 1 1}

test falling-step {a falling step stays negative} -body {
    set all [figures_of falling]
    list [near [dict get $all step_19_pct] 1.0] \
        [near [dict get $all step_20_pct] -0.212121] \
        [near [dict get $all step_min_pct] -0.212121] \
        [near [dict get $all step_pct] 1.0]
} -result {1 1 1 1}

test uneven-ends {code 0 lowered 10 mV and code 16 raised 4 mV} -body {
    set all [figures_of uneven_ends]
    list [near [dict get $all rail_mid_v] 3.3035 1e-6] \
        [near [dict get $all span_down_pct] 6.462843] \
        [near [dict get $all span_up_pct] 6.039050] \
        [near [dict get $all step_00_pct] 0.696970]
} -result {1 1 1 1}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
foreach {case pattern} {
    missing_code    {*31 of 32 codes*}
    duplicate_code  {*code 5 appears twice*}
    out_of_range    {*3.2000000000e+01 is not an integer from 0 to 31}
    fractional_code {*7.5000000000e+00 is not an integer from 0 to 31}
    bad_number      {*'1.2x' is not a finite number*}
    missing_column  {*column fb missing*}
    zero_fb         {*FB 0.0*}
    short_row       {*does not match the header*}
    empty           {*holds no data*}
} {
    test bad-$case "read_sweep refuses $case" -body {
        ladder::read_sweep [file join $cases $case ladder.txt]
    } -returnCodes error -match glob -result $pattern
}

test bad-no-file {a missing sweep file is refused} -body {
    ladder::read_sweep [file join $cases ladder.txt]
} -returnCodes error -match glob -result {no sweep file*}

test bad-nan {NaN and Inf are not numbers} -body {
    list [ladder::finite nan] [ladder::finite -Inf] [ladder::finite 1.25e-3]
} -result {0 0 1}

# ------------------------------------------------------------------------------
# Rail step
# ------------------------------------------------------------------------------
# The rail rises 10 mV between 0.500 and 0.502 us. FB jumps by 8.7 mV with it
# and then falls 5.1 mV over 500 ns, so 5 ns after the middle of the edge it
# has risen 8.6592 mV.

test step-known {feed-forward fraction 5 ns after the middle of the edge} -body {
    format %.5f [ladder::feedforward [ladder::read_step [file join $cases linear ladder_step.txt]]]
} -result {0.86592}

foreach {case pattern} {
    step_flat       {no rail step}
    step_moving     {FB moves before the rail step}
    step_no_fb      {column v(fb) missing*}
    step_bad_number {*'1.2087000000f+00' is not a finite number*}
} {
    test bad-$case "the step measure refuses $case" -body {
        ladder::feedforward [ladder::read_step [file join $cases $case ladder_step.txt]]
    } -returnCodes error -match glob -result $pattern
}

test bad-no-step-file {a missing step file is refused} -body {
    ladder::read_step [file join $cases peak_early ladder_step.txt]
} -returnCodes error -match glob -result {no step file*}

# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------
test post-prints {the script prints every figure} -body {
    lassign [run_post [file join $cases linear]] status output
    list $status [llength [split $output "\n"]] \
        [lindex [split $output "\n"] 0] [lindex [split $output "\n"] end]
} -result {0 37 {step_pct = 0.39394} {feedforward_ratio = 0.86592}}

test post-fails-no-step {the script fails without a step file and prints no figure} -body {
    lassign [run_post [file join $cases peak_early]] status output
    list [expr {$status != 0}] [string match {* = *} $output]
} -result {1 0}

foreach case {missing_code bad_number empty} {
    test post-fails-$case "the script fails on $case and prints no figure" -body {
        lassign [run_post [file join $cases $case]] status output
        list [expr {$status != 0}] [string match {* = *} $output]
    } -result {1 0}
}

test post-fails-no-file {the script fails without a sweep file} -body {
    lassign [run_post $cases] status output
    list [expr {$status != 0}] [string match {* = *} $output]
} -result {1 0}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
