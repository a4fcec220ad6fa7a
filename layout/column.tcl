# -----------------------------------------------------------------------------
# column.tcl  column at pitch, its slice and a three-column array
# -----------------------------------------------------------------------------

source layout/bitcell.tcl
source layout/rblpre.tcl
source layout/asa.tcl
source layout/latchrow.tcl
source layout/wdrv.tcl

namespace eval column {
    variable width  $bitcell::width
    variable pitch  $bitcell::height
    variable rows   64

    # substrate tap rows, each just before the local rows listed, which lie
    # on shared bottom edges 16 rows apart, so no row is more than 8 rows
    # from a tap
    variable taps   {8 24 40 56}

    # gaps between the array and the blocks at its ends
    # They hold the halves of the contacts and wells that an end row shares
    # with no neighbour.
    variable gap    0.8

    # metal4 over the column
    variable dout   2.60
    variable doutw  0.30
    variable strapw 0.40
    variable every  8

    # stack from the bottom, filled in by column_layout
    variable sector0 0
    variable latch   0
    variable sector1 0
    variable top     0
}

# =============================================================================
# Drawing helpers
# =============================================================================

proc column_vline {layer x y0 y1 w} {
    draw_rect $layer [expr {$x - $w / 2}] [expr {min($y0, $y1)}] [expr {$x + $w / 2}] [expr {max($y0, $y1)}]
}

# A via3 onto a metal3 rail takes a small pad. One on a lone stack takes a
# pad tall enough for metal3's minimum area.
proc column_via3 {x y {half 0.165}} {
    draw_rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    draw_rect metal3 [expr {$x - 0.19}] [expr {$y - $half}] [expr {$x + 0.19}] [expr {$y + $half}]
    draw_rect metal4 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}

# metal2 supply track up to metal4
proc column_stack {x y} {
    draw_via2 $x $y
    column_via3 $x $y 0.35
}

# control line and supply rails of the latch row, in the column
proc column_line {net} {
    return [expr {$column::latch + $latchrow::line($net)}]
}

proc column_rails {net} {
    set found {}
    foreach {name y} $latchrow::rails {
        if {$name eq $net} { lappend found [expr {$column::latch + $y}] }
    }
    if {$found eq {}} { error "column: the latch row has no $net rail" }
    return $found
}

# A port label needs a shape of the labelled cell, so a small piece of the
# pin's metal is painted under it.
proc column_label {net layer x0 y0 x1 y1} {
    draw_rect $layer $x0 $y0 $x1 $y1
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $net c $layer
}

# =============================================================================
# Sectors
# =============================================================================
# Local rows are numbered outward from the latch row. Row 2k+1 is row 2k's
# mirror about their common top edge, and neighbouring pairs share the read
# bitline contact on their bottom edges. Sector 1 is sector 0 mirrored about
# the latch row.

# y of the edge of local row 'local' nearest the latch, and the direction away from it
proc column_row_edge {sector local} {
    set pitch $column::pitch
    set offset [expr {$local * $pitch + [column_taps_before $local] * $bitcell::tapheight}]
    if {$sector == 0} {
        return [list [expr {$column::latch - $column::gap - $offset}] -1]
    }
    return [list [expr {$column::latch + $latchrow::height + $column::gap + $offset}] 1]
}

proc column_taps_before {local} {
    set count 0
    foreach tap $column::taps {
        if {$tap <= $local} { incr count }
    }
    return $count
}

proc column_sector_height {rows} {
    return [expr {$rows * $column::pitch + [column_taps_before [expr {$rows - 1}]] * $bitcell::tapheight}]
}

# tap row just before a local row, on that row's near edge
proc column_tap {sector local} {
    lassign [column_row_edge $sector $local] edge dir
    set bottom [expr {$dir > 0 ? $edge - $bitcell::tapheight : $edge}]
    box 0um 0um 0um 0um
    getcell bittap child 0um 0um parent 0um ${bottom}um
}

proc column_row {sector local name} {
    lassign [column_row_edge $sector $local] edge dir
    set pitch $column::pitch
    set bottom [expr {$dir > 0 ? $edge : $edge - $pitch}]

    # The row nearest the latch meets it on its bottom edge, the read bitline contact.
    set flipped [expr {($local % 2 == 0) == ($sector == 0)}]
    box 0um 0um 0um 0um
    if {$flipped} {
        getcell bitcell v child 0um 0um parent 0um [expr {$bottom + $pitch}]um
    } else {
        getcell bitcell child 0um 0um parent 0um ${bottom}um
    }
    identify $name
    return [list $bottom $flipped]
}

