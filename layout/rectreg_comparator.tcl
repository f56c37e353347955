# ==============================================================================
# rectreg_comparator.tcl  Magic layout of the comparator and gate driver
# ==============================================================================

namespace eval comparator {
    # Generator cell, then the top of the diffusion contacts, the bottom of
    # the gate contacts and the guard ring's metal 1 (in from the left and
    # down from the top), measured from the top left corner of the cell in um
    variable kinds {
        nfet {cell sky130_fd_pr__nfet_g5v0d10v5    strip 1.35  pad 1.100  ring {0.325 0.41}}
        pfet {cell sky130_fd_pr__pfet_g5v0d10v5    strip 1.55  pad 1.255  ring {0.475 0.56}}
        res  {cell sky130_fd_pr__res_high_po_0p35  strip 0     pad 0      ring {0.265 0.35}}
        cap  {cell sky130_fd_pr__cap_mim_m3_1      strip 0     pad 0      ring {}}
    }

    # Transistors with their total width. Finger edges alternate source and
    # drain from the left. Lower-case nets are the schematic's unnamed ones.
    # MA is drawn as four 2 um fingers and MB as twenty, so that each finger
    # matches its reference diode MR1 or MR2.
    #  name   kind  w     l     nf  source   gate     drain    body
    variable transistors {
        MBD    nfet  2     2     1   VSS      IBIAS    IBIAS    VSS
        MS1    nfet  8     2     4   VSS      IBIAS    NG1      VSS
        MS2    nfet  0.67  2     1   VSS      IBIAS    NGA      VSS
        MS3    nfet  8     2     4   VSS      IBIAS    XA       VSS
        MS4    nfet  9     2     3   VSS      IBIAS    NG2      VSS
        MS5    nfet  2     2     1   VSS      IBIAS    pb       VSS
        MS6    nfet  40    1     4   VSS      IBIAS    zs       VSS
        MS8    nfet  1     2     1   VSS      IBIAS    ZB       VSS
        MSW    nfet  8     0.5   1   zs       ON       ZB       VSS
        MPBD   pfet  4     1     1   VDD      pb       pb       VDD
        MPOF   pfet  8     1     1   VDD      pb       NGB      VDD
        MT     nfet  4     1     1   ts       VCTRL    pt       VSS
        MPTD   pfet  4     1     1   VDD      pt       pt       VDD
        MPTM   pfet  4     1     1   VDD      pt       NGA      VDD
        MR1    pfet  2     0.5   1   VOUT     NG1      NG1      VOUT
        MA     pfet  8     0.5   4   VIN      NGA      za       VIN
        MCA    nfet  4     0.5   1   XA       VDD      za       VSS
        MXAP   pfet  1     2     1   VDD      XA       XAB      VDD
        MXAN   nfet  8     0.5   2   VSS      XA       XAB      VSS
        MR2    pfet  2     0.5   1   VOUT     NG2      NG2      VOUT
        MB     pfet  40    0.5   20  VIN      NGB      ZB       W
        MZP    pfet  6     0.5   1   W        ZB       ZD       W
        MZN    nfet  0.5   1     1   VSS      ZB       ZD       VSS
        MZF1   nfet  2     0.5   1   zfm      ZD       ZB       VSS
        MZF2   nfet  2     0.5   1   VSS      TA       zfm      VSS
        MRDP   pfet  1     0.5   1   VDD      READY    RDYB     VDD
        MRDN   nfet  1     0.5   1   VSS      READY    RDYB     VSS
        MSKP   pfet  1     0.5   1   VDD      SKIP     SKIPB    VDD
        MSKN   nfet  1     0.5   1   VSS      SKIP     SKIPB    VSS
        MRAN   nfet  1     0.5   1   VSS      VIN      RN       VSS
        MRAL   pfet  0.5   2     1   VDD      VIN      RN       VDD
        MRNP   pfet  1     0.5   1   VDD      RN       RNB      VDD
        MRNN   nfet  1     0.5   1   VSS      RN       RNB      VSS
        MAD1   nfet  2     0.5   1   am       RN       armb     VSS
        MAD2   nfet  2     0.5   1   VSS      SKIPB    am       VSS
        MAU2   pfet  2     0.5   1   VDD      SKIPB    au       VDD
        MAU1   pfet  2     0.5   1   au       RNB      armb     VDD
        MAU3   pfet  2     0.5   1   VDD      ONB      armb     VDD
        MARP   pfet  1     0.5   1   VDD      armb     ARM      VDD
        MARN   nfet  1     0.5   1   VSS      armb     ARM      VSS
        MAKP   pfet  0.5   4     1   VDD      ARM      armb     VDD
        MAKN   nfet  0.5   4     1   VSS      ARM      armb     VSS
        MFE1   pfet  1     0.5   1   VDD      ARM      feb      VDD
        MFE2   pfet  1     0.5   1   VDD      RNB      feb      VDD
        MFE3   pfet  1     0.5   1   VDD      READY    feb      VDD
        MFE4   nfet  2     0.5   1   fem1     ARM      feb      VSS
        MFE5   nfet  2     0.5   1   fem2     RNB      fem1     VSS
        MFE6   nfet  2     0.5   1   VSS      READY    fem2     VSS
        MOU1   pfet  4     0.5   1   VDD      XAB      oa       VDD
        MOU2   pfet  4     0.5   1   oa       feb      ON       VDD
        MOD1   nfet  4     0.5   1   od       ZD       ON       VSS
        MOD2   nfet  4     0.5   1   VSS      TA       od       VSS
        MOD3   nfet  2     0.5   1   VSS      RN       ON       VSS
        MOD4   nfet  2     0.5   1   VSS      RDYB     ON       VSS
        MONP   pfet  2     0.5   1   VDD      ON       ONB      VDD
        MONN   nfet  1     0.5   1   VSS      ON       ONB      VSS
        MOKP   pfet  0.5   1     1   VDD      ONB      ON       VDD
        MOKN   nfet  0.5   1     1   VSS      ONB      ON       VSS
        MB1P   pfet  0.5   0.5   1   VDD      ONB      d1       VDD
        MB1N   nfet  1     0.5   1   VSS      ONB      d1       VSS
        MB2P   pfet  1     0.5   1   VDD      d1       ONDB     VDD
        MB2N   nfet  1     0.5   1   VSS      d1       ONDB     VSS
        MB3P   pfet  0.5   1     1   VDD      ONDB     d2       VDD
        MB3N   nfet  1     0.5   1   VSS      ONDB     d2       VSS
        MB4P   pfet  1     0.5   1   VDD      d2       OND2B    VDD
        MB4N   nfet  1     0.5   1   VSS      d2       OND2B    VSS
        MSU1   pfet  2     0.5   1   VDD      ONB      su       VDD
        MSU2   pfet  2     0.5   1   su       ZD       seen     VDD
        MSD    nfet  2     0.5   1   VSS      ONB      seen     VSS
        MSIP   pfet  1     0.5   1   VDD      seen     seenb    VDD
        MSIN   nfet  1     0.5   1   VSS      seen     seenb    VSS
        MSEKP  pfet  0.5   1     1   VDD      seenb    seen     VDD
        MSEKN  nfet  0.5   1     1   VSS      seenb    seen     VSS
        MTU1   pfet  2     0.5   1   VDD      ONDB     tu       VDD
        MTU2   pfet  2     0.5   1   tu       seenb    TA       VDD
        MTU3   pfet  2     0.5   1   VDD      OND2B    TA       VDD
        MTD    nfet  2     0.5   1   VSS      ONB      TA       VSS
        MTIP   pfet  1     0.5   1   VDD      TA       tab      VDD
        MTIN   nfet  1     0.5   1   VSS      TA       tab      VSS
        MTKP   pfet  0.5   4     1   VDD      tab      TA       VDD
        MTKN   nfet  0.5   4     1   VSS      tab      TA       VSS
        MNXP1  pfet  2     0.5   1   VDD      ON       ngx      VDD
        MNXP2  pfet  2     0.5   1   VDD      READY    ngx      VDD
        MNXN1  nfet  4     0.5   1   nxm      ON       ngx      VSS
        MNXN2  nfet  4     0.5   1   VSS      READY    nxm      VSS
        MNGP   pfet  6     0.5   1   VDD      ngx      NG2D     VDD
        MNGN   nfet  4     0.5   1   VSS      ngx      NG2D     VSS
        MNF1   nfet  6     0.5   1   nfm      ZD       NG2D     VSS
        MNF2   nfet  6     0.5   1   VSS      TA       nfm      VSS
        MEP1   pfet  4     0.5   1   VDD      ON       em       VDD
        MEP2   pfet  4     0.5   1   em       RDYB     ENPB     VDD
        MEN1   nfet  2     0.5   1   VSS      ON       ENPB     VSS
        MEN2   nfet  2     0.5   1   VSS      RDYB     ENPB     VSS
        MEIP   pfet  2     0.5   1   VDD      ENPB     enp      VDD
        MEIN   nfet  1     0.5   1   VSS      ENPB     enp      VSS
        MLS1   nfet  4     0.5   1   VSS      enp      pgb      VSS
        MLS2   nfet  4     0.5   1   VSS      ENPB     PG       VSS
        MLP1   pfet  2     0.5   1   W        pgb      PG       W
        MLP2   pfet  1     1     1   W        PG       pgb      W
        MLD1   pfet  0.5   2     1   W        VDD      PG       W
        MFU    pfet  2     0.5   1   VDD      ONB      FIRED    VDD
        MFDN   nfet  2     0.5   1   VSS      RN       FIRED    VSS
        MFIP   pfet  1     0.5   1   VDD      FIRED    firedb   VDD
        MFIN   nfet  1     0.5   1   VSS      FIRED    firedb   VSS
        MFKP   pfet  0.5   4     1   VDD      firedb   FIRED    VDD
        MFKN   nfet  0.5   4     1   VSS      firedb   FIRED    VSS
        MEF1   pfet  1     0.5   1   VDD      FIRED    EFB      VDD
        MEF2   pfet  1     0.5   1   VDD      ONB      EFB      VDD
        MEF3   pfet  1     0.5   1   VDD      READY    EFB      VDD
        MEF4   nfet  2     0.5   1   efm1     FIRED    EFB      VSS
        MEF5   nfet  2     0.5   1   efm2     ONB      efm1     VSS
        MEF6   nfet  2     0.5   1   VSS      READY    efm2     VSS
        MEFP   pfet  2     0.5   1   VDD      EFB      ef       VDD
        MEFN   nfet  1     0.5   1   VSS      EFB      ef       VSS
        MLF1   nfet  4     0.5   1   VSS      ef       PGF      VSS
        MLF2   nfet  4     0.5   1   VSS      EFB      pgfb     VSS
        MLQ1   pfet  1     1     1   W        pgfb     PGF      W
        MLQ2   pfet  1     1     1   W        PGF      pgfb     W
        MLD2   pfet  0.5   2     1   W        VDD      PGF      W
        MQF1   nfet  16    0.5   2   qfm      ZD       PGF      VSS
        MQF2   nfet  16    0.5   2   VSS      TA       qfm      VSS
        MLG1   nfet  8     0.5   1   VSS      ON       FDG      VSS
        MLG2   nfet  8     0.5   1   VSS      ONB      fdgb     VSS
        MLH1   pfet  1     1     1   W        fdgb     FDG      W
        MLH2   pfet  1     1     1   W        FDG      fdgb     W
        MLD3   pfet  0.5   2     1   W        VDD      FDG      W
        MPF    pfet  120   0.5   12  VDD      PGF      GATE     W
        MPH    pfet  10    0.5   1   W        PG       GATE     W
        MNF    nfet  12    0.5   2   VSS      NG2D     GATE     VSS
        MFD    pfet  20    0.5   2   VIN      GATE     W        W
        MFE    pfet  60    0.5   6   VIN      FDG      W        W
        MWX    pfet  80    0.5   8   VDD      PGF      W        W
        MHRN   nfet  1     0.5   1   hr1      VDD      VDD      VSS
        MHRP   pfet  2     0.5   1   hr1      vc       vc       hr1
        MHRS   nfet  0.5   20    1   VSS      RDYB     vc       VSS
        MHN    nfet  10    0.5   1   GATE     RDYB     VDD      VSS
        MHP    pfet  20    0.5   2   GATE     vc       hm       W
        MHS    nfet  10    0.5   1   VSS      RDYB     hm       VSS
        MPX1   pfet  1     1     1   W        VDD      xs       W
        MNX1   nfet  4     0.5   1   VSS      READY    xs       VSS
        MNX2   nfet  0.5   8     1   VSS      VDD      xs       VSS
        MXT    nfet  10    0.5   1   VSS      xs       GATE     VSS
    }

