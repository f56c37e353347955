# ==============================================================================
# biasstart.tcl  Start-up and READY figures of bench biasstart
# ==============================================================================

# A final output current under current_floor means the core never started.
namespace eval biasstart {
    variable settle_window    5e-6
    variable settle_tolerance 0.01
    variable current_floor    10e-9
}

# ------------------------------------------------------------------------------
# Tables written by wrdata
# ------------------------------------------------------------------------------

proc biasstart::read_table {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set lines [lsearch -all -inline -not -regexp [split $text "\n"] {^\s*$}]
    if {[llength $lines] < 3} {
        error "$path holds fewer than two samples"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "$path does not start with a time column"
    }
    set width [llength $names]

    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path line $number has [llength $fields] fields, not $width"
        }
        # Tcl reads nan and inf as doubles, so every field must be a plain number.
        foreach field $fields {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]} {
                error "$path line $number holds '$field'"
            }
        }
        lappend rows $fields
    }
    return [dict create names $names rows $rows path $path]
}

proc biasstart::column {table name} {
    set index [lsearch -exact [dict get $table names] $name]
    if {$index < 0} {
        error "[dict get $table path] has no column $name"
    }
    set values {}
    foreach row [dict get $table rows] {
        lappend values [lindex $row $index]
    }
    return $values
}

# ------------------------------------------------------------------------------
# Waveform measures
# ------------------------------------------------------------------------------

# First upward crossing
proc biasstart::rise_time {times values level} {
    if {[lindex $values 0] >= $level} {
        return [lindex $times 0]
    }
    for {set i 1} {$i < [llength $values]} {incr i} {
        set previous [lindex $values [expr {$i - 1}]]
        set value [lindex $values $i]
        if {$previous < $level && $value >= $level} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            return [expr {$t0 + ($t1 - $t0) * ($level - $previous) / ($value - $previous)}]
        }
    }
    error "the waveform never reaches $level"
}

# Returns the time from which the waveform stays at or above level to the end.
# A waveform already above level at start gives start itself.
proc biasstart::entry_time {times values level start} {
    set count [llength $values]
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        if {[lindex $times $i] < $start} {
            break
        }
        if {[lindex $values $i] < $level} {
            if {$i == $count - 1} {
                error "the waveform ends below $level"
            }
            set t0 [lindex $times $i]
            set t1 [lindex $times [expr {$i + 1}]]
            set v0 [lindex $values $i]
            set v1 [lindex $values [expr {$i + 1}]]
            set crossing [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
            return [expr {max($crossing, $start)}]
        }
    }
    return $start
}

# Drift over the last window
proc biasstart::final_drift {times values window} {
    set final [lindex $values end]
    if {$final == 0} {
        error "the final value is zero"
    }
    set from [expr {[lindex $times end] - $window}]
    if {[lindex $times 0] > $from} {
        error "the run is shorter than the settling window"
    }
    set drift 0.0
    foreach t $times value $values {
        if {$t >= $from} {
            set drift [expr {max($drift, abs($value - $final))}]
        }
    }
    return [expr {$drift / abs($final)}]
}

# READY crossings of half the rail
proc biasstart::thresholds {rail output} {
    set peak 0
    for {set i 1} {$i < [llength $rail]} {incr i} {
        if {[lindex $rail $i] > [lindex $rail $peak]} {
            set peak $i
        }
    }
    set above {}
    foreach r $rail v $output {
        lappend above [expr {$v >= $r / 2.0}]
    }
    if {![lindex $above $peak]} {
        error "READY is low at the top of the sweep"
    }
    if {[lindex $above end]} {
        error "READY is still high at the end of the sweep"
    }

    # The rising threshold is the last upward crossing before the peak. Pulses
    # before it are counted by rise_count rather than read as the threshold.
    set rise {}
    for {set i $peak} {$i > 0} {incr i -1} {
        if {![lindex $above [expr {$i - 1}]]} {
            set rise [crossing_rail $rail $output [expr {$i - 1}] $i]
            break
        }
    }
    if {$rise eq ""} {
        error "READY never rises during the sweep"
    }
    for {set i $peak} {$i < [llength $rail] - 1} {incr i} {
        if {![lindex $above [expr {$i + 1}]]} {
            set fall [crossing_rail $rail $output $i [expr {$i + 1}]]
            break
        }
    }
    return [list $rise $fall]
}

