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
# turn-on where the slow ramp is 0.2 V below the rail, turn-off where the
# slow fall is 0.1 V above it, and the fast gate 1.2 ns after its crossing.
proc bench_case {name {fast_gate {[step $t 303.2e-9 0.0 3.6]}}} {
    set slow {{0 0} {50e-9 0} {60e-9 2.5} {1060e-9 3.8} {1300e-9 3.8}}
    set hold {{0 0} {50e-9 0} {55e-9 3.8} {300e-9 3.8} {1300e-9 3.0}}
    set fast {{0 0} {50e-9 0} {55e-9 3.8} {300e-9 3.8} {304e-9 3.0} {1300e-9 3.0}}
    set on_time  [expr {60e-9 + 1000e-9 * (3.1 - 2.5) / 1.3}]
    set off_time [expr {300e-9 + 1000e-9 * (0.4 / 0.8)}]
    set columns [list 3.3 \
        "\[pwl {$slow} \$t\]" "\[step \$t $on_time 3.6 0.0\]" \
        "\[pwl {$hold} \$t\]" "\[step \$t $off_time 0.0 3.6\]" \
        "\[pwl {$fast} \$t\]" $fast_gate]
    set path [file join $::folder $name.txt]
    waves::write $path {v(rail) v(acs) v(gs) v(ach) v(gh) v(acf) v(gf)} $columns 1300e-9 800
}

test known-figures {threshold, offset and delay of a known case} -body {
    set figures [comparator::figures [bench_case known]]
    list [near [dict get $figures threshold_min_v] -0.2 0.002] \
        [near [dict get $figures offset_v] 0.1 0.002] \
        [near [dict get $figures delay_ns] 1.2 0.05]
} -result {1 1 1}

test late-gate {a gate 2.4 ns after the crossing reads twice the delay} -body {
    set figures [comparator::figures [bench_case late {[step $t 304.4e-9 0.0 3.6]}]]
    near [dict get $figures delay_ns] 2.4 0.05
} -result 1

test swapped-edge {a fast gate that falls instead of rising is refused} -body {
    comparator::figures [bench_case swapped {[step $t 303.2e-9 3.6 0.0]}]
} -returnCodes error -match glob -result {no rise*}

test missing-vector {a file without the fast gate is refused} -body {
    set path [waves::write [file join $folder partial.txt] {v(rail) v(acs) v(gs)} {3.3 3.3 3.3} 1300e-9 10]
    comparator::figures $path
} -returnCodes error -match glob -result {*has no vector*}

cleanupTests
