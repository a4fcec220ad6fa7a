# ----------------------------------------------------------------------------
# asa.tcl  sense latch layout, matched core and output logic
# ----------------------------------------------------------------------------

namespace eval asa {

    # ========================================================================
    # Floor plan
    # ========================================================================
    # Drawn about the array's centre (x) and the block's centre line (y),
    # then shifted by (ox, oy) so that the lower-left corner sits at the
    # origin. From right to left: input array, line channel, core rows,
    # output logic.
    variable ox        53.5
    variable oy        18.7
    variable xleft    -53.5
    variable xright    11.2

    # vertical plan of the upper half, side 1 (the lower half is its mirror)
    # Zones G, B, A and C share one grid of metal3 levels from the centre
    # out: G array gates, B nfet gates (logic nfet sources and drains), A
    # nfet sources and drains, C pfet and logic gates. Zone D holds the pfet
    # sources and drains of the core, zone L those of the logic, whose pfet
    # row sits lower because its gates need fewer levels.
    variable pitch     0.68     ;# metal3 track pitch
    variable zone
    array set zone {G 0.9  B 0.9  A 0.9  C 0.9  D 12.85  L 11.85}
    variable arraylo   1.9      ;# array row, gate contacts toward the centre
    variable nrow      3.65     ;# nfet rows, diffusion edge nearest the centre
    variable prow      9.8      ;# core pfet row, diffusion edge nearest the centre
    variable lprow     8.45     ;# logic pfet row
    variable railab    11.05    ;# VSS rail over the pfet rows
    variable railvdd   17.05
    variable ntapy     16.15
    variable nwell     {9.25 16.65}
    variable lwell     7.9      ;# lower edge of the well under the logic
    variable wellx     {-51.9 -18.6}
    variable wellstep  -33.5    ;# where the logic well steps down
    variable vddline   10.0     ;# joins the two VDD rails

    # ========================================================================
    # Track levels, upper half
    # ========================================================================
    # Core nets of the lower half take the same level with sides 0 and 1
    # exchanged. No X track runs beside an OUT track or the other X track,
    # because coupling between them shifts the trip. Level 4 lies too close
    # to the core nfets for their columns, so it carries an array-only net.
    variable core {
        G {RBL1 0}
        B {EN1A 0  OUT0 1  EN1B 2  D1 3}
        A {X0 4  M0B 5  TAIL 6  M1A 7  X1 8  M1B 9  OUT1 10}
        C {SAEL 11  OUT0 12}
        D {OUT0 0  M1A 1  OUT1 2  M1B 3  X1 4  TAIL 5  D1 0}
    }
    variable logic {
         1 B {SETB 1  Q 1  QB 1  DOUT 1}
         1 C {D1 6  RSTB 6  D0 7  QB 7  SETB 8  Q 8  SEL1 9  SEL0 10}
         1 L {Q 0  QB 0  DOUT 0  SETPA 1  SETB 2}
        -1 B {SAEL 1  SAEB 1  SEL1 1  RSTB 1}
        -1 C {D1 6  SAEB 6  SAE 6  D0 7  SEL0 8  SEL1 9}
        -1 L {SAEL 0  SEL1 0  SAEB 1  RSTPA 1  RSTB 2}
    }

    # ========================================================================
    # Input array
    # ========================================================================
    # Two rows of eight units, split by the bitline channel at x = 0, with a
    # dummy at both ends of each half row. Sides alternate along a row, and
    # the lower row is the upper one turned by 180 degrees except for the
    # centre pair (A0/B0, A1/B1), because a single branch-A unit cannot be
    # paired. Every unit has its drain on the left.
    variable columns   {-7.4 -6.0 -4.6 -3.2 3.2 4.6 6.0 7.4}
    variable dummies   {-8.8 -1.8 1.8 8.8}
    variable rowup     {B1 I0 I1 B0 A1 I0 I1 B0}
    variable rowdn     {B0 I1 I0 B1 A0 I1 I0 B1}

