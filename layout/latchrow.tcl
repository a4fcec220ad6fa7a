# -----------------------------------------------------------------------------
# latchrow.tcl  latch row of one column: asa, rblpre and their wires
# -----------------------------------------------------------------------------

namespace eval latchrow {
    variable width  $bitcell::width
    variable height $asa::height

    # rblpre sits on the row's centre line, between the two halves of the
    # input strip, where both bitlines reach it over mirrored runs
    variable ypre [expr {$asa::yc - $rblpre::half}]

    # metal2 to metal4 stacks of the write bitlines near each edge
    variable ywrite 0.35
    variable xwbl   0.305
    variable xwblb  3.22

    # y of every control line and rail, from the drawn cells
    variable line
    array set line {}
    foreach net {SAE SEL0 EN0A EN0B EN1A EN1B} {
        set line($net) $asa::line($net)
    }
    foreach {net y} $rblpre::lines {
        if {$net eq "PCH_B"} {set line(PCH_B) [expr {$ypre + $y}]}
    }
    variable rails {}
    foreach {net y} $asa::rails {lappend rails $net $y}
    foreach {net y} $rblpre::lines {
        if {$net in {VDD VSS}} {lappend rails $net [expr {$ypre + $y}]}
    }
}

# =============================================================================
# Write bitlines
# =============================================================================
# WBL and WBLB arrive on metal2 and cross the row on metal4, WBL beside the
# column's left edge and WBLB over the inner end of the input strip, both
# clear of the bitline channel and of the straps' keep-out.
proc latchrow::writeline {x xm y0 ytop} {
    set w $bitcell::m2w
    foreach {yedge y} [list $y0 [expr {$y0 + $latchrow::ywrite}] \
                             $ytop [expr {$ytop - $latchrow::ywrite}]] {
        draw_rect metal2 [expr {$x - $w / 2}] [expr {min($yedge, $y)}] [expr {$x + $w / 2}] [expr {max($yedge, $y)}]
        draw_via2 $x $y
        draw_rect metal3 [expr {min($x, $xm) - 0.3}] [expr {$y - 0.2}] [expr {max($x, $xm) + 0.3}] [expr {$y + 0.2}]
        draw_via3 $xm $y
    }
    draw_rect metal4 [expr {$xm - 0.15}] [expr {$y0 + $latchrow::ywrite}] [expr {$xm + 0.15}] [expr {$ytop - $latchrow::ywrite}]
}

# =============================================================================
# Placement
# =============================================================================
# Places the row with its bottom edge at y0 in the cell being edited.
proc latchrow::place {y0} {
    set units [units]
    set snap [snap]
    snap internal

    box 0um ${y0}um 0um ${y0}um
    getcell asa child 0 0
    identify xsa
    set yp [expr {$y0 + $latchrow::ypre}]
    box 0um ${yp}um 0um ${yp}um
    getcell rblpre child 0 0
    identify xpre

    set ytop [expr {$y0 + $latchrow::height}]
    latchrow::writeline $bitcell::wbl $latchrow::xwbl $y0 $ytop
    latchrow::writeline $bitcell::wblb $latchrow::xwblb $y0 $ytop

    snap $snap
    units $units
}
