# -----------------------------------------------------------------------------
# rblpre.tcl  read bitline precharge, equaliser and keepers
# -----------------------------------------------------------------------------

namespace eval rblpre {
    variable width $bitcell::width

    # bitline tracks, as in the latch's input strip
    variable xout $bitcell::rbl
    variable xin  [expr {$xout - 0.84}]
    variable xmid [expr {$xout - 0.42}]

    # Precharge column under the outer track, from the centre line out:
    # equaliser gate, bitline contact, precharge gate, VDD contact. The column
    # is 0.84 wide for the precharge devices and narrows to 0.42 around the
    # equaliser.
    variable xcol  [expr {$xout - 0.17}]
    variable vbl   0.275
    variable vpre  0.415
    variable vvdd  0.705
    variable vend  0.85

    # keeper rows, gates along y from the bitline contact on the outer track
    variable krow0 1.12
    variable kgate {0.5 0.5 0.5}
    variable kgap  0.25

    # PCH_B and VSS reach metal3 in the one column clear of both metal2
    # tracks and bitlines; VDD does so right of the outer track. Each via2
    # sits 0.01 off its via1, inward, which keeps its wider metal2 pad clear
    # of the latch's last track and of the next column's first.
    variable xvia  3.19
    variable xvia2 3.20
    variable xvdd  4.745

    variable xtap  1.0
    variable xsub0 0.3
    variable xsub1 1.3
    variable xwell 1.6
    variable vwell 1.1
    variable vpch  0.33
    variable vrail 0.97

    variable half   2.06
    variable height [expr {2 * $half}]
}

# =============================================================================
# Drawing helpers
# =============================================================================

