# ------------------------------------------------------------------------------
# quiescent.test  Tests of the quiescent current measure
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts quiescent.tcl]
set folder [makeDirectory quiescent_cases]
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

# Gate low for 0.2 of a period at the given phase, in every skip-th period.
proc gate {t on skip} {
    set cycle [expr {$t / $::period}]
    set phase [expr {$cycle - int($cycle)}]
    if {$skip > 0 && int($cycle) % $skip == 0 && $phase >= $on && $phase < $on + 0.2} {
        return 0.0
    }
    return 3.3
}

# Skip mode: a pulse pair in every fifth period, and a supply current of
# 150 uA with an RF swing of 80 uA on top.
proc quiescent_run {name args} {
    set options [dict merge {rail {3.3 + 2e-3 * sin(6.283185307 * $t / $::period)} skip 5 drop {}} $args]
    set skip [dict get $options skip]
    set columns [dict create \
        v(RAIL)    [dict get $options rail] \
        i(Vdd)     {150e-6 + 80e-6 * sin(6.283185307 * $t / $::period)} \
        v(xdut.g1) "\[gate \$t 0.1 $skip\]" \
        v(xdut.g2) "\[gate \$t 0.6 $skip\]"]
    foreach dropped [dict get $options drop] {
        dict unset columns $dropped
    }
    set path [file join $::folder $name quiescent.txt]
    file mkdir [file dirname $path]
    write_wave $path [dict keys $columns] [dict values $columns] 20e-6
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc run_post {name} {
    set ::env(SIGNOFF_DIR) [file join $::folder $name]
    set status [catch {exec tclsh [file join $::root scripts quiescent.tcl] 2>@1} output]
    return [list $status $output]
}

# ==============================================================================
# Figures
# ==============================================================================

test quiescent-known {mean current into VDD in uA} -body {
    near [dict get [quiescent::figures [quiescent_run good]] iq_ua] 150.0 0.01
} -result 1

test quiescent-sawtooth {skip-mode bursts every 2 us with a 1 mV/us bleed between them} -body {
    near [dict get [quiescent::figures [quiescent_run sawtooth rail {3.301 - 1e3 * fmod($t, 2e-6)}]] iq_ua] 150.0 0.01
} -result 1

test quiescent-bleeding {a rail that bleeds by 1 mV/us is refused} -body {
    quiescent::figures [quiescent_run bleeding rail {3.3 - 1e3 * $t}]
} -returnCodes error -match glob -result {rail unsettled*}

test quiescent-no-pulses {a flat rail with no pulse is not regulation} -body {
    quiescent::figures [quiescent_run idle skip 0]
} -returnCodes error -match glob -result {only 0 gate pulses*}

# ==============================================================================
# Post script
# ==============================================================================

test post-good {} -body {
    quiescent_run script
    lassign [run_post script] status output
    regexp -line {^iq_ua = (\S+)$} $output -> value
    list $status [regexp -all -line {^\w+ = \S+$} $output] [near $value 150.0 0.01]
} -result {0 1 1}

test post-missing-file {} -setup {
    file mkdir [file join $folder empty]
} -body {
    lassign [run_post empty] status output
    list $status [regexp -line {^\w+ = } $output] [string match "*no waveform file*" $output]
} -result {1 0 1}

test post-missing-vector {} -body {
    quiescent_run no_vdd drop i(Vdd)
    lassign [run_post no_vdd] status output
    list $status [regexp -line {^\w+ = } $output] [string match "*no vector i(vdd)*" $output]
} -result {1 0 1}

test post-garbled {a row cut short} -body {
    set path [quiescent_run garbled]
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    lset lines 900 [lrange [lindex $lines 900] 0 2]
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    lassign [run_post garbled] status output
    list $status [regexp -line {^\w+ = } $output] [string match "*values expected*" $output]
} -result {1 0 1}

test post-unsettled {} -body {
    quiescent_run rising rail {3.2 + 2e3 * $t}
    lassign [run_post rising] status output
    list $status [regexp -line {^\w+ = } $output] [string match "*unsettled*" $output]
} -result {1 0 1}

cleanupTests
