# ==============================================================================
# rectreg_amplifier.tcl  Magic layout of the error amplifier
# ==============================================================================

namespace eval amplifier {
    # Generator cell, then the top of the diffusion contacts, the bottom of
    # the gate contacts and the guard ring's metal 1 (in from the left and
    # down from the top), measured from the top left corner of the cell in um
    variable kinds {
        nfet {cell sky130_fd_pr__nfet_g5v0d10v5    strip 1.35  pad 1.100  ring {0.325 0.41}}
        pfet {cell sky130_fd_pr__pfet_g5v0d10v5    strip 1.55  pad 1.255  ring {0.475 0.56}}
        res  {cell sky130_fd_pr__res_high_po_0p35  strip 0     pad 0      ring {0.265 0.35}}
        cap  {cell sky130_fd_pr__cap_mim_m3_1      strip 0     pad 0      ring {}}
    }

    # A MOS device lists the nets of its finger edges and gates from left to
    # right (source, gate, drain for one finger) and its body. A resistor
    # lists its two ends and its total length, a capacitor its top and bottom
    # plates. Lower-case nets are the schematic's unnamed ones. PAIR is the
    # input row in one well: dummy, MS0, MIP0, MIN0, MIN1, MIP1, MS1, dummy,
    # with every terminal of the dummies on TAIL.
    #  name  kind  w     l       nets                       body
    variable devices {
        MB0   nfet  4     2       {VSS NB NB}                VSS
        MB1   nfet  4     2       {VSS NB NB}                VSS
        MPB   pfet  16    2       {VDD PB PB}                VDD
        MBP   nfet  8     2       {VSS NB PB}                VSS
        MBD   pfet  20    1       {replica PC PC}            VDD
        MBC   nfet  4     2       {VSS NB PC}                VSS
        MT0   pfet  16    2       {VDD PB TAIL}              VDD
        MT1   pfet  16    2       {VDD PB TAIL}              VDD
        MT2   pfet  16    2       {VDD PB TAIL}              VDD
        MT3   pfet  16    2       {VDD PB TAIL}              VDD
        MT4   pfet  16    2       {VDD PB TAIL}              VDD
        PAIR  pfet  20    1       {TAIL TAIL TAIL SENSE F1 INP TAIL INN F2 INN TAIL INP F1 SENSE TAIL TAIL TAIL} TAIL
        MP1   pfet  3     6       {VDD D1 top1}              VDD
        MP2   pfet  3     6       {VDD D1 top2}              VDD
        MPC1  pfet  20    1       {top1 PC D1}               VDD
        MPC2  pfet  20    1       {top2 PC OUT}              VDD
        MNC1  nfet  1.5   9       {F1 IBIAS D1}              VSS
        MNC2  nfet  1.5   9       {F2 IBIAS OUT}             VSS
        MNL0  nfet  8     2       {VSS NB F1}                VSS
        MNL1  nfet  8     2       {VSS NB F1}                VSS
        MNL2  nfet  10    2       {VSS NB F1}                VSS
        MNR0  nfet  8     2       {VSS NB F2}                VSS
        MNR1  nfet  8     2       {VSS NB F2}                VSS
        MNR2  nfet  10    2       {VSS NB F2}                VSS
        MTL   pfet  8     2       {VDD PB lowtail}           VDD
        MLA   pfet  4     2       {lowtail OUT XL}           VDD
        MLB   pfet  4     2       {lowtail TAPL lowmirror}   VDD
        MLN   nfet  4     2       {VSS lowmirror XL}         VSS
        MLM   nfet  4     2       {VSS lowmirror lowmirror}  VSS
        MFL   nfet  4     1       {OUT XL VDD}               VSS
        MHN   pfet  4     2       {VDD highmirror XH}        VDD
        MHM   pfet  4     2       {VDD highmirror highmirror} VDD
        MFH   pfet  8     1       {OUT XH VSS}               OUT
        MHA   nfet  4     2       {hightail OUT XH}          VSS
        MHB   nfet  4     2       {hightail TAPH highmirror} VSS
        MTH   nfet  4     2       {VSS NB hightail}          VSS
        MPSD  pfet  1.5   4       {VDD DS DS}                VDD
        MPSO  pfet  1.5   4       {ZS DS VDD}                VDD
        MPSF  pfet  0.5   2.4     {ZS PB VDD}                VDD
        MNS1  nfet  1.5   9       {F1 IBIAS ZS}              VSS
        MNS2  nfet  1.5   9       {F2 IBIAS DS}              VSS
        MNF   nfet  0.5   0.5     {ZS trip VDD}              VSS
        MPF   pfet  0.5   0.5     {ZS trip VSS}              VDD
        MPK   pfet  1     0.5     {VDD ZS trip}              VDD
        MNK   nfet  4     1       {VSS NB trip}              VSS
        MPI   pfet  1     0.5     {VDD trip tripbar}         VDD
        MNI   nfet  1     0.5     {foot trip tripbar}        VSS
        MND   nfet  1     1       {VSS foot foot}            VSS
        MPW   pfet  0.5   20      {VDD DIV9 NOBIAS}          VDD
        MNW   nfet  4     2       {VSS NB NOBIAS}            VSS
        MPN1  pfet  2     0.5     {VDD NOBIAS stack}         VDD
        MPN2  pfet  2     0.5     {stack tripbar SKIP}       VDD
        MNN1  nfet  1     0.5     {VSS tripbar SKIP}         VSS
        MNN2  nfet  1     0.5     {VSS NOBIAS SKIP}          VSS
        Rb    res   0.35  400     {IBIAS NB}                 VSS
        Rp    res   0.35  204.85  {VDD replica}              VSS
        RD17  res   0.35  225.44  {VDD link2}                VSS
        RD16  res   0.35  191.47  {link2 TAPH}               VSS
        RD15  res   0.35  32.98   {TAPH link3}               VSS
        RD14  res   0.35  225.44  {link3 link14}             VSS
        RD13  res   0.35  225.44  {link14 link4}             VSS
        RD12  res   0.35  225.44  {link4 link5}              VSS
        RD11  res   0.35  225.44  {link5 link6}              VSS
        RD10  res   0.35  225.44  {link6 DIV9}               VSS
        RD9   res   0.35  197.13  {DIV9 SENSE}               VSS
        RD8   res   0.35  27.32   {SENSE link7}              VSS
        RD7   res   0.35  225.44  {link7 link8}              VSS
        RD6   res   0.35  225.44  {link8 link9}              VSS
        RD5   res   0.35  225.44  {link9 link10}             VSS
        RD4   res   0.35  184.68  {link10 TAPL}              VSS
        RD3   res   0.35  39.77   {TAPL link11}              VSS
        RD2   res   0.35  225.44  {link11 link12}            VSS
        RD1   res   0.35  225.44  {link12 link13}            VSS
        RD0   res   0.35  225.44  {link13 VSS}               VSS
        Rc    res   0.35  1777    {RCM OUT}                  VSS
        Cc    cap   15.6  15.6    {RCM VSS}                  {}
        CXL   cap   7     7       {XL VSS}                   {}
        CXH   cap   7     7       {VDD XH}                   {}
    }

