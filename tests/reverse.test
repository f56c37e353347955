# ------------------------------------------------------------------------------
# reverse.test  Tests of the reverse charge measure
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts reverse.tcl]
set folder [makeDirectory reverse_cases]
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

# Period index, half (0 while AC1 is above) and place in the half, 0 to 0.5.
proc half_of {t} {
    set cycle [expr {$t / $::period}]
    set n [expr {int($cycle)}]
    set h [expr {$cycle - $n >= 0.5}]
    list $n $h [expr {$cycle - $n - 0.5 * $h}]
}

# The shape of a run: reverse-to-forward peak ratio of each half (the charge
# ratio is a third of it), ratios of single half-cycles, an expression of n
# and h that skips a half, and whether each driven half gets a second pulse.
set shape {}

proc driven {n h} {
    expr {![expr [dict get $::shape skip]]}
}

proc peak_ratio {n h} {
    if {[dict exists $::shape single "$n $h"]} {
        return [dict get $::shape single "$n $h"]
    }
    return [lindex [dict get $::shape ratios] $h]
}

proc gate_wave {t which} {
    lassign [half_of $t] n h x
    if {$h != $which || ![driven $n $h]} {
        return 3.3
    }
    if {$x >= 0.05 && $x < 0.15} {
        return 0.0
    }
    if {[dict get $::shape double] && $x >= 0.2 && $x < 0.25} {
        return 0.0
    }
    return 3.3
}

# Current through Vout, which reads negative for forward current. A skipped
# half leaks back with no forward charge at all.
proc vout_current {t} {
    lassign [half_of $t] n h x
    set sign [dict get $::shape sign]
    if {![driven $n $h]} {
        if {$x >= 0.1 && $x < 0.4} {
            return [expr {$sign * [dict get $::shape leak] * sin($::pi * ($x - 0.1) / 0.3)}]
        }
        return 0.0
    }
    if {$x >= 0.05 && $x < 0.35} {
        return [expr {-$sign * 0.02 * sin($::pi * ($x - 0.05) / 0.3)}]
    }
    if {$x >= 0.35 && $x < 0.45} {
        return [expr {$sign * 0.02 * [peak_ratio $n $h] * sin($::pi * ($x - 0.35) / 0.1)}]
    }
    return 0.0
}

# Well of the first device dipped below its junctions in one period late in
# the window, by the shape's dip plus the usual 50 mV of margin.
proc well_dip {t} {
    if {int($t / $::period) == 180 && [phase_of $t] < 0.1} {
        return [expr {0.05 + [dict get $::shape dip]}]
    }
    return 0.0
}

proc phase_of {t} {
    expr {fmod($t / $::period, 1.0)}
}

