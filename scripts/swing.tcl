# ------------------------------------------------------------------------------
# swing.tcl  Rejection of a 100 kHz coil amplitude swing
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

# The swing and its frequency match the .params swing and fam of the deck.
namespace eval swing {
    variable amplitude  0.3
    variable frequency  100e3
    variable periods    2
    variable min_pulses 8
}

# The window holds whole swing periods, so the rail ripple cannot pass the
# slope check of a flat rail. It is settled on average instead, when the
# means over successive swing periods drift less than that bound.
proc swing::require_settled {time rail gates level start stop min_pulses} {
    variable frequency
    lassign [measure::period_means $time $rail $start $stop [expr {1.0 / $frequency}]] middles means
    if {[llength $means] < 2} {
        error "fewer than two swing periods in the window"
    }
    set drift [expr {([lindex $means end] - [lindex $means 0]) / ([lindex $middles end] - [lindex $middles 0])}]
    if {abs($drift) >= $measure::max_slope} {
        error [format "rail unsettled on average: %.3f mV/us over the window" [expr {$drift * 1e-3}]]
    }
    set pulses 0
    foreach gate $gates {
        incr pulses [llength [measure::gate_on_times $time $gate $level $start $stop]]
    }
    if {$pulses < $min_pulses} {
        error "only $pulses gate pulses in the window, $min_pulses needed"
    }
}

proc swing::figures {path} {
    variable amplitude
    variable frequency
    variable periods
    variable min_pulses
    set data [measure::load $path {v(rail) v(xdut.g1) v(xdut.g2)}]
    measure::require_finite $data
    set time  [measure::vector $data time]
    set rail  [measure::vector $data v(rail)]
    set gates [list [measure::vector $data v(xdut.g1)] [measure::vector $data v(xdut.g2)]]

    # last whole swing periods
    set stop [lindex $time end]
    set start [expr {$stop - $periods / $frequency}]
    if {$start < [lindex $time 0]} {
        error "run too short for $periods swing periods"
    }
    set level [expr {0.5 * [measure::mean $time $rail $start $stop]}]
    swing::require_settled $time $rail $gates $level $start $stop $min_pulses

    set ripple [measure::fourier $time $rail $frequency $start $stop]
    if {$ripple <= 0} {
        error "the rail holds no 100 kHz component"
    }
    return [dict create \
        rejection_db   [expr {20.0 * log10($amplitude / $ripple)}] \
        ripple_100k_mv [expr {1e3 * $ripple}]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    measure::main {
        set figures [swing::figures [file join $env(SIGNOFF_DIR) swing.txt]]
        measure::report rejection_db   [dict get $figures rejection_db]
        measure::report ripple_100k_mv [dict get $figures ripple_100k_mv]
    }
}
