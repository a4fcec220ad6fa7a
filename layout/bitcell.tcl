# -----------------------------------------------------------------------------
# bitcell.tcl  8T bitcell at column pitch, thin-cell form
# -----------------------------------------------------------------------------

source layout/draw.tcl

namespace eval bitcell {
    # strips across the cell, from the left edge
    # The 0.75 gaps between n strips hold a wordline poly pad beside a facing
    # gate end, 0.29 between the pull-ups holds the VDD li, and the well edge
    # beside PG1 is 0.545 so that the QB pad clears PG1's gate end.
    variable edge   0.375
    variable nwidth 0.42
    variable pwidth 0.42
    variable nwell0 0.52
    variable pgap   0.29
    variable nwell1 0.545
    variable rgap   0.75

    variable n0 $edge
    variable p0 [expr {$n0 + $nwidth + $nwell0}]
    variable p1 [expr {$p0 + $pwidth + $pgap}]
    variable n1 [expr {$p1 + $pwidth + $nwell1}]
    variable n2 [expr {$n1 + $nwidth + $rgap}]
    variable width [expr {$n2 + $nwidth + $edge}]
    variable well0 [expr {$n0 + $nwidth + 0.34}]
    variable well1 [expr {$n1 - 0.34}]

    # gate tracks along y
    # PD1 and RB sit lower than the other upper gates, so that the substrate
    # tap between them on the top edge keeps its 0.27 from both channels.
    variable height 1.24
    variable lower  0.24
    variable upper  [expr {$height - 0.215}]
    variable rupper [expr {$height - 0.435}]

    # drain contacts and cross-coupling pads along y
    # The QB pad sits 0.19 above the well tap on the bottom edge, and PU1
    # 0.235 above the QB pad, which sets the row pitch.
    variable qlow  [expr {$lower + 0.215}]
    variable qhigh [expr {$upper - 0.215}]
    variable qmid  [expr {$lower + 0.28}]
    variable padq  [expr {$qlow + 0.125 + 0.235 + 0.085}]
    variable padqb [expr {0.09 + 0.19 + 0.085}]

    # contact columns
    variable x0  [expr {$n0 + $nwidth / 2}]
    variable x1  [expr {$n1 + $nwidth / 2}]
    variable x2  [expr {$n2 + $nwidth / 2}]
    variable xp0 [expr {$p0 + 0.145}]
    variable xp1 [expr {$p1 + $pwidth - 0.145}]
    variable xv  [expr {$p0 + $pwidth + 0.145}]
    variable xt  [expr {$p0 + $pwidth + 0.27 + 0.205}]

    # vertical tracks
    variable wbl  $x0
    variable vss  [expr {$n0 + $nwidth + $nwell0 / 2}]
    variable vdd  $xv
    variable wblb $x1
    variable rbl  $x2
    variable m2w  0.14
    variable supw 0.30
    variable m3w  0.30

    # wordlines on metal1
    variable m1w 0.14
    variable rwl [expr {0.27 + $m1w / 2}]
    variable wwl [expr {$height - 0.27 - $m1w / 2}]
}

# =============================================================================
# Drawing helpers
# =============================================================================

