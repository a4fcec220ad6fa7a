# -----------------------------------------------------------------------------
# draw.tcl  painting helpers shared by the slice's blocks
# -----------------------------------------------------------------------------

proc draw_rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc draw_via1 {x y} {
    draw_rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    draw_rect metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    draw_rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc draw_via2 {x y} {
    draw_rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    draw_rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    draw_rect metal3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

# Places a generated single-finger device turned so that its gate runs along
# x, centred on (x, y), and flattens it into the cell being edited. Moves are
# in internal units, 5 nm with this kit's magscale.
proc draw_fet {model name w x y} {
    set far 400.0
    box ${far}um ${far}um ${far}um ${far}um
    magic::gencell sky130::$model $name w $w l 0.15 nf 1 guard 0 \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0
    select cell $name
    rotate 90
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

proc draw_via3 {x y} {
    draw_rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    draw_rect metal3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
    draw_rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# li to metal1, the metal1 pad long along x (h) or y (v)
proc draw_mcon {x y {dir h}} {
    if {$dir eq "h"} {set ex 0.145; set ey 0.115} else {set ex 0.115; set ey 0.145}
    draw_rect mcon   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    draw_rect metal1 [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]
}

# Poly contact with its pad and li, both long along x (h) or y (v)
proc draw_pcont {x y {dir v}} {
    if {$dir eq "h"} {set ex 0.165; set ey 0.135} else {set ex 0.135; set ey 0.165}
    draw_rect poly     [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]
    draw_rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    if {$dir eq "h"} {
        draw_rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    } else {
        draw_rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    }
}
