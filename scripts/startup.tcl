# ------------------------------------------------------------------------------
# startup.tcl  Bias, READY, first pulse and settling from an empty rail
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

# The final rail is the mean of the last 2 us. Its slope is checked over the
# last 10 us, because the ripple of skipped pulses makes a 2 us slope noisy.
# At 5.0 V and 0.1 mA a skip cycle lasts about 13 us, so one pulse in the
# window shows it regulating, and the window may reach back 24 us to hold a
# whole cycle.
namespace eval startup {
    variable final_window   2e-6
    variable settled_window 10e-6
    variable settled_reach  24e-6
    variable min_pulses     1
    variable bias           {@m.xdut.xbias.xm14.msky130_fd_pr__pfet_g5v0d10v5[id]}
}

proc startup::figures {path} {
    variable final_window
    variable settled_window
    variable settled_reach
    variable min_pulses
    variable bias
    set data [measure::load $path [list v(rail) v(xdut.ready) v(xdut.g1) v(xdut.g2) $bias]]
    measure::require_finite $data
    set time  [measure::vector $data time]
    set rail  [measure::vector $data v(rail)]
    set ready [measure::vector $data v(xdut.ready)]
    set gate1 [measure::vector $data v(xdut.g1)]
    set gate2 [measure::vector $data v(xdut.g2)]
    set first [lindex $time 0]
    set last  [lindex $time end]
    if {$first > 1e-9} {
        error "the run does not start at time zero"
    }

    # final rail, which must be settled
    lassign [measure::tail_window $time $final_window] start stop
    set final [measure::mean $time $rail $start $stop]
    lassign [measure::tail_window $time $settled_window] from to
    measure::require_settled $time $rail [list $gate1 $gate2] [expr {0.5 * $final}] $from $to $min_pulses $settled_reach

    # Bias at 90 percent of its final value, for good, taken on the PMOS
    # that feeds comparator 1 from the bias cell (the drawn comparator's
    # devices lose their names in extraction). ngspice gives the id of this
    # PMOS as a positive current while it conducts. Comparator switching
    # kicks the bias diode in every RF period, so the time is taken on means
    # over whole periods.
    set current [measure::vector $data $bias]
    set final_bias [measure::mean $time $current $start $stop]
    if {$final_bias <= 0} {
        error "the bias current ends at [format %.4g $final_bias] A"
    }
    lassign [measure::period_means $time $current $first $last] middles means
    set t_bias [measure::settle_time $middles $means [expr {0.9 * $final_bias}] Inf [lindex $middles 0]]

    # READY is taken at its last rise through half the rail, because the
    # empty rail leaves it undefined near zero. It must then stay high.
    set above [measure::difference $ready $rail 0.5]
    if {[lindex $above end] < 0} {
        error "READY is below half the rail at the end of the run"
    }
    set t_ready [measure::settle_time $time $above 0.0 Inf $first]
    if {$t_ready <= $first} {
        error "READY is above half the rail from the first sample"
    }
    set ready_rail [measure::at $time $rail $t_ready]

    # Before READY the gates are only held towards VDD and swing with the
    # coil, so only falls after READY count.
    set switched {}
    foreach gate [list $gate1 $gate2] {
        lappend switched {*}[measure::crossings $time [measure::difference $gate $rail 0.3] 0.0 fall $t_ready $last]
    }
    if {[llength $switched] == 0} {
        error "no pass gate falls below 30 percent of the rail after READY"
    }
    set t_switch [tcl::mathfunc::min {*}$switched]

    # overshoot and settling on the final rail
    set highest [lindex [measure::extremes $time $rail $t_switch $last] 1]
    set t_settle [measure::settle_time $time $rail [expr {0.99 * $final}] [expr {1.01 * $final}] $first]

    return [dict create \
        t_bias_us      [expr {1e6 * $t_bias}] \
        t_switch_us    [expr {1e6 * $t_switch}] \
        passive_rail_v $ready_rail \
        ready_level_v  $ready_rail \
        overshoot_pct  [expr {100.0 * ($highest / $final - 1.0)}] \
        settle_us      [expr {1e6 * $t_settle}]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    measure::main {
        set figures [startup::figures [file join $env(SIGNOFF_DIR) startup.txt]]
        foreach name {t_bias_us t_switch_us passive_rail_v ready_level_v overshoot_pct settle_us} {
            measure::report $name [dict get $figures $name]
        }
    }
}
