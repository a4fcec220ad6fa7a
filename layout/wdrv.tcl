# -----------------------------------------------------------------------------
# wdrv.tcl  write bitline driver at column pitch
# -----------------------------------------------------------------------------

namespace eval wdrv {
    variable width $bitcell::width

    # strips across the cell, from the left edge
    # The inverter sits between the WBL (T) and WBLB (C) strips, so that DINB
    # and DIN each reach their rows through one poly strap in the gap beside
    # it. A gap of 0.64 keeps a strap's contact 0.235 from the pfets.
    variable edge 0.235
    variable wn   1.20
    variable wp   0.84
    variable wi   0.42
    variable gap  0.64

    variable nt $edge
    variable ni [expr {$nt + $wn + $gap}]
    variable nc [expr {$ni + $wi + $gap}]

    # contact rows and gate tracks along y, N band below and P band above
    # WEN gates lie outermost and the data gates next to the well edge, so
    # the straps between the data rows cross no WEN row. The N gates are
    # 0.34 apart and the P WEN gate 0.075 above the inverter's pfet, which
    # lets the WEN rows pass the inverter.
    variable base  0.125
    variable r0    [expr {$base + 0.125}]
    variable gwen  [expr {$r0 + 0.215}]
    variable gdata [expr {$gwen + 0.49}]
    variable r2    [expr {$gdata + 0.215}]
    variable ntop  [expr {$r2 + 0.125}]
    variable well  [expr {$ntop + 0.34}]
    variable pbot  [expr {$well + 0.18}]
    variable r3    [expr {$pbot + 0.125}]
    variable pdata [expr {$r3 + 0.215}]
    variable r4    [expr {$pdata + 0.215}]
    variable pwen  [expr {$r4 + 0.275}]
    variable r5    [expr {$pwen + 0.215}]
    variable ptop  [expr {$r5 + 0.125}]
    variable height [expr {round(($ptop + 0.18) * 200) / 200.0}]
    variable ivss  [expr {$gdata - 0.215}]
    variable strap [expr {($ntop + $pbot) / 2}]

    # straps and contact columns
    variable sdinb [expr {$nt + $wn + 0.075}]
    variable xdinb [expr {$sdinb + 0.245}]
    variable xdin  [expr {$ni + $wi + $gap / 2}]
    variable xwen  [expr {$nc + $wn + 0.32}]
    variable xi    [expr {$ni + $wi / 2}]

    # ports
    # The top-edge tracks are the bitcell's; WEN and the rails run the full
    # width, and DIN leaves on metal3 at the bottom edge.
    variable wbl  $bitcell::wbl
    variable wblb $bitcell::wblb
    variable vdd  $bitcell::vdd
    variable vss  $bitcell::vss
    variable m2w  $bitcell::m2w
    variable supw $bitcell::supw
    variable railw 0.26
    variable vssy  $r0
    variable vddy  $r4
    variable weny  1.09
    variable wenw  0.34
    variable din   $xdin
    variable dinw  0.40
    variable dintop 0.62
    variable dout  2.60
    variable doutw 0.30
}

# =============================================================================
# Drawing helpers
# =============================================================================

