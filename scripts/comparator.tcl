# ------------------------------------------------------------------------------
# comparator.tcl  Threshold, offset and delay of the comparator bench
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

namespace eval comparator {
    # start of the rising ramps and of the turn-off ramps in the deck
    variable rise_start 110e-9
    variable fall_start 250e-9
}

# First time after start at which the signal crosses the level in the given
# direction (rise or fall); an error if it never does.
proc comparator::crossing {time values level direction start} {
    set previous ""
    foreach t $time v $values {
        if {$t >= $start && $previous ne ""} {
            lassign $previous tp vp
            if {($direction eq "rise" && $vp < $level && $v >= $level)
                    || ($direction eq "fall" && $vp > $level && $v <= $level)} {
                return [expr {$tp + ($t - $tp) * ($level - $vp) / ($v - $vp)}]
            }
        }
        set previous [list $t $v]
    }
    error "no $direction through $level after $start"
}

# Terminal above the rail where the gate first falls through half the rail.
proc comparator::threshold {time rail drive gate} {
    variable rise_start
    set level [expr {0.5 * [lindex $rail end]}]
    set on [comparator::crossing $time $gate $level fall $rise_start]
    return [measure::at $time [measure::difference $drive $rail] $on]
}

proc comparator::figures {path} {
    variable fall_start
    set data [measure::load $path {v(rail) v(inm) v(gm) v(inl) v(gl) v(ach) v(gh) v(acf) v(gf)}]
    measure::require_finite $data
    set time [measure::vector $data time]
    set rail [measure::vector $data v(rail)]
    set level [expr {0.5 * [lindex $rail end]}]

    # turn-on threshold at both ends of the control range
    set most [comparator::threshold $time $rail \
        [measure::vector $data v(inm)] [measure::vector $data v(gm)]]
    set least [comparator::threshold $time $rail \
        [measure::vector $data v(inl)] [measure::vector $data v(gl)]]

    # turn-off offset
    set drive [measure::difference [measure::vector $data v(ach)] $rail]
    set off [comparator::crossing $time [measure::vector $data v(gh)] $level rise $fall_start]
    set offset [measure::at $time $drive $off]

    # turn-off delay from the offset crossing to the gate
    set drive [measure::difference [measure::vector $data v(acf)] $rail]
    set cross [comparator::crossing $time $drive $offset fall $fall_start]
    set gate [comparator::crossing $time [measure::vector $data v(gf)] $level rise $fall_start]
    if {$gate < $cross} {
        error "gate rose before the offset crossing"
    }

    return [dict create threshold_most_v $most threshold_least_v $least \
        offset_v $offset delay_ns [expr {($gate - $cross) * 1e9}]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    measure::main {
        set figures [comparator::figures [file join $env(SIGNOFF_DIR) comparator.txt]]
        dict for {name value} $figures {
            measure::report $name $value
        }
    }
}