proc rblpre::rect {layer x0 y0 x1 y1} {
    draw_rect $layer [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
}

proc rblpre::square {layer x y half} {
    rblpre::rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# y of a distance v above the centre line
proc rblpre::y {v} {
    return [expr {$::rblpre::half + $v}]
}

# via1 with both pads long along y
proc rblpre::via1 {x y} {
    rblpre::square via1 $x $y 0.13
    rblpre::rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rblpre::rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# via2 with a metal3 pad no wider than a rail needs
proc rblpre::via2 {x y} {
    rblpre::square via2 $x $y 0.14
    rblpre::rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rblpre::square metal3 $x $y 0.165
}

# li up to metal3 on one spot; the via2 may sit off the via1 by dx
proc rblpre::stack {x y {dx 0}} {
    rblpre::square mcon $x $y 0.085
    rblpre::via1 $x $y
    rblpre::via2 [expr {$x + $dx}] $y
}

# diffusion contacts along x (row) or y (column), with their li
proc rblpre::contacts {type dir c a0 a1} {
    set n [expr {max(1, int(($a1 - $a0 - 0.12 + 0.17) / 0.34 + 1e-6))}]
    set first [expr {($a0 + $a1) / 2 - ($n - 1) * 0.17}]
    set last [expr {$first + 0.34 * ($n - 1)}]
    for {set i 0} {$i < $n} {incr i} {
        set a [expr {$first + 0.34 * $i}]
        if {$dir eq "row"} {rblpre::square $type $a $c 0.085} else {rblpre::square $type $c $a 0.085}
    }
    if {$dir eq "row"} {
        rblpre::rect locali [expr {$first - 0.165}] [expr {$c - 0.085}] [expr {$last + 0.165}] [expr {$c + 0.085}]
    } else {
        rblpre::rect locali [expr {$c - 0.085}] [expr {$first - 0.165}] [expr {$c + 0.085}] [expr {$last + 0.165}]
    }
}

# =============================================================================
# Precharge column
# =============================================================================
# The three PCH_B gates meet in a bar left of the column, and the equaliser's
# gate runs on to the pad. side -1 is the RBL0 half, below the centre line.
proc rblpre::column {} {
    namespace upvar ::rblpre xcol xc vbl vbl vpre vpre vvdd vvdd vend vend xvia xvia xvdd xvdd xin xin

    set w0 [expr {$xc - 0.42}]
    set w1 [expr {$xc + 0.42}]
    set n0 [expr {$xc - 0.21}]
    set n1 [expr {$xc + 0.21}]
    set vw [expr {$vpre - 0.265}]
    foreach side {-1 1} {
        rblpre::rect pdiff $w0 [rblpre::y [expr {$side * $vw}]] $w1 [rblpre::y [expr {$side * $vend}]]
    }
    rblpre::rect pdiff $n0 [rblpre::y -$vw] $n1 [rblpre::y $vw]

    # rows: bitline contacts and VDD contacts
    foreach side {-1 1} {
        rblpre::contacts pdiffc row [rblpre::y [expr {$side * $vbl}]] $w0 $w1
        set yv [rblpre::y [expr {$side * $vvdd}]]
        set yr [rblpre::y [expr {$side * $::rblpre::vrail}]]
        rblpre::contacts pdiffc row $yv $w0 $w1
        rblpre::rect locali $w0 [expr {$yv - 0.085}] [expr {$xvdd + 0.085}] [expr {$yv + 0.085}]
        rblpre::rect locali [expr {$xvdd - 0.085}] $yv [expr {$xvdd + 0.085}] $yr
        rblpre::stack $xvdd $yr -0.01
    }

    # gates, bar and pad
    set xb [expr {$w0 - 0.075 - 0.15}]
    foreach side {-1 1} {
        set v [expr {$side * ($vpre + 0.075)}]
        rblpre::rect poly $xb [rblpre::y [expr {$v - 0.075}]] [expr {$w1 + 0.13}] [rblpre::y [expr {$v + 0.075}]]
    }
    rblpre::rect poly $xb [rblpre::y [expr {-$vpre - 0.15}]] [expr {$xb + 0.15}] [rblpre::y [expr {$vpre + 0.15}]]
    rblpre::rect poly $xvia [rblpre::y -0.075] [expr {$n1 + 0.13}] [rblpre::y 0.075]
    draw_pcont $xvia [rblpre::y 0] v
    draw_mcon $xvia [rblpre::y 0] v
    set vp $::rblpre::vpch
    rblpre::rect metal1 [expr {$xvia - 0.13}] [rblpre::y 0] [expr {$xvia + 0.13}] [rblpre::y $vp]
    rblpre::via1 $xvia [rblpre::y $vp]
    rblpre::via2 $::rblpre::xvia2 [rblpre::y $vp]
}

# =============================================================================
# Keepers
# =============================================================================
# Three l = 0.5 gates in series from the bitline contact under the outer
# track to VDD at the left. The nodes between them are left uncontacted, as
# the netlist books them. The gates meet in a bar on the far side, tied to
# VSS at its left end, and the VDD end joins the column's VDD row on li.
proc rblpre::keeper {side} {
    namespace upvar ::rblpre xout xout krow0 krow0 kgate kgate kgap gap xvia xvia \
        xcol xc vvdd vvdd
    set v0 [expr {$side * $krow0}]
    set v1 [expr {$side * ($krow0 + 0.42)}]
    set vk [expr {($v0 + $v1) / 2}]

    set x1 [expr {$xout - 0.14}]
    set gates {}
    foreach l $kgate {
        set x0 [expr {$x1 - $l}]
        lappend gates $x0 $x1
        set x1 [expr {$x0 - $gap}]
    }
    set xv [expr {$x1 + $gap - 0.14}]
    rblpre::rect pdiff [expr {$xv - 0.145}] [rblpre::y $v0] [expr {$xout + 0.145}] [rblpre::y $v1]
    rblpre::contacts pdiffc col $xout [rblpre::y $v0] [rblpre::y $v1]
    rblpre::contacts pdiffc col $xv [rblpre::y $v0] [rblpre::y $v1]
    draw_mcon $xout [rblpre::y $vk] v

    # gates, bar and VSS
    set vb [expr {$v1 + $side * (0.13 + 0.075)}]
    foreach {x0 x1} $gates {
        rblpre::rect poly $x0 [rblpre::y [expr {$v0 - $side * 0.13}]] $x1 [rblpre::y [expr {$vb + $side * 0.075}]]
    }
    set xp [expr {$xv - 0.145 - 0.235 - 0.085}]
    rblpre::rect poly $xp [rblpre::y [expr {$vb - 0.075}]] [lindex $gates 1] [rblpre::y [expr {$vb + 0.075}]]
    draw_pcont $xp [rblpre::y $vb] v
    draw_mcon $xp [rblpre::y $vb] h
    rblpre::rect metal1 [expr {$::rblpre::xsub0 + 0.2}] [rblpre::y [expr {$vb - 0.115}]] $xvia [rblpre::y [expr {$vb + 0.115}]]
    rblpre::via1 $xvia [rblpre::y $vb]
    rblpre::via2 $::rblpre::xvia2 [rblpre::y $vb]
    set ::rblpre::vss($side) $vb

    # substrate tap under the VSS bar, beside the narrow end of the well
    set x0 $::rblpre::xsub0
    set x1 $::rblpre::xsub1
    rblpre::rect psubdiff $x0 [rblpre::y [expr {$vb - 0.19}]] $x1 [rblpre::y [expr {$vb + 0.19}]]
    rblpre::contacts psubdiffcont row [rblpre::y $vb] [expr {$x0 + 0.05}] [expr {$x1 - 0.05}]
    rblpre::square mcon [expr {($x0 + $x1) / 2}] [rblpre::y $vb] 0.085

    # VDD end to the column's VDD row
    set vv [expr {$side * $vvdd}]
    rblpre::rect locali [expr {$xv - 0.085}] [rblpre::y $vk] [expr {$xv + 0.085}] [rblpre::y $vv]
    rblpre::rect locali [expr {$::rblpre::xtap - 0.085}] [rblpre::y [expr {$vv - 0.085}]] [expr {$xc - 0.42}] [rblpre::y [expr {$vv + 0.085}]]
    set ::rblpre::kcontact($side) $vk
}

# =============================================================================
# Bitlines
# =============================================================================
# Below the centre line RBL1 is the inner track and RBL0 the outer one, as
# in the lower half of the input strip; above it they exchange. RBL0 crosses
# on metal1 just above its equaliser contact, and RBL1 climbs past it on
# metal2 in the gap between the tracks, so that the two meet only at one
# crossing and never side by side on one layer.
proc rblpre::bitlines {} {
    namespace upvar ::rblpre xin xin xout xout xmid xmid vbl vbl height h

    set va -0.15
    set vb [expr {$va - 0.415}]
    set vc [expr {$va + 0.415}]

    # RBL0: outer track up past its contact, across on metal1, inner track up
    draw_rect metal1 [expr {$xout - 0.07}] 0 [expr {$xout + 0.07}] [rblpre::y $va]
    draw_mcon $xout [rblpre::y -$vbl] v
    rblpre::rect metal1 [expr {$xin - 0.07}] [rblpre::y [expr {$va - 0.115}]] [expr {$xout + 0.07}] [rblpre::y [expr {$va + 0.115}]]
    draw_rect metal1 [expr {$xin - 0.07}] [rblpre::y $va] [expr {$xin + 0.07}] $h

    # RBL1: inner track up, over the crossing on metal2, outer track up
    draw_rect metal1 [expr {$xin - 0.07}] 0 [expr {$xin + 0.07}] [rblpre::y $vb]
    rblpre::via1 $xin [rblpre::y $vb]
    rblpre::rect metal2 $xin [rblpre::y [expr {$vb - 0.07}]] [expr {$xmid + 0.07}] [rblpre::y [expr {$vb + 0.07}]]
    rblpre::rect metal2 [expr {$xmid - 0.07}] [rblpre::y $vb] [expr {$xmid + 0.07}] [rblpre::y $vc]
    rblpre::rect metal2 [expr {$xmid - 0.07}] [rblpre::y [expr {$vc - 0.07}]] $xout [rblpre::y [expr {$vc + 0.07}]]
    rblpre::via1 $xout [rblpre::y $vc]
    draw_mcon $xout [rblpre::y $vbl] v
    draw_rect metal1 [expr {$xout - 0.07}] [rblpre::y $vc] [expr {$xout + 0.07}] $h
    set vj1 [expr {$va - 0.115 - 0.14 + 0.255}]
    set vk1 [expr {$va + 0.115 + 0.14 - 0.255}]

    # shield between the tracks, tied to both VSS rails
    set lo [expr {$vj1 - 0.115 - 0.14}]
    set hi [expr {$vk1 + 0.115 + 0.14}]
    draw_rect metal1 [expr {$xmid - 0.07}] 0 [expr {$xmid + 0.07}] [rblpre::y $lo]
    draw_rect metal1 [expr {$xmid - 0.07}] [rblpre::y $hi] [expr {$xmid + 0.07}] $h
    foreach side {-1 1} {
        rblpre::via1 $xmid [rblpre::y $::rblpre::vss($side)]
        rblpre::via2 $xmid [rblpre::y $::rblpre::vss($side)]
    }
}

# =============================================================================
# rblpre
# =============================================================================

proc rblpre::draw {} {
    namespace upvar ::rblpre width W height h krow0 krow0

    load rblpre -force
    snap internal

    rblpre::column
    rblpre::keeper -1
    rblpre::keeper 1
    rblpre::bitlines
    # The well narrows left of the keepers, to leave room for the substrate
    # taps at the cell's edges.
    draw_rect nwell $::rblpre::xwell [rblpre::y [expr {-$krow0 - 0.42 - 0.18}]] $W [rblpre::y [expr {$krow0 + 0.42 + 0.18}]]
    draw_rect nwell 0 [rblpre::y -$::rblpre::vwell] $W [rblpre::y $::rblpre::vwell]

    # well tap, joined to both VDD rows on li
    set xt $::rblpre::xtap
    rblpre::rect nsubdiff [expr {$xt - 0.205}] [rblpre::y -0.205] [expr {$xt + 0.205}] [rblpre::y 0.205]
    rblpre::square nsubdiffcont $xt [rblpre::y 0] 0.085
    rblpre::rect locali [expr {$xt - 0.085}] [rblpre::y -$::rblpre::vvdd] [expr {$xt + 0.085}] [rblpre::y $::rblpre::vvdd]

    # rails and PCH_B across the cell
    set ::rblpre::lines {}
    foreach {net v} [list VSS $::rblpre::vss(-1) VDD -$::rblpre::vrail PCH_B $::rblpre::vpch \
                          VDD $::rblpre::vrail VSS $::rblpre::vss(1)] {
        set y [rblpre::y $v]
        draw_rect metal3 0 [expr {$y - 0.17}] $W [expr {$y + 0.17}]
        box 0um [expr {$y - 0.17}]um 0.3um [expr {$y + 0.17}]um
        label $net c metal3
        lappend ::rblpre::lines $net $y
    }

    # bitline ports on the tracks at the edges
    foreach {net x y0} [list RBL0 $::rblpre::xout 0 RBL1 $::rblpre::xin 0 \
                             RBL0 $::rblpre::xin [expr {$h - 0.3}] RBL1 $::rblpre::xout [expr {$h - 0.3}]] {
        box [expr {$x - 0.07}]um ${y0}um [expr {$x + 0.07}]um [expr {$y0 + 0.3}]um
        label $net c metal1
    }
}

# Snap and units are the caller's, so both are put back afterwards.
set rblpre::units [units]
set rblpre::snap  [snap]
rblpre::draw
snap $rblpre::snap
units $rblpre::units