proc reverse_run {name args} {
    set ::shape [dict merge {
        ratios {0.06 0.12} single {} skip 0 double 0 leak 1e-3 sign 1.0 rail 3.3 drop {} dip 0.0
    } $args]
    set columns [dict create \
        v(RAIL)    [dict get $::shape rail] \
        v(AC1P)    {3.0 + sin(2 * $::pi * $t / $::period)} \
        v(AC2P)    {3.0 - sin(2 * $::pi * $t / $::period)} \
        i(Vout)    {[vout_current $t]} \
        v(xdut.g1) {[gate_wave $t 0]} \
        v(xdut.g2) {[gate_wave $t 1]} \
        v(xdut.w1) {max(3.0 + sin(2 * $::pi * $t / $::period), 3.3) + 0.05 - [well_dip $t]} \
        v(xdut.w2) {max(3.0 - sin(2 * $::pi * $t / $::period), 3.3) + 0.05}]
    foreach dropped [dict get $::shape drop] {
        dict unset columns $dropped
    }
    set path [file join $::folder $name reverse.txt]
    file mkdir [file dirname $path]
    write_wave $path [dict keys $columns] [dict values $columns] 14e-6 100
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc run_post {name} {
    set ::env(SIGNOFF_DIR) [file join $::folder $name]
    set status [catch {exec tclsh [file join $::root scripts reverse.tcl] 2>@1} output]
    return [list $status $output]
}

# The 10 us window of a 14 us run holds the half-cycles from 54.2 to 189.8
# periods.
set whole_halves 271

# ==============================================================================
# Shared measures
# ==============================================================================

test half-cycles-sine {half-cycles start at the zero crossings} -body {
    set time {}
    set diff {}
    for {set i 0} {$i <= 400} {incr i} {
        lappend time [expr {$i * 0.01}]
        lappend diff [expr {sin($::pi * ($i * 0.01 - 0.25))}]
    }
    set out {}
    foreach half [measure::half_cycles $time $diff 0 4] {
        lassign $half begin end sign
        lappend out [format "%.3f %.3f %d" $begin $end $sign]
    }
    set out
} -result {{0.250 1.250 1} {1.250 2.250 -1} {2.250 3.250 1}}

test half-cycles-ringing {ringing inside the band does not split a half-cycle} -body {
    set time {0 1 2 3 4 5 6 7 8 9 10}
    set diff {-1 -1 0.05 -0.05 0.05 1 1 -0.05 0.05 -1 -1}
    set out {}
    foreach half [measure::half_cycles $time $diff 0 10] {
        lassign $half begin end sign
        lappend out [format "%.4f %.4f %d" $begin $end $sign]
    }
    set out
} -result {{3.5000 8.0476 1}}

test charges-split {charge each way, sign change interpolated} -body {
    lassign [measure::charges {0 1 2 3} {2 2 -2 -2} 0 3] ahead back
    list [near $ahead 2.5 1e-12] [near $back 2.5 1e-12]
} -result {1 1}

test charges-window {the window ends are interpolated} -body {
    lassign [measure::charges {0 2} {1 -1} 0.5 1.0] ahead back
    list [near $ahead 0.125 1e-12] [near $back 0 1e-12]
} -result {1 1}

test pulses-per-half {each gate counts in its own half-cycles only} -body {
    set time {0 1 2 3 4 5 6 7 8}
    set diff {-1 1 1 1 -1 -1 -1 1 -1}
    set gate1 {3 3 0 3 3 0 3 3 3}
    set gate2 {3 3 3 3 3 0 3 0 3}
    measure::pulses_per_half_cycle $time $diff $gate1 $gate2 1.5 0 8
} -result {{0.5 3.5 1 1} {3.5 6.5 -1 1} {6.5 7.5 1 0}}

# ==============================================================================
# Figures
# ==============================================================================

test reverse-known {the worst half is the one with the larger ratio} -body {
    set figures [reverse::figures [reverse_run known]]
    list [near [dict get $figures reverse_pct] 4.0 0.05] [dict get $figures driven_half_cycles]
} -result [list 1 $whole_halves]

test well-forward {a 0.2 V dip of the first well reads 0.2 V} -body {
    set figures [reverse::figures [reverse_run dipped dip 0.2]]
    list [near [dict get $figures well_forward_v] 0.2 1e-9] \
         [dict get [reverse::figures [reverse_run undipped]] well_forward_v]
} -result {1 0.0}

test reverse-worst-positive-half {} -body {
    near [dict get [reverse::figures [reverse_run swapped ratios {0.12 0.06}]] reverse_pct] 4.0 0.05
} -result 1

test reverse-worst-early {one bad half-cycle early in the window} -body {
    near [dict get [reverse::figures [reverse_run early single {{100 0} 0.3 {170 1} 0.21}]] reverse_pct] 10.0 0.1
} -result 1

test reverse-worst-late {one bad half-cycle late in the window} -body {
    near [dict get [reverse::figures [reverse_run late single {{100 0} 0.21 {170 1} 0.3}]] reverse_pct] 10.0 0.1
} -result 1

test reverse-skipped {a half-cycle with no driven gate is not counted} -body {
    set figures [reverse::figures [reverse_run skipped skip {$n % 10 == 3 && $h == 0}]]
    list [near [dict get $figures reverse_pct] 4.0 0.05] [dict get $figures driven_half_cycles]
} -result [list 1 [expr {$whole_halves - 13}]]

test reverse-too-few {fewer than 8 driven half-cycles fail} -body {
    reverse::figures [reverse_run few double 1 leak 0.0 skip {!($n >= 100 && $n <= 102 || $n == 103 && $h == 0)}]
} -returnCodes error -result {only 7 driven half-cycles in the window, 8 needed}

test reverse-sign {forward current of the wrong sign fails} -body {
    reverse::figures [reverse_run sign sign -1.0]
} -returnCodes error -match glob -result {no net forward current*}

test reverse-unsettled {} -body {
    reverse::figures [reverse_run falling rail {3.3 - 1e3 * $t}]
} -returnCodes error -match glob -result {rail unsettled*}

# ==============================================================================
# Post script
# ==============================================================================

proc corrupt {name old new} {
    set path [reverse_run $name]
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    lset lines 5000 [regsub $old [lindex $lines 5000] $new]
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
}

test post-good {} -body {
    reverse_run script
    lassign [run_post script] status output
    regexp -line {^reverse_pct = (\S+)$} $output -> value
    list $status [regexp -all -line {^\w+ = \S+$} $output] \
         [near $value 4.0 0.05] [regexp -line "^driven_half_cycles = $whole_halves\$" $output]
} -result {0 3 1 1}

test post-missing-file {} -setup {
    file mkdir [file join $folder empty]
} -body {
    lassign [run_post empty] status output
    list $status [regexp -line {^\w+ = } $output] [string match "*no waveform file*" $output]
} -result {1 0 1}

test post-missing-vector {} -body {
    reverse_run no_vout drop i(Vout)
    lassign [run_post no_vout] status output
    list $status [regexp -line {^\w+ = } $output] [string match "*no vector i(vout)*" $output]
} -result {1 0 1}

test post-garbled {} -body {
    corrupt garbled {^\s*\S+} {0.5e-6e}
    lassign [run_post garbled] status output
    list $status [regexp -line {^\w+ = } $output] [string match "*is not a number*" $output]
} -result {1 0 1}

test post-too-few {} -body {
    reverse_run few_script double 1 leak 0.0 skip {!($n >= 100 && $n <= 102 || $n == 103 && $h == 0)}
    lassign [run_post few_script] status output
    list $status [regexp -line {^\w+ = } $output] [string match "*only 7 driven*" $output]
} -result {1 0 1}

cleanupTests