    # Resistors list their two ends and their length, capacitors their top
    # and bottom plates and their side, all in um
    #  name  kind  size   nets
    variable passives {
        RT    res   705    {VSS ts}
        RGA   res   360    {NGA NG1}
        RGB   res   25.5   {NGB NG2}
        CIB   cap   22.4   {IBIAS VSS}
        CN1   cap   10     {NG1 VOUT}
        CNA   cap   10     {NGA VOUT}
        CN2   cap   22.4   {NG2 VOUT}
        CNB   cap   31.6   {NGB VOUT}
        CBL   cap   5      {d1 VSS}
        CTO   cap   5      {d2 VSS}
    }

    # Rows from the bottom up, each split by the spine into the devices to
    # its left and those to its right, in order from left to right. The
    # sense node ZB, the detector output ZD and the pull-up gate PGF stay
    # beside the spine, because each fF of wiring on ZB or ZD adds 8 to
    # 14 ps to the turn-off delay. The bias mirrors share one row. MR1
    # stands beside MA and MR2 beside MB, with the two reference diodes in
    # one well between them. The capacitors stand beside the transistors,
    # not over them, because the kit's rule capm.10 keeps a MIM plate off
    # every edge of diffusion, poly, li and metal 1.
    variable rows {
        {CNB CN2 CN1 CNA CIB RT MT MPTD MPTM MPBD MPOF}
        {MA MR1 MR2 MB MZP MZN MZF1 MZF2 MSW MS8 MS6 MS4 MS5 MS2 MBD MS1 MS3
         MCA MXAN MXAP RGB RGA}

        {MHRS MFU MFIP MFKP MEF1 MEF2 MEF3 MEFP MNXP1 MNXP2 MNGP MFDN MFIN
         MFKN MEF4 MEF5 MEF6 MEFN MNXN1 MNXN2 MNGN MHS MHRN MPX1 MNX2 MNX1 MXT
         MHN MNF MNF2 MNF1 MOD2 MOD1 MSD MSIN MSEKN MSEKP MSIP MSU1 MSU2}
        {MQF1 MQF2 MLF1 MLF2 MLQ1 MLQ2 MLD2 MWX MPF MPH MFD MFE MHP MLH1 MLH2
         MLD3 MLP1 MLP2 MLD1 MLG1 MLG2 MLS2 MLS1 MEIN MEN1 MEN2 MEIP MEP1 MEP2
         MHRP}

        {MRAL MRDP MSKP MRNP MRDN MSKN MRAN MRNN MAD1 MAD2 MARN MAKN MAU2 MAU1
         MAU3 MARP MAKP MFE1 MFE2 MFE3 MOU1 MOU2 MONP MOKP MFE4 MFE5 MFE6 MONN
         MOKN MOD3 MOD4}
        {MTD MTIN MTKN MB1N MB2N MB3N MB4N CBL CTO MB1P MB2P MB3P MB4P MTU1
         MTU2 MTU3 MTIP MTKP}
    }

