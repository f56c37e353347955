# ------------------------------------------------------------------------------
# quiescent.tcl  Current into VDD with no load
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

# With no load the rail rises in skip-mode bursts and bleeds between them, so
# the window spans several bursts to keep that sawtooth out of the slope.
namespace eval quiescent {
    variable window     16e-6
    variable min_pulses 2
}

# Mean current into the VDD pin over the last whole RF periods of a settled
# run, in uA.
proc quiescent::figures {path} {
    variable window
    variable min_pulses
    set data [measure::load $path {v(rail) i(vdd) v(xdut.g1) v(xdut.g2)}]
    measure::require_finite $data
    set time  [measure::vector $data time]
    set rail  [measure::vector $data v(rail)]
    set gates [list [measure::vector $data v(xdut.g1)] [measure::vector $data v(xdut.g2)]]

    lassign [measure::tail_window $time $window] start stop
    set level [expr {0.5 * [measure::mean $time $rail $start $stop]}]
    lassign [measure::require_settled $time $rail $gates $level $start $stop $min_pulses] start stop
    return [dict create iq_ua [expr {1e6 * [measure::mean $time [measure::vector $data i(vdd)] $start $stop]}]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    measure::main {
        set figures [quiescent::figures [file join $env(SIGNOFF_DIR) quiescent.txt]]
        measure::report iq_ua [dict get $figures iq_ua]
    }
}
