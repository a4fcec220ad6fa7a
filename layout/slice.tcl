# -----------------------------------------------------------------------------
# slice.tcl  column slice: sense latch, precharge and eight bitcells
# -----------------------------------------------------------------------------

source layout/asa.tcl
source layout/rblpre.tcl
source layout/bits.tcl

namespace eval slice {
    # block sizes
    variable aw [expr {$asa::xright - $asa::xleft}]
    variable ah [expr {2 * $asa::oy}]
    variable bw 3.9
    variable bh 16.0
    variable pw 3.3
    variable ph 6.0

    # bitline channel of the latch, and bits4's own tracks
    variable xr     $asa::ox
    variable rblx   2.915
    variable wblx   0.28
    variable wblbx  0.86
    variable shield 0.58

    # gaps between the latch and the arrays, and the latch and rblpre
    variable gap   3.0
    variable side  2.0

    # placements (lower-left corners)
    variable bx  [expr {$xr - $rblx}]
    variable b0y [expr {-$gap - $bh}]
    variable b1y [expr {$ah + $gap}]
    variable px  [expr {$aw + $side}]
    variable py  [expr {$asa::oy - $ph / 2}]

    # metal4 columns: write bitlines over the latch, and the supply straps
    variable wblm4  [expr {$xr - 3.6}]
    variable wblbm4 [expr {$xr - 2.8}]
    variable vddm4  [expr {$xr - 1.3}]
    variable vssm4  [expr {$xr + 0.4}]
    variable pvddm4 [expr {$aw + $side + 0.5}]
    variable pvssm4 [expr {$aw + $side + 2.8}]
}

# =============================================================================
# Drawing helpers
# =============================================================================

proc slice_rect {layer x0 y0 x1 y1} {
    box [expr {min($x0, $x1)}]um [expr {min($y0, $y1)}]um [expr {max($x0, $x1)}]um [expr {max($y0, $y1)}]um
    paint $layer
}

proc slice_vline {layer x y0 y1 {w 0.3}} {
    slice_rect $layer [expr {$x - $w / 2}] $y0 [expr {$x + $w / 2}] $y1
}

proc slice_hline {layer y x0 x1 {w 0.33}} {
    slice_rect $layer $x0 [expr {$y - $w / 2}] $x1 [expr {$y + $w / 2}]
}

