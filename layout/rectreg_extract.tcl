# ==============================================================================
# rectreg_extract.tcl  Capacitance extraction with the fingers merged
# ==============================================================================

namespace eval extraction {
    # Parameters that add up over the fingers of one device
    variable summed {w ad as pd ps}

    # Parameters that every finger must carry
    variable required {w l ad as pd ps}
}

# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------
# Continuation lines are joined to the line they continue.
proc extraction::read_lines {path} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text "\n"] {
        if {[string match "+*" $line]} {
            if {![llength $lines]} {
                error "$path begins with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc extraction::parse_device {line} {
    variable required
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] < 6} {
        error "device line '$line' has no model"
    }
    lassign $fields name drain gate source bulk model
    set params [dict create]
    foreach field [lrange $fields 6 end] {
        if {![regexp {^([A-Za-z]+)=(\S+)$} $field -> key value]
                || ![string is double -strict $value]} {
            error "parameter '$field' of $name is not a number"
        }
        dict set params [string tolower $key] $value
    }
    foreach key $required {
        if {![dict exists $params $key]} {
            error "$name has no $key"
        }
    }
    if {![dict exists $params nf]} {
        dict set params nf 1
    }
    dict create name $name drain $drain gate $gate source $source \
        bulk $bulk model $model params $params
}

# Fingers belong together when they share model, gate, bulk, the two
# diffusion nets in either order, finger width and every other parameter.
proc extraction::group_key {device} {
    variable summed
    dict with device {}
    set others {}
    foreach key [lsort [dict keys $params]] {
        if {$key ni $summed && $key ne "nf"} {
            lappend others $key [dict get $params $key]
        }
    }
    set finger [format %.6g [expr {[dict get $params w] / [dict get $params nf]}]]
    list $model $gate $bulk [lsort [list $drain $source]] $finger $others
}

# ------------------------------------------------------------------------------
# Merging
# ------------------------------------------------------------------------------
# A finger that runs the other way round adds its drain area and perimeter to
# the source of the merged device, and the reverse.
proc extraction::add_finger {merged device} {
    set params [dict get $device params]
    if {[dict get $device drain] ne [dict get $merged drain]} {
        foreach {one other} {ad as pd ps} {
            set swap [dict get $params $one]
            dict set params $one [dict get $params $other]
            dict set params $other $swap
        }
    }
    set total [dict get $merged params]
    foreach key {w ad as pd ps nf} {
        dict set total $key [expr {[dict get $total $key] + [dict get $params $key]}]
    }
    dict set merged params $total
    return $merged
}

proc extraction::device_line {device} {
    variable summed
    dict with device {}
    set line [list $name $drain $gate $source $bulk $model]
    foreach key [list w l nf {*}[lrange $summed 1 end]] {
        lappend line $key=[format %.6g [dict get $params $key]]
    }
    foreach key [lsort [dict keys $params]] {
        if {$key ni [list {*}$summed l nf]} {
            lappend line $key=[dict get $params $key]
        }
    }
    join $line " "
}

# Each merged device takes the place of its first finger, and every other
# line (capacitors, poly resistors, MiM capacitors and comments) is kept as it is.
proc extraction::merge {lines} {
    set output {}
    set groups [dict create]
    foreach line $lines {
        set trimmed [string trim $line]
        switch -regexp -- $trimmed {
            {^$} - {^\*} - {^\.subckt\s} - {^\.ends$} {
                lappend output text $line
            }
            {^[Cc]\S*\s+\S+\s+\S+\s+[-+.0-9eE]+[a-zA-Z]?(\s+\$.*)?$} {
                lappend output text $line
            }
            {^[Xx]\S*\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__res_\S+(\s+[lLwW]=[-+.0-9eE]+[a-zA-Z]*)+$} -
            {^[Xx]\S*\s+\S+\s+\S+\s+sky130_fd_pr__cap_\S+(\s+[lLwW]=[-+.0-9eE]+[a-zA-Z]*)+$} {
                lappend output text $line
            }
            {^[Xx]} {
                set device [parse_device $trimmed]
                set key [group_key $device]
                if {[dict exists $groups $key]} {
                    dict set groups $key [add_finger [dict get $groups $key] $device]
                } else {
                    dict set groups $key $device
                    lappend output group $key
                }
            }
            default {
                error "unparsed line '$trimmed'"
            }
        }
    }
    if {![dict size $groups]} {
        error "the netlist holds no device"
    }

    set result {}
    foreach {kind value} $output {
        if {$kind eq "group"} {
            lappend result [device_line [dict get $groups $value]]
        } else {
            lappend result $value
        }
    }
    return $result
}

proc extraction::merge_file {source target} {
    set lines [merge [read_lines $source]]
    set channel [open $target w]
    puts $channel [join $lines "\n"]
    close $channel
}

# ------------------------------------------------------------------------------
# Magic
# ------------------------------------------------------------------------------
# The cell is flattened under its own name, so that the subcircuit keeps it,
# and extracted in the folder that Magic runs in.
proc extraction::flat_netlist {cell path} {
    load $cell
    flatten ${cell}_flat
    load ${cell}_flat
    cellname delete $cell
    cellname rename ${cell}_flat $cell
    select top cell
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $path
}

# Magic reads a script named on its command line one line at a time, so the
# Makefile feeds "source" and this call on standard input instead.
proc extraction::build {cell} {
    if {[catch {
        flat_netlist $cell ${cell}_fingers.spice
        merge_file ${cell}_fingers.spice $cell.spice
    } message]} {
        puts stderr "rectreg_extract: $message"
        exit 1
    }
    quit -noprompt
}
