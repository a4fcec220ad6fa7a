# -----------------------------------------------------------------------------
# bits.tcl  8T bitcell and four-row array column bits4
# -----------------------------------------------------------------------------

source layout/draw.tcl

namespace eval bits {
    # cell pitch
    variable height 4.0
    variable width  3.9

    # device columns
    variable gate0  0.94
    variable gate1  1.82
    variable read   2.915

    # device rows
    variable pass     0.66
    variable pulldown 1.415
    variable pullup   2.965
    variable crossb   1.98
    variable crossq   2.40

    # metal2 tracks
    variable wbl    0.28
    variable wblb   0.86
    variable vdd    2.335
    variable rbl    2.915
    variable vss    3.495
}

# =============================================================================
# Drawing helpers
# =============================================================================

proc bits_mcon {x y {dir v}} {
    if {$dir eq "v"} {set ex 0.115; set ey 0.145} else {set ex 0.145; set ey 0.115}
    draw_rect mcon   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    draw_rect metal1 [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]
}

# Places a generated single-finger device with its gate centred on (x, y)
# and flattens it, so that the wiring below can merge with its paint.
# Moves are in internal units, 5 nm with this kit's magscale.
proc bits_fet {name model w x y} {
    set far 400.0
    box ${far}um ${far}um ${far}um ${far}um
    magic::gencell sky130::$model $name w $w l 0.15 nf 1 guard 0 \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0
    select cell $name
    set cell [box values]
    box ${far}um ${far}um [expr {$far + 5}]um [expr {$far + 5}]um
    if {[string match *nfet* $model]} {select area nmos} else {select area pmos}
    set gate [select bbox]
    set dx [expr {round($x * 200) - ([lindex $gate 0] + [lindex $gate 2]) / 2}]
    set dy [expr {round($y * 200) - ([lindex $gate 1] + [lindex $gate 3]) / 2}]
    select cell $name
    move to [expr {[lindex $cell 0] + $dx}] [expr {[lindex $cell 1] + $dy}]
    select clear
    flatten -doinplace $name
}

# =============================================================================
# bitcell
# =============================================================================
# The read bitline contact is centred on the top edge and the wells run past
# it, so that the row above, mirrored, lands on the same contact and well.

