# ==============================================================================
# layout.test  Tests of the layout scripts
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root layout rectreg_bridge.tcl]
set extract_script [file join $root layout rectreg_extract.tcl]
set amplifier_script [file join $root layout rectreg_amplifier.tcl]
set cases [file join $here cases layout]
source $script
source $extract_script
source $amplifier_script

# ------------------------------------------------------------------------------
# Magic in batch
# ------------------------------------------------------------------------------
# Runs Tcl lines in Magic, in a folder of their own, and returns a dict of the
# values that they print as "RESULT name value".
proc magic_results {lines} {
    global env script extract_script amplifier_script
    set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set rcfile [file join $pdk_root sky130A libs.tech magic sky130A.magicrc]
    set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
        layout_test_[pid]]
    file delete -force $folder
    file mkdir $folder
    set input [join [list "source $script" "source $extract_script" \
        "source $amplifier_script" {*}$lines \
        "quit -noprompt"] "\n"]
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

# One Magic run serves every placement test and the extraction test: a lone
# P1 in a scratch cell, then the whole bridge, extracted finger by finger.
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
    {extraction::flat_netlist rectreg_bridge fingers.spice}
    {set lines [extraction::read_lines fingers.spice]}
    {puts "RESULT fingers [llength [lsearch -all -regexp $lines {^X}]]"}
    {puts "RESULT capacitors [lsearch -all -inline -regexp $lines {^C}]"}
    {set merged [extraction::merge $lines]}
    {puts "RESULT devices [lsearch -all -inline -regexp $merged {^X}]"}
    {puts "RESULT merged_capacitors [lsearch -all -inline -regexp $merged {^C}]"}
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
# Finger merging
# ------------------------------------------------------------------------------
proc merged_devices {case} {
    set lines [extraction::merge [extraction::read_lines \
        [file join $::cases $case netlist.spice]]]
    lsearch -all -inline -regexp $lines {^X}
}

proc parameter {line key} {
    regexp " $key=(\\S+)" $line -> value
    return $value
}

# Three 20 um fingers, the last one drawn the other way round, so its
# 5.8 um2 source end is the drain of the merged device.
test merge-fingers {three fingers become one device with summed sizes} -body {
    set devices [merged_devices fingers]
    set device [lindex $devices 0]
    list [llength $devices] [lrange $device 0 5] \
        [parameter $device w] [parameter $device nf] [parameter $device l] \
        [near_list [list [parameter $device ad] [parameter $device as] \
            [parameter $device pd] [parameter $device ps]] \
            {14.5 8.7 101.45 60.87} 1e-9]
} -result {1 {X0 A G B VSS sky130_fd_pr__nfet_g5v0d10v5} 60 3 0.5 1}

test merge-keeps-capacitors {every capacitor line is kept as written} -body {
    set lines [extraction::merge [extraction::read_lines \
        [file join $cases fingers netlist.spice]]]
    lsearch -all -inline -regexp $lines {^C}
} -result {{C0 A B 1.5f} {C1 G VSS 0} {C2 A VSS 0.25p $ **FLOATING}}

# Poly resistors and MiM capacitors come out of Magic as subcircuit lines
# with no diffusion; they pass through, between the two fingers of X0.
test merge-passives {resistor and capacitor lines are kept as written} -body {
    set lines [extraction::merge [extraction::read_lines \
        [file join $cases passives netlist.spice]]]
    list [lsearch -all -inline -regexp $lines {^X[13]}] \
        [parameter [lindex [lsearch -all -inline -regexp $lines {^X0}] 0] w] \
        [llength [lsearch -all -regexp $lines {^X}]]
} -result {{{X1 VSS A VSS sky130_fd_pr__res_high_po_0p35 l=1.02723k} {X3 A B sky130_fd_pr__cap_mim_m3_1 l=22.4 w=22.4}} 8 3}