    # Rows from the bottom up, each split by the spine into the devices to its
    # left and those to its right. Neighbours of one kind and body abut. The
    # skip comparator shares the bottom row with the fold cascodes, so that
    # its slow nodes (ZS and trip) stay inside one channel.
    variable rows {
        N {MB0 MB1 MBP MBC MLN MLM MFL MHA MHB MTH MNL0 MNR0 MNL1 MNR1 MNL2 MNR2}
          {MPSD MNC1 MNC2 MNS2 MNS1 MPSO MPSF MPF MPK MPI MNF MNK MNI MND MNN1
           MNN2 MNW MPN1 MPN2 MPW}
        P {MPB MBD MT0 MT1 MT2 MT3 MT4 PAIR}
          {MP1 MP2 MPC1 MPC2 MTL MLA MLB MHN MHM MFH}
        R {Rb Rp CXH CXL Cc Rc}
          {RD17 RD16 RD15 RD14 RD13 RD12 RD11 RD10 RD9 RD8 RD7 RD6 RD5 RD4 RD3
           RD2 RD1 RD0}
    }

    # Trunk field of every net that runs in more than one channel. F1 and F2
    # move in opposite directions, so their trunks and tracks are kept apart
    # to avoid coupling that slows the fold nodes twice over.
    variable fields {
        left  {VDD VSS NB PB PC replica}
        spine {IBIAS F1 SENSE TAPL F2 D1 OUT XL lowmirror XH highmirror TAPH}
        right {DIV9}
    }
    variable apart {F1 F2}