proc wdrv_licon {type x y} {
    draw_rect $type [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc wdrv_mcon {x y} {
    draw_rect mcon   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    draw_rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# Contact row across a strip, its li running the strip's width.
proc wdrv_row {type x0 x1 y} {
    set count [expr {int(($x1 - $x0 - 0.12 + 0.17) / 0.34)}]
    set first [expr {$x0 + 0.145}]
    set last  [expr {$x1 - 0.145}]
    for {set i 0} {$i < $count} {incr i} {
        if {$count == 1} {set x [expr {($x0 + $x1) / 2}]} else {
            set x [expr {$first + ($last - $first) * $i / ($count - 1)}]
        }
        wdrv_licon $type $x $y
    }
    if {$count == 1} {
        set x [expr {($x0 + $x1) / 2}]
        draw_rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    } else {
        draw_rect locali [expr {$first - 0.165}] [expr {$y - 0.085}] [expr {$last + 0.165}] [expr {$y + 0.085}]
    }
}

# Poly contact with its pad, 0.08 of poly and li beyond it along y.
proc wdrv_pcont {x y} {
    draw_rect poly   [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    wdrv_licon polycont $x $y
    draw_rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# Tap on a supply row, from x0 to x1
proc wdrv_tap {type cont x0 x1 y} {
    draw_rect $type $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    wdrv_licon $cont [expr {($x0 + $x1) / 2}] $y
}

# =============================================================================
# wdrv
# =============================================================================
# Gates run along x across vertical strips. From the left: the WBL stack and
# pull-ups (T), the DINB strap, the inverter, the DIN strap, and the WBLB stack
# and pull-ups (C), with the WEN contacts at the right edge. The rails run
# along the VSS and VDD contact rows; the bitlines reach the top edge on the
# bitcell's metal2 tracks.

proc wdrv_devices {} {
    namespace upvar wdrv nt nt ni ni nc nc wn wn wp wp wi wi gwen gwen gdata gdata \
        pdata pdata pwen pwen

    set xt [expr {$nt + $wn / 2}]
    set xc [expr {$nc + $wn / 2}]
    set pt [expr {$nt + $wp / 2}]
    set pc [expr {$nc + $wp / 2}]
    set xi [expr {$ni + $wi / 2}]
    draw_fet sky130_fd_pr__nfet_01v8 tn0 $wn $xt $gwen
    draw_fet sky130_fd_pr__nfet_01v8 tn1 $wn $xt $gdata
    draw_fet sky130_fd_pr__nfet_01v8 cn0 $wn $xc $gwen
    draw_fet sky130_fd_pr__nfet_01v8 cn1 $wn $xc $gdata
    draw_fet sky130_fd_pr__nfet_01v8 dn  $wi $xi $gdata
    draw_fet sky130_fd_pr__pfet_01v8 tp1 $wp $pt $pdata
    draw_fet sky130_fd_pr__pfet_01v8 tp0 $wp $pt $pwen
    draw_fet sky130_fd_pr__pfet_01v8 cp1 $wp $pc $pdata
    draw_fet sky130_fd_pr__pfet_01v8 cp0 $wp $pc $pwen
    draw_fet sky130_fd_pr__pfet_01v8 dp  $wi $xi $pdata

    # The generator contacts each device at its own pitch, wraps each pfet in
    # its own well and gives each 0.29 of diffusion, so these are cleared and
    # the strips painted afterwards.
    box -1um -1um [expr {$wdrv::width + 1}]um [expr {$wdrv::height + 1}]um
    erase ndiffc
    erase pdiffc
    erase locali
    erase nwell
    erase ndiff
    erase pdiff
}

proc wdrv_cell {} {
    namespace upvar wdrv width W height H nt nt ni ni nc nc wn wn wp wp wi wi \
        base base r0 r0 gwen gwen gdata gdata r2 r2 ntop ntop well well pbot pbot \
        r3 r3 pdata pdata r4 r4 pwen pwen r5 r5 ptop ptop ivss ivss strap strap \
        sdinb sdinb xdinb xdinb xdin xdin xwen xwen xi xi wbl twbl wblb twblb vdd tvdd vss tvss \
        m2w m2w supw supw railw railw weny weny wenw wenw dinw dinw dintop dintop \
        dout dout doutw doutw

    load wdrv -force
    snap internal
    wdrv_devices
    set tr [expr {$nt + $wn}]
    set cr [expr {$nc + $wn}]
    set ptr [expr {$nt + $wp}]
    set pcr [expr {$nc + $wp}]
    set ir [expr {$ni + $wi}]

    # diffusion strips
    draw_rect ndiff $nt $base $tr $ntop
    draw_rect ndiff $nc $base $cr $ntop
    draw_rect ndiff $ni [expr {$ivss - 0.125}] $ir $ntop
    draw_rect pdiff $nt $pbot $ptr $ptop
    draw_rect pdiff $nc $pbot $pcr $ptop
    draw_rect pdiff $ni $pbot $ir [expr {$r4 + 0.125}]
    draw_rect nwell 0 $well $W $H

    # gate rows beyond the generated devices
    # WEN rows pass the inverter and end on contacts at the right edge.
    set lx [expr {$nt - 0.13}]
    set rx [expr {$xwen + 0.135}]
    foreach y [list $gwen $pwen] {
        draw_rect poly $lx [expr {$y - 0.075}] $rx [expr {$y + 0.075}]
        wdrv_pcont $xwen $y
    }
    foreach y [list $gdata $pdata] {
        draw_rect poly $lx [expr {$y - 0.075}] [expr {$sdinb + 0.15}] [expr {$y + 0.075}]
    }
    draw_rect poly [expr {$ni - 0.13}] [expr {$gdata - 0.075}] [expr {$cr + 0.13}] [expr {$gdata + 0.075}]
    draw_rect poly [expr {$ni - 0.13}] [expr {$pdata - 0.075}] [expr {$pcr + 0.13}] [expr {$pdata + 0.075}]

    # DINB and DIN straps
    draw_rect poly $sdinb [expr {$gdata - 0.075}] [expr {$sdinb + 0.15}] [expr {$pdata + 0.075}]
    wdrv_pcont $xdinb $strap
    draw_rect poly [expr {$xdin - 0.075}] [expr {$gdata - 0.075}] [expr {$xdin + 0.075}] [expr {$pdata + 0.075}]
    wdrv_pcont $xdin $strap

    # stacks and pull-up pairs
    wdrv_row ndiffc $nt $tr $r0
    wdrv_row ndiffc $nt $tr $r2
    wdrv_row ndiffc $nc $cr $r0
    wdrv_row ndiffc $nc $cr $r2
    foreach r [list $r3 $r4 $r5] {
        wdrv_row pdiffc $nt $ptr $r
        wdrv_row pdiffc $nc $pcr $r
    }

    # inverter
    wdrv_row ndiffc $ni $ir $ivss
    wdrv_row ndiffc $ni $ir $r2
    wdrv_row pdiffc $ni $ir $r3
    wdrv_row pdiffc $ni $ir $r4

    # taps
    # Each keeps 0.27 from every channel and strip, so none is butted.
    set tapw 0.42
    set pt0 [expr {$tr + 0.27}]
    set pt1 [expr {$nc - 0.27 - $tapw}]
    set nt0 [expr {$ni - 0.27 - $tapw}]
    wdrv_tap psubdiff psubdiffcont $pt0 [expr {$pt0 + $tapw}] $r0
    wdrv_tap psubdiff psubdiffcont $pt1 [expr {$pt1 + $tapw}] $r0
    wdrv_tap nsubdiff nsubdiffcont $nt0 [expr {$nt0 + $tapw}] $r4
    draw_rect locali [expr {$nt + 0.06}] [expr {$r0 - 0.085}] [expr {$cr - 0.06}] [expr {$r0 + 0.085}]
    draw_rect locali $nt0 [expr {$r4 - 0.085}] [expr {$ir - 0.06}] [expr {$r4 + 0.085}]
    draw_rect locali [expr {$ni + 0.06}] [expr {$r4 - 0.085}] [expr {$nc + 0.15}] [expr {$r4 + 0.085}]

    # local li
    # outputs to their pull-ups, inverter VSS to the rail row, DINB to its strap
    foreach {x} [list $twbl $twblb] {
        draw_rect locali [expr {$x - 0.085}] [expr {$r2 - 0.085}] [expr {$x + 0.085}] [expr {$r3 + 0.085}]
    }
    draw_rect locali [expr {$xi - 0.085}] [expr {$r0 - 0.085}] [expr {$xi + 0.085}] [expr {$ivss + 0.085}]
    draw_rect locali [expr {$xi - 0.085}] [expr {$r2 - 0.085}] [expr {$xi + 0.085}] [expr {$r3 + 0.085}]
    draw_rect locali [expr {$xdinb - 0.085}] [expr {$strap - 0.085}] [expr {$xi + 0.085}] [expr {$strap + 0.085}]
    draw_rect locali [expr {$xwen - 0.085}] [expr {$gwen - 0.165}] [expr {$xwen + 0.085}] [expr {$pwen + 0.165}]

    # rails
    draw_rect metal1 0 [expr {$r0 - $railw / 2}] $W [expr {$r0 + $railw / 2}]
    draw_rect metal1 0 [expr {$r4 - $railw / 2}] $W [expr {$r4 + $railw / 2}]
    foreach x [list [expr {$nt + 0.2}] [expr {$nt + 0.6}] [expr {$tr - 0.05}] [expr {$pt0 + $tapw / 2}] \
                   $xi [expr {$pt1 + $tapw / 2}] [expr {$nc + 0.2}] [expr {$nc + 0.6}] [expr {$cr - 0.2}]] {
        wdrv_mcon $x $r0
    }
    foreach x [list [expr {$nt + 0.2}] [expr {$ptr - 0.2}] [expr {$nt0 + $tapw / 2}] $xi \
                   [expr {$ir + 0.32}] [expr {$nc + 0.2}] [expr {$pcr - 0.2}]] {
        wdrv_mcon $x $r4
    }

    # bitline, supply and input vias
    foreach {x} [list $twbl $twblb] {
        foreach y [list $r3 $r5] {
            wdrv_mcon $x $y
            draw_via1 $x $y
        }
    }
    draw_via1 $tvss $r0
    draw_via1 $tvdd $r4
    # DIN's via sits below its contact, clear of the WBLB pads at r3.
    set ydin [expr {$strap - 0.2}]
    wdrv_mcon $xdin [expr {$strap - 0.08}]
    draw_via1 $xdin $ydin
    wdrv_mcon $xwen $weny
    draw_via1 $xwen $weny
    draw_via2 $xwen $weny

    # vertical tracks to the top edge
    foreach {x w y} [list $twbl $m2w $r3 $tvss $supw $r0 $tvdd $supw $r4 $twblb $m2w $r3] {
        draw_rect metal2 [expr {$x - $w / 2}] $y [expr {$x + $w / 2}] $H
    }

    # DIN down to its metal3 stub
    set yv 0.165
    draw_rect metal2 [expr {$xdin - 0.07}] $yv [expr {$xdin + 0.07}] $ydin
    draw_rect via2   [expr {$xdin - 0.14}] [expr {$yv - 0.14}] [expr {$xdin + 0.14}] [expr {$yv + 0.14}]
    draw_rect metal2 [expr {$xdin - 0.185}] [expr {$yv - 0.14}] [expr {$xdin + 0.185}] [expr {$yv + 0.14}]
    draw_rect metal3 [expr {$xdin - $dinw / 2}] 0 [expr {$xdin + $dinw / 2}] $dintop

    # WEN line, and DOUT passing over on metal4
    draw_rect metal3 0 [expr {$weny - $wenw / 2}] $W [expr {$weny + $wenw / 2}]
    draw_rect metal4 [expr {$dout - $doutw / 2}] 0 [expr {$dout + $doutw / 2}] $H

    # ports
    set yt [expr {$H - 0.2}]
    foreach {net x layer w} [list WBL $twbl metal2 $m2w WBLB $twblb metal2 $m2w \
                                 VDD $tvdd metal2 $supw VSS $tvss metal2 $supw] {
        box [expr {$x - $w / 2}]um ${yt}um [expr {$x + $w / 2}]um ${H}um
        label $net c $layer
    }
    foreach {net y} [list VSS $r0 VDD $r4] {
        box [expr {$W - 0.4}]um [expr {$y - $railw / 2}]um [expr {$W - 0.2}]um [expr {$y + $railw / 2}]um
        label $net c metal1
    }
    box [expr {$W - 0.4}]um [expr {$weny - $wenw / 2}]um [expr {$W - 0.2}]um [expr {$weny + $wenw / 2}]um
    label WEN c metal3
    box [expr {$xdin - $dinw / 2}]um 0um [expr {$xdin + $dinw / 2}]um ${dintop}um
    label DIN c metal3

    # The column abuts on the pitch box, so a shape beyond it is an error.
    select top cell
    set bbox [box values]
    set drawn [list 0 0 [expr {round($W * 200)}] [expr {round($H * 200)}]]
    if {$bbox ne $drawn} {
        error "wdrv outline $bbox is not the pitch box $drawn"
    }
}

# Snap and units are the caller's, so both are put back afterwards.
set wdrv::units [units]
set wdrv::snap  [snap]
wdrv_cell
snap $wdrv::snap
units $wdrv::units
