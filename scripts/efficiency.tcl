# ------------------------------------------------------------------------------
# efficiency.tcl  Efficiency, gate pulses and loop level
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

namespace eval efficiency {
    variable window     5e-6
    variable min_pulses 8
}

# Load power over the power into AC1 and AC2 over the last whole RF periods
# of a settled run.
proc efficiency::figures {path} {
    variable window
    variable min_pulses
    set data [measure::load $path {
        v(rail) v(ac1p) v(ac2p) i(vac1) i(vac2) i(vload) v(xdut.g1) v(xdut.g2) v(xdut.vctrl)
        v(xdut.w1) v(xdut.w2)
    }]
    measure::require_finite $data
    set time  [measure::vector $data time]
    set rail  [measure::vector $data v(rail)]
    set gate1 [measure::vector $data v(xdut.g1)]
    set gate2 [measure::vector $data v(xdut.g2)]

    # settled window
    lassign [measure::tail_window $time $window] start stop
    set level [expr {0.5 * [measure::mean $time $rail $start $stop]}]
    lassign [measure::require_settled $time $rail [list $gate1 $gate2] $level $start $stop $min_pulses] start stop

    # power balance
    set load [measure::product $rail [measure::vector $data i(vload)]]
    set input [measure::sum \
        [measure::product [measure::vector $data v(ac1p)] [measure::vector $data i(vac1)]] \
        [measure::product [measure::vector $data v(ac2p)] [measure::vector $data i(vac2)]]]
    set load_power  [measure::mean $time $load $start $stop]
    set input_power [measure::mean $time $input $start $stop]
    if {$input_power <= 0} {
        error [format "power into AC1 and AC2 is %.4g W, not positive" $input_power]
    }
    if {$load_power <= 0} {
        error [format "load power is %.4g W, not positive" $load_power]
    }

    # pulses in each half-cycle of the pass device's own terminal
    set diff [measure::difference [measure::vector $data v(ac1p)] [measure::vector $data v(ac2p)]]
    set halves [measure::pulses_per_half_cycle $time $diff $gate1 $gate2 $level $start $stop]
    if {[llength $halves] == 0} {
        error "no whole half-cycle in the window"
    }
    set most 0
    foreach half $halves {
        set most [expr {max($most, [lindex $half 3])}]
    }

    # well junctions of both pass devices
    set ac1 [measure::vector $data v(ac1p)]
    set ac2 [measure::vector $data v(ac2p)]
    set well1 [measure::vector $data v(xdut.w1)]
    set well2 [measure::vector $data v(xdut.w2)]
    set forward [measure::well_forward $time [list \
        [list $ac1 $well1] [list $rail $well1] [list $ac2 $well2] [list $rail $well2]] $start $stop]

    return [dict create \
        well_forward_v $forward \
        eff_pct    [expr {100.0 * $load_power / $input_power}] \
        pulses_max $most \
        vctrl_v    [measure::mean $time [measure::vector $data v(xdut.vctrl)] $start $stop]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    measure::main {
        set figures [efficiency::figures [file join $env(SIGNOFF_DIR) efficiency.txt]]
        measure::report eff_pct    [dict get $figures eff_pct]
        measure::report pulses_max [dict get $figures pulses_max] %d
        measure::report vctrl_v    [dict get $figures vctrl_v]
        measure::report well_forward_v [dict get $figures well_forward_v]
    }
}
