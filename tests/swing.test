# ------------------------------------------------------------------------------
# swing.test  Tests of the amplitude swing measure
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts swing.tcl]
set folder [makeDirectory swing_cases]
set period [expr {1.0 / 13.56e6}]
set pi 3.141592653589793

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

proc gate {t on} {
    set cycle [expr {$t / $::period}]
    set phase [expr {$cycle - int($cycle)}]
    expr {$phase >= $on && $phase < $on + 0.2 ? 0.0 : 3.3}
}

# A 30 mV swing at 100 kHz on a 3.3 V rail, with 5 mV of RF ripple.
proc swing_run {name args} {
    set options [dict merge {amplitude 0.03 extra {} stop 30e-6 drop {}} $args]
    set rail "3.3 + [dict get $options amplitude] * sin(2 * \$::pi * 1e5 * \$t + 0.7) + 0.005 * sin(2 * \$::pi * \$t / \$::period)"
    if {[dict get $options extra] ne ""} {
        append rail " + [dict get $options extra]"
    }
    set columns [dict create \
        v(RAIL)    $rail \
        v(xdut.g1) {[gate $t 0.1]} \
        v(xdut.g2) {[gate $t 0.6]}]
    foreach dropped [dict get $options drop] {
        dict unset columns $dropped
    }
    set path [file join $::folder $name swing.txt]
    file mkdir [file dirname $path]
    write_wave $path [dict keys $columns] [dict values $columns] [dict get $options stop]
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc run_post {name} {
    set ::env(SIGNOFF_DIR) [file join $::folder $name]
    set status [catch {exec tclsh [file join $::root scripts swing.tcl] 2>@1} output]
    return [list $status $output]
}

# ==============================================================================
# Shared measures
# ==============================================================================

test fourier-amplitude {the amplitude of one component, whatever its phase} -body {
    set time {}
    set values {}
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 1e-8}]
        lappend time $t
        lappend values [expr {1.0 + 0.2 * cos(2 * $::pi * 1e5 * $t - 1.0) + 0.5 * sin(2 * $::pi * 3e5 * $t)}]
    }
    near [measure::fourier $time $values 1e5 0 2e-5] 0.2 1e-4
} -result 1

test fourier-whole-periods {a window of a fractional number of periods is refused} -body {
    measure::fourier {0 1e-5 2e-5} {0 0 0} 1e5 0 1.5e-5
} -returnCodes error -match glob -result {*not a whole number of periods}

# ==============================================================================
# Figures
# ==============================================================================

test swing-known {30 mV of 100 kHz ripple under a 0.3 V swing is 20 dB} -body {
    set figures [swing::figures [swing_run known]]
    list [near [dict get $figures ripple_100k_mv] 30.0 0.05] [near [dict get $figures rejection_db] 20.0 0.02]
} -result {1 1}

test swing-other-frequency {a larger 200 kHz component does not count} -body {
    set figures [swing::figures [swing_run harmonic amplitude 0.01 extra {0.05 * sin(2 * $::pi * 2e5 * $t)}]]
    list [near [dict get $figures ripple_100k_mv] 10.0 0.05] [near [dict get $figures rejection_db] 29.54 0.03]
} -result {1 1}

test swing-drifting {a rail still moving on average is refused} -body {
    swing::figures [swing_run drifting extra {500.0 * $t}]
} -returnCodes error -match glob -result {rail unsettled on average*}

test swing-slow-drift {a drift under 0.2 mV/us passes} -body {
    set figures [swing::figures [swing_run slow extra {100.0 * $t}]]
    near [dict get $figures ripple_100k_mv] 30.0 0.5
} -result 1

test swing-short {a run shorter than two swing periods fails} -body {
    swing::figures [swing_run short stop 15e-6]
} -returnCodes error -match glob -result {run too short*}

# ==============================================================================
# Post script
# ==============================================================================

test post-good {} -body {
    swing_run script
    lassign [run_post script] status output
    regexp -line {^rejection_db = (\S+)$} $output -> rejection
    list $status [regexp -all -line {^\w+ = \S+$} $output] [near $rejection 20.0 0.02]
} -result {0 2 1}

test post-missing-file {} -setup {
    file mkdir [file join $folder empty]
} -body {
    lassign [run_post empty] status output
    list $status [regexp -line {^\w+ = } $output] [string match "*no waveform file*" $output]
} -result {1 0 1}

test post-missing-vector {} -body {
    swing_run no_gate drop v(xdut.g2)
    lassign [run_post no_gate] status output
    list $status [regexp -line {^\w+ = } $output] [string match "*no vector v(xdut.g2)*" $output]
} -result {1 0 1}

test post-garbled {} -body {
    set path [swing_run garbled]
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    lset lines 7000 "[lindex $lines 7000] 3.3"
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    lassign [run_post garbled] status output
    list $status [regexp -line {^\w+ = } $output] [string match "*values expected*" $output]
} -result {1 0 1}

test post-unsettled {} -body {
    swing_run falling extra {-500.0 * $t}
    lassign [run_post falling] status output
    list $status [regexp -line {^\w+ = } $output] [string match "*unsettled*" $output]
} -result {1 0 1}

cleanupTests