proc bits_cell {} {
    namespace upvar bits height H width W gate0 g0 gate1 g1 read xr \
        pass yg pulldown yn pullup yp crossb yb crossq ya \
        wbl twbl wblb twblb vdd tvdd rbl trbl vss tvss

    load bitcell -force
    snap internal

    # write core
    bits_fet pg0 sky130_fd_pr__nfet_01v8 0.55 [expr {$g0 - 0.44}] $yg
    bits_fet pg1 sky130_fd_pr__nfet_01v8 0.55 [expr {$g1 + 0.44}] $yg
    bits_fet pd0 sky130_fd_pr__nfet_01v8 0.42 $g0 $yn
    bits_fet pd1 sky130_fd_pr__nfet_01v8 0.42 $g1 $yn
    bits_fet pu0 sky130_fd_pr__pfet_01v8 0.42 $g0 $yp
    bits_fet pu1 sky130_fd_pr__pfet_01v8 0.42 $g1 $yp

    # shared source diffusion of each inverter pair
    draw_rect ndiff [expr {$g0 + 0.365}] [expr {$yn - 0.21}] [expr {$g1 - 0.365}] [expr {$yn + 0.21}]
    draw_rect pdiff [expr {$g0 + 0.365}] [expr {$yp - 0.21}] [expr {$g1 - 0.365}] [expr {$yp + 0.21}]
    draw_rect nwell [expr {$g0 - 0.545}] [expr {$yp - 0.39}] [expr {$g1 + 0.545}] [expr {$H + 0.325}]

    # read stack
    # The generator contacts every diffusion, so the stack is painted to
    # keep MID uncontacted at poly spacing as the netlist books it.
    set rb [expr {$H - 0.65}]
    set ra [expr {$H - 0.29}]
    draw_rect ndiff  [expr {$xr - 0.21}] [expr {$rb - 0.285}] [expr {$xr + 0.21}] [expr {$H + 0.145}]
    draw_rect poly   [expr {$g1 - 0.075}] $rb [expr {$xr + 0.34}] [expr {$rb + 0.15}]
    draw_rect poly   [expr {$xr - 0.34}] $ra [expr {$xr + 0.88}] [expr {$ra + 0.15}]
    draw_rect nmos   [expr {$xr - 0.21}] $rb [expr {$xr + 0.21}] [expr {$rb + 0.15}]
    draw_rect nmos   [expr {$xr - 0.21}] $ra [expr {$xr + 0.21}] [expr {$ra + 0.15}]
    draw_rect ndiffc [expr {$xr - 0.085}] [expr {$rb - 0.225}] [expr {$xr + 0.085}] [expr {$rb - 0.055}]
    draw_rect ndiffc [expr {$xr - 0.085}] [expr {$H - 0.085}] [expr {$xr + 0.085}] [expr {$H + 0.085}]

    # gate poly
    draw_rect poly [expr {$g0 - 0.075}] [expr {$yn + 0.21}] [expr {$g0 + 0.075}] [expr {$yp - 0.21}]
    draw_rect poly [expr {$g1 - 0.075}] [expr {$yn + 0.21}] [expr {$g1 + 0.075}] [expr {$yp - 0.21}]
    draw_rect poly [expr {$g1 - 0.075}] [expr {$yp + 0.21}] [expr {$g1 + 0.075}] [expr {$rb + 0.15}]
    draw_rect poly [expr {$g0 - 0.515}] 0.105 [expr {$g1 + 0.515}] [expr {$yg - 0.405}]

    # cross-coupling
    # Q reaches the PD1/PU1 gate above the QB strap, and QB reaches the
    # PD0/PU0 gate below it, so both stay on li.
    draw_rect poly [expr {$g0 - 0.075}] [expr {$yb - 0.165}] [expr {$g0 + 0.285}] [expr {$yb + 0.165}]
    draw_rect polycont [expr {$g0 + 0.065}] [expr {$yb - 0.085}] [expr {$g0 + 0.235}] [expr {$yb + 0.085}]
    draw_rect locali [expr {$g0 + 0.065}] [expr {$yb - 0.165}] [expr {$g0 + 0.235}] [expr {$yb + 0.165}]
    draw_rect locali [expr {$g0 + 0.065}] [expr {$yb - 0.085}] [expr {$g1 + 0.305}] [expr {$yb + 0.085}]
    draw_rect poly [expr {$g1 - 0.285}] [expr {$ya - 0.165}] [expr {$g1 + 0.075}] [expr {$ya + 0.165}]
    draw_rect polycont [expr {$g1 - 0.235}] [expr {$ya - 0.085}] [expr {$g1 - 0.065}] [expr {$ya + 0.085}]
    draw_rect locali [expr {$g1 - 0.235}] [expr {$ya - 0.165}] [expr {$g1 - 0.065}] [expr {$ya + 0.165}]
    draw_rect locali [expr {$g0 - 0.305}] [expr {$ya - 0.085}] [expr {$g1 - 0.065}] [expr {$ya + 0.085}]
    draw_rect locali [expr {$g0 - 0.305}] [expr {$yg - 0.295}] [expr {$g0 - 0.135}] [expr {$yp + 0.23}]
    draw_rect locali [expr {$g1 + 0.135}] [expr {$yg - 0.295}] [expr {$g1 + 0.305}] [expr {$yp + 0.23}]

    # substrate and well taps
    set xt [expr {($g0 + $g1) / 2.0}]
    draw_rect psubdiff     [expr {$xt - 0.245}] [expr {$yg - 0.07}] [expr {$xt + 0.245}] [expr {$yg + 0.275}]
    draw_rect psubdiffcont [expr {$xt - 0.085}] [expr {$yg + 0.015}] [expr {$xt + 0.085}] [expr {$yg + 0.185}]
    draw_rect locali       [expr {$xt - 0.085}] [expr {$yg - 0.085}] [expr {$xt + 0.085}] [expr {$yn - 0.23}]
    set xn [expr {$g1 - 0.22}]
    draw_rect nsubdiff     [expr {$xn - 0.205}] [expr {$H - 0.145}] [expr {$xn + 0.205}] [expr {$H + 0.145}]
    draw_rect nsubdiffcont [expr {$xn - 0.085}] [expr {$H - 0.085}] [expr {$xn + 0.085}] [expr {$H + 0.085}]
    draw_rect locali       [expr {$xn - 0.085}] [expr {$H - 0.165}] [expr {$xn + 0.085}] [expr {$H + 0.165}]

    # supply straps
    draw_rect locali [expr {$g0 + 0.135}] [expr {$yn - 0.23}] [expr {$g1 - 0.135}] [expr {$yn + 0.23}]
    draw_rect locali [expr {$g0 + 0.135}] [expr {$yp - 0.23}] [expr {$g1 - 0.135}] [expr {$yp + 0.23}]
    bits_mcon $xt $yn
    draw_rect metal1 [expr {$xt - 0.115}] [expr {$yn - 0.145}] [expr {$tvss + 0.18}] [expr {$yn + 0.145}]
    draw_via1 $tvss $yn
    bits_mcon $xt $yp
    draw_rect metal1 [expr {$xt - 0.115}] [expr {$yp - 0.145}] [expr {$tvdd + 0.18}] [expr {$yp + 0.145}]
    draw_via1 $tvdd $yp
    bits_mcon $xn $H
    draw_rect metal1 [expr {$xn - 0.115}] [expr {$H - 0.145}] [expr {$tvdd + 0.18}] [expr {$H + 0.145}]
    draw_via1 $tvdd $H

    # read stack source to the VSS shield, taken below the RWL line
    set ys [expr {$rb - 0.14}]
    set yv [expr {$ys - 0.255}]
    draw_rect locali [expr {$xr - 0.085}] [expr {$yv - 0.085}] [expr {$xr + 0.085}] [expr {$ys + 0.165}]
    bits_mcon $xr $yv
    draw_rect metal1 [expr {$xr - 0.115}] [expr {$yv - 0.145}] [expr {$tvss + 0.18}] [expr {$yv + 0.145}]
    draw_via1 $tvss $yv

    # bitline contacts
    draw_rect locali [expr {$xr - 0.085}] [expr {$H - 0.165}] [expr {$xr + 0.085}] [expr {$H + 0.165}]
    bits_mcon $xr $H
    draw_via1 $trbl $H
    bits_mcon $twbl $yg h
    draw_via1 $twbl $yg
    set xb [expr {$g1 + 0.66}]
    bits_mcon $xb $yg h
    draw_rect metal1 [expr {$twblb - 0.18}] [expr {$yg - 0.13}] [expr {$xb + 0.115}] [expr {$yg + 0.13}]
    draw_via1 $twblb $yg

    # wordlines
    set xw [expr {($g0 + $g1) / 2.0}]
    draw_rect poly     [expr {$xw - 0.165}] 0.105 [expr {$xw + 0.165}] 0.435
    draw_rect polycont [expr {$xw - 0.085}] 0.185 [expr {$xw + 0.085}] 0.355
    draw_rect locali   [expr {$xw - 0.165}] 0.185 [expr {$xw + 0.165}] 0.355
    bits_mcon $xw 0.27 h
    draw_rect metal1 0 0.07 $W 0.385
    set xl [expr {$xr + 0.715}]
    draw_rect poly     [expr {$xl - 0.165}] [expr {$ra - 0.09}] [expr {$xl + 0.165}] [expr {$ra + 0.18}]
    draw_rect polycont [expr {$xl - 0.085}] [expr {$ra - 0.04}] [expr {$xl + 0.085}] [expr {$ra + 0.13}]
    draw_rect locali   [expr {$xl - 0.165}] [expr {$ra - 0.04}] [expr {$xl + 0.165}] [expr {$ra + 0.13}]
    draw_rect mcon     [expr {$xl - 0.085}] [expr {$ra - 0.04}] [expr {$xl + 0.085}] [expr {$ra + 0.13}]
    draw_rect metal1   [expr {$xl - 0.145}] [expr {$rb - 0.065}] [expr {$xl + 0.145}] [expr {$ra + 0.16}]
    draw_rect metal1 0 [expr {$rb - 0.065}] $W [expr {$rb + 0.235}]

    # metal2 column
    foreach x [list $twbl $twblb $tvdd $trbl $tvss] {
        draw_rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $H
    }
}