    # Trunk field, left of the rows or in the spine, of every net that runs
    # in more than one channel
    variable fields {
        left  {VDD VSS}
        spine {RDYB READY RN ONB seenb TA ON XAB VIN W ZD}
    }

    # Ports in the order of the schematic's subcircuit line, and the device
    # beside which a port's name is placed where that matters
    variable ports   {VIN VOUT VDD VSS W IBIAS VCTRL SKIP READY GATE}
    variable anchors {GATE MPF W MWX}

    # Nets of the turn-off edge and the turn-on sense node, which take the
    # tracks nearest their row
    variable critical {ZB ZD PGF GATE XA}

    # Track and trunk pitch, the first track above its row, the drop of a
    # capacitor below the top of its row (which keeps its top plate pad
    # under the channel), the space from a channel to the next row and from
    # a row to a trunk field, in um
    variable pitch    0.8
    variable rise     1.6
    variable sink     2.0
    variable clear    2.0
    variable margin   1.5

    # Longest resistor segment, segment pitch of the snake, and the length
    # that Magic loses at the ends and adds at each inner bend, in um
    variable segment  30.0
    variable stride   0.83
    variable ends     4.03
    variable bend     0.13

    # Devices drawn so far
    variable staged   0
}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
proc comparator::quantize {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc comparator::rect {layers x1 y1 x2 y2} {
    box values [quantize [expr {min($x1, $x2)}]]um \
        [quantize [expr {min($y1, $y2)}]]um \
        [quantize [expr {max($x1, $x2)}]]um \
        [quantize [expr {max($y1, $y2)}]]um
    foreach layer $layers {
        paint $layer
    }
}

proc comparator::via1 {x y} {
    rect {m1 m2} [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc comparator::via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc comparator::bbox {name} {
    select cell $name
    units microns
    set box [box values]
    select clear
    return $box
}

# ------------------------------------------------------------------------------
# Device geometry
# ------------------------------------------------------------------------------
# Nets of the finger edges and gates from left to right, which alternate
proc comparator::nets {nf source gate drain} {
    if {![string is integer -strict $nf] || $nf < 1} {
        error "finger count '$nf' is not a positive integer"
    }
    set result [list $source]
    for {set k 1} {$k <= $nf} {incr k} {
        lappend result $gate [expr {$k % 2 ? $drain : $source}]
    }
    return $result
}

# x of finger edge k (0 to nf) and of gate k (0 to nf - 1) from the centre
proc comparator::edge_x {l nf k} {
    expr {($k - $nf / 2.0) * ($l + 0.29)}
}

proc comparator::gate_x {l nf k} {
    expr {($k + 0.5 - $nf / 2.0) * ($l + 0.29)}
}

# Even segment count and segment length that give a snake of the total
# length, so that both ends lie on one side
proc comparator::segments {length} {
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
# copies of one cell land on each other, and returns its size. A MOS device
# takes its width per finger.
proc comparator::generate {name kind w l nf} {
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
            magic::gencell $cell $name w $w l $l nf $nf m 1 \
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
            # The generator stops at 30 um unless told otherwise, and CNB
            # is 31.6 um on a side
            magic::gencell $cell $name w $w l $l m 1 nx 1 ny 1 wmax 40 lmax 40
        }
    }

    # The generator names a cell by a 30-bit hash of its parameters and
    # reuses any cell of that name. Two parameter sets of this cell collide
    # (MCA was given the 8 um, two-finger cell of MQF1), so every device
    # gets a cell of its own name.
    cellname rename [instance list celldef $name] rectreg_comparator_$name
    lassign [bbox $name] x1 y1 x2 y2
    list [expr {$x2 - $x1}] [expr {$y2 - $y1}]
}

proc comparator::place {name left top} {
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
proc comparator::gap {first second} {
    lassign $first kind1 body1
    lassign $second kind2 body2
    if {"cap" in [list $kind1 $kind2]} {
        return 1.5
    }
    if {"res" in [list $kind1 $kind2]} {
        return [expr {$kind1 eq $kind2 ? 0.2 : 1.5}]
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
# its track. Two neighbouring contacts of one net closer than a stub pitch
# (a diode at L = 0.5 um) are joined in metal 2 and raise one stub.
proc comparator::terminals {kind w l nets body box} {
    variable kinds
    variable stride
    lassign $box x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set result {}
    switch $kind {
        nfet - pfet {
            set nf [expr {([llength $nets] - 1) / 2}]
            set strip [expr {$y2 - [dict get $kinds $kind strip]}]
            set pad [expr {$y2 - [dict get $kinds $kind pad]}]
            set contacts {}
            for {set k 0} {$k <= $nf} {incr k} {
                set x [expr {$cx + [edge_x $l $nf $k]}]
                rect m1 [expr {$x - 0.13}] [expr {$strip - 0.35}] [expr {$x + 0.13}] [expr {$strip - 0.03}]
                via1 $x [expr {$strip - 0.19}]
                lappend contacts [list [lindex $nets [expr {2 * $k}]] $x [expr {$strip - 0.19}]]
            }

            # The gates of a device are joined by a metal 1 bar across their
            # contacts and raise one stub from the middle, because a stub on
            # every finger couples the gate net to the drain stubs between
            set middle [expr {$nf / 2}]
            for {set k 0} {$k < $nf} {incr k} {
                set x [expr {$cx + [gate_x $l $nf $k]}]
                rect m1 [expr {$x - 0.13}] $pad [expr {$x + 0.13}] [expr {$pad + 0.6}]
                if {$k == $middle} {
                    via1 $x [expr {$pad + 0.4}]
                    lappend contacts [list [lindex $nets [expr {2 * $k + 1}]] $x [expr {$pad + 0.4}]]
                }
            }
            if {$nf > 1} {
                rect m1 [expr {$cx + [gate_x $l $nf 0] - 0.13}] [expr {$pad - 0.03}] \
                    [expr {$cx + [gate_x $l $nf [expr {$nf - 1}]] + 0.13}] [expr {$pad + 0.2}]
            }
            set previous {}
            foreach contact [lsort -real -index 1 $contacts] {
                lassign $contact net x y
                if {$previous ne ""} {
                    lassign $previous net0 x0 y0
                    if {$net eq $net0 && $x - $x0 < 0.6} {
                        rect m2 [expr {$x0 - 0.1}] [expr {min($y, $y0) - 0.16}] \
                            [expr {$x0 + 0.1}] [expr {max($y, $y0) + 0.16}]
                        rect m2 [expr {$x0 - 0.1}] [expr {$y - 0.16}] \
                            [expr {$x + 0.13}] [expr {$y + 0.16}]
                        set result [lreplace $result end end [list $net $x0 [expr {max($y, $y0)}]]]
                        set previous [list $net $x0 [expr {max($y, $y0)}]]
                        continue
                    }
                }
                lappend result $contact
                set previous $contact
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
# Width of one half row, the devices side by side with their gaps
proc comparator::extent {parts names} {
    set width 0.0
    set previous {}
    foreach name $names {
        lassign [dict get $parts $name] kind w l nets body size
        if {$previous ne ""} {
            set width [expr {$width + [gap $previous [list $kind $body]]}]
        }
        set width [expr {$width + [lindex $size 0]}]
        set previous [list $kind $body]
    }
    return $width
}

# Places the devices of one row side by side with their tops at top, from
# start towards direction (1 or -1), and returns their terminals
proc comparator::row {parts names start direction top} {
    variable sink
    set x $start
    set previous {}
    set result {}
    foreach name $names {
        lassign [dict get $parts $name] kind w l nets body size
        if {$previous ne ""} {
            set x [expr {$x + $direction * [gap $previous [list $kind $body]]}]
        }
        set left [expr {$direction > 0 ? $x : $x - [lindex $size 0]}]
        set drop [expr {$kind eq "cap" ? $sink : 0.0}]
        lappend result {*}[terminals $kind $w $l $nets $body \
            [place $name $left [expr {$top - $drop}]]]
        set x [expr {$x + $direction * [lindex $size 0]}]
        set previous [list $kind $body]
    }
    return $result
}

# Shares tracks between nets whose spans do not meet. Each span {net low
# high weight} goes on the lowest track where it stays 0.5 um clear of the
# spans already there, the heaviest first, so that nets with many stubs
# keep them short. Returns a dict of net to track index.
proc comparator::tracks {spans} {
    foreach span $spans {
        lassign $span net low high weight
        if {[llength $span] != 4 || ![string is double -strict $low] ||
                ![string is double -strict $high] ||
                ![string is double -strict $weight] || $low >= $high} {
            error "span '$span' is not a net, two ends and a weight"
        }
    }
    set taken {}
    set result [dict create]
    set order [lsort -real -decreasing -index 3 [lsort -real -index 1 $spans]]
    foreach span $order {
        lassign $span net low high weight
        if {[dict exists $result $net]} {
            error "net '$net' has two spans"
        }
        set index 0
        foreach intervals $taken {
            set free 1
            foreach {start end} $intervals {
                if {$low < $end + 0.5 && $high + 0.5 > $start} {
                    set free 0
                    break
                }
            }
            if {$free} {
                break
            }
            incr index
        }
        if {$index == [llength $taken]} {
            lappend taken [list $low $high]
        } else {
            lset taken $index [concat [lindex $taken $index] $low $high]
        }
        dict set result $net $index
    }
    return $result
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
proc comparator::draw {cell} {
    variable transistors
    variable passives
    variable rows
    variable fields
    variable ports
    variable anchors
    variable critical
    variable pitch
    variable rise
    variable sink
    variable clear
    variable margin

    load $cell
    select top cell
    edit
    units microns

    # Devices, each drawn where the generator puts it
    set parts [dict create]
    foreach {name kind w l nf source gate drain body} $transistors {
        set nets [nets $nf $source $gate $drain]
        set finger [expr {double($w) / $nf}]
        dict set parts $name [list $kind $finger $l $nets $body \
            [generate $name $kind $finger $l $nf]]
    }
    foreach {name kind size nets} $passives {
        switch $kind {
            res {dict set parts $name [list res 0.35 $size $nets VSS [generate $name res 0.35 $size 1]]}
            cap {dict set parts $name [list cap $size $size $nets {} [generate $name cap $size $size 1]]}
            default {error "unknown passive kind '$kind'"}
        }
    }
    set placed [concat {*}$rows]
    if {[lsort $placed] ne [lsort [dict keys $parts]]} {
        error "the rows do not hold every device exactly once"
    }

    # Trunk columns left of the rows and in the spine
    set spine [expr {2 * $margin + ([llength [dict get $fields spine]] - 1) * $pitch}]
    set west 0.0
    foreach {left right} $rows {
        set west [expr {min($west, -$margin - [extent $parts $left])}]
    }
    set trunks [dict create]
    foreach {field names} $fields {
        foreach net $names {
            set index [lsearch $names $net]
            switch $field {
                left    {set x [expr {$west - $margin - $index * $pitch}]}
                spine   {set x [expr {$margin + $index * $pitch}]}
                default {error "unknown trunk field '$field'"}
            }
            if {[dict exists $trunks $net]} {
                error "net '$net' has two trunk fields"
            }
            dict set trunks $net $x
        }
    }

    # Rows from the bottom up, each with its channel of tracks above it
    set bottom 0.0
    set heights [dict create]
    set labels [dict create]
    set channels [dict create]
    foreach {left right} $rows {
        set tallest 0.0
        foreach name [concat $left $right] {
            lassign [dict get $parts $name] kind w l nets body size
            set drop [expr {$kind eq "cap" ? $sink : 0.0}]
            set tallest [expr {max($tallest, [lindex $size 1] + $drop)}]
        }
        set top [expr {$bottom + $tallest}]
        set found [concat \
            [row $parts [lreverse $left] -$margin -1 $top] \
            [row $parts $right [expr {$spine + $margin}] 1 $top]]

        # Spans of the nets. A port's name goes on its track over the
        # nearest contact of its anchor device, or else in room added at the
        # left end of its lowest track.
        set points [dict create]
        foreach terminal $found {
            dict lappend points [lindex $terminal 0] [lindex $terminal 1]
        }
        set spans {}
        set names [dict create]
        dict for {net xs} $points {
            dict incr channels $net
            set contacts $xs
            if {[dict exists $trunks $net]} {
                lappend xs [dict get $trunks $net]
            } elseif {[llength $xs] < 2 && $net ni $ports} {
                error "net '$net' has one terminal only"
            }
            set low [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
            set high [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
            if {$net in $ports && ![dict exists $labels $net]} {
                if {![dict exists $anchors $net]} {
                    set low [expr {$low - 1.6}]
                    dict set names $net [expr {$low + 0.2}]
                } elseif {[dict get $anchors $net] in [concat $left $right]} {
                    lassign [bbox [dict get $anchors $net]] x1 y1 x2 y2
                    set centre [expr {($x1 + $x2) / 2.0}]
                    set spot {}
                    foreach x $contacts {
                        if {$x >= $x1 && $x <= $x2 &&
                                ($spot eq "" || abs($x - $centre) < abs($spot - $centre))} {
                            set spot $x
                        }
                    }
                    if {$spot eq ""} {
                        error "anchor of port '$net' has no contact on it"
                    }
                    set low [expr {min($low, $spot - 0.5)}]
                    set high [expr {max($high, $spot + 0.5)}]
                    dict set names $net [expr {$spot - 0.4}]
                }
            }
            set weight [llength $xs]
            if {$net in $critical} {
                set weight [expr {$weight + 1000}]
            }
            lappend spans [list $net $low $high $weight]
        }

        # Tracks, then the stubs up to them
        set base [expr {$top + $rise}]
        set assigned [tracks $spans]
        foreach span $spans {
            lassign $span net low high
            set y [expr {$base + [dict get $assigned $net] * $pitch}]
            foreach terminal $found {
                lassign $terminal name x start
                if {$name eq $net} {
                    rect m2 [expr {$x - 0.1}] $start [expr {$x + 0.1}] $y
                    via2 $x $y
                }
            }
            rect m3 $low [expr {$y - 0.2}] $high [expr {$y + 0.2}]
            if {[dict exists $trunks $net]} {
                dict lappend heights $net $y
            }
            if {[dict exists $names $net]} {
                dict set labels $net [list [dict get $names $net] $y]
            }
        }
        set count [expr {max(1, [tcl::mathfunc::max -1 {*}[dict values $assigned]] + 1)}]
        set bottom [expr {$base + ($count - 1) * $pitch + 0.2 + $clear}]
    }

    # Trunks
    dict for {net count} $channels {
        if {$count > 1 && ![dict exists $trunks $net]} {
            error "net '$net' runs in $count channels but has no trunk"
        }
    }
    dict for {net x} $trunks {
        if {![dict exists $heights $net] || [llength [dict get $heights $net]] < 2} {
            error "trunk net '$net' does not run in two channels"
        }
        set ys [dict get $heights $net]
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        rect m2 [expr {$x - 0.15}] [expr {$low - 0.2}] [expr {$x + 0.15}] [expr {$high + 0.2}]
        foreach y $ys {
            via2 $x $y
        }
    }

    # Ports, made in the order of the schematic's subcircuit line because
    # Magic numbers them in that order
    foreach net $ports {
        if {![dict exists $labels $net]} {
            error "port '$net' has no track"
        }
        lassign [dict get $labels $net] x y
        rect m3 $x [expr {$y - 0.13}] [expr {$x + 0.8}] [expr {$y + 0.13}]
        label $net center m3
        port make
    }

    select top cell
    writeall force
}

# ------------------------------------------------------------------------------
# Batch entry
# ------------------------------------------------------------------------------
# Magic reads a script named on its command line one line at a time, so the
# Makefile feeds "source" and this call on standard input instead.
proc comparator::build {cell} {
    if {[catch {draw $cell} message]} {
        puts stderr "rectreg_comparator: $message"
        exit 1
    }
    gds write $cell
    quit -noprompt
}
