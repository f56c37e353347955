# ------------------------------------------------------------------------------
# function.tcl  Settled rail of the function bench
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

# At 5.0 V and 0.1 mA a pulse carries about 1 nC and the loop fires only
# every 3 to 5 us, so two pulses in the window show it regulating.
namespace eval function {
    variable window     8e-6
    variable min_pulses 2
}

# Mean rail over the last whole RF periods of a settled run.
proc function::figures {path} {
    variable window
    variable min_pulses
    set data [measure::load $path {v(rail) v(xdut.g1) v(xdut.g2)}]
    set time [measure::vector $data time]
    set rail [measure::vector $data v(rail)]
    set gates [list [measure::vector $data v(xdut.g1)] [measure::vector $data v(xdut.g2)]]

    lassign [measure::tail_window $time $window] start stop
    set level [expr {0.5 * [measure::mean $time $rail $start $stop]}]
    lassign [measure::require_settled $time $rail $gates $level $start $stop $min_pulses] start stop
    set figures [dict create vout [measure::mean $time $rail $start $stop]]
    if {[dict exists $data v(xdut.vctrl)]} {
        dict set figures vctrl_v [measure::mean $time [measure::vector $data v(xdut.vctrl)] $start $stop]
    }
    return $figures
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    measure::main {
        set figures [function::figures [file join $env(SIGNOFF_DIR) function.txt]]
        dict for {name value} $figures {
            measure::report $name $value
        }
    }
}
