# ------------------------------------------------------------------------------
# efficiency.test  Tests of the efficiency measure
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts efficiency.tcl]
set folder [makeDirectory efficiency_cases]
set period [expr {1.0 / 13.56e6}]

# ==============================================================================
# Synthetic runs
# ==============================================================================

# Write a wrdata-style file, each column a Tcl expression of t in seconds.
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

proc phase {t} {
    expr {fmod($t / $::period, 1.0)}
}

proc wave {t} {
    expr {sin(6.283185307179586 * [phase $t])}
}

# Gate low from on to on + 0.2 of each period, plus extra pulses in the
# listed periods, each of them 0.05 long and 0.1 apart.
proc gate {t on {extra {}}} {
    set ph [phase $t]
    if {$ph >= $on && $ph < $on + 0.2} {
        return 0.0
    }
    set index [expr {int($t / $::period)}]
    set count [expr {[dict exists $extra $index] ? [dict get $extra $index] : 0}]
    for {set k 1} {$k <= $count} {incr k} {
        set begin [expr {$on + 0.2 + 0.1 * $k - 0.05}]
        if {$ph >= $begin && $ph < $begin + 0.05} {
            return 0.0
        }
    }
    return 3.3
}

# Well at 50 mV above the higher of its coil terminal and the 3.3 V rail,
# except in the listed period, where it sits the given depth below that
# level for the middle tenth of the period.
proc well {t terminal dip} {
    set level [expr {max($terminal, 3.3) + 0.05}]
    if {[llength $dip] == 2} {
        lassign $dip index depth
        set ph [phase $t]
        if {int($t / $::period) == $index && $ph >= 0.45 && $ph < 0.55} {
            return [expr {max($terminal, 3.3) - $depth}]
        }
    }
    return $level
}

