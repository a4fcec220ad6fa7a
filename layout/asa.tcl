# ----------------------------------------------------------------------------
# asa.tcl  sense latch layout, matched core and output logic
# ----------------------------------------------------------------------------

namespace eval asa {

    # ========================================================================
    # Floor plan
    # ========================================================================
    # Drawn about the core's centre (x) and the block's centre line (y), then
    # shifted by (ox, oy) so that the lower-left corner sits at the origin.
    variable ox        57.5
    variable oy        28.5
    variable xleft    -57.5
    variable xright    12.4

    # vertical plan of the upper half, side 1 (the lower half is its mirror)
    # Track zones: G array gates, A array sources and drains, B nfet gates,
    # C nfet sources and drains with pfet gates, D pfet sources and drains.
    variable pitch     0.68     ;# metal3 track pitch
    variable arraylo   1.9      ;# array row, gate contacts toward the centre
    variable zone
    array set zone {G 0.9  A 3.25  B 8.25  C 14.1  D 22.65}
    variable railab    7.45     ;# VSS rail between array and device rows
    variable nrow      11.0     ;# nfet row, diffusion edge nearest the centre
    variable prow      19.6     ;# pfet row, diffusion edge nearest the centre
    variable railvdd   26.85
    variable ntapy     25.95
    variable nwell     {19.05 26.45}
    variable wellx     {-55.8 6.4}

