# ------------------------------------------------------------------------------
# comparator.test  Tests of the comparator bench measure
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts comparator.tcl]
source [file join $root tests waves.tcl]
set folder [makeDirectory comparator_cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Piecewise-linear value of a list of {time value} corners at t.
proc pwl {corners t} {
    set previous [lindex $corners 0]
    foreach corner [lrange $corners 1 end] {
        lassign $previous t0 v0
        lassign $corner t1 v1
        if {$t <= $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set previous $corner
    }
    return [lindex $corners end 1]
}

# Gate that steps between high and low at the given time.
proc step {t at from to} {
    expr {$t < $at ? $from : $to}
}

# Coil terminals as in the deck, with the gates switching at chosen times:
# turn-on where the most-conduction ramp is 0.4 V below the rail and the
# least-conduction ramp 0.55 V above it, turn-off where the slow fall is
# 0.1 V above the rail, and the fast gate 1.2 ns after its crossing.
proc bench_case {name {fast_gate {[step $t 253.2e-9 0.0 3.6]}}} {
    set ramp {{0 0} {100e-9 0} {110e-9 2.5} {1110e-9 4.3} {1160e-9 4.3}}
    set hold {{0 0} {100e-9 0} {105e-9 3.8} {250e-9 3.8} {1250e-9 3.0}}
    set fast {{0 0} {100e-9 0} {105e-9 3.8} {250e-9 3.8} {254e-9 3.0} {1160e-9 3.0}}
    set most_time  [expr {110e-9 + 1000e-9 * (2.9 - 2.5) / 1.8}]
    set least_time [expr {110e-9 + 1000e-9 * (3.85 - 2.5) / 1.8}]
    set off_time [expr {250e-9 + 1000e-9 * (0.4 / 0.8)}]
    set columns [list 3.3 \
        "\[pwl {$ramp} \$t\]" "\[step \$t $most_time 3.6 0.0\]" \
        "\[pwl {$ramp} \$t\]" "\[step \$t $least_time 3.6 0.0\]" \
        "\[pwl {$hold} \$t\]" "\[step \$t $off_time 0.0 3.6\]" \
        "\[pwl {$fast} \$t\]" $fast_gate]
    set path [file join $::folder $name.txt]
    waves::write $path {v(rail) v(inm) v(gm) v(inl) v(gl) v(ach) v(gh) v(acf) v(gf)} \
        $columns 1160e-9 800
}

test known-figures {thresholds, offset and delay of a known case} -body {
    set figures [comparator::figures [bench_case known]]
    list [near [dict get $figures threshold_most_v] -0.4 0.003] \
        [near [dict get $figures threshold_least_v] 0.55 0.003] \
        [near [dict get $figures offset_v] 0.1 0.002] \
        [near [dict get $figures delay_ns] 1.2 0.05]
} -result {1 1 1 1}

test late-gate {a gate 2.4 ns after the crossing reads twice the delay} -body {
    set figures [comparator::figures [bench_case late {[step $t 254.4e-9 0.0 3.6]}]]
    near [dict get $figures delay_ns] 2.4 0.05
} -result 1

test early-gate {a fast gate that opens before the offset crossing is refused} -body {
    comparator::figures [bench_case early {[step $t 251.0e-9 0.0 3.6]}]
} -returnCodes error -match glob -result {gate rose before*}

test swapped-edge {a fast gate that falls instead of rising is refused} -body {
    comparator::figures [bench_case swapped {[step $t 253.2e-9 3.6 0.0]}]
} -returnCodes error -match glob -result {no rise*}

test missing-vector {a file without the fast gate is refused} -body {
    set path [waves::write [file join $folder partial.txt] {v(rail) v(inm) v(gm)} {3.3 3.3 3.3} 1160e-9 10]
    comparator::figures $path
} -returnCodes error -match glob -result {*has no vector*}

test garbled-value {a value that is not a number is refused} -body {
    set path [bench_case garbled]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [regsub {\n(\S+)\s+\S+} $text "\n\\1  3.3x"]
    close $handle
    comparator::figures $path
} -returnCodes error -match glob -result {*is not a number*}

cleanupTests
