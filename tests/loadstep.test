# ------------------------------------------------------------------------------
# loadstep.test  Tests of the load step measure
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts loadstep.tcl]
set folder [makeDirectory loadstep_cases]
set period [expr {1.0 / 13.56e6}]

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

# Piecewise-linear value at t from {time value} points, flat outside them.
proc pwl {t points} {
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

proc gate {t on} {
    set cycle [expr {$t / $::period}]
    set phase [expr {$cycle - int($cycle)}]
    expr {$phase >= $on && $phase < $on + 0.2 ? 0.0 : 3.3}
}

# The load steps from 0.5 to 5 mA at 9 us. The rail follows the points given
# in us after the step, from 3.3 V, and settles at 3.29 V.
set step 9e-6
set single_overshoot {{0 3.3} {0.5 3.24} {1.5 3.302} {2.0 3.302} {2.5 3.29}}

proc loadstep_run {name args} {
    set options [dict merge [list after $::single_overshoot extra {} ripple 0.0 drop {} high 5e-3] $args]
    set points {}
    foreach point [dict get $options after] {
        lassign $point offset value
        lappend points [list [expr {$::step + 1e-6 * $offset}] $value]
    }
    set rail "\[pwl \$t {$points}\] + [dict get $options ripple] * sin(6.283185307 * \$t / \$::period)"
    if {[dict get $options extra] ne ""} {
        append rail " + [dict get $options extra]"
    }
    set high [dict get $options high]
    set columns [dict create \
        v(RAIL)    $rail \
        i(Vload)   "\[pwl \$t {{$::step 0.5e-3} {[expr {$::step + 5e-9}] $high}}\]" \
        v(xdut.g1) {[gate $t 0.1]} \
        v(xdut.g2) {[gate $t 0.6]}]
    foreach dropped [dict get $options drop] {
        dict unset columns $dropped
    }
    set path [file join $::folder $name loadstep.txt]
    file mkdir [file dirname $path]
    write_wave $path [dict keys $columns] [dict values $columns] 22e-6
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Droop within 0.25 mV of 60 mV, as the bottom falls between samples, and the
# ringing as a percentage to one decimal.
proc figures {name args} {
    set figures [loadstep::figures [loadstep_run $name {*}$args]]
    list [near [dict get $figures droop_mv] 60.0 0.25] [format %.1f [dict get $figures ring_pct]]
}

proc run_post {name} {
    set ::env(SIGNOFF_DIR) [file join $::folder $name]
    set status [catch {exec tclsh [file join $::root scripts loadstep.tcl] 2>@1} output]
    return [list $status $output]
}

# ==============================================================================
# Figures
# ==============================================================================

test loadstep-known {60 mV droop, 12 mV overshoot} -body {
    figures known
} -result {1 20.0}

test loadstep-deeper-first {the deeper of two dips sets the droop} -body {
    figures dips_a after {{0 3.3} {0.5 3.24} {1.0 3.28} {1.5 3.25} {2.5 3.302} {3.0 3.302} {3.5 3.29}}
} -result {1 20.0}

test loadstep-deeper-second {} -body {
    figures dips_b after {{0 3.3} {0.5 3.25} {1.0 3.28} {1.5 3.24} {2.5 3.302} {3.0 3.302} {3.5 3.29}}
} -result {1 20.0}

test loadstep-larger-overshoot-first {} -body {
    figures rings_a after {{0 3.3} {0.5 3.24} {1.5 3.302} {2.0 3.302} {2.5 3.29} {3.0 3.296} {3.5 3.296} {4.0 3.29}}
} -result {1 20.0}

test loadstep-larger-overshoot-second {} -body {
    figures rings_b after {{0 3.3} {0.5 3.24} {1.5 3.296} {2.0 3.296} {2.5 3.29} {3.0 3.302} {3.5 3.302} {4.0 3.29}}
} -result {1 20.0}

test loadstep-no-overshoot {a recovery from below gives zero, never less} -body {
    figures none after {{0 3.3} {0.5 3.24} {2.5 3.29}}
} -result {1 0.0}

test loadstep-late-bottom {a bottom inside the final window gives zero, never less} -body {
    figures late_bottom after {{0 3.3} {0.5 3.27} {2.5 3.29} {10.4 3.29} {10.45 3.24} {10.55 3.24} {10.6 3.29}}
} -result {1 0.0}

test loadstep-ripple {RF ripple is not read as ringing, but deepens the droop} -body {
    set figures [loadstep::figures [loadstep_run ripple after {{0 3.3} {0.5 3.24} {2.5 3.29}} ripple 0.005]]
    set droop [dict get $figures droop_mv]
    list [expr {$droop > 61.0 && $droop < 65.01}] [expr {[dict get $figures ring_pct] < 0.5}]
} -result {1 1}

test loadstep-bursts {steady burst ripple is not read as ringing} -body {
    set figures [loadstep::figures [loadstep_run bursts after {{0 3.3} {0.5 3.24} {2.5 3.29}} extra {0.005 * sin(7.853981634e6 * $t)}]]
    set droop [dict get $figures droop_mv]
    list [expr {$droop > 60.0 && $droop < 65.01}] [expr {[dict get $figures ring_pct] < 1.0}]
} -result {1 1}

test loadstep-unsettled-end {the rail still rising at the end is refused} -body {
    loadstep::figures [loadstep_run late extra {($t > 16e-6 ? 1e3 * ($t - 16e-6) : 0.0)}]
} -returnCodes error -match glob -result {at the end, rail unsettled*}

test loadstep-unsettled-before {the rail still rising at the step is refused} -body {
    loadstep::figures [loadstep_run early extra {($t < 9e-6 ? 1e3 * ($t - 9e-6) : 0.0)}]
} -returnCodes error -match glob -result {before the step, rail unsettled*}

test loadstep-short-before {a step too early for the settled window fails} -body {
    set loadstep::before_window 10e-6
    loadstep::figures [loadstep_run short]
} -cleanup {
    set loadstep::before_window 8e-6
} -returnCodes error -match glob -result {the step comes before*}

test loadstep-no-step {} -body {
    loadstep::figures [loadstep_run flat high 0.5e-3]
} -returnCodes error -result {the load does not step up}

test step-time {the step is found at the middle of the edge} -body {
    near [loadstep::step_time {0 1e-6 1.01e-6 2e-6} {0.5e-3 0.5e-3 5e-3 5e-3}] 1.005e-6 1e-15
} -result 1

test period-means {means over whole periods, the rest left out} -body {
    lassign [measure::period_means {0 1 2 3 4 5} {0 1 2 3 4 5} 0 5 2] middles means
    list $middles $means
} -result {{1.0 3.0} {1.0 3.0}}

test period-means-uneven {uneven samples agree with the window mean} -body {
    set time {0.0}
    set values {1.0}
    for {set i 1} {$i <= 500} {incr i} {
        lappend time [expr {[lindex $time end] + 1e-9 * (1 + $i % 7)}]
        lappend values [expr {sin(0.37 * $i) + 1e-3 * $i}]
    }
    lassign [measure::period_means $time $values 3e-8 [lindex $time end] 1e-7] middles means
    set worst 0.0
    foreach middle $middles mean $means {
        set expected [measure::mean $time $values [expr {$middle - 5e-8}] [expr {$middle + 5e-8}]]
        set worst [expr {max($worst, abs($mean - $expected))}]
    }
    list [llength $means] [expr {$worst < 1e-12}]
} -result {19 1}

# ==============================================================================
# Post script
# ==============================================================================

test post-good {} -body {
    loadstep_run script
    lassign [run_post script] status output
    regexp -line {^droop_mv = (\S+)$} $output -> droop
    regexp -line {^ring_pct = (\S+)$} $output -> ring
    list $status [regexp -all -line {^\w+ = \S+$} $output] [near $droop 60.0 0.25] [near $ring 20.0 0.1]
} -result {0 2 1 1}

test post-missing-file {} -setup {
    file mkdir [file join $folder empty]
} -body {
    lassign [run_post empty] status output
    list $status [regexp -line {^\w+ = } $output] [string match "*no waveform file*" $output]
} -result {1 0 1}

test post-missing-vector {} -body {
    loadstep_run no_load drop i(Vload)
    lassign [run_post no_load] status output
    list $status [regexp -line {^\w+ = } $output] [string match "*no vector i(vload)*" $output]
} -result {1 0 1}

test post-garbled {} -body {
    set path [loadstep_run garbled]
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    lset lines 3000 [string map {e- E--} [lindex $lines 3000]]
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    lassign [run_post garbled] status output
    list $status [regexp -line {^\w+ = } $output] [string match "*is not a number*" $output]
} -result {1 0 1}

test post-unsettled {} -body {
    loadstep_run late_script extra {($t > 16e-6 ? -1e3 * ($t - 16e-6) : 0.0)}
    lassign [run_post late_script] status output
    list $status [regexp -line {^\w+ = } $output] [string match "*unsettled*" $output]
} -result {1 0 1}

cleanupTests
