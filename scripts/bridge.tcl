# ------------------------------------------------------------------------------
# bridge.tcl  Passive rail and off-state current of the bridge bench
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

namespace eval bridge {
    # window at the end of the run, in seconds
    variable window 1e-6
}

# Mean passive rail over the final window. A rising rail gives a lower bound
# of its settled level, which is what the row needs. A falling rail above the
# bound cannot be judged, so it is refused.
proc bridge::passive_rail {time rail} {
    variable window
    lassign [measure::tail_window $time $window] start stop
    set level [measure::mean $time $rail $start $stop]
    set slope [measure::slope $time $rail $start $stop]
    if {$slope < -$measure::max_slope} {
        error [format "passive rail still falling at %.3g mV/us" [expr {$slope * 1e-3}]]
    }
    return $level
}

# Mean current from the held bridge into the rail, over whole RF periods.
proc bridge::offstate_current {time current} {
    variable window
    lassign [measure::tail_window $time $window] start stop
    return [expr {-[measure::mean $time $current $start $stop]}]
}

proc bridge::figures {path} {
    set data [measure::load $path {v(railp) i(vouth)}]
    measure::require_finite $data
    set time [measure::vector $data time]
    set rail [bridge::passive_rail $time [measure::vector $data v(railp)]]
    set leak [bridge::offstate_current $time [measure::vector $data i(vouth)]]
    return [dict create passive_rail_v $rail offstate_ua [expr {$leak * 1e6}]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    measure::main {
        set figures [bridge::figures [file join $env(SIGNOFF_DIR) bridge.txt]]
        dict for {name value} $figures {
            measure::report $name $value
        }
    }
}