# Coil terminals 3 +/- 1 V in antiphase, currents 2 mA (1 +/- sin), so that
# 14 mW flows in, and 3 mA out at 3.3 V, so that 9.9 mW reaches the load.
proc efficiency_run {name args} {
    set options [dict merge {
        rail {3.3} sign 1.0 extra1 {} extra2 {} vctrl {1.25} drop {} dip1 {} dip2 {}
    } $args]
    dict with options {}
    set columns [dict create \
        v(RAIL)       $rail \
        v(AC1P)       {3.0 + [wave $t]} \
        v(AC2P)       {3.0 - [wave $t]} \
        i(Vac1)       "$sign * 2e-3 * (1.0 + \[wave \$t\])" \
        i(Vac2)       "$sign * 2e-3 * (1.0 - \[wave \$t\])" \
        i(Vload)      {3e-3} \
        v(xdut.g1)    "\[gate \$t 0.1 {$extra1}\]" \
        v(xdut.g2)    "\[gate \$t 0.6 {$extra2}\]" \
        v(xdut.vctrl) $vctrl \
        v(xdut.w1)    "\[well \$t \[expr {3.0 + \[wave \$t\]}\] {$dip1}\]" \
        v(xdut.w2)    "\[well \$t \[expr {3.0 - \[wave \$t\]}\] {$dip2}\]"]
    foreach name_dropped $drop {
        dict unset columns $name_dropped
    }
    set path [file join $::folder $name efficiency.txt]
    file mkdir [file dirname $path]
    write_wave $path [dict keys $columns] [dict values $columns] 6e-6
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc run_post {name} {
    set ::env(SIGNOFF_DIR) [file join $::folder $name]
    set status [catch {exec tclsh [file join $::root scripts efficiency.tcl] 2>@1} output]
    return [list $status $output]
}

# ==============================================================================
# Figures
# ==============================================================================

test efficiency-known {load power over input power} -body {
    set figures [efficiency::figures [efficiency_run good]]
    list [near [dict get $figures eff_pct] [expr {100.0 * 9.9 / 14.0}] 1e-3] \
         [dict get $figures pulses_max] \
         [near [dict get $figures vctrl_v] 1.25 1e-9]
} -result {1 1 1}

test well-reverse-biased {wells above every junction read zero} -body {
    dict get [efficiency::figures [efficiency_run wells]] well_forward_v
} -result 0.0

test well-worst-on-first {the larger dip wins, first device deeper} -body {
    near [dict get [efficiency::figures [efficiency_run dip_a dip1 {60 0.25} dip2 {70 0.1}]] well_forward_v] 0.25 1e-9
} -result 1

test well-worst-on-second {} -body {
    near [dict get [efficiency::figures [efficiency_run dip_b dip1 {60 0.1} dip2 {70 0.25}]] well_forward_v] 0.25 1e-9
} -result 1

test well-before-window {a dip before the window is not counted} -body {
    dict get [efficiency::figures [efficiency_run dip_c dip1 {5 0.4}]] well_forward_v
} -result 0.0

test well-missing-vector {} -body {
    efficiency::figures [efficiency_run no_well drop v(xdut.w2)]
} -returnCodes error -match glob -result {*has no vector v(xdut.w2)}

test efficiency-input-sign {input power that reads negative is refused} -body {
    efficiency::figures [efficiency_run reversed sign -1.0]
} -returnCodes error -match glob -result {*not positive}

test pulses-worst-on-gate2 {the most pulses in one half-cycle, on either gate} -body {
    dict get [efficiency::figures [efficiency_run extra_a extra1 {30 1} extra2 {50 2}]] pulses_max
} -result 3

test pulses-worst-on-gate1 {} -body {
    dict get [efficiency::figures [efficiency_run extra_b extra1 {50 2} extra2 {30 1}]] pulses_max
} -result 3

test pulses-before-window {extra pulses before the window are not counted} -body {
    dict get [efficiency::figures [efficiency_run extra_c extra1 {5 2}]] pulses_max
} -result 1

test efficiency-unsettled {a rail rising by 1 mV/us is refused} -body {
    efficiency::figures [efficiency_run drifting rail {3.3 + 1e3 * $t}]
} -returnCodes error -match glob -result {rail unsettled*}

test efficiency-missing-vector {} -body {
    efficiency::figures [efficiency_run no_vctrl drop v(xdut.vctrl)]
} -returnCodes error -match glob -result {*has no vector v(xdut.vctrl)}

test finite-refuses-nan {} -body {
    measure::require_finite {time {0 1e-9} v(rail) {3.3 nan}}
} -returnCodes error -match glob -result {vector v(rail) holds*}

test finite-refuses-inf {} -body {
    measure::require_finite {time {0 1e-9} i(vload) {-inf 1e-3}}
} -returnCodes error -match glob -result {vector i(vload) holds*}

test finite-passes-numbers {} -body {
    measure::require_finite {time {0 1e-9} v(rail) {3.3 -1.5e-3}}
} -result {}

# ==============================================================================
# Post script
# ==============================================================================

test post-good {four figures in the row's units} -body {
    efficiency_run script
    lassign [run_post script] status output
    list $status [regexp -all -line {^\w+ = \S+$} $output] \
         [regexp -line {^eff_pct = 70\.71} $output] [regexp -line {^pulses_max = 1$} $output]
} -result {0 4 1 1}

proc corrupt {name old new} {
    set path [efficiency_run $name]
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set line [lindex $lines 1000]
    lset lines 1000 [regsub $old $line $new]
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
}

test post-missing-file {} -setup {
    file mkdir [file join $folder empty]
} -body {
    lassign [run_post empty] status output
    list $status [regexp -line {^\w+ = } $output] [string match "*no waveform file*" $output]
} -result {1 0 1}

test post-missing-vector {} -body {
    efficiency_run no_load drop i(Vload)
    lassign [run_post no_load] status output
    list $status [regexp -line {^\w+ = } $output] [string match "*no vector i(vload)*" $output]
} -result {1 0 1}

test post-garbled {} -body {
    corrupt garbled {\S+$} {1.2.5}
    lassign [run_post garbled] status output
    list $status [regexp -line {^\w+ = } $output] [string match "*is not a number*" $output]
} -result {1 0 1}

test post-nan {} -body {
    corrupt nan {\S+$} {nan}
    lassign [run_post nan] status output
    list $status [regexp -line {^\w+ = } $output] [string match "*not finite*" $output]
} -result {1 0 1}

test post-unsettled {} -body {
    efficiency_run drift rail {3.25 + 2e3 * $t}
    lassign [run_post drift] status output
    list $status [regexp -line {^\w+ = } $output] [string match "*unsettled*" $output]
} -result {1 0 1}

cleanupTests