    # The X capacitor sits over its own half of the array, on the X track,
    # and reaches it through the free column of the inner dummy.
    variable capx      -3.0
    variable caplo      7.6
    variable capdrop   -1.8

    # ========================================================================
    # Core rows, written for side s (other side o)
    # ========================================================================
    # Devices are drawn as parallel parts of at most 2.0 um, which keeps the
    # rows low. XT and XPT are drawn in halves, one for each side.
    #  instance  type  w     l     x      gate    left    right
    variable nrowcore {
        XN@sa    nfet  2.0   0.30  -19.3  OUT@o   OUT@s   X@s
        XN@sb    nfet  2.0   0.30  -20.9  OUT@o   OUT@s   X@s
        XEB@sa   nfet  1.68  0.15  -22.5  EN@sB   M@sB    TAIL
        XEB@sb   nfet  1.68  0.15  -24.1  EN@sB   M@sB    TAIL
        XEB@sc   nfet  1.68  0.15  -25.7  EN@sB   M@sB    TAIL
        XEA@s    nfet  1.68  0.15  -27.3  EN@sA   M@sA    TAIL
        XT@sa    nfet  2.0   0.15  -28.9  SAEL    TAIL    VSS
        XT@sb    nfet  2.0   0.15  -30.5  SAEL    TAIL    VSS
    }
    variable prowcore {
        XP@s     pfet  2.0   0.30  -19.3  OUT@o   VDD     OUT@s
        XPEQ     pfet  0.42  0.15  -20.9  SAEL    OUT0    OUT1
        XPO@s    pfet  0.42  0.15  -22.5  SAEL    OUT@s   VDD
        XPX@sa   pfet  1.5   0.15  -24.1  SAEL    X@s     VDD
        XPX@sb   pfet  1.5   0.15  -25.7  SAEL    X@s     VDD
        XPM@sA   pfet  0.42  0.15  -27.3  SAEL    M@sA    VDD
        XPM@sB   pfet  0.42  0.15  -28.9  SAEL    M@sB    VDD
        XPT@s    pfet  1.0   0.15  -30.5  SAEL    TAIL    VDD
    }
    # The tail halves take their gate contact on the far side, up to the
    # SAEL track, so that their sources can drop to the centre rail.
    variable outward {XT0a XT0b XT1a XT1b}

    # XPEQ is a single device in the upper row, and a dummy of the same size
    # holds its place in the lower row. Both of its columns face a VDD
    # column, so that OUT0 and OUT1 see the same neighbours there. The lower
    # OUT1 track in zone D runs on to the dummy, to match the OUT0 track
    # that XPEQ needs in the upper half.
    variable single {XPEQ}

    # output inverter of each side, between its core rows and the logic
    #  x      nfet    pfet    wn    wp   gate   nfet L/R      pfet L/R
    variable invert {
        -32.5  XND@s   XPD@s   0.42  1.0  OUT@s  {D@s VSS}     {D@s VDD}
    }

    # Vertical lines in the channel between the core and the array, in two
    # groups between VSS shields: the OUT pair about SAEL next to the core,
    # which no array track reaches, and the other pairs in mirror order
    # about TAIL. Each line of a pair so has the same neighbours. Every
    # track that meets a line runs on to the line of the other net of its
    # pair, so that the two nets of a pair cross the same lines.
    variable spine {
        VSS   -18.4  {}
        OUT0  -17.6  {1 B  1 C  1 D  -1 A  -1 D}
        SAEL  -16.8  {1 C  -1 C}
        OUT1  -16.0  {-1 B  -1 C  -1 D  1 A  1 D}
        VSS   -15.2  {}
        M1B   -14.4  {1 A  -1 A  1 D}
        M1A   -13.6  {1 A  1 D}
        X1    -12.8  {1 A  -1 A  1 D}
        TAIL  -12.0  {1 A  -1 A  1 D  -1 D}
        X0    -11.2  {-1 A  1 A  -1 D}
        M0A   -10.4  {-1 A  -1 D}
        M0B    -9.6  {-1 A  1 A  -1 D}
        VSS    -8.8  {}
    }
    variable logicx    -34.9    ;# column 0 of the output logic
    variable logicstep -2.0

