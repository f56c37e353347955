# ------------------------------------------------------------------------------
# amplifier.test  Tests of the amplifier bench measures
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases amplifier]
source [file join $root scripts amplifier.tcl]

# ==============================================================================
# Synthetic waveforms
# ==============================================================================

# samples every 10 ns from 0 to 30 us of a piecewise-linear waveform
proc sample_times {} {
    set times {}
    for {set i 0} {$i <= 3000} {incr i} {
        lappend times [expr {$i * 1e-8}]
    }
    return $times
}

proc piecewise {times corners} {
    set values {}
    foreach time $times {
        set value [lindex $corners 1]
        foreach {t0 v0} [lrange $corners 0 end-2] {t1 v1} [lrange $corners 2 end] {
            if {$time >= $t0 && $time <= $t1} {
                set value [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
                break
            }
            if {$time > $t1} {
                set value $v1
            }
        }
        lappend values $value
    }
    return $values
}

# input rises at 10 us and falls at 20 us with 10 ns edges
proc step_input {times} {
    piecewise $times {0 1.0 10e-6 1.0 10.01e-6 1.4 20e-6 1.4 20.01e-6 1.0 30e-6 1.0}
}

# OUT leaves the low clamp first_delay after the rise and the high clamp
# second_delay after the fall, at 2 V/us
proc step_output {times first_delay second_delay} {
    set up   [expr {10.005e-6 + $first_delay}]
    set down [expr {20.005e-6 + $second_delay}]
    piecewise $times [list 0 0.7 $up 0.7 [expr {$up + 1.1e-6}] 2.9 \
                          $down 2.9 [expr {$down + 1.1e-6}] 0.7 30e-6 0.7]
}

proc step_current {times} {
    piecewise $times {0 10e-6 10e-6 10e-6 11e-6 18e-6 20e-6 18e-6 21e-6 10e-6 30e-6 10e-6}
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc run_script {directory} {
    global root
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $directory
    set status [catch {exec tclsh [file join $root scripts amplifier.tcl] 2>@1} output]
    array unset ::env SIGNOFF_DIR
    array set ::env $saved
    return [list $status $output]
}

# ==============================================================================
# Tables
# ==============================================================================

test read_table-1 {columns by lower-case name} -body {
    set table [amplifier::read_table [file join $cases good amplifier_tran.txt]]
    list [llength [amplifier::column $table time]] [lindex [amplifier::column $table I(VSTEP)] 0]
} -result {17 1.0000000000e-05}

test read_table-2 {missing file} -body {
    amplifier::read_table [file join $cases missing amplifier_tran.txt]
} -returnCodes error -match glob -result {missing *}

test read_table-3 {a value that is not a number} -body {
    amplifier::read_table [file join $cases garbled amplifier_tran.txt]
} -returnCodes error -match glob -result {not a number *}

test read_table-4 {short row, header only, repeated name} -setup {
    set short  [makeFile " time  v(out_step)\n 0.0  0.7\n 1e-9\n" short.txt]
    set empty  [makeFile " time  v(out_step)\n" empty.txt]
    set repeat [makeFile " gain  gain\n 1.0  2.0\n" repeat.txt]
} -body {
    list [catch {amplifier::read_table $short}] [catch {amplifier::read_table $empty}] \
        [catch {amplifier::read_table $repeat}]
} -cleanup {
    removeFile short.txt
    removeFile empty.txt
    removeFile repeat.txt
} -result {1 1 1}

test column-1 {absent column} -body {
    amplifier::column [dict create time {0 1}] v(out_step)
} -returnCodes error -result {no column v(out_step)}

# ==============================================================================
# Small-signal figures
# ==============================================================================

test gain-1 {gain at the lowest frequency, in either row order} -body {
    set rising  [dict create frequency {1 10} gain {1000 500} gm {4.5e-5 4e-5}]
    set falling [dict create frequency {10 1} gain {500 1000} gm {4e-5 4.5e-5}]
    list [format %.3f [amplifier::gain_db $rising]] [format %.3f [amplifier::gain_db $falling]] \
        [format %.3f [amplifier::gm_us $rising]] [format %.3f [amplifier::gm_us $falling]]
} -result {60.000 60.000 45.000 45.000}

test gain-2 {twice the gain reads 6 dB more} -body {
    format %.2f [amplifier::gain_db [dict create frequency {1} gain {2000}]]
} -result {66.02}

test gain-3 {zero or negative magnitude fails} -body {
    list [catch {amplifier::gain_db [dict create frequency {1} gain {0}]}] \
        [catch {amplifier::gm_us [dict create frequency {1} gm {-4.5e-5}]}]
} -result {1 1}

# ==============================================================================
# Clamps and clamp exit
# ==============================================================================

test steps-1 {clamp levels, exits from the right edges, currents} -body {
    set times [sample_times]
    set result [amplifier::steps $times [step_input $times] \
                    [step_output $times 0.15e-6 0.35e-6] [step_current $times]]
    list [near [dict get $result clamp_low] 0.7 1e-9] \
        [near [dict get $result clamp_high] 2.9 1e-9] \
        [near [dict get $result exit_low] 0.2e-6 2e-9] \
        [near [dict get $result exit_high] 0.4e-6 2e-9] \
        [near [dict get $result supply_low] 10e-6 1e-12] \
        [near [dict get $result supply_high] 18e-6 1e-12]
} -result {1 1 1 1 1 1}

test steps-2 {exits in the other order} -body {
    set times [sample_times]
    set result [amplifier::steps $times [step_input $times] \
                    [step_output $times 0.55e-6 0.05e-6] [step_current $times]]
    list [near [dict get $result exit_low] 0.6e-6 2e-9] [near [dict get $result exit_high] 0.1e-6 2e-9]
} -result {1 1}

test steps-3 {OUT that never leaves the low clamp fails} -body {
    set times [sample_times]
    amplifier::steps $times [step_input $times] [lrepeat [llength $times] 0.7] [step_current $times]
} -returnCodes error -match glob -result {no crossing of *}

test steps-4 {OUT still moving before the reversal fails} -body {
    set times [sample_times]
    set output [piecewise $times {0 0.2 10e-6 0.8 11e-6 2.9 20e-6 2.9 21e-6 0.7 30e-6 0.7}]
    amplifier::steps $times [step_input $times] $output [step_current $times]
} -returnCodes error -result {OUT not settled in the low clamp}

test steps-5 {an input without edges fails} -body {
    set times [sample_times]
    amplifier::steps $times [lrepeat [llength $times] 1.2] [step_output $times 0.1e-6 0.1e-6] \
        [step_current $times]
} -returnCodes error -match glob -result {no crossing of *}

test worst-1 {worst of unequal values in both orders} -body {
    list [amplifier::worst {1.5 3.5 2.5}] [amplifier::worst {3.5 1.5 2.5}] [amplifier::worst {2.5 1.5 3.5}]
} -result {3.5 3.5 3.5}

# ==============================================================================
# Skip comparator
# ==============================================================================

# INP ramps from 1.175 V up to 1.230 V between 2 and 14 us and back down
# between 16 and 28 us. The held current crosses zero at balance, and SKIP
# passes half the supply at rise_level going up and at fall_level going down.
proc ramp_case {balance rise_level fall_level} {
    set times [sample_times]
    set input [piecewise $times {0 1.175 2e-6 1.175 14e-6 1.230 16e-6 1.230 28e-6 1.175 30e-6 1.175}]
    set current {}
    set skip {}
    foreach time $times value $input {
        lappend current [expr {40e-6 * ($value - $balance)}]
        set level [expr {$time < 15e-6 ? $rise_level : $fall_level}]
        set fraction [expr {max(0.0, min(1.0, ($value - $level) / 1e-4 + 0.5))}]
        lappend skip [expr {3.3 * $fraction}]
    }
    return [list $times $input $current $skip [lrepeat [llength $times] 3.3]]
}

# INP steps up 10 mV at 1 us and down at 2 us with 1 ns edges; SKIP follows
# after the given delays with 2 ns edges.
proc step_case {assert_delay release_delay} {
    set times {}
    for {set i 0} {$i <= 3000} {incr i} {
        lappend times [expr {$i * 1e-9}]
    }
    set input [piecewise $times {0 1.199 1e-6 1.199 1.001e-6 1.209 2.001e-6 1.209 2.002e-6 1.199 3e-6 1.199}]
    set up [expr {1.0005e-6 + $assert_delay}]
    set down [expr {2.0015e-6 + $release_delay}]
    set skip [piecewise $times [list 0 0 [expr {$up - 1e-9}] 0 [expr {$up + 1e-9}] 3.3 \
                                    [expr {$down - 1e-9}] 3.3 [expr {$down + 1e-9}] 0 3e-6 0]]
    return [list $times $input $skip [lrepeat [llength $times] 3.3]]
}

test skip_offset-1 {skip level 3.5 mV above balance, lag of each ramp cancels} -body {
    format %.3f [expr {1e3 * [amplifier::skip_offset {*}[ramp_case 1.2005 1.2045 1.2035]]}]
} -result {3.500}

test skip_offset-2 {skip level below balance reads negative} -body {
    format %.3f [expr {1e3 * [amplifier::skip_offset {*}[ramp_case 1.2005 1.1995 1.1985]]}]
} -result {-1.500}

test skip_offset-3 {SKIP that never asserts fails} -body {
    lassign [ramp_case 1.2005 1.2045 1.2035] times input current skip supply
    amplifier::skip_offset $times $input $current [lrepeat [llength $times] 0.0] $supply
} -returnCodes error -match glob -result {no crossing of *}

test skip_offset-4 {held current that never changes sign fails} -body {
    lassign [ramp_case 1.2005 1.2045 1.2035] times input current skip supply
    amplifier::skip_offset $times $input [lrepeat [llength $times] 1e-6] $skip $supply
} -returnCodes error -match glob -result {no crossing of *}

test skip_steps-1 {delays from each input edge, release the worse} -body {
    set delays [amplifier::skip_steps {*}[step_case 40e-9 60e-9]]
    list [format %.2f [expr {1e9 * [dict get $delays assert]}]] \
        [format %.2f [expr {1e9 * [dict get $delays release]}]] \
        [format %.2f [expr {1e9 * [amplifier::worst [dict values $delays]]}]]
} -result {40.00 60.00 60.00}

test skip_steps-2 {assert the worse} -body {
    set delays [amplifier::skip_steps {*}[step_case 70e-9 30e-9]]
    list [format %.2f [expr {1e9 * [dict get $delays assert]}]] \
        [format %.2f [expr {1e9 * [dict get $delays release]}]] \
        [format %.2f [expr {1e9 * [amplifier::worst [dict values $delays]]}]]
} -result {70.00 30.00 70.00}

test skip_steps-3 {SKIP already high before the step fails} -body {
    lassign [step_case 40e-9 60e-9] times input skip supply
    amplifier::skip_steps $times $input [lrepeat [llength $times] 3.3] $supply
} -returnCodes error -result {SKIP already high before the input step}

test skip_steps-4 {SKIP that asserts only after the input falls fails} -body {
    amplifier::skip_steps {*}[step_case 1.2e-6 60e-9]
} -returnCodes error -result {SKIP did not assert before the input fell}

test skip_steps-5 {SKIP that never releases fails} -body {
    lassign [step_case 40e-9 60e-9] times input skip supply
    set stuck [piecewise $times {0 0 1.0405e-6 0 1.0425e-6 3.3 3e-6 3.3}]
    amplifier::skip_steps $times $input $stuck $supply
} -returnCodes error -match glob -result {no crossing of *}

# INP steps up 10 mV at 1 us with a 1 ns edge, from 1 mV below a skip level of
# 1.2035 V, and SKIP rises after the given delay with a 2 ns edge.
proc near_case {delay} {
    set times {}
    for {set i 0} {$i <= 2000} {incr i} {
        lappend times [expr {$i * 1e-9}]
    }
    set input [piecewise $times {0 1.2025 1e-6 1.2025 1.001e-6 1.2125 2e-6 1.2125}]
    set up [expr {1.0005e-6 + $delay}]
    set skip [piecewise $times [list 0 0 [expr {$up - 1e-9}] 0 [expr {$up + 1e-9}] 3.3 2e-6 3.3]]
    return [list $times $input $skip [lrepeat [llength $times] 3.3]]
}

test skip_assert-1 {delay from the middle of the input edge} -body {
    list [format %.2f [expr {1e9 * [amplifier::skip_assert {*}[near_case 15e-9]]}]] \
        [format %.2f [expr {1e9 * [amplifier::skip_assert {*}[near_case 32e-9]]}]]
} -result {15.00 32.00}

test skip_assert-2 {a falling input has no rising edge and fails} -body {
    lassign [near_case 15e-9] times input skip supply
    amplifier::skip_assert $times [lreverse $input] $skip $supply
} -returnCodes error -match glob -result {no crossing of *}

test skip_assert-3 {SKIP already high before the step fails} -body {
    lassign [near_case 15e-9] times input skip supply
    amplifier::skip_assert $times $input [lrepeat [llength $times] 3.3] $supply
} -returnCodes error -result {SKIP already high before the input step}

test skip_assert-4 {SKIP that never asserts fails} -body {
    lassign [near_case 15e-9] times input skip supply
    amplifier::skip_assert $times $input [lrepeat [llength $times] 0.0] $supply
} -returnCodes error -match glob -result {no crossing of *}

# ==============================================================================
# Whole script
# ==============================================================================

test script-1 {figures of a known case} -body {
    lassign [run_script [file join $cases good]] status output
    set figures [dict create]
    foreach line [split $output \n] {
        regexp {^(\w+) = (\S+)$} $line -> name value
        dict set figures $name $value
    }
    list $status [dict keys $figures] \
        [near [dict get $figures gain_db] 80.0 1e-3] \
        [near [dict get $figures gm_us] 45.0 1e-3] \
        [near [dict get $figures clamp_low_v] 0.7 1e-4] \
        [near [dict get $figures clamp_high_v] 2.9 1e-4] \
        [near [dict get $figures exit_us] 0.215 1e-4] \
        [near [dict get $figures idd_ua] 18.0 1e-3] \
        [near [dict get $figures low_vdd_out_v] 0.51 1e-4] \
        [near [dict get $figures skip_offset_mv] 3.5 1e-3] \
        [near [dict get $figures skip_delay_ns] 60.0 1e-3] \
        [near [dict get $figures skip_assert_ns] 40.0 1e-3] \
        [near [dict get $figures skip_release_ns] 60.0 1e-3] \
        [near [dict get $figures skip_near_ns] 15.0 1e-3] \
        [near [dict get $figures skip_low_supply_v] 0.02 1e-6] \
        [near [dict get $figures skip_no_bias_v] 0.01 1e-6]
} -result {0 {gain_db gm_us clamp_low_v clamp_high_v exit_us idd_ua low_vdd_out_v skip_offset_mv skip_delay_ns skip_assert_ns skip_release_ns skip_near_ns skip_low_supply_v skip_no_bias_v} 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test script-2 {garbled table: non-zero exit and no figure} -body {
    lassign [run_script [file join $cases garbled]] status output
    list $status [regexp { = } $output]
} -result {1 0}

test script-3 {missing table: non-zero exit and no figure} -body {
    lassign [run_script [file join $cases missing]] status output
    list $status [regexp { = } $output]
} -result {1 0}

test script-4 {garbled step table: non-zero exit and no figure} -body {
    lassign [run_script [file join $cases garbled_skip]] status output
    list $status [regexp { = } $output]
} -result {1 0}

test script-5 {missing ramp table: non-zero exit and no figure} -body {
    lassign [run_script [file join $cases missing_ramp]] status output
    list $status [regexp { = } $output]
} -result {1 0}

test script-6 {missing near-step table: non-zero exit and no figure} -body {
    lassign [run_script [file join $cases missing_near]] status output
    list $status [regexp { = } $output]
} -result {1 0}

test script-7 {garbled near-step table: non-zero exit and no figure} -body {
    lassign [run_script [file join $cases garbled_near]] status output
    list $status [regexp { = } $output]
} -result {1 0}

test script-8 {no run folder named} -body {
    global root
    set saved [array get ::env SIGNOFF_DIR]
    array unset ::env SIGNOFF_DIR
    set status [catch {exec tclsh [file join $root scripts amplifier.tcl] 2>@1} output]
    array set ::env $saved
    list $status [regexp { = } $output]
} -result {1 0}

cleanupTests
