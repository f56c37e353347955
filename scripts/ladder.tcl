# ==============================================================================
# ladder.tcl  Trim step and span figures of the ladder bench
# ==============================================================================

namespace eval ladder {
    variable vref     1.2
    variable nominal  3.30
    variable codes    32
    # the feed-forward ratio is read this long after the middle of the rail edge
    variable delay    5e-9
}

# ------------------------------------------------------------------------------
# Sweep file
# ------------------------------------------------------------------------------
proc ladder::finite {field} {
    expr {[string is double -strict $field] && $field == $field
          && abs($field) < Inf}
}

# Columns are found by name, because wrdata puts the plot scale first and that
# vector depends on the netlist.
proc ladder::read_sweep {path} {
    variable codes
    if {![file readable $path]} {
        error "no sweep file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 2} {
        error "sweep file $path holds no data"
    }

    set header [lindex $lines 0]
    foreach name {code vrail fb} {
        set column($name) [lsearch -exact $header $name]
        if {$column($name) < 0} {
            error "column $name missing from $path"
        }
    }

    set sweep [dict create]
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $header]} {
            error "row '$line' does not match the header"
        }
        foreach field $line {
            if {![finite $field]} {
                error "field '$field' is not a finite number"
            }
        }
        set value [lindex $line $column(code)]
        set code [expr {round($value)}]
        if {$code != $value || $code < 0 || $code >= $codes} {
            error "code $value is not an integer from 0 to [expr {$codes - 1}]"
        }
        if {[dict exists $sweep $code]} {
            error "code $code appears twice"
        }
        set vrail [lindex $line $column(vrail)]
        set fb [lindex $line $column(fb)]
        if {$vrail <= 0 || $fb <= 0} {
            error "code $code has vrail $vrail and FB $fb"
        }
        dict set sweep $code [list $vrail $fb]
    }
    if {[dict size $sweep] != $codes} {
        error "sweep holds [dict size $sweep] of $codes codes"
    }
    return $sweep
}

# ------------------------------------------------------------------------------
# Closed-loop rail per code
# ------------------------------------------------------------------------------
proc ladder::rails {sweep} {
    variable vref
    variable codes
    set rails {}
    for {set code 0} {$code < $codes} {incr code} {
        lassign [dict get $sweep $code] vrail fb
        lappend rails [expr {$vref * $vrail / $fb}]
    }
    return $rails
}

# ------------------------------------------------------------------------------
# Steps and span, in percent of the nominal rail
# ------------------------------------------------------------------------------
proc ladder::steps {rails} {
    variable nominal
    set steps {}
    foreach low [lrange $rails 0 end-1] high [lrange $rails 1 end] {
        lappend steps [expr {($high - $low) / $nominal * 100.0}]
    }
    return $steps
}

proc ladder::span {rails} {
    set mid [expr {([lindex $rails 15] + [lindex $rails 16]) / 2.0}]
    set down [expr {($mid - [lindex $rails 0]) / $mid * 100.0}]
    set up [expr {([lindex $rails end] - $mid) / $mid * 100.0}]
    return [list $mid $down $up]
}

# ------------------------------------------------------------------------------
# Rail step
# ------------------------------------------------------------------------------
proc ladder::read_step {path} {
    if {![file readable $path]} {
        error "no step file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 3} {
        error "step file $path holds no waveform"
    }

    set header [string tolower [lindex $lines 0]]
    set step [dict create]
    foreach name {time v(vdd) v(fb)} {
        set column($name) [lsearch -exact $header $name]
        if {$column($name) < 0} {
            error "column $name missing from $path"
        }
        dict set step $name {}
    }
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $header]} {
            error "row '$line' does not match the header"
        }
        foreach name {time v(vdd) v(fb)} {
            set field [lindex $line $column($name)]
            if {![finite $field]} {
                error "field '$field' is not a finite number"
            }
            dict lappend step $name $field
        }
    }
    return $step
}

proc ladder::interpolate {times values time} {
    set previous {}
    foreach t $times value $values {
        if {$t >= $time} {
            if {$previous eq {} || $t == $previous} {
                return $value
            }
            return [expr {$last + ($value - $last) * ($time - $previous) / ($t - $previous)}]
        }
        set previous $t
        set last $value
    }
    error "time $time after the end of the step"
}

# Fraction of the rail step seen at FB a fixed time after the middle of the
# rail edge, both taken from their levels at the start of the run.
proc ladder::feedforward {step} {
    variable delay
    set times [dict get $step time]
    set rail [dict get $step v(vdd)]
    set fb [dict get $step v(fb)]
    set rail_start [lindex $rail 0]
    set fb_start [lindex $fb 0]

    set size [expr {[tcl::mathfunc::max {*}$rail] - $rail_start}]
    if {$size < 1e-3} {
        error "no rail step"
    }
    set middle [expr {$rail_start + $size / 2.0}]
    foreach t $times value $rail {
        if {$value >= $middle} {
            set edge [expr {$previous + ($t - $previous) * ($middle - $last) / ($value - $last)}]
            break
        }
        set previous $t
        set last $value
    }

    set before [interpolate $times $fb [expr {$edge - 2 * $delay}]]
    if {abs($before - $fb_start) > 0.02 * $size} {
        error "FB moves before the rail step"
    }
    set time [expr {$edge + $delay}]
    set rise [expr {[interpolate $times $rail $time] - $rail_start}]
    return [expr {([interpolate $times $fb $time] - $fb_start) / $rise}]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
proc ladder::figures {sweep} {
    set rails [rails $sweep]
    set steps [steps $rails]
    lassign [span $rails] mid down up

    set figures [list \
        step_pct      [tcl::mathfunc::max {*}$steps] \
        step_min_pct  [tcl::mathfunc::min {*}$steps] \
        span_down_pct $down \
        span_up_pct   $up \
        rail_mid_v    $mid]
    set code 0
    foreach step $steps {
        lappend figures [format step_%02d_pct $code] $step
        incr code
    }
    return $figures
}

proc ladder::main {} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set figures [figures [read_sweep [file join $env(SIGNOFF_DIR) ladder.txt]]]
    set step [read_step [file join $env(SIGNOFF_DIR) ladder_step.txt]]
    lappend figures feedforward_ratio [feedforward $step]
    set report {}
    foreach {name value} $figures {
        lappend report [format "%s = %.5f" $name $value]
    }
    puts [join $report "\n"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch ladder::main message]} {
        puts stderr "ladder: $message"
        exit 1
    }
}