    # ========================================================================
    # Output logic, left of the core
    # ========================================================================
    # One column per gate input: nfet below, pfet above (mirrored in the
    # lower half), gates joined by one metal2 line. Column i sits at
    # x = -34.9 - 2i. The set side and the SR latch sit in the upper half, the
    # reset side, SEL1 and the sense-enable buffer in the lower half. XNSL
    # and XPSL are drawn in two parts.
    #  i   nfet     pfet     wn    wp    gate   nfet L/R       pfet L/R
    variable logicup {
        0   XNSET2  XPSET2   1.0   1.5   D1     {SETNA VSS}    {SETPA VDD}
        1   XNSET1  XPSET1   1.0   1.5   SEL0   {SETB SETNA}   {VDD SETPA}
        2   XNSET3  XPSET3   1.0   1.5   SEL1   {SETNB SETB}   {SETPA SETB}
        3   XNSET4  XPSET4   1.0   1.5   D0     {VSS SETNB}    {SETB SETPA}
        4   XNQ1    XPQ1     1.0   1.26  SETB   {QN Q}         {Q VDD}
        5   XNQ2    XPQ2     1.0   1.26  QB     {VSS QN}       {VDD Q}
        6   XNQB1   XPQB1    1.0   1.26  RSTB   {QBN QB}       {QB VDD}
        7   XNQB2   XPQB2    1.0   1.26  Q      {VSS QBN}      {VDD QB}
        8   XNOUT   XPOUT    1.26  2.5   QB     {DOUT VSS}     {DOUT VDD}
    }
    variable logicdn {
        0   XNRST4  XPRST4   1.0   1.5   D1     {RSTNB VSS}    {RSTPA RSTB}
        1   XNRST3  XPRST3   1.0   1.5   SEL1   {RSTB RSTNB}   {RSTB RSTPA}
        2   XNRST1  XPRST1   1.0   1.5   SEL0   {RSTNA RSTB}   {RSTPA VDD}
        3   XNRST2  XPRST2   1.0   1.5   D0     {VSS RSTNA}    {VDD RSTPA}
        4   XNSLa   XPSLa    1.25  2.5   SAEB   {SAEL VSS}     {SAEL VDD}
        5   XNSLb   XPSLb    1.25  2.5   SAEB   {VSS SAEL}     {VDD SAEL}
        6   XNSB    XPSB     0.84  1.68  SAE    {SAEB VSS}     {SAEB VDD}
        7   XNS1    XPS1     0.42  0.84  SEL0   {VSS SEL1}     {SEL1 VDD}
    }
    # series nodes joined in metal1: right column of i to left column of i-1
    variable bridges {1 {1 3 5 7}  -1 {1 3}}

    # Lines between columns: gap g lies between columns g and g+1, and gap
    # -1 between column 0 and the core. The offset is measured from column
    # g+1. D1 and D0 run either side of the inverter column, at the same
    # distance from it.
    #  net   gap  offset  connections
    variable lines {
        D1    -1  1.6   {1 B  1 D  1 C  -1 C}
        D0    -1  3.2   {-1 B  -1 D  1 C  -1 C}
        SETB  1   0.78  {1 B  1 C  1 L}
        Q     4   0.78  {1 B  1 C  1 L}
        QB    6   0.78  {1 B  1 C  1 L}
        DOUT  8   0.78  {1 B  1 L}
        RSTB  1   1.22  {-1 B  -1 L  1 C}
        SEL0  2   1.22  {-1 C  1 C}
        SAEL  4   0.78  {-1 B  -1 C  -1 L}
        SAEB  5   1.22  {-1 B  -1 C  -1 L}
        SEL1  7   0.78  {-1 B  -1 L  1 C  -1 C}
    }

