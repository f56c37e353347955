# ------------------------------------------------------------------------------
# trim.tcl  Production trim of the rail, then the four extremes
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] function.tcl]

namespace eval trim {
    variable root      [file normalize [file join [file dirname [info script]] ..]]
    variable target    3.30
    variable step      [expr {0.00394 * 3.30}]
    variable mid_code  16
    variable trim_vdd  4.5
    variable trim_load 2.5e-3
    variable trim_temp 27
    variable extremes  {{4.0 0.1e-3} {4.0 5e-3} {5.0 0.1e-3} {5.0 5e-3}}
    variable log       {}
}

# ==============================================================================
# Procedure
# ==============================================================================

# Code that moves the measured rail onto the target, within the ladder's range.
proc trim::code_for {vout {code 16}} {
    variable target
    variable step
    set code [expr {$code + round(($target - $vout) / $step)}]
    return [expr {min(max($code, 0), 31)}]
}

proc trim::error_pct {vout} {
    variable target
    return [expr {100.0 * ($vout - $target) / $target}]
}

proc trim::note {text} {
    variable log
    lappend log $text
    puts stderr $text
}

# ==============================================================================
# Simulation
# ==============================================================================

# One steady-state run of the whole macro. The production trim is done once
# at room temperature, so the trim runs override the corner's temperature and
# the extremes keep it.
proc trim::simulate {name vdd iload code {temp ""}} {
    variable root
    global env
    set folder $env(SIGNOFF_DIR)
    set deck [file join $folder $name.sp]
    set data [file join $folder $name.txt]
    file delete -force $data

    set bench [open [file join $root benches function.sp] r]
    set body [read $bench]
    close $bench
    set body [string map [list \$ROOT $root function.txt $data] $body]
    set lines [split $body \n]
    set title [lindex $lines 0]

    set handle [open $deck w]
    puts $handle "$title ($name)"
    puts $handle ".include $env(SIGNOFF_HEADER)"
    puts $handle ".include $env(SIGNOFF_NETLIST)"
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.end\s*$} $line]} {
            continue
        }
        puts $handle $line
    }
    puts $handle [format ".param vdd=%g" $vdd]
    puts $handle [format ".param iload=%g" $iload]
    puts $handle [format ".param code=%d" $code]
    if {$temp ne ""} {
        puts $handle ".temp $temp"
    }
    puts $handle ".end"
    close $handle

    set status [catch {exec ngspice -b $deck > [file join $folder $name.log] 2>@1} message]
    if {$status || ![file exists $data]} {
        error "simulation $name failed, see [file join $folder $name.log]"
    }
    return [function::figures $data]
}

# Ripple is the rail's peak to peak over the settled window.
proc trim::ripple_mv {name} {
    global env
    set data [measure::load [file join $env(SIGNOFF_DIR) $name.txt] {v(rail)}]
    set time [measure::vector $data time]
    set rail [measure::vector $data v(rail)]
    lassign [measure::tail_window $time $function::window] start stop
    lassign [measure::extremes $time $rail $start $stop] low high
    return [expr {1e3 * ($high - $low)}]
}

# Measure at mid-code and set the code; the runs at the extremes that follow
# check the code.
proc trim::procedure {} {
    variable mid_code
    variable trim_vdd
    variable trim_load
    variable trim_temp

    set vout [dict get [trim::simulate trim_mid $trim_vdd $trim_load $mid_code $trim_temp] vout]
    set code [trim::code_for $vout $mid_code]
    trim::note [format "mid-code rail %.5f V (%+.3f %%), code %d" $vout [trim::error_pct $vout] $code]
    return [dict create code $code untrimmed [trim::error_pct $vout]]
}

proc trim::main {mode} {
    variable extremes
    variable log
    global env

    set result [trim::procedure]
    set figures {}
    if {$mode eq "verify"} {
        lappend figures [list untrimmed_pct [dict get $result untrimmed]]
        set vout [dict get [trim::simulate extreme_4_5m 4.0 5e-3 [dict get $result code]] vout]
        trim::note [format "4 V, 5 mA: %.5f V" $vout]
        lappend figures [list vout_low_full $vout]
    } elseif {$mode eq "extremes"} {
        set code [dict get $result code]
        foreach point $extremes {
            lassign $point vdd iload
            set name [format "extreme_%g_%gm" $vdd [expr {$iload * 1e3}]]
            set vout [dict get [trim::simulate $name $vdd $iload $code] vout]
            set ripple [trim::ripple_mv $name]
            trim::note [format "%g V, %g mA: %.5f V, ripple %.2f mV" $vdd [expr {$iload * 1e3}] $vout $ripple]
            lappend figures [list vout $vout] [list ripple_mv $ripple]
        }
    } else {
        error "unknown mode $mode"
    }

    set handle [open [file join $env(SIGNOFF_DIR) trim.log] w]
    puts $handle [join $log \n]
    close $handle
    foreach figure $figures {
        measure::report {*}$figure
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    measure::main {
        trim::main [lindex $argv 0]
    }
}
