# ------------------------------------------------------------------------------
# amplifier.tcl  Figures of the error amplifier bench
# ------------------------------------------------------------------------------

namespace eval amplifier {
    # OUT is averaged over this window just before each input reversal
    variable window  0.5e-6
    # OUT has left a clamp once it is this far from the clamp level
    variable leave   0.1
    # largest spread of OUT in the window for the clamp to count as settled
    variable settled 0.02
}

# ==============================================================================
# Tables
# ==============================================================================

proc amplifier::read_table {path} {
    if {![file readable $path]} {
        error "missing $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 2} {
        error "no data in $path"
    }

    set names [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "repeated column in $path"
    }
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }

    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "row of [llength $values] values in $path, expected [llength $names]"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                error "not a number in $path: $value"
            }
            dict lappend table $name $value
        }
    }
    return $table
}

proc amplifier::column {table name} {
    set key [string tolower $name]
    if {![dict exists $table $key]} {
        error "no column $name"
    }
    return [dict get $table $key]
}

# ==============================================================================
# Small-signal figures
# ==============================================================================

# value of a column at the lowest frequency of the sweep
proc amplifier::lowest_frequency {table name} {
    set frequencies [column $table frequency]
    set values [column $table $name]
    set best 0
    for {set i 1} {$i < [llength $frequencies]} {incr i} {
        if {[lindex $frequencies $i] < [lindex $frequencies $best]} {
            set best $i
        }
    }
    return [lindex $values $best]
}

proc amplifier::gain_db {table} {
    set gain [lowest_frequency $table gain]
    if {$gain <= 0} {
        error "gain of $gain"
    }
    return [expr {20.0 * log10($gain)}]
}

proc amplifier::gm_us {table} {
    set gm [lowest_frequency $table gm]
    if {$gm <= 0} {
        error "transconductance of $gm"
    }
    return [expr {$gm * 1e6}]
}

# ==============================================================================
# Waveform helpers
# ==============================================================================

# first time after start at which values cross level, rising (+1) or falling (-1)
proc amplifier::crossing {times values level direction start} {
    set previous_time {}
    foreach time $times value $values {
        if {$time >= $start && $previous_time ne {}} {
            set before [expr {$direction * ($previous_value - $level)}]
            set after  [expr {$direction * ($value - $level)}]
            if {$before < 0 && $after >= 0} {
                return [expr {$previous_time + ($time - $previous_time)
                              * ($level - $previous_value) / ($value - $previous_value)}]
            }
        }
        set previous_time  $time
        set previous_value $value
    }
    error "no crossing of $level after $start"
}

# mean, least and greatest sample between first and last
proc amplifier::window {times values first last} {
    set samples {}
    foreach time $times value $values {
        if {$time >= $first && $time <= $last} {
            lappend samples $value
        }
    }
    if {[llength $samples] == 0} {
        error "no samples between $first and $last"
    }
    set sum 0.0
    foreach value $samples {
        set sum [expr {$sum + $value}]
    }
    set sorted [lsort -real $samples]
    return [list [expr {$sum / [llength $samples]}] [lindex $sorted 0] [lindex $sorted end]]
}

# ==============================================================================
# Clamps and clamp exit
# ==============================================================================

# The input rises once (OUT leaves the low clamp) and falls once (OUT leaves
# the high clamp). Returns a dict of both clamp levels, both exit times in
# seconds and the supply current in each clamp.
proc amplifier::steps {times input output current} {
    variable window
    variable leave
    variable settled

    set sorted [lsort -real $input]
    set middle [expr {([lindex $sorted 0] + [lindex $sorted end]) / 2.0}]
    set rise [crossing $times $input $middle 1 [lindex $times 0]]
    set fall [crossing $times $input $middle -1 $rise]

    set result [dict create]
    foreach {side reversal sign} [list low $rise 1 high $fall -1] {
        lassign [window $times $output [expr {$reversal - $window}] $reversal] level least greatest
        if {$greatest - $least > $settled} {
            error "OUT not settled in the $side clamp"
        }
        set exit [crossing $times $output [expr {$level + $sign * $leave}] $sign $reversal]
        lassign [window $times $current [expr {$reversal - $window}] $reversal] supply
        dict set result clamp_$side  $level
        dict set result exit_$side   [expr {$exit - $reversal}]
        dict set result supply_$side $supply
    }
    if {[dict get $result clamp_high] - [dict get $result clamp_low] < 2 * $leave} {
        error "OUT did not move between the clamps"
    }
    return $result
}

proc amplifier::worst {values} {
    return [lindex [lsort -real $values] end]
}

# ==============================================================================
# Skip comparator
# ==============================================================================

