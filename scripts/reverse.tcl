# ------------------------------------------------------------------------------
# reverse.tcl  Reverse charge through VOUT per driven half-cycle
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

# At 5.0 V the loop fires in bursts, and the rail ripples by about 20 mV
# around a flat mean. A long window keeps that ripple out of the slope check.
namespace eval reverse {
    variable window     10e-6
    variable min_pulses 8
    variable min_driven 8
}

# Reverse over forward charge through VOUT in each half-cycle whose pass gate
# was driven on, worst over the last whole RF periods of a settled run. A
# half-cycle with no driven gate carries no forward charge, so it is skipped.
proc reverse::figures {path} {
    variable window
    variable min_pulses
    variable min_driven
    set data [measure::load $path {
        v(rail) v(ac1p) v(ac2p) i(vout) v(xdut.g1) v(xdut.g2) v(xdut.w1) v(xdut.w2)
    }]
    measure::require_finite $data
    set time  [measure::vector $data time]
    set rail  [measure::vector $data v(rail)]
    set gate1 [measure::vector $data v(xdut.g1)]
    set gate2 [measure::vector $data v(xdut.g2)]

    # settled window
    lassign [measure::tail_window $time $window] start stop
    set level [expr {0.5 * [measure::mean $time $rail $start $stop]}]
    measure::require_settled $time $rail [list $gate1 $gate2] $level $start $stop $min_pulses

    # Vout is placed from the rail into the pin, so forward current reads negative.
    set forward [measure::negate [measure::vector $data i(vout)]]
    if {[measure::mean $time $forward $start $stop] <= 0} {
        error "no net forward current out of VOUT in the window"
    }

    # worst driven half-cycle
    set diff [measure::difference [measure::vector $data v(ac1p)] [measure::vector $data v(ac2p)]]
    set driven 0
    set worst 0.0
    foreach half [measure::pulses_per_half_cycle $time $diff $gate1 $gate2 $level $start $stop] {
        lassign $half begin end sign count
        if {$count == 0} {
            continue
        }
        lassign [measure::charges $time $forward $begin $end] ahead back
        if {$ahead <= 0} {
            error [format "driven half-cycle at %.4f us carries no forward charge" [expr {1e6 * $begin}]]
        }
        set worst [expr {max($worst, 100.0 * $back / $ahead)}]
        incr driven
    }
    if {$driven < $min_driven} {
        error "only $driven driven half-cycles in the window, $min_driven needed"
    }
    # well junctions of both pass devices
    set ac1 [measure::vector $data v(ac1p)]
    set ac2 [measure::vector $data v(ac2p)]
    set well1 [measure::vector $data v(xdut.w1)]
    set well2 [measure::vector $data v(xdut.w2)]
    set forward [measure::well_forward $time [list \
        [list $ac1 $well1] [list $rail $well1] [list $ac2 $well2] [list $rail $well2]] $start $stop]

    return [dict create reverse_pct $worst driven_half_cycles $driven well_forward_v $forward]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    measure::main {
        set figures [reverse::figures [file join $env(SIGNOFF_DIR) reverse.txt]]
        measure::report reverse_pct        [dict get $figures reverse_pct]
        measure::report driven_half_cycles [dict get $figures driven_half_cycles] %d
        measure::report well_forward_v     [dict get $figures well_forward_v]
    }
}