    # Slow nodes of the skip comparator, drawn in metal 1 lanes just above
    # their row instead of on channel tracks, because each fF on ZS adds
    # about 1 ns to the skip decision. ZS and trip lie at the two ends of the
    # stack, because TRIP swings a volt against tens of mV on ZS and any
    # coupling between them acts as Miller capacitance.
    variable lanes {ZS DS tripbar trip}

    # Ports in the order of the schematic's subcircuit line
    variable ports {INP INN OUT SKIP VDD VSS IBIAS}

    # Track and trunk pitch, lane pitch, the first track above its row
    # without lanes and above a row of capacitors (their top plate pads),
    # the space from a channel to the next row and from a row to a trunk
    # field, in um
    variable pitch    0.8
    variable step     0.6
    variable rise     1.6
    variable lift     3.4
    variable clear    2.0
    variable margin   1.5

    # Longest resistor segment, segment pitch of the snake, and the length
    # that Magic loses at the ends and adds at each inner bend, in um
    variable segment  45.0
    variable stride   0.83
    variable ends     4.03
    variable bend     0.13

    # Devices drawn so far
    variable staged   0
}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
proc amplifier::quantize {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc amplifier::rect {layers x1 y1 x2 y2} {
    box values [quantize [expr {min($x1, $x2)}]]um \
        [quantize [expr {min($y1, $y2)}]]um \
        [quantize [expr {max($x1, $x2)}]]um \
        [quantize [expr {max($y1, $y2)}]]um
    foreach layer $layers {
        paint $layer
    }
}

# Metal pads run 0.03 um past the via in y, the overlap that one direction
# needs
proc amplifier::via1 {x y} {
    rect {m1 m2} [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc amplifier::via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc amplifier::bbox {name} {
    select cell $name
    units microns
    set box [box values]
    select clear
    return $box
}

# ------------------------------------------------------------------------------
# Device geometry
# ------------------------------------------------------------------------------
# Finger count from the edge and gate nets, which alternate
proc amplifier::fingers {nets} {
    set count [llength $nets]
    if {$count < 3 || $count % 2 == 0} {
        error "nets '$nets' do not alternate edge, gate, edge"
    }
    expr {($count - 1) / 2}
}

# x of finger edge k (0 to nf) and of gate k (0 to nf - 1) from the centre
proc amplifier::edge_x {l nf k} {
    expr {($k - $nf / 2.0) * ($l + 0.29)}
}

proc amplifier::gate_x {l nf k} {
    expr {($k + 0.5 - $nf / 2.0) * ($l + 0.29)}
}

# Even segment count and segment length that give a snake of the total
# length, so that both ends lie on one side
proc amplifier::segments {length} {
    variable segment
    variable ends
    variable bend
    if {![string is double -strict $length] || $length <= 0} {
        error "resistor length '$length' is not a positive length in um"
    }
    set count [expr {2 * int(ceil(($length + $ends) / (2.0 * $segment)))}]
    list $count [expr {($length + $ends - $bend * ($count - 2)) / $count}]
}

# ------------------------------------------------------------------------------
# Device placement
# ------------------------------------------------------------------------------
# Draws a device with the kit's generator, below the cell so that no two
# copies of one cell land on each other, and returns its size
proc amplifier::generate {name kind w l nets} {
    variable kinds
    variable staged
    if {![dict exists $kinds $kind]} {
        error "unknown device kind '$kind'"
    }
    foreach value [list $w $l] {
        if {![string is double -strict $value] || $value <= 0} {
            error "'$value' is not a length in um"
        }
    }
    set cell sky130::[dict get $kinds $kind cell]
    incr staged
    box values 0 [expr {-1000 - 60 * $staged}]um 0 [expr {-1000 - 60 * $staged}]um
    switch $kind {
        nfet - pfet {
            # Gates are contacted at the top only, the side of the channel
            magic::gencell $cell $name w $w l $l nf [fingers $nets] m 1 \
                botc 0 guard 1 viagl 100 viagr 0 viagt 0 viagb 0
        }
        res {
            # Turned upside down so that both ends face the channel
            lassign [segments $l] count length
            magic::gencell $cell $name w $w l [quantize $length] m 1 \
                nx $count snake 1 guard 1 viagl 100 viagr 0 viagt 0 viagb 0
            select cell $name
            upsidedown
            select clear
        }
        cap {
            magic::gencell $cell $name w $w l $l m 1 nx 1 ny 1
        }
    }
    lassign [bbox $name] x1 y1 x2 y2
    list [expr {$x2 - $x1}] [expr {$y2 - $y1}]
}

proc amplifier::place {name left top} {
    lassign [bbox $name] x1 y1 x2 y2
    select cell $name
    move to [quantize $left]um [quantize [expr {$top - ($y2 - $y1)}]]um
    select clear
    bbox $name
}

# Space between neighbours: wells of one net and transistors in the
# substrate abut, other wells keep the high-voltage well spacing. Resistors
# stand 0.2 um apart, because where abutting snakes of unequal length end,
# Magic fills the gap between their implant marks with a notch that breaks
# the 0.84 um implant spacing.
proc amplifier::gap {first second} {
    lassign $first kind1 body1
    lassign $second kind2 body2
    if {"cap" in [list $kind1 $kind2]} {
        return 1.5
    }
    if {"res" in [list $kind1 $kind2]} {
        return 0.2
    }
    if {$kind1 ne "pfet" && $kind2 ne "pfet"} {
        return 0.0
    }
    if {$kind1 eq $kind2 && $body1 eq $body2} {
        return 0.0
    }
    return 2.0
}

# ------------------------------------------------------------------------------
# Terminals
# ------------------------------------------------------------------------------
# Each terminal is {net x y}, a via on metal 2 from which a stub rises to
# its track.
proc amplifier::terminals {kind w l nets body box} {
    variable kinds
    variable stride
    lassign $box x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set result {}
    switch $kind {
        nfet - pfet {
            set nf [fingers $nets]
            set strip [expr {$y2 - [dict get $kinds $kind strip]}]
            set pad [expr {$y2 - [dict get $kinds $kind pad]}]
            for {set k 0} {$k <= $nf} {incr k} {
                set x [expr {$cx + [edge_x $l $nf $k]}]
                rect m1 [expr {$x - 0.13}] [expr {$strip - 0.35}] [expr {$x + 0.13}] [expr {$strip - 0.03}]
                via1 $x [expr {$strip - 0.19}]
                lappend result [list [lindex $nets [expr {2 * $k}]] $x [expr {$strip - 0.19}]]
            }
            for {set k 0} {$k < $nf} {incr k} {
                set x [expr {$cx + [gate_x $l $nf $k]}]
                rect m1 [expr {$x - 0.13}] $pad [expr {$x + 0.13}] [expr {$pad + 0.6}]
                via1 $x [expr {$pad + 0.4}]
                lappend result [list [lindex $nets [expr {2 * $k + 1}]] $x [expr {$pad + 0.4}]]
            }
        }
        res {
            lassign [segments $l] count
            set reach [expr {($count - 1) / 2.0 * $stride}]
            foreach net $nets x [list [expr {$cx - $reach}] [expr {$cx + $reach}]] {
                rect m1 [expr {$x - 0.175}] [expr {$y2 - 2.9}] [expr {$x + 0.175}] [expr {$y2 - 0.92}]
                rect mcon [expr {$x - 0.085}] [expr {$y2 - 2.6}] [expr {$x + 0.085}] [expr {$y2 - 2.2}]
                via1 $x [expr {$y2 - 1.3}]
                lappend result [list $net $x [expr {$y2 - 1.3}]]
            }
        }
        cap {
            lassign $nets top bottom

            # Top plate: metal 4 up past the bottom plate at the plate's full
            # width, because a narrow neck on wide metal breaks the wide
            # spacing rule, then down to metal 2 through a metal 3 pad held
            # 1.34 um off the plate
            set plate [expr {$x1 + 0.395}]
            rect m4 $plate [expr {$y2 - 0.9}] [expr {$plate + $w - 0.39}] [expr {$y2 + 1.7}]
            set x [expr {$plate + ($w - 0.39) / 2.0}]
            rect m3 [expr {$x - 0.3}] [expr {$y2 + 1.2}] [expr {$x + 0.3}] [expr {$y2 + 2.5}]
            rect via3 [expr {$x - 0.16}] [expr {$y2 + 1.3}] [expr {$x + 0.16}] [expr {$y2 + 1.62}]
            via2 $x [expr {$y2 + 2.15}]
            lappend result [list $top $x [expr {$y2 + 2.15}]]

            # Bottom plate, between the top plate and its own via strip
            set x [expr {$x2 - 1.04}]
            via2 $x [expr {$y2 - 0.45}]
            lappend result [list $bottom $x [expr {$y2 - 0.45}]]
        }
    }
    if {$body ne ""} {
        lassign [dict get $kinds $kind ring] inset drop
        set x [expr {$x1 + $inset}]
        set y [expr {$y2 - $drop - 0.25}]
        via1 $x $y
        lappend result [list $body $x $y]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# Places the devices of one row side by side with their tops at top, from
# start towards direction (1 or -1), and returns their terminals
proc amplifier::row {parts names start direction top} {
    set x $start
    set previous {}
    set result {}
    foreach name $names {
        lassign [dict get $parts $name] kind w l nets body size
        if {$previous ne ""} {
            set x [expr {$x + $direction * [gap $previous [list $kind $body]]}]
        }
        set left [expr {$direction > 0 ? $x : $x - [lindex $size 0]}]
        lappend result {*}[terminals $kind $w $l $nets $body [place $name $left $top]]
        set x [expr {$x + $direction * [lindex $size 0]}]
        set previous [list $kind $body]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Track order
# ------------------------------------------------------------------------------
# Moves the later of two nets that would take neighbouring tracks to the far
# end of the list, so that at least one other track lies between them
proc amplifier::separate {nets pair} {
    set first [lsearch -exact $nets [lindex $pair 0]]
    set second [lsearch -exact $nets [lindex $pair 1]]
    if {$first < 0 || $second < 0 || abs($first - $second) != 1 || [llength $nets] < 3} {
        return $nets
    }
    set later [expr {max($first, $second)}]
    set moved [lindex $nets $later]
    set rest [lreplace $nets $later $later]
    if {$later == [llength $rest]} {
        return [linsert $rest 0 $moved]
    }
    return [concat $rest [list $moved]]
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
proc amplifier::draw {cell} {
    variable devices
    variable rows
    variable fields
    variable ports
    variable lanes
    variable apart
    variable pitch
    variable step
    variable rise
    variable lift
    variable clear
    variable margin

    load $cell
    select top cell
    edit
    units microns

    # Devices, each drawn where the generator puts it
    set parts [dict create]
    foreach {name kind w l nets body} $devices {
        dict set parts $name [list $kind $w $l $nets $body \
            [generate $name $kind $w $l $nets]]
    }
    set placed {}
    foreach {row left right} $rows {
        lappend placed {*}$left {*}$right
    }
    if {[lsort $placed] ne [lsort [dict keys $parts]]} {
        error "the rows do not hold every device exactly once"
    }

    # Rows from the bottom up, each with its channel of tracks above it
    set spine [expr {2 * $margin + ([llength [dict get $fields spine]] - 1) * $pitch}]
    set fielded [concat {*}[dict values $fields]]
    set bottom 0.0
    set channels {}
    foreach {row left right} $rows {
        set tallest 0.0
        set kinds {}
        foreach name [concat $left $right] {
            set tallest [expr {max($tallest, [lindex [dict get $parts $name] 5 1])}]
            lappend kinds [lindex [dict get $parts $name] 0]
        }
        set top [expr {$bottom + $tallest}]
        set found [concat \
            [row $parts [lreverse $left] -$margin -1 $top] \
            [row $parts $right [expr {$spine + $margin}] 1 $top]]

        # One track for each net. Nets that stay in the channel come first,
        # nearest the row, each group in the order of its leftmost terminal.
        set local {}
        set long {}
        foreach terminal [lsort -real -index 1 $found] {
            set net [lindex $terminal 0]
            if {$net in $local || $net in $long || $net in $lanes} {
                continue
            }
            if {$net in $fielded} {
                lappend long $net
            } else {
                lappend local $net
            }
        }
        set long [separate $long $apart]

        set count 0
        foreach net $lanes {
            if {[lsearch -index 0 $found $net] >= 0} {
                incr count
            }
        }
        set y [expr {$top + max($rise, 0.4 + $count * $step)}]
        if {"cap" in $kinds} {
            set y [expr {max($y, $top + $lift)}]
        }
        set tracks [dict create]
        foreach net [concat $local $long] {
            dict set tracks $net $y
            set y [expr {$y + $pitch}]
        }
        lappend channels [list $row $tracks $found $top]
        set bottom [expr {$y - $pitch + 0.2 + $clear}]
    }

    # Trunk columns beside the rows and in the spine
    select top cell
    lassign [box values] west south east north
    select clear
    set trunks [dict create]
    foreach {field names} $fields {
        foreach net $names {
            set index [lsearch $names $net]
            switch $field {
                left  {set x [expr {$west - $margin - $index * $pitch}]}
                spine {set x [expr {$margin + $index * $pitch}]}
                right {set x [expr {$east + $margin + $index * $pitch}]}
            }
            if {[dict exists $trunks $net]} {
                error "net '$net' has two trunk fields"
            }
            dict set trunks $net $x
        }
    }

    # Stubs up from every terminal, then the tracks
    set heights [dict create]
    set labels [dict create]
    foreach channel $channels {
        lassign $channel row tracks found top

        # Metal 1 lanes
        set y [expr {$top + 0.4}]
        foreach net $lanes {
            set xs {}
            foreach terminal $found {
                lassign $terminal name x start
                if {$name eq $net} {
                    rect m2 [expr {$x - 0.1}] $start [expr {$x + 0.1}] $y
                    via1 $x $y
                    lappend xs $x
                }
            }
            if {![llength $xs]} {
                continue
            }
            if {[dict exists $labels $net] || $net in $fielded || [llength $xs] < 2} {
                error "lane net '$net' must have two terminals in one row"
            }
            # The name goes in the widest space between two vias
            set xs [lsort -real $xs]
            set space 0.0
            foreach one [lrange $xs 0 end-1] next [lrange $xs 1 end] {
                if {$next - $one > $space} {
                    set space [expr {$next - $one}]
                    set middle [expr {($one + $next) / 2.0}]
                }
            }
            if {$space < 1.3} {
                error "lane net '$net' has no room for its name"
            }
            dict set labels $net [list [expr {$middle - 0.4}] $y m1]
            rect m1 [expr {[lindex $xs 0] - 0.13}] [expr {$y - 0.13}] \
                [expr {[lindex $xs end] + 0.13}] [expr {$y + 0.13}]
            set y [expr {$y + $step}]
        }
        foreach net [dict keys $tracks] {
            set y [dict get $tracks $net]
            set xs {}
            foreach terminal $found {
                lassign $terminal name x start
                if {$name eq $net} {
                    rect m2 [expr {$x - 0.1}] $start [expr {$x + 0.1}] $y
                    via2 $x $y
                    lappend xs $x
                }
            }
            if {[dict exists $trunks $net]} {
                lappend xs [dict get $trunks $net]
                dict lappend heights $net $y
            } elseif {[dict exists $labels $net]} {
                error "net '$net' leaves channel $row but has no trunk"
            } elseif {[llength $xs] < 2} {
                error "net '$net' has one terminal only"
            }
            set low [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
            set high [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
            if {![dict exists $labels $net]} {
                set low [expr {$low - 1.6}]
                dict set labels $net [list [expr {$low + 0.2}] $y m3]
            }
            rect m3 $low [expr {$y - 0.2}] $high [expr {$y + 0.2}]
        }
    }

    # Trunks
    dict for {net ys} $heights {
        set x [dict get $trunks $net]
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        rect m2 [expr {$x - 0.15}] [expr {$low - 0.2}] [expr {$x + 0.15}] [expr {$high + 0.2}]
        foreach y $ys {
            via2 $x $y
        }
    }

    # Ports, made in the order of the schematic's subcircuit line because
    # Magic numbers them in that order, then the names of inner nets that
    # the schematic names
    foreach net $ports {
        if {![dict exists $labels $net]} {
            error "port '$net' has no track"
        }
        lassign [dict get $labels $net] x y layer
        rect $layer $x [expr {$y - 0.13}] [expr {$x + 0.8}] [expr {$y + 0.13}]
        label $net center $layer
        port make
    }
    dict for {net place} $labels {
        if {$net ni $ports && [string is upper [string index $net 0]]} {
            lassign $place x y layer
            rect $layer $x [expr {$y - 0.13}] [expr {$x + 0.8}] [expr {$y + 0.13}]
            label $net center $layer
        }
    }

    select top cell
    writeall force $cell {*}[cellname list children $cell]
}

# ------------------------------------------------------------------------------
# Batch entry
# ------------------------------------------------------------------------------
# Magic reads a script named on its command line one line at a time, so the
# Makefile feeds "source" and this call on standard input instead.
proc amplifier::build {cell} {
    if {[catch {draw $cell} message]} {
        puts stderr "rectreg_amplifier: $message"
        exit 1
    }
    gds write $cell
    quit -noprompt
}