test merge-groups {fingers merge only with their own width, gate, length and model} -body {
    set summary {}
    foreach device [merged_devices groups] {
        lappend summary [lindex $device 0] [parameter $device w] \
            [parameter $device nf] [parameter $device ad] [parameter $device as]
    }
    set summary
} -result {X0 40 2 3 3 X1 10 1 2 1 X2 20 1 2 1 X4 20 1 2 1 X5 20 1 2 1}

test merge-file {the merged netlist is written with its subcircuit lines} -body {
    set target [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
        merged_[pid].spice]
    extraction::merge_file [file join $cases fingers netlist.spice] $target
    set lines [extraction::read_lines $target]
    file delete $target
    list [lindex $lines 2] [llength [lsearch -all -regexp $lines {^X}]] \
        [lsearch -inline $lines .ends]
} -result {{.subckt demo A B G VSS} 1 .ends}

# The drawn bridge holds 66 fingers in each pass device, 36 in each low-side
# device and 4 in each well switch.
test merge-bridge {every finger of the drawn bridge lands in one of 8 devices} -body {
    set count 0
    foreach device [dict get $results devices] {
        incr count [parameter $device nf]
    }
    list [dict get $results fingers] [llength [dict get $results devices]] $count
} -result {220 8 220}

test merge-bridge-capacitors {the bridge keeps every extracted capacitor} -body {
    set before [dict get $results capacitors]
    list [expr {[llength $before] > 20}] \
        [expr {$before eq [dict get $results merged_capacitors]}]
} -result {1 1}

foreach {case pattern} {
    garbled   {parameter 'w=2O' of X1 is not a number}
    no_width  {X0 has no w}
    resistor  {unparsed line 'R0 A B 12.5'}
    empty     {the netlist holds no device}
    no_model  {device line 'X0 A G B' has no model}
} {
    test merge-bad-$case "merging refuses $case" -body {
        merged_devices $case
    } -returnCodes error -result $pattern
}

test merge-bad-no-file {a missing netlist is refused} -body {
    extraction::read_lines [file join $cases none netlist.spice]
} -returnCodes error -match glob -result {no netlist *}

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

# ==============================================================================
# Amplifier
# ==============================================================================
# One Magic run draws the whole amplifier.
set amplifier [magic_results {
    {amplifier::draw rectreg_amplifier}
    {select top cell}
    {units microns}
    {puts "RESULT cell [box values]"}
    {set ports {}}
    {for {set i [port first]} {$i <= [port last]} {incr i} {lappend ports [port $i name]}}
    {puts "RESULT ports $ports"}
    {puts "RESULT pair [amplifier::bbox PAIR]"}
    {puts "RESULT mirror [amplifier::bbox MP1] [amplifier::bbox MP2]"}
}]

proc pair_gates {} {
    foreach {name kind w l nets body} $amplifier::devices {
        if {$name eq "PAIR"} {
            set nf [amplifier::fingers $nets]
            set gates [dict create]
            for {set k 0} {$k < $nf} {incr k} {
                dict lappend gates [lindex $nets [expr {2 * $k + 1}]] \
                    [format %.3f [amplifier::gate_x $l $nf $k]]
            }
            return $gates
        }
    }
    error "no PAIR in the device table"
}

# ------------------------------------------------------------------------------
# Input row
# ------------------------------------------------------------------------------
# Eight 1 um fingers at 1.29 um, the dummies at both ends. INP holds the
# second and third units from the ends and INN the middle two, so both
# centroids lie on the row's centre.
test amplifier-pair-pitch {input fingers lie 1.29 um apart} -body {
    format "%.3f %.3f" [amplifier::gate_x 1 8 0] \
        [expr {[amplifier::gate_x 1 8 1] - [amplifier::gate_x 1 8 0]}]
} -result {-4.515 1.290}

test amplifier-pair-order {the input row runs dummy, MS0, MIP0, MIN0, MIN1, MIP1, MS1, dummy} -body {
    pair_gates
} -result {TAIL {-4.515 4.515} SENSE {-3.225 3.225} INP {-1.935 1.935} INN {-0.645 0.645}}