proc amplifier::mean {values} {
    if {[llength $values] == 0} {
        error "no samples"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# value at time by linear interpolation
proc amplifier::value_at {times values time} {
    set previous_time {}
    foreach t $times value $values {
        if {$t >= $time} {
            if {$previous_time eq {} || $t == $previous_time} {
                return $value
            }
            return [expr {$previous_value + ($value - $previous_value)
                          * ($time - $previous_time) / ($t - $previous_time)}]
        }
        set previous_time  $t
        set previous_value $value
    }
    error "time $time after the last sample"
}

# first time after start at which values pass level in either direction
proc amplifier::any_crossing {times values level start} {
    set rising  [catch {crossing $times $values $level 1 $start} up]
    set falling [catch {crossing $times $values $level -1 $start} down]
    if {$rising && $falling} {
        error "no crossing of $level after $start"
    }
    if {$rising} {
        return $down
    }
    if {$falling} {
        return $up
    }
    return [expr {min($up, $down)}]
}

# INP ramps up once and down once, with OUT held. The balance point is where
# the held current changes sign, the skip level where SKIP passes half the
# supply. Both are taken as the mean of the two ramps, which cancels the lag of
# either decision. Returns the skip level above the balance point in volts.
proc amplifier::skip_offset {times input current skip supply} {
    set half [expr {[mean $supply] / 2.0}]
    set begin [lindex $times 0]
    set peak [lindex [lsort -real -decreasing $input] 0]
    set turn [lindex $times [lsearch -exact -real $input $peak]]

    set balance_up   [any_crossing $times $current 0.0 $begin]
    set balance_down [any_crossing $times $current 0.0 $turn]
    set skip_up      [crossing $times $skip $half 1 $begin]
    set skip_down    [crossing $times $skip $half -1 $turn]
    if {$balance_up > $turn || $skip_up > $turn} {
        error "no balance or skip crossing on the rising ramp"
    }

    set balance [expr {([value_at $times $input $balance_up]
                        + [value_at $times $input $balance_down]) / 2.0}]
    set level   [expr {([value_at $times $input $skip_up]
                        + [value_at $times $input $skip_down]) / 2.0}]
    return [expr {$level - $balance}]
}

# INP steps up across the skip level and back. Returns the delays from the
# middle of each input edge to SKIP passing half the supply, as a dict.
proc amplifier::skip_steps {times input skip supply} {
    set half [expr {[mean $supply] / 2.0}]
    set sorted [lsort -real $input]
    set middle [expr {([lindex $sorted 0] + [lindex $sorted end]) / 2.0}]
    set rise [crossing $times $input $middle 1 [lindex $times 0]]
    set fall [crossing $times $input $middle -1 $rise]

    if {[value_at $times $skip $rise] >= $half} {
        error "SKIP already high before the input step"
    }
    set asserted [crossing $times $skip $half 1 $rise]
    if {$asserted > $fall} {
        error "SKIP did not assert before the input fell"
    }
    set released [crossing $times $skip $half -1 $fall]
    return [dict create assert [expr {$asserted - $rise}] release [expr {$released - $fall}]]
}

# INP steps up from just below the skip level. Returns the delay from the
# middle of the rising edge to SKIP passing half the supply.
proc amplifier::skip_assert {times input skip supply} {
    set half [expr {[mean $supply] / 2.0}]
    set sorted [lsort -real $input]
    set middle [expr {([lindex $sorted 0] + [lindex $sorted end]) / 2.0}]
    set rise [crossing $times $input $middle 1 [lindex $times 0]]

    if {[value_at $times $skip $rise] >= $half} {
        error "SKIP already high before the input step"
    }
    return [expr {[crossing $times $skip $half 1 $rise] - $rise}]
}

# ==============================================================================
# Figures
# ==============================================================================

proc amplifier::figures {directory} {
    set op   [read_table [file join $directory amplifier_op.txt]]
    set ac   [read_table [file join $directory amplifier_ac.txt]]
    set tran [read_table [file join $directory amplifier_tran.txt]]

    set ramp [read_table [file join $directory amplifier_ramp.txt]]
    set decision [read_table [file join $directory amplifier_skip.txt]]
    set near [read_table [file join $directory amplifier_near.txt]]

    set step [steps [column $tran time] [column $tran v(inp_step)] \
                  [column $tran v(out_step)] [column $tran i(vstep)]]
    set idle [lindex [column $op i(vopen)] 0]

    set offset [skip_offset [column $ramp time] [column $ramp v(inp_skip)] \
                    [column $ramp i(vforce2)] [column $ramp v(skip_skip)] [column $ramp v(vdd_skip)]]
    set delay [skip_steps [column $decision time] [column $decision v(inp_skip)] \
                   [column $decision v(skip_skip)] [column $decision v(vdd_skip)]]
    set onset [skip_assert [column $near time] [column $near v(inp_skip)] \
                   [column $near v(skip_skip)] [column $near v(vdd_skip)]]

    return [list \
        gain_db           [gain_db $ac] \
        gm_us             [gm_us $ac] \
        clamp_low_v       [dict get $step clamp_low] \
        clamp_high_v      [dict get $step clamp_high] \
        exit_us           [expr {1e6 * [worst [list [dict get $step exit_low] [dict get $step exit_high]]]}] \
        idd_ua            [expr {1e6 * [worst [list $idle [dict get $step supply_low] [dict get $step supply_high]]]}] \
        low_vdd_out_v     [lindex [column $op v(out_low)] 0] \
        skip_offset_mv    [expr {1e3 * $offset}] \
        skip_delay_ns     [expr {1e9 * [worst [dict values $delay]]}] \
        skip_assert_ns    [expr {1e9 * [dict get $delay assert]}] \
        skip_release_ns   [expr {1e9 * [dict get $delay release]}] \
        skip_near_ns      [expr {1e9 * $onset}] \
        skip_low_supply_v [lindex [column $op v(skip_low)] 0] \
        skip_no_bias_v    [lindex [column $op v(skip_none)] 0]]
}

proc amplifier::main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set lines {}
    foreach {name value} [figures $::env(SIGNOFF_DIR)] {
        lappend lines [format "%s = %.5g" $name $value]
    }
    puts [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {amplifier::main} message]} {
        puts stderr "amplifier: $message"
        exit 1
    }
}