proc bitcell_square {layer x y half} {
    draw_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Contact of any kind with its li, the li stretched along y (v) or x (h).
proc bitcell_cont {type x y {dir v}} {
    bitcell_square $type $x $y 0.085
    if {$dir eq "v"} {
        draw_rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    } else {
        draw_rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    }
}

# Poly pad with its contact and li. A pad wide along x (h) is 0.27 tall, so
# that mirrored rows keep poly spacing across the shared edge; one tall
# along y (v) is 0.27 wide and fits between facing gate ends.
proc bitcell_pcont {x y dir} {
    if {$dir eq "h"} {set ex 0.165; set ey 0.135} else {set ex 0.135; set ey 0.165}
    draw_rect poly [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]
    bitcell_cont polycont $x $y $dir
}

proc bitcell_mcon {x y} {
    bitcell_square mcon $x $y 0.085
    draw_rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# metal1 to metal2, kept to the height of the edge pads
proc bitcell_via1 {x y} {
    draw_rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    draw_rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    draw_rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# =============================================================================
# bitcell
# =============================================================================
# Gates run along x. The left inverter (PD0, PU0, gate QB), PG1 and RA sit
# on the lower track, and the right inverter (PD1, PU1, gate Q), PG0 and RB
# above. Q reaches its gate above PU0 and QB below PU1, so the two cross on
# li without meeting. Every contact on the top and bottom edges is shared
# with the mirrored row.

proc bitcell_devices {} {
    namespace upvar bitcell x0 x0 x1 x1 x2 x2 p0 p0 p1 p1 nwidth nw pwidth pw \
        lower yb upper yt rupper yr

    draw_fet sky130_fd_pr__nfet_01v8 pd0 $nw $x0 $yb
    draw_fet sky130_fd_pr__nfet_01v8 pg0 $nw $x0 $yt
    draw_fet sky130_fd_pr__pfet_01v8 pu0 $pw [expr {$p0 + $pw / 2}] $yb
    draw_fet sky130_fd_pr__pfet_01v8 pu1 $pw [expr {$p1 + $pw / 2}] $yt
    draw_fet sky130_fd_pr__nfet_01v8 pd1 $nw $x1 $yr
    draw_fet sky130_fd_pr__nfet_01v8 pg1 $nw $x1 $yb
    draw_fet sky130_fd_pr__nfet_01v8 rb  $nw $x2 $yr
    draw_fet sky130_fd_pr__nfet_01v8 ra  $nw $x2 $yb

    # The generator contacts each device at its own pitch and wraps each
    # pfet in its own well, so these are cleared and painted afterwards.
    box -1um -1um 6um 3um
    erase ndiffc
    erase pdiffc
    erase locali
    erase nwell
}

proc bitcell_cell {} {
    namespace upvar bitcell n0 n0 p0 p0 p1 p1 n1 n1 n2 n2 nwidth nw pwidth pw \
        width W height H lower yb upper yt rupper yu qlow ql qhigh qh qmid qn \
        padq yq padqb yqb x0 x0 x1 x1 x2 x2 xp0 xp0 xp1 xp1 xv xv xt xt \
        wbl twbl vss tvss vdd tvdd wblb twblb rbl trbl m2w m2w supw supw m3w m3w \
        rwl yrw wwl yww m1w m1w

    load bitcell -force
    snap internal
    bitcell_devices
    set ext 0.125

    # diffusion strips
    foreach n [list $n0 $n1 $n2] {
        draw_rect ndiff $n -$ext [expr {$n + $nw}] [expr {$H + $ext}]
    }
    draw_rect pdiff $p0 -$ext [expr {$p0 + $pw}] [expr {$ql + $ext}]
    draw_rect pdiff $p1 [expr {$qh - $ext}] [expr {$p1 + $pw}] [expr {$H + $ext}]
    box ${p0}um [expr {$ql + $ext}]um [expr {$p0 + $pw}]um [expr {$ql + 0.3}]um
    erase pdiff
    box ${p1}um [expr {$qh - 0.3}]um [expr {$p1 + $pw}]um [expr {$qh - $ext}]um
    erase pdiff
    box -1um [expr {$H + $ext}]um 6um [expr {$H + 0.5}]um
    erase ndiff
    erase pdiff
    draw_rect nwell $bitcell::well0 [expr {-$ext - 0.18}] $bitcell::well1 [expr {$H + $ext + 0.18}]

    # well tap below PU1, clear of both pull-up channels
    draw_rect nsubdiff [expr {$xt - 0.205}] -0.09 [expr {$xt + 0.205}] 0.09
    bitcell_cont nsubdiffcont $xt 0 h

    # substrate tap on the top edge between PD1 and RB
    # It sits 0.125 out from each strip on a stub of the strip's own
    # diffusion, which keeps the strips clear of the butted junction.
    set s0 [expr {$n1 + $nw + 0.125}]
    set s1 [expr {$n2 - 0.125}]
    draw_rect ndiff    [expr {$n1 + $nw}] [expr {$H - 0.09}] $s0 [expr {$H + 0.09}]
    draw_rect ndiff    $s1 [expr {$H - 0.09}] $n2 [expr {$H + 0.09}]
    draw_rect psubdiff $s0 [expr {$H - 0.09}] $s1 [expr {$H + 0.09}]
    set xs [expr {($s0 + $s1) / 2}]
    bitcell_square psubdiffcont $xs $H 0.085

    # gate poly beyond the generated devices
    # Q steps down from PU1 to PD1 and RB beside PU1.
    set xg0 [expr {$n0 - 0.275}]
    set xg1 [expr {$n1 + $nw + 0.275}]
    set xra [expr {$n2 + $nw + 0.275}]
    set xj  [expr {$p1 + $pw + 0.075}]
    set ypb [expr {$yb + 0.03}]
    set ypt [expr {$H - 0.27}]
    draw_rect poly $n0 [expr {$yb - 0.075}] $xp1 [expr {$yb + 0.075}]
    draw_rect poly $xp0 [expr {$yt - 0.075}] [expr {$xj + 0.15}] [expr {$yt + 0.075}]
    draw_rect poly $xj [expr {$yu - 0.075}] [expr {$xj + 0.15}] [expr {$yt + 0.075}]
    draw_rect poly $xj [expr {$yu - 0.075}] [expr {$n2 + $nw + 0.13}] [expr {$yu + 0.075}]
    draw_rect poly $xg0 [expr {$yt - 0.075}] $n0 [expr {$yt + 0.075}]
    draw_rect poly [expr {$n1 + $nw}] [expr {$yb - 0.075}] $xg1 [expr {$yb + 0.075}]
    draw_rect poly [expr {$n2 + $nw}] [expr {$yb - 0.075}] $xra [expr {$yb + 0.075}]

    # cross-coupling
    # Q reaches its gate above PU0 and QB below PU1, so the two cross on li.
    bitcell_pcont $xp0 $yq h
    bitcell_pcont $xp1 $yqb h
    bitcell_cont ndiffc $x0 $ql h
    bitcell_cont pdiffc $xp0 $ql h
    draw_rect locali $x0 [expr {$ql - 0.085}] $xp0 [expr {$ql + 0.085}]
    draw_rect locali [expr {$xp0 - 0.085}] [expr {$ql - 0.085}] [expr {$xp0 + 0.085}] [expr {$yq + 0.085}]
    bitcell_cont pdiffc $xp1 $qh h
    bitcell_cont ndiffc $x1 $qn h
    draw_rect locali $xp1 [expr {$qn - 0.085}] $x1 [expr {$qn + 0.085}]
    draw_rect locali [expr {$xp1 - 0.085}] [expr {$yqb - 0.085}] [expr {$xp1 + 0.085}] [expr {$qh + 0.085}]
    draw_rect locali [expr {$xp1 - 0.085}] [expr {$qn - 0.085}] [expr {$xp1 + 0.165}] [expr {$qh + 0.085}]

    # supplies
    # VDD joins both pull-ups and the well tap on li, which leaves the top
    # edge free for the metal1 that joins both VSS contacts.
    bitcell_cont pdiffc $xp0 0
    bitcell_cont pdiffc $xp1 $H
    draw_rect locali $xp0 -0.085 $xt 0.085
    draw_rect locali $xv [expr {$H - 0.085}] $xp1 [expr {$H + 0.085}]
    draw_rect locali [expr {$xv - 0.085}] -0.085 [expr {$xv + 0.085}] [expr {$H + 0.085}]
    bitcell_cont ndiffc $x0 0
    bitcell_cont ndiffc $x1 $H
    bitcell_cont ndiffc $x2 $H
    draw_rect locali $x1 [expr {$H - 0.085}] $x2 [expr {$H + 0.085}]

    # bitline contacts
    bitcell_cont ndiffc $x0 $H
    bitcell_cont ndiffc $x1 0
    bitcell_cont ndiffc $x2 0

    # wordline contacts
    bitcell_pcont $xg0 $ypt v
    bitcell_pcont $xg1 $ypb v
    bitcell_pcont $xra $ypb v
    bitcell_mcon $xg0 $ypt
    bitcell_mcon $xra $ypb
    draw_rect locali [expr {$xg1 - 0.085}] $ypb [expr {$xg1 + 0.085}] [expr {$yww + 0.085}]
    bitcell_mcon $xg1 $yww
    draw_rect metal1 0 [expr {$yww - $m1w / 2}] $W [expr {$yww + $m1w / 2}]
    draw_rect metal1 0 [expr {$yrw - $m1w / 2}] $W [expr {$yrw + $m1w / 2}]

    # edge pads
    bitcell_mcon $x0 $H
    bitcell_via1 $twbl $H
    bitcell_mcon $x1 0
    bitcell_via1 $twblb 0
    bitcell_mcon $tvdd 0
    bitcell_via1 $tvdd 0
    bitcell_mcon $x0 0
    draw_rect metal1 [expr {$x0 - 0.145}] -0.13 $tvss 0.13
    bitcell_via1 $tvss 0
    bitcell_mcon $x1 $H
    draw_rect metal1 $tvss [expr {$H - 0.13}] [expr {$x1 + 0.145}] [expr {$H + 0.13}]
    bitcell_via1 $tvss $H

    # read bitline stack
    bitcell_mcon $x2 0
    bitcell_via1 $trbl 0
    draw_via2 $trbl 0

    # vertical tracks
    foreach {x w} [list $twbl $m2w $tvss $supw $tvdd $supw $twblb $m2w] {
        draw_rect metal2 [expr {$x - $w / 2}] 0 [expr {$x + $w / 2}] $H
    }
    draw_rect metal3 [expr {$trbl - $m3w / 2}] 0 [expr {$trbl + $m3w / 2}] $H

    # ports
    foreach {net x layer w} [list WBL $twbl metal2 $m2w WBLB $twblb metal2 $m2w \
                                 VDD $tvdd metal2 $supw VSS $tvss metal2 $supw \
                                 RBL $trbl metal3 $m3w] {
        box [expr {$x - $w / 2}]um [expr {$H / 2 - 0.1}]um [expr {$x + $w / 2}]um [expr {$H / 2 + 0.1}]um
        label $net c $layer
    }
    foreach {net y} [list WWL $yww RWL $yrw] {
        box [expr {$W / 2 - 0.1}]um [expr {$y - $m1w / 2}]um [expr {$W / 2 + 0.1}]um [expr {$y + $m1w / 2}]um
        label $net c metal1
    }

    # storage nodes
    # Not ports: a flattened extraction names them by their instance path,
    # which the maximum-capacitance netlist needs to match the schematic's.
    foreach {net x y0 y1} [list Q $xp0 $ql $yq QB $xp1 $yqb $qh] {
        set y [expr {($y0 + $y1) / 2}]
        box [expr {$x - 0.05}]um [expr {$y - 0.05}]um [expr {$x + 0.05}]um [expr {$y + 0.05}]um
        label $net c locali
    }
}

# =============================================================================
# bittap
# =============================================================================
# A substrate tap row, placed between two rows on the edge that they would
# share (their bottom edges). The well runs the length of the column and a
# tap's reach cannot cross it, so the strips left of the well are out of
# reach of the cell's own tap more than about 12 rows from a column end. The
# row bridges every track, the well and PD0's source strip across the gap,
# and carries a tap butted on that strip.

namespace eval bitcell {
    variable tapheight 0.70
}

proc bitcell_tap {} {
    namespace upvar bitcell n0 n0 n1 n1 nwidth nw x0 x0 tapheight Ht \
        wbl twbl vss tvss vdd tvdd wblb twblb rbl trbl m2w m2w supw supw m3w m3w

    load bittap -force
    snap internal

    # tracks, well and the VSS strip across the gap
    foreach {x w} [list $twbl $m2w $tvss $supw $tvdd $supw $twblb $m2w] {
        draw_rect metal2 [expr {$x - $w / 2}] 0 [expr {$x + $w / 2}] $Ht
    }
    draw_rect metal3 [expr {$trbl - $m3w / 2}] 0 [expr {$trbl + $m3w / 2}] $Ht
    draw_rect nwell $bitcell::well0 0 $bitcell::well1 $Ht
    draw_rect ndiff $n0 0 [expr {$n0 + $nw}] $Ht

    # tap, 0.27 clear of the end rows' pull-down channels and of the
    # neighbouring column's read stack, butted on a stub of the strip
    set y0 0.105
    set y1 [expr {$Ht - 0.105}]
    set xt 0.10
    set stub [expr {$n0 - 0.125}]
    draw_rect ndiff    $stub $y0 $n0 $y1
    draw_rect psubdiff -0.105 $y0 $stub $y1
    bitcell_square psubdiffcont $xt [expr {$Ht / 2}] 0.085
    draw_rect locali [expr {$xt - 0.165}] [expr {$Ht / 2 - 0.085}] $x0 [expr {$Ht / 2 + 0.085}]
    draw_rect locali [expr {$x0 - 0.085}] 0 [expr {$x0 + 0.085}] $Ht
}

# Snap and units are the caller's, so both are put back afterwards.
set bitcell::units [units]
set bitcell::snap  [snap]
bitcell_cell
bitcell_tap
snap $bitcell::snap
units $bitcell::units