# =============================================================================
# bits4
# =============================================================================
# Rows 0 and 1 meet on their read bitline contact, rows 1 and 2 on their
# write wordlines, rows 2 and 3 on the next read contact.

proc bits_array {} {
    namespace upvar bits height H width W vdd tvdd vss tvss wbl twbl wblb twblb rbl trbl

    load bits4 -force
    snap internal
    for {set row 0} {$row < 4} {incr row} {
        set base [expr {$row * $H}]
        box 0um 0um 0um 0um
        if {$row % 2 == 0} {
            getcell bitcell child 0um 0um parent 0um ${base}um
        } else {
            set top [expr {$base + $H}]
            getcell bitcell v child 0um 0um parent 0um ${top}um
        }
    }

    # supply rails, one a row, alternating
    foreach {row net x} [list 0 VSS $tvss 1 VDD $tvdd 2 VSS $tvss 3 VDD $tvdd] {
        set y [expr {($row + 0.5) * $H}]
        draw_rect metal3 0 [expr {$y - 0.3}] $W [expr {$y + 0.3}]
        draw_via2 $x $y
        box 0um [expr {$y - 0.3}]um ${W}um [expr {$y + 0.3}]um
        label $net c metal3
    }

    # pins
    # Labels need shapes of this cell, so each pin is repainted here.
    foreach {net x} [list WBL $twbl WBLB $twblb RBL $trbl] {
        draw_rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.3
        label $net c metal2
    }
    for {set row 0} {$row < 4} {incr row} {
        set base [expr {$row * $H}]
        if {$row % 2 == 0} {
            set yw [expr {$base + 0.2275}]
            set yr [expr {$base + $H - 0.65 + 0.085}]
        } else {
            set yw [expr {$base + $H - 0.2275}]
            set yr [expr {$base + 0.65 - 0.085}]
        }
        draw_rect metal1 0 [expr {$yw - 0.1575}] 0.3 [expr {$yw + 0.1575}]
        label WWL$row c metal1
        draw_rect metal1 0 [expr {$yr - 0.15}] 0.3 [expr {$yr + 0.15}]
        label RWL$row c metal1
    }
}

# Snap and units are the caller's, so both are put back afterwards.
set bits::units [units]
set bits::snap  [snap]
bits_cell
bits_array
snap $bits::snap
units $bits::units