proc slice_via2 {x y} {
    slice_rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    slice_rect metal2 [expr {$x - 0.15}] [expr {$y - 0.19}] [expr {$x + 0.15}] [expr {$y + 0.19}]
    slice_rect metal3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc slice_via3 {x y} {
    slice_rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    slice_rect metal3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
    slice_rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# Copies the label of a placed cell's pin into the slice on the same metal,
# where the extraction takes the slice's port names from.
proc slice_pin {cell pin name layer x0 y0 {flip 0} {height 0}} {
    load $cell
    units internal
    box 0 0 0 0
    findlabel $pin
    lassign [box values] lx ly ux uy
    if {$ux == 0 && $uy == 0} {error "slice: no label $pin in $cell"}
    load slice
    set s [expr {1.0 / 200}]
    set x1 [expr {$x0 + $lx * $s}]
    set x2 [expr {$x0 + $ux * $s}]
    if {$flip} {
        set y1 [expr {$y0 + $height - $uy * $s}]
        set y2 [expr {$y0 + $height - $ly * $s}]
    } else {
        set y1 [expr {$y0 + $ly * $s}]
        set y2 [expr {$y0 + $uy * $s}]
    }
    slice_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# =============================================================================
# Placement
# =============================================================================

proc slice_place {} {
    load slice -force
    snap internal

    box 0um 0um 0um 0um
    getcell asa
    identify latch

    box ${slice::px}um ${slice::py}um ${slice::px}um ${slice::py}um
    getcell rblpre
    identify precharge

    box ${slice::bx}um ${slice::b0y}um ${slice::bx}um ${slice::b0y}um
    getcell bits4
    identify sector0

    # sector 1 is sector 0 turned upside down, so row 3 of each lies next to the latch
    box ${slice::bx}um ${slice::b1y}um ${slice::bx}um ${slice::b1y}um
    getcell bits4 v
    identify sector1
}

# =============================================================================
# Bitlines into the latch and rblpre
# =============================================================================
# Each bitline runs straight up its channel into the latch, between a VDD and
# a VSS shield, and branches to rblpre on metal3 in the gap. The two routes
# are mirror images about the latch's centre line, with the same length and
# the same shields.

proc slice_bitline {sector} {
    set xr $slice::xr
    set xp [expr {$slice::px + 1.75}]
    set sh $slice::shield
    if {$sector == 0} {
        set edge 0.0
        set far  [expr {-$slice::gap}]
        set dir  -1
        set pin  $slice::py
    } else {
        set edge $slice::ah
        set far  [expr {$slice::ah + $slice::gap}]
        set dir  1
        set pin  [expr {$slice::py + $slice::ph}]
    }
    set ybranch [expr {$edge + $dir * $slice::gap / 2}]

    # channel and its shields, up to 0.3 um from the latch
    slice_vline metal2 $xr $far $edge
    slice_vline metal2 [expr {$xr - $sh}] $far [expr {$edge + $dir * 0.3}]
    slice_vline metal2 [expr {$xr + $sh}] $far [expr {$edge + $dir * 0.3}]

    # branch to rblpre
    slice_via2 $xr $ybranch
    slice_hline metal3 $ybranch $xr $xp
    slice_via2 $xp $ybranch
    slice_vline metal2 $xp $ybranch $pin

    # branch shields, tied to the channel's VSS shield
    foreach offset [list -0.7 0.7] {
        set y [expr {$ybranch + $offset}]
        slice_hline metal3 $y [expr {$xr + $sh - 0.15}] [expr {$xp + 0.75}]
        slice_via2 [expr {$xr + $sh}] $y
    }
    foreach offset [list -0.7 0.7] {
        set x [expr {$xp + $offset}]
        slice_via2 $x [expr {$ybranch + $dir * 0.7}]
        slice_vline metal2 $x [expr {$ybranch + $dir * 0.7}] [expr {$pin - $dir * 0.5}]
    }
}

# =============================================================================
# Write bitlines past the latch
# =============================================================================

proc slice_writelines {} {
    set top [expr {$slice::b0y + $slice::bh}]
    set ah  $slice::ah
    #        bits4 track               metal4 column     via height in the gap
    foreach {x xm depth} [list \
            [expr {$slice::bx + $slice::wblx}]  $slice::wblm4  2.2 \
            [expr {$slice::bx + $slice::wblbx}] $slice::wblbm4 1.0] {
        foreach {edge y} [list $top [expr {-$depth}] $slice::b1y [expr {$ah + $depth}]] {
            slice_vline metal2 $x $edge $y
            slice_via2 $x $y
            slice_hline metal3 $y $x $xm
            slice_via3 $xm $y
        }
        slice_vline metal4 $xm [expr {-$depth - 0.165}] [expr {$ah + $depth + 0.165}] 0.33
    }
}

# =============================================================================
# Supplies
# =============================================================================
# Metal4 straps cross every metal3 rail of the latch and the arrays. The
# latch's rails are carried out to two more straps over rblpre.

proc slice_supplies {} {
    set oy $asa::oy
    set vddrails [list [expr {$oy - $asa::railvdd}] [expr {$oy + $asa::railvdd}]]
    set vssrails [list $oy [expr {$oy - $asa::railab}] [expr {$oy + $asa::railab}]]
    set bitvdd {6.0 14.0}
    set bitvss {2.0 10.0}

    set lo $slice::b0y
    set hi [expr {$slice::b1y + $slice::bh}]
    slice_vline metal4 $slice::vddm4 $lo $hi 0.6
    slice_vline metal4 $slice::vssm4 $lo $hi 0.6

    foreach y $vddrails { slice_via3 $slice::vddm4 $y }
    foreach y $vssrails { slice_via3 $slice::vssm4 $y }
    foreach base [list $slice::b0y] {
        foreach y $bitvdd { slice_via3 $slice::vddm4 [expr {$base + $y}] }
        foreach y $bitvss { slice_via3 $slice::vssm4 [expr {$base + $y}] }
    }
    foreach y $bitvdd { slice_via3 $slice::vddm4 [expr {$slice::b1y + $slice::bh - $y}] }
    foreach y $bitvss { slice_via3 $slice::vssm4 [expr {$slice::b1y + $slice::bh - $y}] }

    # rblpre's straps, joined to the latch's outer VDD rails and its VSS rails
    # either side of the centre, whose own centre rail would cross PCH_B
    set plo [lindex $vddrails 0]
    set phi [lindex $vddrails 1]
    slice_vline metal4 $slice::pvddm4 [expr {$plo - 0.3}] [expr {$phi + 0.3}] 0.6
    slice_vline metal4 $slice::pvssm4 [expr {$oy - $asa::railab - 0.3}] [expr {$oy + $asa::railab + 0.3}] 0.6
    foreach y $vddrails {
        slice_hline metal3 $y [expr {$slice::aw - 0.5}] [expr {$slice::pvddm4 + 0.4}] 0.6
        slice_via3 $slice::pvddm4 $y
    }
    foreach y [lrange $vssrails 1 end] {
        slice_hline metal3 $y [expr {$slice::aw - 0.5}] [expr {$slice::pvssm4 + 0.4}] 0.6
        slice_via3 $slice::pvssm4 $y
    }
    foreach y {1.15 4.85} { slice_via3 $slice::pvddm4 [expr {$slice::py + $y}] }
    foreach y {2.23 3.77} { slice_via3 $slice::pvssm4 [expr {$slice::py + $y}] }
}

# =============================================================================
# Ports
# =============================================================================

proc slice_ports {} {
    set bx $slice::bx

    slice_pin asa RBL0 RBL0 metal2 0 0
    slice_pin asa RBL1 RBL1 metal2 0 0
    foreach pin {SAE EN0A EN0B EN1A EN1B SEL0 DOUT} {
        slice_pin asa $pin $pin metal3 0 0
    }
    slice_pin rblpre PCH_B PCH_B metal3 $slice::px $slice::py
    slice_pin bits4 WBL WBL metal2 $bx $slice::b0y
    slice_pin bits4 WBLB WBLB metal2 $bx $slice::b0y
    for {set row 0} {$row < 4} {incr row} {
        slice_pin bits4 RWL$row RWL0$row metal1 $bx $slice::b0y
        slice_pin bits4 WWL$row WWL0$row metal1 $bx $slice::b0y
        slice_pin bits4 RWL$row RWL1$row metal1 $bx $slice::b1y 1 $slice::bh
        slice_pin bits4 WWL$row WWL1$row metal1 $bx $slice::b1y 1 $slice::bh
    }

    load slice
    set ymid [expr {$asa::oy}]
    slice_rect metal4 [expr {$slice::vddm4 - 0.3}] [expr {$ymid + 2.0}] [expr {$slice::vddm4 + 0.3}] [expr {$ymid + 2.6}]
    label VDD c metal4
    slice_rect metal4 [expr {$slice::vssm4 - 0.3}] [expr {$ymid + 2.0}] [expr {$slice::vssm4 + 0.3}] [expr {$ymid + 2.6}]
    label VSS c metal4
}

# =============================================================================
# Build
# =============================================================================

slice_place
slice_bitline 0
slice_bitline 1
slice_writelines
slice_supplies
slice_ports

load slice
gds write build/layout/slice.gds
quit -noprompt