    # ========================================================================
    # Track levels, upper half
    # ========================================================================
    # Core nets of the lower half take the same level with sides 0 and 1
    # exchanged. No X track runs beside an OUT track or the other X track,
    # because coupling between them shifts the trip. Logic nets are listed
    # for each half.
    variable core {
        G {RBL1 0}
        A {X1 0  TAIL 1  X0 2  M1B 3  M0B 4  M1A 5}
        B {EN1A 0  OUT0 1  EN1B 2  X1 3}
        C {OUT1 0  M1A 1  M1B 2  X1 3  TAIL 4  OUT0 5  VSS 6  SAEL 7}
        D {OUT1 0  M1A 1  X1 2  TAIL 3  M1B 4  OUT0 5}
    }
    variable logic {
         1 B {D1 1  D0 3  SETB 1  RSTB 1  Q 1  QB 1  DOUT 1}
         1 C {D1 0  OUT1 0  D0 1  SEL0 2  Q 3  SEL1 4  SETB 5  OUT0 5  QB 6  RSTB 7}
         1 D {D1 0  D0 3  Q 0  QB 0  DOUT 0  SETPA 1  RSTPA 1  SETB 2  RSTB 2}
        -1 B {SAEL 1  SAEB 1  SEL1 1}
        -1 C {SAEB 0  SAE 1  SEL0 2  SAEL 7}
        -1 D {SAEL 0  SEL1 0  SAEB 1}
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

    # ========================================================================
    # Core rows, written for side s (other side o)
    # ========================================================================
    # Wide devices are drawn as parallel parts of at most 2.52 um, which
    # keeps the rows, and so the bitline run from the edge, short.
    #  instance  type  w     l     x     gate    left    right
    variable nrowcore {
        XN@sa    nfet  2.0   0.30  -9.4  OUT@o   OUT@s   X@s
        XN@sb    nfet  2.0   0.30  -7.8  OUT@o   OUT@s   X@s
        XEA@s    nfet  1.68  0.15  -6.2  EN@sA   M@sA    TAIL
        XEB@sa   nfet  2.52  0.15  -4.6  EN@sB   M@sB    TAIL
        XEB@sb   nfet  2.52  0.15  -3.0  EN@sB   M@sB    TAIL
        XCX@sa   nfet  1.5   1.00   2.6  X@s     VSS     VSS
        XCX@sb   nfet  1.5   1.00   4.8  X@s     VSS     VSS
        XCX@sc   nfet  1.5   1.00   7.0  X@s     VSS     VSS
        XCX@sd   nfet  1.5   1.00   9.2  X@s     VSS     VSS
    }
    variable prowcore {
        XP@s     pfet  2.0   0.30  -9.4  OUT@o   OUT@s   VDD
        XPEQ     pfet  0.42  0.15  -7.8  SAEL    OUT0    OUT1
        XPO@s    pfet  0.42  0.15  -6.2  SAEL    VDD     OUT@s
        XPX@sa   pfet  1.5   0.15  -4.6  SAEL    X@s     VDD
        XPX@sb   pfet  1.5   0.15  -3.0  SAEL    X@s     VDD
        XPM@sA   pfet  0.42  0.15   2.6  SAEL    M@sA    VDD
        XPM@sB   pfet  0.42  0.15   4.2  SAEL    M@sB    VDD
        XPT@s    pfet  1.0   0.15   5.8  SAEL    TAIL    VDD
    }
    # XPT is drawn as two halves, one for each side. XPEQ is a single device
    # in the upper row, and a dummy of the same size holds its place in the
    # lower row. Both of its columns face a VDD column, so that OUT0 and OUT1
    # see the same neighbours there.
    variable single {XPEQ}

    # Vertical lines at the left of the core, in mirror order about TAIL
    # between two VSS shields, so that each line of a pair has the same
    # neighbours. OUT1 runs on to lower zone D to match the span of OUT0,
    # which XPEQ carries to upper zone D.
    variable spine {
        VSS   {}
        OUT1  {-1 B  -1 C  -1 D  1 C  1 D}
        M1B   {1 A  -1 A  1 C  1 D}
        M1A   {1 A  1 C  1 D}
        X1    {1 A  1 B  1 C  1 D  -1 A}
        TAIL  {1 A  -1 A  1 C  -1 C  1 D  -1 D}
        X0    {-1 A  -1 B  -1 C  -1 D  1 A}
        M0A   {-1 A  -1 C  -1 D}
        M0B   {-1 A  1 A  -1 C  -1 D}
        OUT0  {1 B  1 C  1 D  -1 C  -1 D}
        VSS   {}
    }
    variable spinex    -11.8
    variable spinestep -0.8
    variable saelx     -21.8
    variable xt        -23.2    ;# shared tail device, on the centre line
    variable vddline   -24.6
    variable vssline    10.8
    variable logicx    -27.0    ;# column 0 of the output logic
    variable logicstep -2.0

    # ========================================================================
    # Output logic, left of the core
    # ========================================================================
    # One column per gate input: nfet below, pfet above (mirrored in the
    # lower half), gates joined by one metal2 line. Column i sits at
    # x = -27 - 2i. The read path from OUT0/OUT1 to DOUT is kept in the upper
    # half, so that none of its nodes crosses the block; only the static
    # SEL0/SEL1 and the sense-enable buffer sit in the lower half. XPSL is
    # drawn in two parts, the second alone in its column.
    #  i   nfet     pfet     wn    wp    gate   nfet L/R       pfet L/R
    variable logicup {
        0   XND1    XPD1     0.42  1.0   OUT1   {D1 VSS}       {D1 VDD}
        1   XND0    XPD0     0.42  1.0   OUT0   {VSS D0}       {VDD D0}
        2   XNSET2  XPSET2   1.0   1.5   D1     {SETNA VSS}    {SETPA VDD}
        3   XNSET1  XPSET1   1.0   1.5   SEL0   {SETB SETNA}   {VDD SETPA}
        4   XNSET3  XPSET3   1.0   1.5   SEL1   {SETNB SETB}   {SETPA SETB}
        5   XNSET4  XPSET4   1.0   1.5   D0     {VSS SETNB}    {SETB SETPA}
        6   XNRST2  XPRST2   1.0   1.5   D0     {RSTNA VSS}    {RSTPA VDD}
        7   XNRST1  XPRST1   1.0   1.5   SEL0   {RSTB RSTNA}   {VDD RSTPA}
        8   XNRST3  XPRST3   1.0   1.5   SEL1   {RSTNB RSTB}   {RSTPA RSTB}
        9   XNRST4  XPRST4   1.0   1.5   D1     {VSS RSTNB}    {RSTB RSTPA}
        10  XNQ1    XPQ1     1.0   1.26  SETB   {QN Q}         {Q VDD}
        11  XNQ2    XPQ2     1.0   1.26  QB     {VSS QN}       {VDD Q}
        12  XNQB1   XPQB1    1.0   1.26  RSTB   {QBN QB}       {QB VDD}
        13  XNQB2   XPQB2    1.0   1.26  Q      {VSS QBN}      {VDD QB}
        14  XNOUT   XPOUT    1.26  2.5   QB     {DOUT VSS}     {DOUT VDD}
    }
    variable logicdn {
        0   XNSL    XPSLa    2.5   2.5   SAEB   {SAEL VSS}     {SAEL VDD}
        1   -       XPSLb    0     2.5   SAEB   {}             {SAEL VDD}
        2   XNSB    XPSB     0.84  1.68  SAE    {SAEB VSS}     {SAEB VDD}
        3   XNS1    XPS1     0.42  0.84  SEL0   {SEL1 VSS}     {SEL1 VDD}
    }
    # series nodes joined in metal1: right column of i to left column of i-1
    variable bridges {1 {3 5 7 9 11 13}  -1 {}}

    # Lines between columns: gap g lies between columns g and g+1. D0 and D1
    # sit between their inverters, each nearer its own, so that each OUT
    # node sees the same coupling to both.
    #  net   gap  slot  connections
    variable lines {
        D0    0   a  {1 B  1 C  1 D}
        D1    0   b  {1 B  1 C  1 D}
        SETB  3   a  {1 B  1 C  1 D}
        RSTB  7   a  {1 B  1 C  1 D}
        Q     10  a  {1 B  1 C  1 D}
        QB    12  a  {1 B  1 C  1 D}
        DOUT  14  a  {1 B  1 D}
        SAEL  0   a  {-1 B  -1 C  -1 D}
        SAEB  1   b  {-1 B  -1 C  -1 D}
        SEL1  2   a  {-1 B  -1 D  1 C}
        SEL0  2   b  {-1 C  1 C}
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
    if {[regexp {^(RBL|X|OUT|M|EN)([01])(.*)$} $net -> a s b]} {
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

# source or drain column to the track of its net, or to a supply rail
proc asa_sd {inst side net h z} {
    set x [asa_colx $inst $side]
    set y [asa_endy $inst]
    if {[info exists asa::level($net/$h/$z)]} {
        set yt [asa_ty $h $z $net]
        asa_use $h $z $net $x
    } elseif {$net eq "VSS"} {
        set yt [expr {$h * $asa::railab}]
        asa_tie $x $h $asa::railab [expr {$asa::railab - 0.9}]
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
    asa_tap p [expr {$asa::xt + 1.0}] [expr {[lindex $asa::dummies end] + 0.8}] 0

    # ------------------------------------------------------------------------
    # Core rows
    # ------------------------------------------------------------------------
    foreach h {1 -1} {
        set s [expr {$h > 0 ? 1 : 0}]
        set o [expr {1 - $s}]
        set near [expr {$h > 0 ? "b" : "t"}]
        foreach {table base gz sz} [list $asa::nrowcore $asa::nrow B C $asa::prowcore $asa::prow C D] {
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
                asa_dev $name $type $w $l $x $ylo $near
                asa_gate $name $gate $h $gz
                asa_sd $name L $left $h $sz
                asa_sd $name R $right $h $sz
                if {$name eq "XPEQ"} {
                    # OUT1 column carried as high as the OUT0 one, to match
                    set xr [asa_colx $name R]
                    asa_m2v $xr [asa_ty $h D OUT1] [asa_ty $h D OUT0]
                }
            }
        }
        # MOS capacitor sources to the rail
        set yc [asa_ty $h C VSS]
        asa_use $h C VSS $asa::vssline
        asa_via2 $asa::vssline $yc
        asa_m2v $asa::vssline $yc [expr {$h * $asa::railab}]
        asa_via2 $asa::vssline [expr {$h * $asa::railab}]
        asa_tie $asa::vssline $h $asa::railab [expr {$asa::railab - 0.9}]
        asa_tap p [expr {$asa::vssline - 0.4}] [expr {$asa::vssline + 0.4}] \
            [expr {$h * ($asa::railab - 0.9)}]
    }

    # ------------------------------------------------------------------------
    # Lines at the left of the core
    # ------------------------------------------------------------------------
    set i 0
    set yspan [expr {$asa::zone(D) + 5 * $asa::pitch}]
    foreach {net hz} $asa::spine {
        set x [expr {$asa::spinex + $i * $asa::spinestep}]
        incr i
        if {$net eq "VSS"} {
            asa_m2v $x -$yspan $yspan
            foreach y [list 0 $asa::railab -$asa::railab] {asa_via2 $x $y}
            continue
        }
        set linex($net) $x
        asa_line $net $x $hz
    }
    set linex(SAEL) $asa::saelx
    asa_line SAEL $asa::saelx {1 C  -1 C}

    # Every track that meets a line runs on to the last line, so that the
    # two nets of a pair cross the same lines.
    set xend [tcl::mathfunc::min {*}[lmap net [array names linex] {
        expr {$net eq "SAEL" ? 0 : $linex($net)}}]]
    foreach net [array names linex] {
        set reach($net) [expr {min($linex($net), $xend)}]
    }

    # shared tail device on the centre line, gate contacts at both ends
    set w 8.0
    asa_dev XT nfet $w 0.15 $asa::xt [expr {-$w / 2.0}] both
    set xd [asa_colx XT R]
    set xs [asa_colx XT L]
    foreach h {1 -1} {
        set yt [expr {$h * 2.0}]
        asa_colvia $xd $yt
        asa_m2h [expr {$xd + 0.58}] $xd $yt
        asa_via2 [expr {$xd + 0.58}] $yt
        asa_via2 $linex(TAIL) $yt
        asa_m3h $linex(TAIL) [expr {$xd + 0.58}] $yt
        set yg [expr {$h * ($w / 2.0 + 0.275)}]
        asa_pad XT $yg
        asa_m2h [expr {$asa::xt + 0.8}] $asa::xt $yg
        asa_via2 [expr {$asa::xt + 0.8}] $yg
        asa_via2 $linex(SAEL) $yg
        asa_m3h $linex(SAEL) [expr {$asa::xt + 0.8}] $yg
        asa_colvia $xs [expr {$h * 0.6}]
    }
    asa_m2v $xs -0.6 0.6
    asa_via2 $xs 0

    # ------------------------------------------------------------------------
    # Output logic
    # ------------------------------------------------------------------------
    foreach h {1 -1} table [list $asa::logicup $asa::logicdn] {
        set npad [expr {$h > 0 ? "t" : "b"}]
        set ppad [expr {$h > 0 ? "b" : "t"}]
        foreach {i nname pname wn wp gate nlr plr} $table {
            set x [asa_logicx $i]
            set plo [expr {$h > 0 ? $asa::prow : -$asa::prow - $wp}]
            asa_dev $pname pfet $wp 0.15 $x $plo $ppad
            lassign [asa_pad $pname] x yp
            set yg [asa_ty $h C $gate]
            set ys [list $yp $yg]
            if {$nname ne "-"} {
                set nlo [expr {$h > 0 ? $asa::nrow : -$asa::nrow - $wn}]
                asa_dev $nname nfet $wn 0.15 $x $nlo $npad
                lassign [asa_pad $nname] x yn
                lappend ys $yn
                foreach side {L R} net $nlr {asa_sd $nname $side $net $h B}
            }
            asa_m2v $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
            asa_via2 $x $yg
            asa_use $h C $gate $x
            foreach side {L R} net $plr {asa_sd $pname $side $net $h D}
            set col($h,$i) [list $nname $pname]
        }
        foreach i [dict get $asa::bridges $h] {
            set j [expr {$i - 1}]
            asa_bridge [lindex $col($h,$i) 0] [lindex $col($h,$j) 0]
            asa_bridge [lindex $col($h,$i) 1] [lindex $col($h,$j) 1]
        }
        asa_tap p [expr {[lindex $asa::wellx 0] + 0.4}] [expr {$asa::logicx + 1.0}] \
            [expr {$h * ($asa::railab - 0.9)}]
    }

    foreach {net gap slot hz} $asa::lines {
        set x [expr {[asa_logicx [expr {$gap + 1}]] + ($slot eq "a" ? 0.78 : 1.22)}]
        asa_line $net $x $hz
    }
    # D0 crosses the OUT1 gate line as D1 crosses the OUT0 one
    asa_use 1 C D0 [asa_logicx 0]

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
        if {[info exists reach($net)] && $x1 <= $asa::spinex} {
            set x1 [expr {min($x1, $reach($net))}]
        }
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
        asa_paint nwell $w1 [expr {$h * $n1}] $w2 [expr {$h * $n2}]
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
