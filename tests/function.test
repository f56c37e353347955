# ------------------------------------------------------------------------------
# function.test  Tests of the settled-rail measure
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts function.tcl]
source [file join $root tests waves.tcl]
set folder [makeDirectory function_cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Rail with a 10 mV ripple at the RF rate, plus a drift in V/s, and both
# gates pulsing every period.
proc rail_case {name level drift {gates 1}} {
    set rail "$level + $drift * \$t + 0.005 * sin(6.283185307 * 13.56e6 * \$t)"
    if {$gates} {
        set g1 {[waves::gate $t 0.05]}
        set g2 {[waves::gate $t 0.55]}
    } else {
        set g1 3.3
        set g2 3.3
    }
    waves::write [file join $::folder $name.txt] {v(rail) v(xdut.g1) v(xdut.g2)} [list $rail $g1 $g2] 14e-6
}

proc run_post {folder} {
    set code [catch {
        exec env SIGNOFF_DIR=$folder [info nameofexecutable] [file join $::root scripts function.tcl] 2>@1
    } output]
    list $code $output
}

test known-level {a settled rail reads its mean} -body {
    near [dict get [function::figures [rail_case settled 3.2812 0]] vout] 3.2812 2e-5
} -result 1

test known-level-low {a lower rail reads lower, not a fixed value} -body {
    near [dict get [function::figures [rail_case low 1.6406 0]] vout] 1.6406 2e-5
} -result 1

test slow-drift {a drift under 0.2 mV/us still passes} -body {
    near [dict get [function::figures [rail_case slow 3.3 100.0]] vout] [expr {3.3 + 100.0 * 10e-6}] 1e-4
} -result 1

test rising-rail {a rail still rising at 0.3 mV/us is refused} -body {
    function::figures [rail_case rising 3.3 300.0]
} -returnCodes error -match glob -result {rail unsettled*}

test falling-rail {a rail still falling at 0.3 mV/us is refused} -body {
    function::figures [rail_case falling 3.3 -300.0]
} -returnCodes error -match glob -result {rail unsettled*}

test no-pulses {a rail with no driven gate is refused} -body {
    function::figures [rail_case idle 3.3 0 0]
} -returnCodes error -match glob -result {only 0 gate pulses*}

test missing-vector {a file without the gates is refused} -body {
    set path [waves::write [file join $folder railonly.txt] {v(rail)} {3.3} 14e-6]
    function::figures $path
} -returnCodes error -match glob -result {*has no vector*}

test post-prints-figure {the post prints vout for a settled run} -body {
    set case [makeDirectory post_good $folder]
    file copy -force [rail_case settled 3.2812 0] [file join $case function.txt]
    lassign [run_post $case] code output
    list $code [regexp {^vout = 3\.281} $output]
} -result {0 1}

test post-missing-file {the post fails and prints no figure without its file} -body {
    set case [makeDirectory post_empty $folder]
    lassign [run_post $case] code output
    list $code [regexp {vout =} $output]
} -result {1 0}

cleanupTests
