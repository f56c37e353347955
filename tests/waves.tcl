# ------------------------------------------------------------------------------
# waves.tcl  Synthetic waveforms for the measure tests
# ------------------------------------------------------------------------------

namespace eval waves {
    variable period [expr {1.0 / 13.56e6}]
}

# Write a wrdata-style file: a header of names, then one row per sample.
# Each column is a Tcl expression of t (seconds).
proc waves::write {path names expressions stop {points_per_period 40}} {
    variable period
    set step [expr {$period / $points_per_period}]
    set handle [open $path w]
    puts $handle [join [concat time $names] "  "]
    set count [expr {int(round($stop / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        set row [list [format %.12e $t]]
        foreach expression $expressions {
            lappend row [format %.10e [expr $expression]]
        }
        puts $handle [join $row "  "]
    }
    close $handle
    return $path
}

# Pass gate driven low for the first fraction of every period, from phase on.
proc waves::gate {t {on 0.05} {width 0.2} {high 3.3}} {
    variable period
    set phase [expr {fmod($t / $period, 1.0)}]
    if {$phase >= $on && $phase < $on + $width} {
        return 0.0
    }
    return $high
}

proc waves::phase {t} {
    variable period
    return [expr {fmod($t / $period, 1.0)}]
}