# wordline labels of one row, at the left edge
proc column_row_pins {sector local row_name} {
    lassign [column_row_edge $sector $local] edge dir
    set pitch $column::pitch
    set bottom [expr {$dir > 0 ? $edge : $edge - $pitch}]
    set flipped [expr {($local % 2 == 0) == ($sector == 0)}]
    set half [expr {$bitcell::m1w / 2}]
    foreach {net y} [list RWL $bitcell::rwl WWL $bitcell::wwl] {
        set at [expr {$flipped ? $bottom + $pitch - $y : $bottom + $y}]
        column_label $net$row_name metal1 0 [expr {$at - $half}] 0.2 [expr {$at + $half}]
    }
}

# supply straps dropped onto the metal2 tracks every few rows
proc column_sector_straps {sector rows} {
    for {set local [expr {$column::every / 2}]} {$local < $rows} {incr local $column::every} {
        lassign [column_row_edge $sector $local] edge dir
        set y [expr {$edge + $dir * $column::pitch / 2}]
        column_stack $bitcell::vss $y
        column_stack $bitcell::vdd $y
    }
}

# =============================================================================
# Column body
# =============================================================================
# Draws the latch row, 'rows' rows a sector and, for the whole column, the
# write driver, into the cell being edited. Row names follow the schematic:
# xcROW in the column, xcSL (sector and local row) in the slice.

proc column_body {rows whole} {
    namespace upvar column width W pitch pitch gap gap dout xd doutw wd strapw ws

    # stack
    set wheight [expr {$whole ? $wdrv::height : 0}]
    set column::sector0 [expr {$whole ? $wheight + $gap : 0}]
    set column::latch   [expr {$column::sector0 + [column_sector_height $rows] + $gap}]
    set column::sector1 [expr {$column::latch + $latchrow::height + $gap}]
    set column::top     [expr {$column::sector1 + [column_sector_height $rows]}]
    set bottom [expr {$whole ? 0 : $column::sector0}]

    # blocks
    latchrow::place $column::latch
    if {$whole} {
        box 0um 0um 0um 0um
        getcell wdrv child 0um 0um parent 0um 0um
        identify xwd
    }
    foreach sector {0 1} {
        for {set local 0} {$local < $rows} {incr local} {
            if {$whole} {
                set name xc[expr {64 * $sector + $local}]
            } else {
                set name xc$sector$local
            }
            column_row $sector $local $name
            if {$local in $column::taps && $local < $rows} {
                column_tap $sector $local
            }
        }
    }

    # tracks across the gaps
    set low0  [expr {$column::latch - $gap}]
    set high1 [expr {$column::sector1}]
    set top0  $column::latch
    set top1  [expr {$column::latch + $latchrow::height}]
    foreach {x w} [list $bitcell::wbl $bitcell::m2w $bitcell::wblb $bitcell::m2w \
                       $bitcell::vdd $bitcell::supw $bitcell::vss $bitcell::supw] {
        column_vline metal2 $x $low0 $top0 $w
        column_vline metal2 $x $top1 $high1 $w
        if {$whole} {
            column_vline metal2 $x $wheight $column::sector0 $w
        }
    }

    # The driver's well reaches its top edge, so it is joined to the array's.
    if {$whole} {
        draw_rect nwell $bitcell::well0 $wheight $bitcell::well1 $column::sector0
    }
    column_vline metal3 $bitcell::rbl $low0 $top0 $bitcell::m3w
    column_vline metal3 $bitcell::rbl $top1 $high1 $bitcell::m3w

    # DOUT from the latch row down to the column's bottom edge
    column_vline metal4 $xd $bottom $top0 $wd

    # supply straps over the whole column
    foreach x [list $bitcell::vss $bitcell::vdd] {
        column_vline metal4 $x $bottom $column::top $ws
    }
    foreach sector {0 1} { column_sector_straps $sector $rows }
    foreach {net x} [list VDD $bitcell::vdd VSS $bitcell::vss] {
        foreach y [column_rails $net] { column_via3 $x $y }
        if {$whole} {
            column_stack $x [expr {$wheight + $gap / 2}]
        }
    }
}

# =============================================================================
# Ports
# =============================================================================

