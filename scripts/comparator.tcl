# ------------------------------------------------------------------------------
# comparator.tcl  Threshold, offset and delay of the comparator bench
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

namespace eval comparator {
    # start of the turn-off ramps in the deck
    variable fall_start 300e-9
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

proc comparator::difference {a b} {
    set out {}
    foreach x $a y $b {
        lappend out [expr {$x - $y}]
    }
    return $out
}

proc comparator::figures {path} {
    variable fall_start
    set data [measure::load $path {v(rail) v(acs) v(gs) v(ach) v(gh) v(acf) v(gf)}]
    set time [measure::vector $data time]
    set rail [measure::vector $data v(rail)]
    set level [expr {0.5 * [lindex $rail 0]}]

    # turn-on threshold
    set drive [comparator::difference [measure::vector $data v(acs)] $rail]
    set on [comparator::crossing $time [measure::vector $data v(gs)] $level fall 60e-9]
    set threshold [measure::at $time $drive $on]

    # turn-off offset
    set drive [comparator::difference [measure::vector $data v(ach)] $rail]
    set off [comparator::crossing $time [measure::vector $data v(gh)] $level rise $fall_start]
    set offset [measure::at $time $drive $off]

    # turn-off delay from the offset crossing to the gate
    set drive [comparator::difference [measure::vector $data v(acf)] $rail]
    set cross [comparator::crossing $time $drive $offset fall $fall_start]
    set gate [comparator::crossing $time [measure::vector $data v(gf)] $level rise $fall_start]

    return [dict create threshold_min_v $threshold offset_v $offset \
        delay_ns [expr {($gate - $cross) * 1e9}]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    measure::main {
        set figures [comparator::figures [file join $env(SIGNOFF_DIR) comparator.txt]]
        dict for {name value} $figures {
            measure::report $name $value
        }
    }
}
