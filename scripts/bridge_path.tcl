# ==============================================================================
# bridge_path.tcl  Path resistance of the bridge bench
# ==============================================================================

namespace eval bridge_path {
    # Least test current that counts as conduction, in amperes
    variable min_current 1e-3
}

# ------------------------------------------------------------------------------
# Operating point file
# ------------------------------------------------------------------------------
# The columns are found by name, because wrdata puts a scale of its own choice
# in front of them.
proc bridge_path::read_point {path} {
    if {![file readable $path]} {
        error "no operating point file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] != 2} {
        error "$path holds [expr {[llength $lines] - 1}] data rows, not 1"
    }

    set header [string tolower [lindex $lines 0]]
    set values [lindex $lines 1]
    if {[llength $values] != [llength $header]} {
        error "data row of $path does not match its header"
    }
    set point [dict create]
    foreach name {v(ac1) v(vout) v(ac2) i(vhigh) i(vlow)} {
        set column [lsearch -exact $header $name]
        if {$column < 0} {
            error "column $name missing from $path"
        }
        set value [lindex $values $column]
        if {![string is double -strict $value] || $value != $value
                || abs($value) == Inf} {
            error "$name is '$value', not a finite number"
        }
        dict set point $name $value
    }
    return $point
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# The high side runs from AC1 to VOUT and the low side from VSS (0 V) up to
# AC2, each carrying its own measured current.
proc bridge_path::figures {point} {
    variable min_current
    dict with point {}
    foreach name {i(vhigh) i(vlow)} {
        if {[set $name] < $min_current} {
            error [format "%s is %g A, below the %g A test floor" \
                $name [set $name] $min_current]
        }
    }
    set high [expr {([set v(ac1)] - [set v(vout)]) / [set i(vhigh)]}]
    set low [expr {-[set v(ac2)] / [set i(vlow)]}]
    if {$high <= 0 || $low <= 0} {
        error [format "a side reads no drop (high %.4g ohm, low %.4g ohm)" \
            $high $low]
    }
    list path_ohm [expr {$high + $low}] high_ohm $high low_ohm $low
}

proc bridge_path::main {} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set point [read_point [file join $env(SIGNOFF_DIR) bridge_path.txt]]
    foreach {name value} [figures $point] {
        puts [format "%s = %.4f" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch bridge_path::main message]} {
        puts stderr "bridge_path: $message"
        exit 1
    }
}
