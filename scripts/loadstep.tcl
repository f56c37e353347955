# ------------------------------------------------------------------------------
# loadstep.tcl  Droop and ringing after a load step
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

# At light load and at 5.0 V the loop fires in bursts up to 2 us apart, so
# the window before the step spans several bursts. The final window must start
# after the overshoot, which ends about 6 us after the step at tt and 4.0 V.
namespace eval loadstep {
    variable before_window 8e-6
    variable final_window  5e-6
    variable min_pulses    3
}

# The step is found on the load current itself, at the middle of its swing.
proc loadstep::step_time {time load} {
    set low  [lindex $load 0]
    set high [lindex $load end]
    if {$high - $low <= 0} {
        error "the load does not step up"
    }
    set edges [measure::crossings $time $load [expr {0.5 * ($low + $high)}] rise \
        [lindex $time 0] [lindex $time end]]
    if {[llength $edges] == 0} {
        error "no load step found"
    }
    return [lindex $edges 0]
}

# Lowest sample after the given time, as {time value}.
proc loadstep::lowest {time values after} {
    set best ""
    foreach t $time y $values {
        if {$t >= $after && ($best eq "" || $y < [lindex $best 1])} {
            set best [list $t $y]
        }
    }
    if {$best eq ""} {
        error "no sample after the step"
    }
    return $best
}

# Droop from the settled level before the step to the lowest rail after it,
# and the overshoot as a share of the droop. The overshoot is the highest rail
# after the bottom above the highest rail of the settled final window, so
# that steady ripple, of the RF or of burst firing, is not read as ringing.
proc loadstep::figures {path} {
    variable before_window
    variable final_window
    variable min_pulses
    variable ::measure::period
    set data [measure::load $path {v(rail) i(vload) v(xdut.g1) v(xdut.g2)}]
    measure::require_finite $data
    set time  [measure::vector $data time]
    set rail  [measure::vector $data v(rail)]
    set gates [list [measure::vector $data v(xdut.g1)] [measure::vector $data v(xdut.g2)]]
    set step  [loadstep::step_time $time [measure::vector $data i(vload)]]

    # settled level before the step
    set count [expr {int(ceil($before_window / $period - 1e-9))}]
    set begin [expr {$step - $count * $period}]
    if {$begin < [lindex $time 0]} {
        error "the step comes before a [format %.3g $before_window] s settled window"
    }
    set level [expr {0.5 * [measure::mean $time $rail $begin $step]}]
    if {[catch {measure::require_settled $time $rail $gates $level $begin $step $min_pulses} message]} {
        error "before the step, $message"
    }
    set before [measure::mean $time $rail $begin $step]

    # settled level at the end
    lassign [measure::tail_window $time $final_window] start stop
    if {$start <= $step} {
        error "the final window reaches back to the step"
    }
    if {[catch {measure::require_settled $time $rail $gates $level $start $stop $min_pulses} message]} {
        error "at the end, $message"
    }
    set final_peak [lindex [measure::extremes $time $rail $start $stop] 1]

    # droop and overshoot
    lassign [loadstep::lowest $time $rail $step] bottom lowest
    set droop [expr {$before - $lowest}]
    if {$droop <= 0} {
        error "the rail does not fall after the step"
    }
    set overshoot [expr {max(0.0, [lindex [measure::extremes $time $rail $bottom $stop] 1] - $final_peak)}]

    return [dict create \
        droop_mv [expr {1e3 * $droop}] \
        ring_pct [expr {100.0 * $overshoot / $droop}]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    measure::main {
        set figures [loadstep::figures [file join $env(SIGNOFF_DIR) loadstep.txt]]
        measure::report droop_mv [dict get $figures droop_mv]
        measure::report ring_pct [dict get $figures ring_pct]
    }
}