proc column_ports {rows whole} {
    namespace upvar column width W gap gap dout xd doutw wd strapw ws
    set mid0 [expr {$column::latch - $gap / 2}]
    set mid1 [expr {$column::latch + $latchrow::height + $gap / 2}]
    set half3 [expr {$bitcell::m3w / 2}]
    set half2 [expr {$bitcell::m2w / 2}]

    column_label RBL0 metal3 [expr {$bitcell::rbl - $half3}] [expr {$mid0 - 0.15}] [expr {$bitcell::rbl + $half3}] [expr {$mid0 + 0.15}]
    column_label RBL1 metal3 [expr {$bitcell::rbl - $half3}] [expr {$mid1 - 0.15}] [expr {$bitcell::rbl + $half3}] [expr {$mid1 + 0.15}]
    foreach {net x} [list WBL $bitcell::wbl WBLB $bitcell::wblb] {
        column_label $net metal2 [expr {$x - $half2}] [expr {$mid1 - 0.15}] [expr {$x + $half2}] [expr {$mid1 + 0.15}]
    }
    set bottom [expr {$whole ? 0 : $column::sector0}]
    column_label DOUT metal4 [expr {$xd - $wd / 2}] $bottom [expr {$xd + $wd / 2}] [expr {$bottom + 0.3}]
    foreach {net x} [list VSS $bitcell::vss VDD $bitcell::vdd] {
        column_label $net metal4 [expr {$x - $ws / 2}] [expr {$column::top - 0.4}] [expr {$x + $ws / 2}] $column::top
    }
    foreach net {SAE SEL0 EN0A EN0B EN1A EN1B PCH_B} {
        set y [column_line $net]
        column_label $net metal3 0 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}]
    }
    foreach sector {0 1} {
        for {set local 0} {$local < $rows} {incr local} {
            if {$whole} {
                column_row_pins $sector $local [expr {64 * $sector + $local}]
            } else {
                column_row_pins $sector $local $sector$local
            }
        }
    }
    if {$whole} {
        set y $wdrv::weny
        column_label WEN metal3 0 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}]
        column_label DIN metal3 [expr {$wdrv::din - 0.15}] 0 [expr {$wdrv::din + 0.15}] 0.3
    }
}

# =============================================================================
# Cells
# =============================================================================

proc column_cell {name rows whole} {
    load $name -force
    snap internal
    column_body $rows $whole
    column_ports $rows $whole
}

# Three abutted columns, the middle one with both its neighbours drawn. Each
# column's own nets take its index, and the rows and controls are shared.
proc column_array {} {
    namespace upvar column width W gap gap dout xd doutw wd
    load columns3 -force
    snap internal
    for {set index 0} {$index < 3} {incr index} {
        box 0um 0um 0um 0um
        getcell column child 0um 0um parent [expr {$index * $W}]um 0um
        identify xcol$index
    }

    set mid0 [expr {$column::latch - $gap / 2}]
    set mid1 [expr {$column::latch + $latchrow::height + $gap / 2}]
    set half3 [expr {$bitcell::m3w / 2}]
    set half2 [expr {$bitcell::m2w / 2}]
    for {set index 0} {$index < 3} {incr index} {
        set dx [expr {$index * $W}]
        set x [expr {$dx + $bitcell::rbl}]
        column_label RBL0_$index metal3 [expr {$x - $half3}] [expr {$mid0 - 0.15}] [expr {$x + $half3}] [expr {$mid0 + 0.15}]
        column_label RBL1_$index metal3 [expr {$x - $half3}] [expr {$mid1 - 0.15}] [expr {$x + $half3}] [expr {$mid1 + 0.15}]
        foreach {net x} [list WBL $bitcell::wbl WBLB $bitcell::wblb] {
            set x [expr {$dx + $x}]
            column_label ${net}_$index metal2 [expr {$x - $half2}] [expr {$mid1 - 0.15}] [expr {$x + $half2}] [expr {$mid1 + 0.15}]
        }
        set x [expr {$dx + $xd}]
        column_label DOUT_$index metal4 [expr {$x - $wd / 2}] 0 [expr {$x + $wd / 2}] 0.3
        set x [expr {$dx + $wdrv::din}]
        column_label DIN_$index metal3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.3
    }
    foreach {net x} [list VSS $bitcell::vss VDD $bitcell::vdd] {
        column_label $net metal4 [expr {$x - $column::strapw / 2}] [expr {$column::top - 0.4}] [expr {$x + $column::strapw / 2}] $column::top
    }
    foreach net {SAE SEL0 EN0A EN0B EN1A EN1B PCH_B} {
        set y [column_line $net]
        column_label $net metal3 0 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}]
    }
    set y $wdrv::weny
    column_label WEN metal3 0 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}]
    for {set sector 0} {$sector < 2} {incr sector} {
        for {set local 0} {$local < $column::rows} {incr local} {
            column_row_pins $sector $local [expr {64 * $sector + $local}]
        }
    }
}

# =============================================================================
# Build
# =============================================================================
# The slice is drawn by the same procedures as the column, with four rows a
# sector and no write driver, so it is the column's core cut at pitch.

column_cell slice 4 0
column_cell column $column::rows 1
column_array

foreach cell {bitcell asa rblpre wdrv slice column columns3} {
    load $cell
    gds write build/layout/$cell.gds
}
quit -noprompt
