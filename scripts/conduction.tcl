# ------------------------------------------------------------------------------
# conduction.tcl  Charge per half-cycle at each control step
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

namespace eval conduction {
    # control steps in the deck, least conduction first, and their length
    variable levels {2.9 2.625 2.35 2.075 1.8 1.525 1.25 0.975 0.7}
    variable step   1e-6
    # share of each step left for the bridge to settle
    variable settle 0.4
}

# Net charge out of VOUT per half-cycle over whole RF periods of the second
# part of every step, least conduction first, in pC.
proc conduction::charges {time control current} {
    variable levels
    variable step
    variable settle
    variable ::measure::period
    set out {}
    set index 0
    foreach level $levels {
        set stop  [expr {($index + 1) * $step}]
        set count [expr {int(floor((1.0 - $settle) * $step / $period))}]
        if {$count < 2} {
            error "steps too short for two RF periods"
        }
        set start [expr {$stop - $count * $period}]
        set held [measure::mean $time $control $start $stop]
        if {abs($held - $level) > 0.01} {
            error [format "control reads %.3f V in step %d, not %.3f V" $held $index $level]
        }
        set charge [expr {-[measure::integral $time $current $start $stop] / (2 * $count)}]
        lappend out [expr {$charge * 1e12}]
        incr index
    }
    return $out
}

proc conduction::figures {path} {
    set data [measure::load $path {v(vctrl) i(vout)}]
    measure::require_finite $data
    set time [measure::vector $data time]
    set charges [conduction::charges $time \
        [measure::vector $data v(vctrl)] [measure::vector $data i(vout)]]

    # smallest rise from one step to the next toward most conduction
    set rise Inf
    foreach low [lrange $charges 0 end-1] high [lrange $charges 1 end] {
        set rise [expr {min($rise, $high - $low)}]
    }

    set figures [dict create charge_rise_min_pc $rise \
        charge_least_pc [lindex $charges 0] charge_most_pc [lindex $charges end]]
    set index 0
    foreach charge $charges {
        dict set figures charge_step${index}_pc $charge
        incr index
    }
    return $figures
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    measure::main {
        set figures [conduction::figures [file join $env(SIGNOFF_DIR) conduction.txt]]
        dict for {name value} $figures {
            measure::report $name $value
        }
    }
}
