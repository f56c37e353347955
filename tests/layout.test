# ==============================================================================
# layout.test  Tests of the bridge layout script
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root layout rectreg_bridge.tcl]
source $script

# ------------------------------------------------------------------------------
# Magic in batch
# ------------------------------------------------------------------------------
# Runs Tcl lines in Magic, in a folder of their own, and returns a dict of the
# values that they print as "RESULT name value".
proc magic_results {lines} {
    global env script
    set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set rcfile [file join $pdk_root sky130A libs.tech magic sky130A.magicrc]
    set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
        layout_test_[pid]]
    file delete -force $folder
    file mkdir $folder
    set input [join [list "source $script" {*}$lines "quit -noprompt"] "\n"]
    try {
        set output [exec -ignorestderr sh -c "cd '$folder' && magic -dnull -noconsole -rcfile '$rcfile' 2>&1" \
            << $input]
    } finally {
        file delete -force $folder
    }
    set results [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^RESULT (\S+) (.*)$} $line -> name value]} {
            dict set results $name $value
        }
    }
    return $results
}

proc near_list {values expected {tolerance 0.003}} {
    if {[llength $values] != [llength $expected]} {
        return 0
    }
    foreach value $values reference $expected {
        if {abs($value - $reference) > $tolerance} {
            return 0
        }
    }
    return 1
}

# One Magic run serves every placement test: a lone P1 in a scratch cell, then
# the whole bridge.
set results [magic_results {
    {load probe}
    {select top cell}
    {edit}
    {puts "RESULT p1 [bridge::device P1 pfet 66 20 -46.115 0.0 right]"}
    {bridge::draw rectreg_bridge}
    {select top cell}
    {units microns}
    {puts "RESULT cell [box values]"}
    {set ports {}}
    {for {set i [port first]} {$i <= [port last]} {incr i} {lappend ports [port $i name]}}
    {puts "RESULT ports [lsort $ports]"}
}]

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# A 66-finger pfet of 20 um fingers spans 65 finger pitches of 0.79 um plus
# 3.08 um of end contacts, guard ring and well (a 4-finger one is 5.45 um
# wide), and 20 um plus 2.97 um in height. Centred on (-46.115, 0) it covers
# x from -73.33 to -18.90 and y from -11.485 to 11.485.

test place-pass-device {P1 lands where its centre and finger count put it} -body {
    near_list [dict get $results p1] {-73.33 -11.485 -18.90 11.485}
} -result 1

test finger-edges {the first and last finger edges of P1 lie 52.14 um apart} -body {
    near_list [list [bridge::stripe -46.115 66 0] [bridge::stripe -46.115 66 66]] \
        {-72.185 -20.045} 1e-9
} -result 1

test cell-outline {the bridge ends at its outer guard ring} -body {
    near_list [dict get $results cell] {-79 -26 79 57}
} -result 1

test cell-ports {every port of the schematic is labelled} -body {
    dict get $results ports
} -result {AC1 AC2 G1 G2 VDD VOUT VSS W1 W2}

# ------------------------------------------------------------------------------
# Refused arguments
# ------------------------------------------------------------------------------
test bad-kind {an unknown device kind is refused} -body {
    bridge::device P9 qfet 60 20 0 0
} -returnCodes error -result {unknown device kind 'qfet'}

test bad-fingers {a finger count that is not a number is refused} -body {
    bridge::device P9 pfet sixty 20 0 0
} -returnCodes error -result {finger count 'sixty' is not a positive integer}

test bad-zero-fingers {a zero finger count is refused} -body {
    bridge::device P9 pfet 0 20 0 0
} -returnCodes error -result {finger count '0' is not a positive integer}

test bad-length {a finger width that is not a length is refused} -body {
    bridge::device P9 nfet 30 20um 0 0
} -returnCodes error -result {'20um' is not a length in um}

cleanupTests