test amplifier-pair-centroid {INP and INN units share one centroid} -body {
    set gates [pair_gates]
    set centre {}
    foreach net {INP INN} {
        set xs [dict get $gates $net]
        lappend centre [format %.3f [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}]]
    }
    set centre
} -result {0.000 0.000}

# The row is 8 fingers wide plus 1.75 um of contacts, guard ring and well on
# each side, and 20 um plus 2.62 um tall with its gates contacted on one side.
test amplifier-pair-size {the input row is one well of 12.61 um by 22.62 um} -body {
    lassign [dict get $amplifier pair] x1 y1 x2 y2
    near_list [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]] {12.61 22.62}
} -result 1

test amplifier-mirror {MP1 and MP2 abut at one height in one well} -body {
    lassign [dict get $amplifier mirror] a1 b1 a2 b2 c1 d1 c2 d2
    near_list [list [expr {$c1 - $a2}] [expr {$d1 - $b1}] [expr {$d2 - $b2}]] {0 0 0}
} -result 1

test amplifier-ports {every port is labelled, in the subcircuit's order} -body {
    dict get $amplifier ports
} -result {INP INN OUT SKIP VDD VSS IBIAS}

test amplifier-outline {the cell starts at the bottom row and holds every trunk} -body {
    lassign [dict get $amplifier cell] x1 y1 x2 y2
    list [near_list [list $y1] {0}] [expr {$x1 < 0 && $x2 > 0}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Resistor segments
# ------------------------------------------------------------------------------
# Magic reports a snake of n segments of length s as n s - 4.03 + 0.13 (n - 2).
test amplifier-segments-short {a short resistor is one pair of segments} -body {
    amplifier::segments 27.32
} -result {2 15.675}

test amplifier-segments-long {Rb gives ten segments that add up to 400 um} -body {
    lassign [amplifier::segments 400] count length
    list $count [format %.3f [expr {$count * $length - 4.03 + 0.13 * ($count - 2)}]]
} -result {10 400.000}

# ------------------------------------------------------------------------------
# Spacing
# ------------------------------------------------------------------------------
test amplifier-gap-well {wells of two nets keep the high-voltage spacing} -body {
    list [amplifier::gap {pfet VDD} {pfet TAIL}] [amplifier::gap {pfet VDD} {pfet VDD}] \
        [amplifier::gap {res VSS} {res VSS}] [amplifier::gap {nfet VSS} {pfet VDD}] \
        [amplifier::gap {res VSS} {cap {}}]
} -result {2.0 0.0 0.2 2.0 1.5}

# ------------------------------------------------------------------------------
# Track order
# ------------------------------------------------------------------------------
test amplifier-separate-middle {the later of two neighbours goes to the far end} -body {
    list [amplifier::separate {IBIAS F1 F2 D1 OUT} {F1 F2}] \
        [amplifier::separate {IBIAS F2 F1 D1 OUT} {F1 F2}]
} -result {{IBIAS F1 D1 OUT F2} {IBIAS F2 D1 OUT F1}}

test amplifier-separate-end {neighbours at the end: the later one goes first} -body {
    amplifier::separate {IBIAS D1 F1 F2} {F1 F2}
} -result {F2 IBIAS D1 F1}

test amplifier-separate-kept {nets already apart, alone or absent are kept} -body {
    list [amplifier::separate {F1 D1 F2} {F1 F2}] [amplifier::separate {F1 F2} {F1 F2}] \
        [amplifier::separate {IBIAS F1 D1} {F1 F2}]
} -result {{F1 D1 F2} {F1 F2} {IBIAS F1 D1}}

# ------------------------------------------------------------------------------
# Refused arguments
# ------------------------------------------------------------------------------
test amplifier-bad-fingers {a net list that does not alternate is refused} -body {
    amplifier::fingers {TAIL INP F1 INN}
} -returnCodes error -result {nets 'TAIL INP F1 INN' do not alternate edge, gate, edge}

test amplifier-bad-length {a resistor length that is not a number is refused} -body {
    amplifier::segments 400um
} -returnCodes error -result {resistor length '400um' is not a positive length in um}

test amplifier-bad-kind {an unknown device kind is refused} -body {
    amplifier::generate X1 qfet 1 1 {A B C}
} -returnCodes error -result {unknown device kind 'qfet'}

# ==============================================================================
# Comparator
# ==============================================================================
set comparator_script [file join $root layout rectreg_comparator.tcl]
source $comparator_script

# One Magic run draws the whole comparator.
set comparator [magic_results [list \
    "source $comparator_script" \
    {comparator::draw rectreg_comparator} \
    {set ports {}} \
    {for {set i [port first]} {$i <= [port last]} {incr i} {lappend ports [port $i name]}} \
    {puts "RESULT ports $ports"} \
    {foreach name {MA MR1 MR2 MB MPF MWX MS8 MS6 MS4 MS5 MS2 MBD MS1 MS3 MLQ2 MLD2 MXT MHN} {puts "RESULT $name [comparator::bbox $name]"}} \
    {foreach net {GATE W} {select top cell; findlabel $net; puts "RESULT label_$net [box values]"}} \
]]

proc comparator_box {name} {
    dict get $::comparator $name
}

# Distance from the centre of a port's name to the outline of a device,
# zero inside it
proc label_distance {net name} {
    lassign [comparator_box label_$net] a1 b1 a2 b2
    lassign [comparator_box $name] x1 y1 x2 y2
    set x [expr {($a1 + $a2) / 2.0}]
    set y [expr {($b1 + $b2) / 2.0}]
    set dx [expr {max(0.0, $x1 - $x, $x - $x2)}]
    set dy [expr {max(0.0, $y1 - $y, $y - $y2)}]
    expr {hypot($dx, $dy)}
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# MA stands in its VIN well, MR1 and MR2 share a VOUT well, and MB stands in
# the W well, 2 um apart where the well changes. MA's and MB's 2 um fingers
# match MR1 and MR2, so all four are one height.
test comparator-matched-pairs {MR1 beside MA and MR2 beside MB, one height each} -body {
    lassign [comparator_box MA] a1 a2 a3 a4
    lassign [comparator_box MR1] b1 b2 b3 b4
    lassign [comparator_box MR2] c1 c2 c3 c4
    lassign [comparator_box MB] d1 d2 d3 d4
    near_list [list [expr {$b1 - $a3}] [expr {$c1 - $b3}] [expr {$d1 - $c3}] \
        [expr {($a4 - $a2) - ($b4 - $b2)}] [expr {($c4 - $c2) - ($d4 - $d2)}] \
        [expr {($a4 - $a2) - ($d4 - $d2)}] [expr {$d4 - $a4}]] \
        {2.0 0.0 2.0 0.0 0.0 0.0 0.0}
} -result 1

test comparator-bias-row {the bias mirrors abut in one row under one top edge} -body {
    set names {MS8 MS6 MS4 MS5 MS2 MBD MS1 MS3}
    set gaps {}
    foreach first [lrange $names 0 end-1] second [lrange $names 1 end] {
        lappend gaps [expr {[lindex [comparator_box $second] 0] - [lindex [comparator_box $first] 2]}]
        lappend gaps [expr {[lindex [comparator_box $second] 3] - [lindex [comparator_box $first] 3]}]
    }
    near_list $gaps [lrepeat 14 0.0]
} -result 1

# The PGF holder shares the W well between MLQ2 and MWX, and the empty-rail
# pull-down MXT abuts the follower MHN, so that neither lengthens the PGF or
# GATE track.
test comparator-holders {MLD2 abuts MLQ2 and MWX, MXT abuts MHN} -body {
    near_list [list \
        [expr {[lindex [comparator_box MLD2] 0] - [lindex [comparator_box MLQ2] 2]}] \
        [expr {[lindex [comparator_box MWX] 0] - [lindex [comparator_box MLD2] 2]}] \
        [expr {[lindex [comparator_box MHN] 0] - [lindex [comparator_box MXT] 2]}]] \
        {0.0 0.0 0.0}
} -result 1

test comparator-ports {every port is labelled, in the subcircuit's order} -body {
    dict get $comparator ports
} -result {VIN VOUT VDD VSS W IBIAS VCTRL SKIP READY GATE}

# The names sit on the tracks just above the pull-up and the well holder.
test comparator-output-ports {GATE lies over MPF and W over MWX} -body {
    list [expr {[label_distance GATE MPF] < 3.0}] [expr {[label_distance W MWX] < 7.0}] \
        [expr {[label_distance GATE MWX] > [label_distance GATE MPF]}]
} -result {1 1 1}

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------
test comparator-finger-nets {finger edges alternate source and drain around each gate} -body {
    list [comparator::nets 1 S G D] [comparator::nets 3 S G D]
} -result {{S G D} {S G D G S G D}}

# Three spans on two tracks: C, the heaviest, takes the lowest track, A
# overlaps it and takes the next, B fits after A with 1 um to spare, and D
# comes 0.2 um after A's end, too close to share A's track.
test comparator-tracks {spans share a track only with 0.5 um between them} -body {
    set assigned [comparator::tracks {{A 0 10 3} {B 11 20 2} {C 5 15 5} {D 10.2 12 1}}]
    lmap net {A B C D} {dict get $assigned $net}
} -result {1 1 0 2}

test comparator-tracks-weight {the heavier of two overlapping spans goes lower, in either order} -body {
    list [comparator::tracks {{A 0 10 5} {C 5 15 3}}] [comparator::tracks {{A 0 10 3} {C 5 15 5}}]
} -result {{A 0 C 1} {C 0 A 1}}

# Magic reports a snake of n segments of length s as n s - 4.03 + 0.13 (n - 2).
test comparator-segments {RT gives twenty-two segments that add up to 612 um} -body {
    lassign [comparator::segments 612] count length
    list $count [format %.3f [expr {$count * $length - 4.03 + 0.13 * ($count - 2)}]]
} -result {22 612.000}

test comparator-gap {wells of two nets keep the high-voltage spacing} -body {
    list [comparator::gap {pfet VDD} {pfet W}] [comparator::gap {pfet W} {pfet W}] \
        [comparator::gap {nfet VSS} {nfet VSS}] [comparator::gap {nfet VSS} {pfet VDD}] \
        [comparator::gap {res VSS} {res VSS}] [comparator::gap {res VSS} {nfet VSS}] \
        [comparator::gap {cap {}} {pfet VDD}]
} -result {2.0 0.0 0.0 2.0 0.2 1.5 1.5}

# ------------------------------------------------------------------------------
# Refused arguments
# ------------------------------------------------------------------------------
test comparator-bad-fingers {a zero finger count is refused} -body {
    comparator::nets 0 S G D
} -returnCodes error -result {finger count '0' is not a positive integer}

test comparator-bad-span {an empty span is refused} -body {
    comparator::tracks {{A 5 5 1}}
} -returnCodes error -result {span 'A 5 5 1' is not a net, two ends and a weight}

test comparator-bad-weight {a span without a weight is refused} -body {
    comparator::tracks {{A 0 5}}
} -returnCodes error -result {span 'A 0 5' is not a net, two ends and a weight}

test comparator-bad-length {a resistor length that is not a number is refused} -body {
    comparator::segments 612um
} -returnCodes error -result {resistor length '612um' is not a positive length in um}

test comparator-bad-kind {an unknown device kind is refused} -body {
    comparator::generate X1 qfet 1 1 1
} -returnCodes error -result {unknown device kind 'qfet'}

cleanupTests
