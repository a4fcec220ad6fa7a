# -----------------------------------------------------------------------------
# rblpre.tcl  read bitline precharge, equaliser and keepers
# -----------------------------------------------------------------------------

source layout/draw.tcl

namespace eval rblpre {
    variable width  3.3
    variable height 6.0
    variable centre 3.0

    # device columns
    variable pre    1.2
    variable keeper 2.3
    variable gate   0.6
    variable tie    2.835

    # metal2 bitline, rails from the centre line
    variable rbl    1.75
    variable vss    0.77
    variable vdd    1.85
}

# =============================================================================
# Drawing helpers
# =============================================================================

proc rblpre_mcon {x y} {
    draw_rect mcon   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    draw_rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# li (or metal1) to metal3 on one spot
proc rblpre_stack {x y {from li}} {
    if {$from eq "li"} {rblpre_mcon $x $y}
    draw_via1 $x $y
    draw_via2 $x $y
}

proc rblpre_polycont {x y} {
    draw_rect poly     [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    draw_rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    draw_rect locali   [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# Places a generated pfet turned so that its gate runs along x, centred on
# (x, y), and flattens it into the cell.
proc rblpre_fet {name w x y} {
    set far 400.0
    box ${far}um ${far}um ${far}um ${far}um
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $w l 0.15 nf 1 guard 0 \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0
    select cell $name
    rotate 90
    select cell $name
    set cell [box values]
    box ${far}um ${far}um [expr {$far + 5}]um [expr {$far + 5}]um
    select area pmos
    set gate [select bbox]
    set dx [expr {round($x * 200) - ([lindex $gate 0] + [lindex $gate 2]) / 2}]
    set dy [expr {round($y * 200) - ([lindex $gate 1] + [lindex $gate 3]) / 2}]
    select cell $name
    move to [expr {[lindex $cell 0] + $dx}] [expr {[lindex $cell 1] + $dy}]
    select clear
    flatten -doinplace $name
}

# Three l = 0.5 gates in series from VDD (far end) to the bitline (near
# end). The generator contacts every diffusion, so the stack is painted to
# leave K*A and K*B uncontacted at poly spacing as the netlist books them.
# side is -1 below the centre line and +1 above it.
proc rblpre_keeper {side} {
    namespace upvar rblpre centre yc keeper xk tie xs
    set near [expr {$yc + $side * 0.135}]
    set far  [expr {$yc + $side * 2.625}]
    draw_rect pdiff [expr {$xk - 0.21}] [expr {min($near, $far)}] [expr {$xk + 0.21}] [expr {max($near, $far)}]
    foreach offset {0.42 1.13 1.84} {
        set y0 [expr {$yc + $side * $offset}]
        set y1 [expr {$yc + $side * ($offset + 0.5)}]
        set lo [expr {min($y0, $y1)}]
        set hi [expr {max($y0, $y1)}]
        draw_rect poly [expr {$xk - 0.34}] $lo [expr {$xk + 0.49}] $hi
        draw_rect pmos [expr {$xk - 0.21}] $lo [expr {$xk + 0.21}] $hi
    }
    set y0 [expr {$yc + $side * 0.42}]
    set y1 [expr {$yc + $side * 2.34}]
    draw_rect poly [expr {$xk + 0.34}] [expr {min($y0, $y1)}] [expr {$xk + 0.49}] [expr {max($y0, $y1)}]
    foreach offset {0.28 2.48} {
        set y [expr {$yc + $side * $offset}]
        draw_rect pdiffc [expr {$xk - 0.085}] [expr {$y - 0.085}] [expr {$xk + 0.085}] [expr {$y + 0.085}]
        draw_rect locali [expr {$xk - 0.085}] [expr {$y - 0.165}] [expr {$xk + 0.085}] [expr {$y + 0.165}]
    }

    # gates to VSS, contacted beside the middle of the gate nearest the
    # bitline so that the pad leaves no poly notch
    rblpre_polycont $xs [expr {$yc + $side * 0.67}]
}

# =============================================================================
# rblpre
# =============================================================================

proc rblpre_draw {} {
    namespace upvar rblpre width W height H centre yc pre xa keeper xk gate xp \
        tie xs rbl xb vss dvss vdd dvdd

    load rblpre -force
    snap internal

    # equaliser on the centre line, precharge devices 1 um either side
    rblpre_fet xeq   0.42 $xa $yc
    rblpre_fet xpre0 0.84 $xa [expr {$yc - 1.0}]
    rblpre_fet xpre1 0.84 $xa [expr {$yc + 1.0}]
    rblpre_keeper -1
    rblpre_keeper 1
    draw_rect nwell [expr {$xa - 0.75}] [expr {$yc - 2.805}] [expr {$xk + 0.39}] [expr {$yc + 2.805}]

    # PCH_B spine
    draw_rect poly [expr {$xp - 0.1}] [expr {$yc - 1.075}] [expr {$xp + 0.05}] [expr {$yc + 1.075}]
    foreach y [list [expr {$yc - 1.0}] $yc [expr {$yc + 1.0}]] end {0.54 0.33 0.54} {
        draw_rect poly [expr {$xp - 0.1}] [expr {$y - 0.075}] [expr {$xa - $end}] [expr {$y + 0.075}]
    }
    rblpre_polycont $xp $yc
    rblpre_stack $xp $yc
    draw_rect metal3 0 [expr {$yc - 0.165}] [expr {$xp + 0.19}] [expr {$yc + 0.165}]
    box 0um [expr {$yc - 0.165}]um 0.3um [expr {$yc + 0.165}]um
    label PCH_B c metal3

    foreach side {-1 1} name {RBL0 RBL1} {
        # bitline: equaliser, precharge drain and keeper joined on li
        set ye [expr {$yc + $side * 0.22}]
        set yd [expr {$yc + $side * 0.78}]
        set yk [expr {$yc + $side * 0.28}]
        draw_rect locali [expr {$xa - 0.085}] [expr {min($ye, $yd)}] [expr {$xa + 0.085}] [expr {max($ye, $yd)}]
        draw_rect locali $xa [expr {$yk - 0.085}] $xk [expr {$yk + 0.085}]
        rblpre_mcon $xb $yk
        draw_via1 $xb $yk
        if {$side < 0} {
            draw_rect metal2 [expr {$xb - 0.15}] 0 [expr {$xb + 0.15}] $yk
            draw_rect metal2 [expr {$xb - 0.15}] 0 [expr {$xb + 0.15}] 0.3
        } else {
            draw_rect metal2 [expr {$xb - 0.15}] $yk [expr {$xb + 0.15}] $H
            draw_rect metal2 [expr {$xb - 0.15}] [expr {$H - 0.3}] [expr {$xb + 0.15}] $H
        }
        label $name c metal2

        # supplies
        set yv [expr {$yc + $side * $dvdd}]
        set ys [expr {$yc + $side * $dvss}]
        set yt [expr {$yc + $side * 0.67}]
        set yp [expr {$yc + $side * 1.22}]
        set yf [expr {$yc + $side * 2.48}]
        draw_rect nsubdiff     [expr {$xa - 0.205}] [expr {$yv - 0.145}] [expr {$xa + 0.205}] [expr {$yv + 0.145}]
        draw_rect nsubdiffcont [expr {$xa - 0.085}] [expr {$yv - 0.085}] [expr {$xa + 0.085}] [expr {$yv + 0.085}]
        draw_rect locali       [expr {$xa - 0.085}] [expr {$yv - 0.165}] [expr {$xa + 0.085}] [expr {$yv + 0.165}]
        rblpre_mcon $xa $yp
        rblpre_stack $xa $yv
        draw_rect metal1 [expr {$xa - 0.145}] [expr {min($yp, $yv)}] [expr {$xa + 0.145}] [expr {max($yp, $yv)}]
        rblpre_mcon $xk $yf
        rblpre_stack $xk $yv m1
        draw_rect metal1 [expr {$xk - 0.145}] [expr {min($yf, $yv)}] [expr {$xk + 0.145}] [expr {max($yf, $yv)}]
        rblpre_stack $xs $yt
        foreach {net y} [list VDD $yv VSS $ys] {
            draw_rect metal3 0 [expr {$y - 0.3}] $W [expr {$y + 0.3}]
            label $net c metal3
        }
    }

    # substrate tap between the VSS contacts
    set xt [expr {$xs + 0.14}]
    draw_rect psubdiff     [expr {$xt - 0.145}] [expr {$yc - 0.205}] [expr {$xt + 0.145}] [expr {$yc + 0.205}]
    draw_rect psubdiffcont [expr {$xt - 0.085}] [expr {$yc - 0.085}] [expr {$xt + 0.085}] [expr {$yc + 0.085}]
    draw_rect locali       [expr {$xt - 0.085}] [expr {$yc - 0.165}] [expr {$xt + 0.085}] [expr {$yc + 0.165}]
    rblpre_mcon $xt $yc
    draw_rect metal1 [expr {$xs - 0.18}] [expr {$yc - 0.13}] [expr {$xt + 0.145}] [expr {$yc + 0.13}]
    draw_via1 $xs $yc

    # the two halves' supplies joined on metal2
    draw_rect metal2 [expr {$xa - 0.15}] [expr {$yc - $dvdd}] [expr {$xa + 0.15}] [expr {$yc + $dvdd}]
    draw_rect metal2 [expr {$xs - 0.15}] [expr {$yc - 0.67}] [expr {$xs + 0.15}] [expr {$yc + 0.67}]
}

# Snap and units are the caller's, so both are put back afterwards.
set rblpre::units [units]
set rblpre::snap  [snap]
rblpre_draw
snap $rblpre::snap
units $rblpre::units