# Upward READY edges while the rail is above a quarter of its peak
proc biasstart::rise_count {rail output} {
    set floor [expr {0.25 * [tcl::mathfunc::max {*}$rail]}]
    set count 0
    set previous 0
    foreach r $rail v $output {
        if {$r < $floor} {
            set previous 0
            continue
        }
        set high [expr {$v >= $r / 2.0}]
        if {$high && !$previous} {
            incr count
        }
        set previous $high
    }
    return $count
}

proc biasstart::crossing_rail {rail output i j} {
    set r0 [lindex $rail $i]
    set r1 [lindex $rail $j]
    set m0 [expr {[lindex $output $i] - $r0 / 2.0}]
    set m1 [expr {[lindex $output $j] - $r1 / 2.0}]
    return [expr {$r0 + ($r1 - $r0) * $m0 / ($m0 - $m1)}]
}

# Value where the rail first reaches level
proc biasstart::value_at_rail {times rail values level} {
    set t [rise_time $times $rail $level]
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 >= $t} {
            set t0 [lindex $times [expr {$i - 1}]]
            set v0 [lindex $values [expr {$i - 1}]]
            set v1 [lindex $values $i]
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $values end]
}

# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------

proc biasstart::start_figures {table} {
    variable settle_window
    variable settle_tolerance
    variable current_floor

    set times [column $table time]
    set source [column $table v(ramp_src)]
    set rail [column $table v(vdd_a)]
    set vrail [lindex $source end]
    if {$vrail <= 0} {
        error "the rail source ends at $vrail V"
    }
    set t_rail [rise_time $times $rail [expr {0.9 * $vrail}]]

    set t_last $t_rail
    foreach name {i(vib1) i(vib2) i(vib3)} {
        set current [column $table $name]
        set final [lindex $current end]
        if {$final < $current_floor} {
            error "$name ends at $final A, so the bias has not started"
        }
        set drift [final_drift $times $current $settle_window]
        if {$drift > $settle_tolerance} {
            error [format "%s still moves by %.2f %% at the end of the run" $name [expr {100 * $drift}]]
        }
        set t_last [expr {max($t_last, [entry_time $times $current [expr {0.9 * $final}] $t_rail])}]
    }

    set supply [lindex [column $table i(vramp)] end]
    return [dict create \
        t_start_us [expr {1e6 * ($t_last - $t_rail)}] \
        ibias_ua   [expr {1e6 * [lindex [column $table i(vib1)] end]}] \
        idd_ua     [expr {-1e6 * $supply}] \
        ready_v    [lindex [column $table v(ready_a)] end]]
}

proc biasstart::sweep_figures {table {low_rail 1.8}} {
    set times [column $table time]
    set rail [column $table v(vdd_b)]
    set ready [column $table v(ready_b)]
    lassign [thresholds $rail $ready] rise fall
    set current [value_at_rail $times $rail [column $table i(vib1b)] $low_rail]
    return [dict create \
        ready_rise_v  $rise \
        ready_fall_v  $fall \
        ready_pulses  [rise_count $rail $ready] \
        ibias_1v8_ua  [expr {1e6 * $current}]]
}

proc biasstart::report {folder} {
    set figures [start_figures [read_table [file join $folder start.txt]]]
    set figures [dict merge $figures [sweep_figures [read_table [file join $folder sweep.txt]]]]
    set lines {}
    dict for {name value} $figures {
        if {[string is integer -strict $value]} {
            lappend lines [format "%s = %d" $name $value]
        } else {
            lappend lines [format "%s = %.4f" $name $value]
        }
    }
    return [join $lines "\n"]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "biasstart: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {biasstart::report $::env(SIGNOFF_DIR)} result]} {
        puts stderr "biasstart: $result"
        exit 1
    }
    puts $result
}
