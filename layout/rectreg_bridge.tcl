# ==============================================================================
# rectreg_bridge.tcl  Magic layout of the rectifier bridge
# ==============================================================================

namespace eval bridge {
    # Finger pitch of both generators at L = 0.5 um
    variable pitch 0.79

    # Gate pad of each generator, from the end of the finger, in um
    variable kinds {
        pfet {cell sky130_fd_pr__pfet_g5v0d10v5  pad 0.205}
        nfet {cell sky130_fd_pr__nfet_g5v0d10v5  pad 0.160}
    }

    # Centre in um, the side the gate bars leave by and the side of the guard
    # ring that is contacted to metal 1
    #  name  kind  nf  finger  x        y       gate   ring
    variable devices {
        P1   pfet  66  20      -46.115   0.000  left   right
        WA1  pfet   4  10      -13.675   5.000  right  bottom
        WB1  pfet   4  10       -5.725   5.000  right  bottom
        WB2  pfet   4  10        5.725   5.000  left   bottom
        WA2  pfet   4  10       13.675   5.000  left   bottom
        P2   pfet  66  20       46.115   0.000  right  left
        N1   nfet  36  20      -46.115  34.800  right  top
        N2   nfet  36  20       46.115  34.800  left   top
    }

    # Half length of the long straps, then bottom and top of each strap, in um
    variable span  75.0
    variable vout  {-23.0 -13.0}
    variable ac    { 13.0  19.0}
    variable vss   { 48.0  54.0}
    variable well  { -3.0  -2.4}
    variable vdd   { -5.0  -4.4}
    variable cross { 20.5  22.0}
    variable ring  {-79.0 -26.0 79.0 57.0}
}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
proc bridge::quantize {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc bridge::rect {layers x1 y1 x2 y2} {
    box values [quantize [expr {min($x1, $x2)}]]um \
        [quantize [expr {min($y1, $y2)}]]um \
        [quantize [expr {max($x1, $x2)}]]um \
        [quantize [expr {max($y1, $y2)}]]um
    foreach layer $layers {
        paint $layer
    }
}

# A port on a strap sits in a window without vias, because Magic would move
# its label onto the via layer.
proc bridge::pin {name layer x1 y1 x2 y2} {
    if {$layer eq "m4"} {
        rect {} $x1 $y1 $x2 $y2
        erase {via1 via2 via3}
        rect {m1 m2 m3 m4} $x1 $y1 $x2 $y2
    } else {
        rect $layer $x1 $y1 $x2 $y2
    }
    label $name center $layer
    port make
}

proc bridge::bbox {name} {
    select cell $name
    units microns
    set box [box values]
    select clear
    return $box
}

# ------------------------------------------------------------------------------
# Device placement
# ------------------------------------------------------------------------------
# A device is drawn by the kit's generator with its own guard ring and then
# moved so that its centre lies on (x, y). The ring is contacted to metal 1
# on one side only, because the gate bars leave through another.
proc bridge::device {name kind nf finger x y {ring {}}} {
    variable kinds
    if {![dict exists $kinds $kind]} {
        error "unknown device kind '$kind'"
    }
    if {![string is integer -strict $nf] || $nf < 1} {
        error "finger count '$nf' is not a positive integer"
    }
    foreach value [list $finger $x $y] {
        if {![string is double -strict $value]} {
            error "'$value' is not a length in um"
        }
    }
    set vias {}
    foreach side {left right top bottom} key {viagl viagr viagt viagb} {
        lappend vias $key [expr {$side eq $ring ? 100 : 0}]
    }

    box values 0 0 0 0
    magic::gencell sky130::[dict get $kinds $kind cell] $name \
        w $finger l 0.5 nf $nf m 1 guard 1 {*}$vias
    lassign [bbox $name] x1 y1 x2 y2
    select cell $name
    move to [quantize [expr {$x - ($x2 - $x1) / 2.0}]]um \
        [quantize [expr {$y - ($y2 - $y1) / 2.0}]]um
    select clear
    return [bbox $name]
}

# x of finger edge k (0 to nf), which is a source for even k and a drain for
# odd k
proc bridge::stripe {x nf k} {
    variable pitch
    expr {$x + ($k - $nf / 2.0) * $pitch}
}

# ------------------------------------------------------------------------------
# Source and drain straps
# ------------------------------------------------------------------------------
# Every finger edge is doubled in metal 2 (and metal 3 and 4 on the power
# devices) over its whole length and carried straight on to y_even or y_odd,
# where a via lands it on the metal 1 of its strap.
proc bridge::fingers {x y nf finger even odd layers} {
    set low [expr {$y - $finger / 2.0}]
    set high [expr {$y + $finger / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [stripe $x $nf $k]
        set end [expr {$k % 2 ? $odd : $even}]
        set near [expr {$end > $y ? $high : $low}]
        set tip [expr {$end > $y ? $end + 0.3 : $end - 0.3}]
        rect m1 [expr {$xs - 0.13}] $low [expr {$xs + 0.13}] $high
        rect via1 [expr {$xs - 0.13}] [expr {$low + 0.1}] \
            [expr {$xs + 0.13}] [expr {$high - 0.1}]
        rect m2 [expr {$xs - 0.25}] $low [expr {$xs + 0.25}] $high
        rect m2 [expr {$xs - 0.25}] $near [expr {$xs + 0.25}] $tip
        rect via1 [expr {$xs - 0.13}] [expr {$end - 0.15}] \
            [expr {$xs + 0.13}] [expr {$end + 0.15}]
        if {"m3" in $layers} {
            rect via2 [expr {$xs - 0.14}] [expr {$low + 0.2}] \
                [expr {$xs + 0.14}] [expr {$high - 0.2}]
            rect m3 [expr {$xs - 0.225}] $low [expr {$xs + 0.225}] $high
            rect m3 [expr {$xs - 0.225}] $near [expr {$xs + 0.225}] $tip
        }
        if {"m4" in $layers} {
            rect via3 [expr {$xs - 0.16}] [expr {$low + 0.2}] \
                [expr {$xs + 0.16}] [expr {$high - 0.2}]
            rect m4 [expr {$xs - 0.225}] $low [expr {$xs + 0.225}] $high
            rect m4 [expr {$xs - 0.225}] $near [expr {$xs + 0.225}] $tip
        }
    }
}

# Gate bars join the pads at both ends of the fingers and leave the device on
# one side, where a metal 1 spine joins them. Returns the spine's x and its
# bottom and top.
proc bridge::gates {kind x y nf finger side} {
    variable kinds
    variable pitch
    set pad [dict get $kinds $kind pad]
    set half [expr {$finger / 2.0}]
    set reach [expr {$nf * $pitch / 2.0 + 2.2}]
    if {$side eq "left"} {
        set spine [expr {$x - $reach}]
        set inner [expr {[stripe $x $nf $nf] - 0.165}]
    } else {
        set spine [expr {$x + $reach}]
        set inner [expr {[stripe $x $nf 0] + 0.165}]
    }
    set bottom [expr {$y - $half - $pad - 0.23}]
    set top [expr {$y + $half + $pad + 0.23}]
    rect m1 $spine $bottom $inner [expr {$bottom + 0.23}]
    rect m1 $spine [expr {$top - 0.23}] $inner $top
    rect m1 [expr {$spine - 0.25}] $bottom [expr {$spine + 0.25}] $top
    list $spine $bottom $top
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
proc bridge::middle {strap} {
    expr {([lindex $strap 0] + [lindex $strap 1]) / 2.0}
}

# Metal 1 to 4, with via arrays held inside the metal edges
proc bridge::strap {x1 y1 x2 y2} {
    rect {m1 m2 m3 m4} $x1 $y1 $x2 $y2
    rect {via1 via2 via3} [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] \
        [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

proc bridge::draw {cell} {
    variable devices
    variable vout
    variable ac
    variable vss
    variable well
    variable vdd
    variable cross
    variable ring
    variable span

    load $cell
    select top cell
    edit
    units microns

    # Devices and their fingers
    foreach {name kind nf finger x y side ringside} $devices {
        device $name $kind $nf $finger $x $y $ringside
        set spine($name) [gates $kind $x $y $nf $finger $side]
        switch -glob $name {
            P*  {set ends [list [middle $ac] [middle $vout]]  ; set layers {m2 m3 m4}}
            N*  {set ends [list [middle $vss] [middle $ac]]   ; set layers {m2 m3 m4}}
            WA* {set ends [list [middle $ac] [middle $well]]  ; set layers {m2}}
            WB* {set ends [list [middle $vdd] [middle $well]] ; set layers {m2}}
        }
        fingers $x $y $nf $finger {*}$ends $layers
        set centre($name) [list $x $y $finger]
    }

    # Power straps
    strap -$span [lindex $vout 0] $span [lindex $vout 1]
    strap -$span [lindex $ac 0] -1.5 [lindex $ac 1]
    strap 1.5 [lindex $ac 0] $span [lindex $ac 1]
    strap [lindex $ring 0] [lindex $vss 0] [lindex $ring 2] [lindex $vss 1]

    # Low-side rings up to VSS
    foreach name {N1 N2} {
        lassign $centre($name) x y finger
        rect m1 [expr {$x - 11.0}] [expr {$y + $finger / 2.0 + 0.9}] \
            [expr {$x + 11.0}] [lindex $vss 0]
    }

    # Well and VDD straps of the well switches
    lassign $centre(WA1) x y finger
    set rings [expr {$y - $finger / 2.0 - 0.95}]
    foreach sign {-1 1} {
        rect m1 [expr {$sign * 19.5}] [lindex $well 0] [expr {$sign * 3.0}] [lindex $well 1]
        rect m1 [expr {$sign * 16.0}] [lindex $well 1] [expr {$sign * 3.4}] $rings
    }
    rect m1 -10.5 [lindex $vdd 0] 10.5 [lindex $vdd 1]

    # Well switch gates: WA to VDD, WB to its own coil terminal
    foreach name {WA1 WA2} {
        lassign $spine($name) x bottom
        set landing [middle $vdd]
        rect m2 [expr {$x - 0.25}] [expr {$landing - 0.15}] [expr {$x + 0.25}] [expr {$bottom + 0.4}]
        rect via1 [expr {$x - 0.13}] [expr {$bottom + 0.1}] [expr {$x + 0.13}] [expr {$bottom + 0.4}]
        rect via1 [expr {$x - 0.13}] [expr {$landing - 0.15}] [expr {$x + 0.13}] [expr {$landing + 0.15}]
    }
    foreach name {WB1 WB2} {
        lassign $spine($name) x bottom top
        rect m1 [expr {$x - 0.25}] $top [expr {$x + 0.25}] [expr {[lindex $ac 0] + 0.2}]
    }

    # Cross-coupled low-side gates
    # N1 reaches AC2 by the lower line and N2 reaches AC1 by the upper one, so
    # N1 drops to its line in metal 2 where the two cross.
    lassign $spine(N1) x1 foot
    lassign $spine(N2) x2
    lassign $cross lower upper
    set landing [expr {[lindex $ac 1] - 0.5}]
    rect m1 [expr {$x1 - 0.25}] $lower [expr {$x2 + 2.0}] [expr {$lower + 0.5}]
    rect m1 [expr {$x2 + 1.5}] $landing [expr {$x2 + 2.0}] [expr {$lower + 0.5}]
    rect m2 [expr {$x1 - 0.25}] $lower [expr {$x1 + 0.25}] [expr {$foot + 0.5}]
    rect via1 [expr {$x1 - 0.13}] [expr {$lower + 0.1}] [expr {$x1 + 0.13}] [expr {$lower + 0.4}]
    rect via1 [expr {$x1 - 0.13}] [expr {$foot + 0.1}] [expr {$x1 + 0.13}] [expr {$foot + 0.4}]
    rect m1 [expr {$x1 - 2.0}] $upper [expr {$x2 + 0.25}] [expr {$upper + 0.5}]
    rect m1 [expr {$x2 - 0.25}] $upper [expr {$x2 + 0.25}] [expr {$foot + 0.2}]
    rect m1 [expr {$x1 - 2.0}] $landing [expr {$x1 - 1.5}] [expr {$upper + 0.5}]

    # Outer guard ring on VSS
    lassign $ring left bottom right top
    foreach {x1 y1 x2 y2} [list \
            $left $bottom $right [expr {$bottom + 0.6}] \
            $left [expr {$top - 0.6}] $right $top \
            $left $bottom [expr {$left + 0.6}] $top \
            [expr {$right - 0.6}] $bottom $right $top] {
        rect {mvpsd li m1} $x1 $y1 $x2 $y2
        rect {mvpsc mcon} [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] \
            [expr {$x2 - 0.215}] [expr {$y2 - 0.215}]
    }

    # Ports, made in the order of the schematic's subcircuit line, because
    # Magic numbers them in that order and the extracted netlist follows it
    lassign $well w1 w2
    lassign $vdd v1 v2
    set g1 [lindex $spine(P1) 0]
    set g2 [lindex $spine(P2) 0]
    pin AC1  m4 -46.0  15.0 -41.0  17.0
    pin AC2  m4  41.0  15.0  46.0  17.0
    pin VOUT m4  -2.5 -19.0   2.5 -17.0
    pin VDD  m1  -1.0  $v1    1.0  $v2
    pin VSS  m4  -2.5  50.0   2.5  52.0
    pin G1   m1  [expr {$g1 - 0.25}] -1.0 [expr {$g1 + 0.25}] 1.0
    pin G2   m1  [expr {$g2 - 0.25}] -1.0 [expr {$g2 + 0.25}] 1.0
    pin W1   m1  -8.0  $w1   -7.0  $w2
    pin W2   m1   7.0  $w1    8.0  $w2

    select top cell
    writeall force $cell {*}[cellname list children $cell]
}

# ------------------------------------------------------------------------------
# Batch entry
# ------------------------------------------------------------------------------
# Magic reads a script named on its command line one line at a time, so the
# Makefile feeds "source" and this call on standard input instead.
proc bridge::build {cell} {
    if {[catch {draw $cell} message]} {
        puts stderr "rectreg_bridge: $message"
        exit 1
    }
    gds write $cell
    quit -noprompt
}
