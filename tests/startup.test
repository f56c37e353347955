# ------------------------------------------------------------------------------
# startup.test  Tests of the start-up measure
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts startup.tcl]
set folder [makeDirectory startup_cases]
set period [expr {1.0 / 13.56e6}]
set bias {@m.xdut.xbias.xm14.msky130_fd_pr__pfet_g5v0d10v5[id]}

# ==============================================================================
# Synthetic runs
# ==============================================================================

proc write_wave {path names columns stop {points 40}} {
    set step [expr {$::period / $points}]
    set handle [open $path w]
    puts $handle [join [concat time $names] "  "]
    set count [expr {int(round($stop / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        set row [list [format %.12e $t]]
        foreach column $columns {
            lappend row [format %.10e [expr $column]]
        }
        puts $handle [join $row "  "]
    }
    close $handle
    return $path
}

# Piecewise-linear value at t from {time value} points in us, flat outside.
proc pwl {t points} {
    set t [expr {1e6 * $t}]
    lassign [lindex $points 0] t0 v0
    if {$t <= $t0} {
        return $v0
    }
    foreach point [lrange $points 1 end] {
        lassign $point t1 v1
        if {$t <= $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

# The rail climbs passively to 2.4 V at 8 us, where READY rises, then the
# bridge lifts it to a 5 percent overshoot at 12 us and it settles at 3.3 V
# from 15 us. Inside the band of 1 percent from 14.4 us.
set rail_points  {{0 0} {8 2.4} {9 2.45} {12 3.465} {15 3.3}}
set ready_points {{7.99 0} {8.01 1}}
set bias_points  {{0 0} {5 2e-6}}

proc rail {t} {
    pwl $t $::rail_points
}

# Tied to the rail until the gate starts switching at from (us), then at
# floor times the rail for 0.2 of each period from phase on. low_until holds
# a gate low from zero.
proc gate {t on from {low_until 0} {floor 0.0}} {
    if {$t < 1e-6 * $low_until} {
        return 0.0
    }
    set cycle [expr {$t / $::period}]
    set phase [expr {$cycle - int($cycle)}]
    if {$t >= 1e-6 * $from && $phase >= $on && $phase < $on + 0.2} {
        return [expr {$floor * [rail $t]}]
    }
    return [rail $t]
}

# First fall of a gate that starts at from (us) with phase on, in us.
proc first_fall {on from} {
    set k [expr {int(ceil(1e-6 * $from / $::period - $on))}]
    expr {1e6 * ($k + $on) * $::period}
}

proc startup_run {name args} {
    set options [dict merge {
        gate1 {0.1 9} gate2 {0.6 9} ready {} bias {} kick 0.0 extra {} drop {}
    } $args]
    set ready [expr {[dict get $options ready] eq "" ? $::ready_points : [dict get $options ready]}]
    set bias  [expr {[dict get $options bias] eq "" ? $::bias_points : [dict get $options bias]}]
    set rail {[rail $t]}
    if {[dict get $options extra] ne ""} {
        append rail " + [dict get $options extra]"
    }
    set columns [dict create \
        v(RAIL)       $rail \
        v(xdut.ready) "\[rail \$t\] * \[pwl \$t {$ready}\]" \
        v(xdut.g1)    "\[gate \$t [dict get $options gate1]\]" \
        v(xdut.g2)    "\[gate \$t [dict get $options gate2]\]" \
        $::bias       "\[pwl \$t {$bias}\] + [dict get $options kick] * sin(2 * 3.141592653589793 * \$t / \$::period)"]
    foreach dropped [dict get $options drop] {
        dict unset columns $dropped
    }
    set path [file join $::folder $name startup.txt]
    file mkdir [file dirname $path]
    write_wave $path [dict keys $columns] [dict values $columns] 30e-6
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc run_post {name} {
    set ::env(SIGNOFF_DIR) [file join $::folder $name]
    set status [catch {exec tclsh [file join $::root scripts startup.tcl] 2>@1} output]
    return [list $status $output]
}

# One sample is 1.8 ns, so times are held to 0.002 us.
proc check {figures expected} {
    set out {}
    foreach {name value tolerance} $expected {
        lappend out [near [dict get $figures $name] $value $tolerance]
    }
    return $out
}

# ==============================================================================
# Shared measures
# ==============================================================================

test crossings-direction {rises and falls are told apart} -body {
    set time {0 1 2 3 4}
    set values {0 2 0 2 0}
    list [measure::crossings $time $values 1 rise 0 4] [measure::crossings $time $values 1 fall 0 4]
} -result {{0.5 2.5} {1.5 3.5}}

test crossings-window {crossings outside the window are left out} -body {
    measure::crossings {0 1 2 3 4} {0 2 0 2 0} 1 fall 2 4
} -result 3.5

test settle-last-exit {the last exit from the band counts} -body {
    near [measure::settle_time {0 1 2 3 4 5} {0 1.0 1.2 1.0 1.0 1.0} 0.9 1.1 0] 2.5 1e-12
} -result 1

test settle-from-start {a waveform inside the band from the start gives the start} -body {
    measure::settle_time {0 1 2 3} {1 1 1 1} 0.9 1.1 1.5
} -result 1.5

test settle-ends-outside {} -body {
    measure::settle_time {0 1 2} {1 1 2} 0.9 1.1 0
} -returnCodes error -match glob -result {the waveform ends outside*}

test difference-scaled {} -body {
    measure::difference {1.0 2.0} {2.0 4.0} 0.5
} -result {0.0 0.0}

# ==============================================================================
# Figures
# ==============================================================================

test startup-known {every figure of a known start} -body {
    set figures [startup::figures [startup_run known]]
    check $figures [list \
        t_bias_us      4.5                    0.002 \
        t_switch_us    [first_fall 0.1 9]     0.002 \
        passive_rail_v 2.4                    0.001 \
        ready_level_v  2.4                    0.001 \
        overshoot_pct  5.0                    0.03 \
        settle_us      14.4                   0.002]
} -result {1 1 1 1 1 1}

test startup-gate2-first {the earlier gate sets the switch time, either way} -body {
    set figures [startup::figures [startup_run gate2_first gate1 {0.1 10} gate2 {0.6 9}]]
    near [dict get $figures t_switch_us] [first_fall 0.6 9] 0.002
} -result 1

test startup-gate1-first {} -body {
    set figures [startup::figures [startup_run gate1_first gate1 {0.6 9} gate2 {0.1 10}]]
    near [dict get $figures t_switch_us] [first_fall 0.6 9] 0.002
} -result 1

test startup-rise-not-counted {a gate low before READY and rising after it does not switch} -body {
    set figures [startup::figures [startup_run rising gate2 {0.6 9 8.5}]]
    near [dict get $figures t_switch_us] [first_fall 0.1 9] 0.002
} -result 1

test startup-bias-dip {a later dip below 90 percent moves the bias time} -body {
    set figures [startup::figures [startup_run dip bias {{0 0} {5 2e-6} {9.5 2e-6} {10 1.7e-6} {11 2e-6}}]]
    near [dict get $figures t_bias_us] [expr {10 + 1.0 / 3}] 0.002
} -result 1

test startup-bias-kicks {RF kicks on the bias diode do not move the bias time} -body {
    set figures [startup::figures [startup_run kicks kick 1.5e-6]]
    near [dict get $figures t_bias_us] 4.5 0.002
} -result 1

test startup-ready-glitch {an early READY glitch is not its rise} -body {
    set figures [startup::figures [startup_run glitch ready {{0.99 0} {1.0 1} {1.2 1} {1.21 0} {7.99 0} {8.01 1}}]]
    list [near [dict get $figures passive_rail_v] 2.4 0.001] [near [dict get $figures t_switch_us] [first_fall 0.1 9] 0.002]
} -result {1 1}

test startup-no-ready {} -body {
    startup::figures [startup_run no_ready ready {{0 0} {30 0}}]
} -returnCodes error -result {READY is below half the rail at the end of the run}

test startup-shallow-pulses {pulses to 40 percent of the rail do not switch} -body {
    startup::figures [startup_run shallow gate1 {0.1 9 0 0.4} gate2 {0.6 9 0 0.4}]
} -returnCodes error -result {no pass gate falls below 30 percent of the rail after READY}

test startup-no-pulse {} -body {
    startup::figures [startup_run no_pulse gate1 {0.1 40} gate2 {0.6 40}]
} -returnCodes error -match glob -result {only 0 gate pulses*}

test startup-no-bias {} -body {
    startup::figures [startup_run no_bias bias {{0 0} {30 0}}]
} -returnCodes error -match glob -result {the bias current ends at 0*}

test startup-bias-sign {a bias current of the wrong sign is refused} -body {
    startup::figures [startup_run bias_sign bias {{0 0} {5 -2e-6}}]
} -returnCodes error -match glob -result {the bias current ends at -2e-06*}

test startup-unsettled {a rail still climbing at the end is refused} -body {
    startup::figures [startup_run climbing extra {($t > 20e-6 ? 1e3 * ($t - 20e-6) : 0.0)}]
} -returnCodes error -match glob -result {rail unsettled*}

# ==============================================================================
# Post script
# ==============================================================================

test post-good {six figures} -body {
    startup_run script
    lassign [run_post script] status output
    regexp -line {^settle_us = (\S+)$} $output -> settle
    list $status [regexp -all -line {^\w+ = \S+$} $output] [near $settle 14.4 0.002]
} -result {0 6 1}

test post-missing-file {} -setup {
    file mkdir [file join $folder empty]
} -body {
    lassign [run_post empty] status output
    list $status [regexp -line {^\w+ = } $output] [string match "*no waveform file*" $output]
} -result {1 0 1}

test post-missing-vector {} -body {
    startup_run no_bias_vector drop [list $bias]
    lassign [run_post no_bias_vector] status output
    list $status [regexp -line {^\w+ = } $output] [string match "*has no vector @m.xdut.xbias*" $output]
} -result {1 0 1}

test post-garbled {} -body {
    set path [startup_run garbled]
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    lset lines 100 [string map {e -} [lindex $lines 100]]
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    lassign [run_post garbled] status output
    list $status [regexp -line {^\w+ = } $output] [string match "*is not a number*" $output]
} -result {1 0 1}

test post-unsettled {} -body {
    startup_run sinking extra {($t > 20e-6 ? -1e3 * ($t - 20e-6) : 0.0)}
    lassign [run_post sinking] status output
    list $status [regexp -line {^\w+ = } $output] [string match "*unsettled*" $output]
} -result {1 0 1}

cleanupTests