    # pins on the left edge, on the track of their net
    variable pins {
        EN1A  1 B   EN1B  1 B   DOUT  1 B   SEL0  1 C
        EN0A -1 B   EN0B -1 B   SAE  -1 C
    }

    variable dev
    variable level
    variable use
}

# ============================================================================
# Drawing primitives
# ============================================================================

proc asa_um {v} {
    return [format "%.3fum" [expr {round($v * 200.0) / 200.0}]]
}

proc asa_box {x1 y1 x2 y2} {
    set ox $asa::ox
    set oy $asa::oy
    box [asa_um [expr {min($x1,$x2) + $ox}]] [asa_um [expr {min($y1,$y2) + $oy}]] \
        [asa_um [expr {max($x1,$x2) + $ox}]] [asa_um [expr {max($y1,$y2) + $oy}]]
}

proc asa_paint {layer x1 y1 x2 y2} {
    asa_box $x1 $y1 $x2 $y2
    paint $layer
}

proc asa_via1 {x y} {
    asa_paint v1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via1 on a source or drain column, which is narrower than the via
proc asa_colvia {x y} {
    asa_paint m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    asa_via1 $x $y
}

proc asa_via2 {x y} {
    asa_paint v2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    asa_paint m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# Metal2 is as wide as a via2 and runs past the end vias, so that every via
# is enclosed along the wire.
proc asa_m2v {x y1 y2} {
    asa_paint m2 [expr {$x - 0.14}] [expr {min($y1,$y2) - 0.19}] \
        [expr {$x + 0.14}] [expr {max($y1,$y2) + 0.19}]
}

proc asa_m2h {x1 x2 y} {
    asa_paint m2 [expr {min($x1,$x2) - 0.2}] [expr {$y - 0.14}] \
        [expr {max($x1,$x2) + 0.2}] [expr {$y + 0.14}]
}

proc asa_m3h {x1 x2 y} {
    asa_paint m3 [expr {min($x1,$x2) - 0.2}] [expr {$y - 0.17}] \
        [expr {max($x1,$x2) + 0.2}] [expr {$y + 0.17}]
}

proc asa_mcon {x y} {
    asa_paint m1 [expr {$x - 0.145}] [expr {$y - 0.175}] [expr {$x + 0.145}] [expr {$y + 0.175}]
    asa_paint mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# ============================================================================
# Track bookkeeping
# ============================================================================

proc asa_flip {net} {
    if {[regexp {^(RBL|X|OUT|M|EN|D)([01])(.*)$} $net -> a s b]} {
        return $a[expr {1 - $s}]$b
    }
    return $net
}

proc asa_levels {} {
    array unset asa::level
    foreach {z list} $asa::core {
        foreach {net l} $list {
            set asa::level($net/1/$z) $l
            set asa::level([asa_flip $net]/-1/$z) $l
        }
    }
    foreach {h z list} $asa::logic {
        foreach {net l} $list {
            set asa::level($net/$h/$z) $l
        }
    }
}

proc asa_ty {h z net} {
    set l $asa::level($net/$h/$z)
    return [expr {$h * ($asa::zone($z) + $l * $asa::pitch)}]
}

proc asa_use {h z net x} {
    lappend asa::use($net/$h/$z) $x
}

# ============================================================================
# Devices
# ============================================================================
# Single-finger generator cells with no guard ring, placed by the centre of
# their diffusion. pad is the side of the gate contact (b, t or both).
proc asa_dev {inst type w l x ylo pad} {
    set c [expr {$type eq "nfet" ? 0.155 : 0.18}]
    set ymid [expr {$ylo + $w / 2.0}]
    switch $pad {
        b {set yo [expr {$ymid - $c}]; set tc 0; set bc 1}
        t {set yo [expr {$ymid + $c}]; set tc 1; set bc 0}
        default {set yo $ymid; set tc 1; set bc 1}
    }
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $inst w $w l $l nf 1 \
        guard 0 topc $tc botc $bc full_metal 1
    select cell $inst
    set def [instance list celldef]
    delete
    asa_box $x $yo $x $yo
    getcell $def child 0 0
    catch {identify $inst}
    select clear
    set asa::dev($inst) [list $type $w $l $x $ylo $pad]
}

proc asa_colx {inst side} {
    lassign $asa::dev($inst) type w l x
    set d [expr {$l / 2.0 + 0.145}]
    return [expr {$side eq "L" ? $x - $d : $x + $d}]
}

# via position at the diffusion end away from the gate contact
proc asa_endy {inst} {
    lassign $asa::dev($inst) type w l x ylo pad
    return [expr {$pad eq "b" ? $ylo + $w - 0.16 : $ylo + 0.16}]
}

proc asa_pady {inst} {
    lassign $asa::dev($inst) type w l x ylo pad
    set g [expr {$type eq "nfet" ? 0.275 : 0.32}]
    return [expr {$pad eq "b" ? $ylo - $g : $ylo + $w + $g}]
}

# gate contact widened to clear the metal1 area rule
proc asa_pad {inst {y ""}} {
    lassign $asa::dev($inst) type w l x
    if {$y eq ""} {set y [asa_pady $inst]}
    asa_paint m1 [expr {$x - 0.25}] [expr {$y - 0.13}] [expr {$x + 0.25}] [expr {$y + 0.13}]
    asa_via1 $x $y
    return [list $x $y]
}

# rail via carried on to the tap strip beside the rail
proc asa_tie {x h yrail ytap} {
    set yr [expr {$h * $yrail}]
    set yv [expr {$h * ($yrail + ($ytap - $yrail) / 2.0)}]
    set yt [expr {$h * $ytap}]
    asa_m2v $x $yr $yv
    asa_via1 $x $yv
    asa_paint m1 [expr {$x - 0.16}] [expr {min($yv,$yt) - 0.175}] \
        [expr {$x + 0.16}] [expr {max($yv,$yt) + 0.175}]
    asa_mcon $x $yt
}

# Source or drain column to the track of its net, or to a supply rail. VSS
# columns drop to the nearer VSS rail, the centre one or the one over the
# pfet rows.
proc asa_sd {inst side net h z} {
    set x [asa_colx $inst $side]
    set y [asa_endy $inst]
    if {[info exists asa::level($net/$h/$z)]} {
        set yt [asa_ty $h $z $net]
        asa_use $h $z $net $x
    } elseif {$net eq "VSS"} {
        set yr [expr {$h * $asa::railab}]
        set yt [expr {abs($y) < abs($y - $yr) ? 0 : $yr}]
    } elseif {$net eq "VDD"} {
        set yt [expr {$h * $asa::railvdd}]
        asa_tie $x $h $asa::railvdd $asa::ntapy
    } else {
        return
    }
    asa_colvia $x $y
    asa_m2v $x $y $yt
    asa_via2 $x $yt
}

proc asa_gate {inst net h z {jog 0}} {
    lassign [asa_pad $inst] x y
    set yt [asa_ty $h $z $net]
    set xs [expr {$x + $jog}]
    if {$jog != 0} {asa_m2h $x $xs $y}
    asa_m2v $xs $y $yt
    asa_via2 $xs $yt
    asa_use $h $z $net $xs
}

# dummy: gate, source and drain in one piece of metal1
proc asa_blob {inst} {
    lassign $asa::dev($inst) type w l x ylo
    set d [expr {$l / 2.0 + 0.145 + 0.115}]
    set yp [asa_pady $inst]
    asa_paint m1 [expr {$x - $d}] [expr {min($ylo, $yp - 0.13)}] \
        [expr {$x + $d}] [expr {max($ylo + $w, $yp + 0.13)}]
}

proc asa_logicx {i} {
    return [expr {$asa::logicx + $asa::logicstep * $i}]
}

# vertical metal2 through the listed tracks of one net
proc asa_line {net x hz} {
    set ys {}
    foreach {h z} $hz {
        set y [asa_ty $h $z $net]
        lappend ys $y
        asa_via2 $x $y
        asa_use $h $z $net $x
    }
    asa_m2v $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# series node between neighbouring columns, in metal1 at the diffusion end
proc asa_bridge {left right} {
    set x1 [expr {[asa_colx $left R] - 0.115}]
    set x2 [expr {[asa_colx $right L] + 0.115}]
    set y [asa_endy $left]
    asa_paint m1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

# Gate column: nfet and pfet on one x, gates joined by metal2 with a via on
# the gate track in zone gz. Sources and drains go to zone B (nfet) and pz.
proc asa_column {h x nname pname wn wp gate gz nlr plr base pz} {
    set npad [expr {$h > 0 ? "t" : "b"}]
    set ppad [expr {$h > 0 ? "b" : "t"}]
    set plo [expr {$h > 0 ? $base : -$base - $wp}]
    asa_dev $pname pfet $wp 0.15 $x $plo $ppad
    lassign [asa_pad $pname] x yp
    set yg [asa_ty $h $gz $gate]
    set ys [list $yp $yg]
    set nlo [expr {$h > 0 ? $asa::nrow : -$asa::nrow - $wn}]
    asa_dev $nname nfet $wn 0.15 $x $nlo $npad
    lassign [asa_pad $nname] x yn
    lappend ys $yn
    foreach side {L R} net $nlr {asa_sd $nname $side $net $h B}
    asa_m2v $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    asa_via2 $x $yg
    asa_use $h $gz $gate $x
    foreach side {L R} net $plr {asa_sd $pname $side $net $h $pz}
}

# ============================================================================
# Taps
# ============================================================================

proc asa_tap {kind x1 x2 y} {
    set diff [dict get {p psd n nsd} $kind]
    set cont [dict get {p psc n nsc} $kind]
    asa_paint li   [expr {$x1 + 0.05}] [expr {$y - 0.17}] [expr {$x2 - 0.05}] [expr {$y + 0.17}]
    asa_paint $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    asa_paint $cont [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
}

# ============================================================================
# Cell
# ============================================================================

proc asa_build {} {
    load asa -force
    asa_levels
    array unset asa::use
    array unset asa::dev

    # ------------------------------------------------------------------------
    # Input array
    # ------------------------------------------------------------------------
    foreach h {1 -1} row [list $asa::rowup $asa::rowdn] {
        set ylo [expr {$h > 0 ? $asa::arraylo : -$asa::arraylo - 0.84}]
        set pad [expr {$h > 0 ? "b" : "t"}]
        foreach x $asa::columns unit $row {
            lassign [split $unit ""] group s
            if {![info exists count($group$s)]} {set count($group$s) 0}
            set inst X$group$s$count($group$s)
            incr count($group$s)
            asa_dev $inst nfet 0.84 0.40 $x $ylo $pad
            set src [string map [list @ $s] [dict get {I TAIL A M@A B M@B} $group]]
            asa_sd $inst L X$s $h A
            asa_sd $inst R $src $h A
            # Gate contacts step aside, opposite ways in the two rows, so that
            # both rows reach the two gate tracks in separate columns.
            asa_gate $inst RBL$s [expr {$s ? 1 : -1}] G [expr {$h * 0.35}]
        }
    }

    # dummies at both ends of every half row, tied to the centre rail and tap
    foreach x $asa::dummies {
        foreach h {1 -1} {
            set ylo [expr {$h > 0 ? $asa::arraylo : -$asa::arraylo - 0.84}]
            asa_dev XDUM[incr ndum] nfet 0.84 0.40 $x $ylo [expr {$h > 0 ? "b" : "t"}]
        }
        asa_paint m1 [expr {$x - 0.46}] [expr {-$asa::arraylo - 0.84}] \
            [expr {$x + 0.46}] [expr {$asa::arraylo + 0.84}]
        asa_mcon $x 0
        asa_via1 $x 0.55
        asa_via1 $x -0.55
        asa_m2v $x -0.55 0.55
        asa_via2 $x 0
    }
    asa_tap p [expr {$asa::xleft + 1.0}] [expr {[lindex $asa::dummies end] + 0.8}] 0

    # X capacitors over the array
    foreach h {1 -1} s {1 0} {
        set w 6.0
        set ylo [expr {$h > 0 ? $asa::caplo : -$asa::caplo - $w}]
        asa_dev XCX$s nfet $w 1.0 $asa::capx $ylo [expr {$h > 0 ? "b" : "t"}]
        asa_gate XCX$s X$s $h A [expr {$asa::capdrop - $asa::capx}]
        asa_sd XCX$s L VSS $h A
        asa_sd XCX$s R VSS $h A
    }

    # ------------------------------------------------------------------------
    # Core rows
    # ------------------------------------------------------------------------
    foreach h {1 -1} {
        set s [expr {$h > 0 ? 1 : 0}]
        set o [expr {1 - $s}]
        set near [expr {$h > 0 ? "b" : "t"}]
        set far  [expr {$h > 0 ? "t" : "b"}]
        foreach {table base gz sz} [list $asa::nrowcore $asa::nrow B A $asa::prowcore $asa::prow C D] {
            foreach {name type w l x gate left right} [string map [list @s $s @o $o] $table] {
                set ylo [expr {$h > 0 ? $base : -$base - $w}]
                if {$h < 0 && [lsearch $asa::single $name] >= 0} {
                    # dummy in place of a single device
                    asa_dev XD$name $type $w $l $x $ylo $near
                    asa_blob XD$name
                    asa_sd XD$name L VDD $h $sz
                    if {$name eq "XPEQ"} {asa_use $h D OUT1 [asa_colx XD$name L]}
                    continue
                }
                if {[lsearch $asa::outward $name] >= 0} {
                    asa_dev $name $type $w $l $x $ylo $far
                    asa_gate $name $gate $h C
                } else {
                    asa_dev $name $type $w $l $x $ylo $near
                    asa_gate $name $gate $h $gz
                }
                asa_sd $name L $left $h $sz
                asa_sd $name R $right $h $sz
                if {$name eq "XPEQ"} {
                    # OUT1 column carried as high as the OUT0 one, to match
                    set xr [asa_colx $name R]
                    asa_m2v $xr [asa_ty $h D OUT1] [asa_ty $h D OUT0]
                }
            }
        }
        foreach {x nname pname wn wp gate nlr plr} [string map [list @s $s] $asa::invert] {
            asa_column $h $x $nname $pname $wn $wp $gate A $nlr $plr $asa::prow D
            # The lower SAEL track runs on past the inverter to the buffer,
            # so the upper one is carried as far, to match.
            if {$h > 0} {asa_use $h C SAEL $x}
        }
    }

    # ------------------------------------------------------------------------
    # Line channel
    # ------------------------------------------------------------------------
    foreach {net x hz} $asa::spine {set linex($net) $x}
    set yspan [expr {$asa::zone(D) + 5 * $asa::pitch}]
    foreach {net x hz} $asa::spine {
        if {$net eq "VSS"} {
            asa_m2v $x -$yspan $yspan
            foreach y [list 0 $asa::railab -$asa::railab] {asa_via2 $x $y}
            continue
        }
        asa_line $net $x $hz
        set pair [asa_flip $net]
        if {$pair ne $net && [info exists linex($pair)]} {
            foreach {h z} $hz {asa_use $h $z $net $linex($pair)}
        }
    }

    # ------------------------------------------------------------------------
    # Output logic
    # ------------------------------------------------------------------------
    foreach h {1 -1} table [list $asa::logicup $asa::logicdn] {
        foreach {i nname pname wn wp gate nlr plr} $table {
            asa_column $h [asa_logicx $i] $nname $pname $wn $wp $gate C $nlr $plr \
                $asa::lprow L
            set col($h,$i) [list $nname $pname]
        }
        foreach i [dict get $asa::bridges $h] {
            set j [expr {$i - 1}]
            asa_bridge [lindex $col($h,$i) 0] [lindex $col($h,$j) 0]
            asa_bridge [lindex $col($h,$i) 1] [lindex $col($h,$j) 1]
        }
    }

    foreach {net gap offset hz} $asa::lines {
        set x [expr {[asa_logicx [expr {$gap + 1}]] + $offset}]
        asa_line $net $x $hz
    }

    # ------------------------------------------------------------------------
    # Bitlines and their shields
    # ------------------------------------------------------------------------
    set yend [expr {$asa::oy - 1.0}]
    foreach h {1 -1} s {1 0} {
        set yt [asa_ty $h G RBL$s]
        asa_paint m2 -0.15 [expr {$h * $asa::oy}] 0.15 [expr {$yt - $h * 0.2}]
        asa_via2 0 $yt
        asa_use $h G RBL$s 0
        foreach x {-1.0 1.0} {
            asa_via2 $x [expr {$h * $asa::railab}]
        }
    }
    foreach x {-1.0 1.0} {
        asa_paint m2 [expr {$x - 0.15}] -$yend [expr {$x + 0.15}] $yend
        asa_via2 $x 0
    }
    # both gate tracks run to the same ends
    set xs [concat $asa::use(RBL0/-1/G) $asa::use(RBL1/1/G)]
    set xmax [tcl::mathfunc::max {*}[lmap x $xs {expr {abs($x)}}]]
    foreach key {RBL0/-1/G RBL1/1/G} {lappend asa::use($key) -$xmax $xmax}

    # ------------------------------------------------------------------------
    # Tracks, rails, wells and pins
    # ------------------------------------------------------------------------
    foreach {net h z} $asa::pins {
        asa_use $h $z $net [expr {$asa::xleft + 0.2}]
    }
    foreach key [array names asa::use] {
        lassign [split $key /] net h z
        set xs $asa::use($key)
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        if {$x2 - $x1 < 0.4} {set x2 [expr {$x1 + 0.4}]}
        asa_m3h $x1 $x2 [asa_ty $h $z $net]
    }

    foreach {y half} [list 0 0.4 $asa::railab 0.3 -$asa::railab 0.3] {
        asa_paint m3 $asa::xleft [expr {$y - $half}] $asa::xright [expr {$y + $half}]
    }
    foreach h {1 -1} {
        set y [expr {$h * $asa::railvdd}]
        asa_paint m3 $asa::xleft [expr {$y - 0.3}] $asa::xright [expr {$y + 0.3}]
        lassign $asa::nwell n1 n2
        lassign $asa::wellx w1 w2
        asa_paint nwell $asa::wellstep [expr {$h * $n1}] $w2 [expr {$h * $n2}]
        asa_paint nwell $w1 [expr {$h * $asa::lwell}] $asa::wellstep [expr {$h * $n2}]
        asa_tap n [expr {$w1 + 0.4}] [expr {$w2 - 0.4}] [expr {$h * $asa::ntapy}]
        asa_via2 $asa::vddline $y
    }
    asa_m2v $asa::vddline -$asa::railvdd $asa::railvdd

    # labels
    asa_box -0.15 -$asa::oy 0.15 [expr {-$asa::oy + 0.5}]
    label RBL0 c metal2
    asa_box -0.15 [expr {$asa::oy - 0.5}] 0.15 $asa::oy
    label RBL1 c metal2
    foreach {net h z} $asa::pins {
        set y [asa_ty $h $z $net]
        asa_box $asa::xleft [expr {$y - 0.17}] [expr {$asa::xleft + 0.4}] [expr {$y + 0.17}]
        label $net c metal3
    }
    foreach {net y} [list VSS 0 VDD $asa::railvdd VDD -$asa::railvdd VSS $asa::railab VSS -$asa::railab] {
        asa_box $asa::xleft [expr {$y - 0.3}] [expr {$asa::xleft + 1.0}] [expr {$y + 0.3}]
        label $net c metal3
    }
    select clear
}

asa_build
