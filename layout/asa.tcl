# -----------------------------------------------------------------------------
# asa.tcl  sense latch at column pitch
# -----------------------------------------------------------------------------

namespace eval asa {
    variable width $bitcell::width

    # bitline channel
    # The outer bitline track lies on the bitcell's own read bitline, so each
    # bitline enters straight. The inner track and the shield between them sit
    # at the pitch of a via stack.
    variable xout $bitcell::rbl
    variable xin  [expr {$xout - 0.84}]
    variable xmid [expr {$xout - 0.42}]

    # input strip: diffusion and the pitch along it
    variable xd1   [expr {$xin - 0.275}]
    variable xd0   [expr {$xd1 - 0.84}]
    variable pitch 0.68
    variable gl    0.40
}

# =============================================================================
# Drawing helpers
# =============================================================================

proc asa::rect {layer x0 y0 x1 y1} {
    draw_rect $layer [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
}

proc asa::square {layer x y half} {
    asa::rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc asa::hline {layer y x0 x1 w} {
    asa::rect $layer $x0 [expr {$y - $w / 2}] $x1 [expr {$y + $w / 2}]
}

proc asa::vline {layer x y0 y1 w} {
    asa::rect $layer [expr {$x - $w / 2}] $y0 [expr {$x + $w / 2}] $y1
}

# via1 with both pads long along y, for tracks at the 0.34 pitch
proc asa::via1 {x y} {
    asa::square via1 $x $y 0.13
    asa::rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    asa::rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# Diffusion contact row along x, its li 0.08 past the outer contacts
proc asa::crow {type x0 x1 y} {
    set span [expr {$x1 - $x0 - 0.12}]
    set n [expr {max(1, int(($span + 0.17) / 0.34 + 1e-6))}]
    set first [expr {($x0 + $x1) / 2 - ($n - 1) * 0.17}]
    for {set i 0} {$i < $n} {incr i} {
        asa::square $type [expr {$first + 0.34 * $i}] $y 0.085
    }
    set last [expr {$first + 0.34 * ($n - 1)}]
    asa::hline locali $y [expr {$first - 0.165}] [expr {$last + 0.165}] 0.17
}

# =============================================================================
# Input strip
# =============================================================================
# Each half holds eight units and a dummy, numbered outward from the centre.
# Side 0 and side 1 alternate in pairs that share a drain, and the lower half
# is the upper one mirrored with the sides exchanged, so the four input units,
# three branch-B units and one branch-A unit of each side are centred on the
# strip to within a tenth of a unit. Each bitline is the inner track in the
# far half, where its own gates are contacted next to the strip, and the
# outer track in the near half.
#  half   rows (drain or source, outward)                      gates
namespace eval asa {
    variable rows
    variable gates
    array set rows {
         1 {M1A X1 TAIL X0 M0B X0 TAIL X1 M1B M1B}
        -1 {M0A X0 TAIL X1 M1B X1 TAIL X0 M0B M0B}
    }
    array set gates {
         1 {RBL1 RBL1 RBL0 RBL0 RBL0 RBL0 RBL1 RBL1 VSS}
        -1 {RBL0 RBL0 RBL1 RBL1 RBL1 RBL1 RBL0 RBL0 VSS}
    }

    # metal2 tracks along the strip, left to right. The order is its own
    # mirror image with the sides exchanged about TAIL, so that each latch
    # node of side 0 has the same neighbours as its twin on side 1. SAEL
    # takes both ends, and its right track (SAELR) is joined to it on the
    # precharge gates.
    variable tracks {SAEL OUT0 X0 M0B TAIL M1B X1 OUT1 SAELR}
    variable trackx {0.13 0.47 0.81 1.15 1.49 1.83 2.17 2.51 2.85}
    variable sdnets {X0 X1 TAIL M0B M1B}
}

proc asa::tx {k} {
    return [lindex $::asa::trackx $k]
}

proc asa::tnet {net} {
    return [asa::tx [lsearch -exact $::asa::tracks $net]]
}

# y of a distance v from the centre line on side s
proc asa::y {s v} {
    return [expr {$::asa::yc + $s * $v}]
}

proc asa::strip {s} {
    namespace upvar ::asa xd0 xd0 xd1 xd1 xin xin xout xout xmid xmid pitch p gl gl hb hb
    set inner [expr {$s > 0 ? "RBL0" : "RBL1"}]
    set nrow [llength $::asa::rows($s)]

    # diffusion
    set top [expr {$hb + 0.285 + $p * ($nrow - 2) + 0.54 + 0.145}]
    asa::rect ndiff $xd0 [asa::y $s $hb] $xd1 [asa::y $s $top]
    set ::asa::striptop $top

    # gates and their pads
    set k 0
    foreach net $::asa::gates($s) {
        set v0 [expr {$hb + 0.285 + $p * $k}]
        set vc [expr {$v0 + $gl / 2}]
        set xp [expr {$net eq $inner || $net eq "VSS" ? $xin : $xout}]
        set xg [expr {$xp == $xin ? $xin : $xd1 + 0.13}]
        asa::rect poly [expr {$xd0 - 0.13}] [asa::y $s $v0] $xg [asa::y $s [expr {$v0 + $gl}]]
        asa::hline poly [asa::y $s $vc] $xd1 $xp 0.15
        draw_pcont $xp [asa::y $s $vc] v
        draw_mcon $xp [asa::y $s $vc] v
        lappend ::asa::pads($net) [list $xp [asa::y $s $vc]]
        incr k
    }

    # source and drain rows
    set k 0
    foreach net $::asa::rows($s) {
        set v [expr {$k == 0 ? $hb + 0.145 : $hb + 0.285 + $p * ($k - 1) + 0.54}]
        set y [asa::y $s $v]
        asa::crow ndiffc $xd0 $xd1 $y
        # Every row's metal1 runs under the whole track set, as far past
        # OUT0 as it reaches past OUT1, so that each crossing of a side-0
        # row has its twin on side 1.
        if {$net in $::asa::sdnets} {
            set xm [expr {$xd0 + 0.185}]
            set xr [expr {$xm + 0.145}]
            set xl [expr {2 * [asa::tnet TAIL] - $xr}]
            asa::square mcon $xm $y 0.085
            asa::rect metal1 $xl [expr {$y - 0.115}] $xr [expr {$y + 0.115}]
            asa::drop [asa::tnet $net] $y $net
        }
        if {$net in {M0A M1A}} {
            # The via sits a little outward, clear of the precharge cell's
            # stacks at the strip's end.
            set x $::asa::xma
            set yv [asa::y $s [expr {$v + 0.035}]]
            asa::rect locali [expr {$xd1 - 0.3}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            asa::rect locali [expr {$x - 0.085}] [expr {min($y, $yv) - 0.085}] [expr {$x + 0.085}] [expr {max($y, $yv) + 0.085}]
            asa::square mcon $x $yv 0.085
            asa::drop $x $yv $net
        }
        lappend ::asa::sdrows($net) $y
        incr k
    }
}

# Bitline tracks of one half on metal1, with the shield between them. The
# inner track stops at its last gate and the shield carries on to the
# dummy, whose gate it ties to VSS.
proc asa::bitlines {s} {
    namespace upvar ::asa xin xin xout xout xmid xmid hb hb striptop top
    set inner [expr {$s > 0 ? "RBL0" : "RBL1"}]
    set outer [expr {$s > 0 ? "RBL1" : "RBL0"}]
    set ylast [lindex $::asa::pads($inner) end 1]
    foreach {x y} [join $::asa::pads($inner)] {
        if {$s * ($y - $ylast) > 0} {set ylast $y}
    }
    asa::vline metal1 $xin [asa::y $s $hb] [expr {$ylast + $s * 0.145}] 0.14
    set ydummy [lindex $::asa::pads(VSS) end 1]
    foreach {x y} [join $::asa::pads(VSS)] {
        if {$s * ($y - $::asa::yc) > 0} {set ydummy $y}
    }
    asa::vline metal1 $xmid [asa::y $s $hb] [expr {$ydummy + $s * 0.115}] 0.14
    asa::hline metal1 $ydummy $xin $xmid 0.23
    asa::vline metal1 $xout [asa::y $s $hb] [asa::y $s [expr {$top + 0.3}]] 0.14
}

# =============================================================================
# Device rows
# =============================================================================
# A row is a line of diffusion with vertical gates, read left to right as
# contacts (c NET), gates (g NET L), uncontacted gaps (u) and breaks in the
# diffusion (b). A height token (h H) changes the width of the devices that
# follow. The diffusion keeps one edge at y0 and grows up (dir 1) or down
# (dir -1), so that the two halves of the core are mirror images.
# Positions go to ::asa::col and ::asa::gate under the row's name.
proc asa::row {name type x0 y0 dir items} {
    set h 1.0
    set x [expr {$x0 + 0.145}]
    set first 1
    set segments {}
    set start $x0
    set ci 0
    set gi 0
    set prev c
    foreach item $items {
        lassign $item kind net len
        switch $kind {
            h {
                if {$first} {set h $net; continue}
                # A step sits 0.25 past the wider gate and 0.075 short of
                # the narrower one, and clear of the contact before it, so
                # the next gate moves out by 0.045 or 0.06, and by a third
                # value where given, which keeps gates shared with a row
                # that steps the other way in line.
                set b [expr {$net < $h ? $x + 0.125 : $x - 0.065}]
                lappend segments $start $b $h
                set start $b
                set x [expr {$x + ($net < $h ? 0.06 : 0.045) + ($len eq "" ? 0 : $len)}]
                set h $net
            }
            c {
                if {!$first} {set x [expr {$x + ($prev eq "u" ? 0 : 0.14)}]}
                set first 0
                set ::asa::col($name,$ci) [list $x $h $net]
                incr ci
                set prev c
            }
            g {
                if {$first} {set x [expr {$x0 + 0.25 - 0.14}]; set first 0}
                set gx0 [expr {$x + ($prev eq "u" ? 0 : 0.14)}]
                set gx1 [expr {$gx0 + $len}]
                set ::asa::gate($name,$gi) [list $gx0 $gx1 $h $net]
                incr gi
                set x $gx1
                set prev g
            }
            u {
                set x [expr {$x + 0.25}]
                set prev u
            }
            b {
                set e [expr {$x + 0.145}]
                lappend segments $start $e $h
                set start [expr {$e + 0.27}]
                set x [expr {$start + 0.145}]
                set first 1
                set prev c
            }
        }
    }
    set x1 [expr {$x + ($prev eq "g" ? 0.25 : 0.145)}]
    lappend segments $start $x1 $h
    set ::asa::rowend($name) $x1
    set ::asa::rowy($name) [list $y0 $dir]
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$type eq "n" ? "ndiffc" : "pdiffc"}]

    foreach {a b hh} $segments {
        asa::rect $diff $a $y0 $b [expr {$y0 + $dir * $hh}]
    }

    # contacts: a column of licons over the narrower side of a step
    for {set i 0} {$i < $ci} {incr i} {
        lassign $::asa::col($name,$i) xc hh net
        set hmin $hh
        foreach {a b h2} $segments {
            if {$xc - 0.085 < $b && $xc + 0.085 > $a} {set hmin [expr {min($hmin, $h2)}]}
        }
        set n [expr {max(1, int(($hmin - 0.12 + 0.17) / 0.34 + 1e-6))}]
        set mid [expr {$y0 + $dir * $hmin / 2}]
        set f [expr {$mid - ($n - 1) * 0.17}]
        for {set k 0} {$k < $n} {incr k} {
            asa::square $cont $xc [expr {$f + 0.34 * $k}] 0.085
        }
        set ya [expr {$f - 0.165}]
        set yb [expr {$f + 0.34 * ($n - 1) + 0.165}]
        asa::rect locali [expr {$xc - 0.085}] $ya [expr {$xc + 0.085}] $yb
        set ::asa::col($name,$i) [list $xc $ya $yb $net $mid]
    }

    # gates with their end caps; callers carry them on to pads or bars
    for {set i 0} {$i < $gi} {incr i} {
        lassign $::asa::gate($name,$i) gx0 gx1 hh net
        asa::rect poly $gx0 [expr {$y0 - $dir * 0.13}] $gx1 [expr {$y0 + $dir * ($hh + 0.13)}]
        set ::asa::gate($name,$i) [list $gx0 $gx1 $y0 [expr {$y0 + $dir * $hh}] $net]
    }
    set ::asa::ncol($name) $ci
    set ::asa::ngate($name) $gi
}

# x of contact or gate i of a row, and the row's far and near edges
proc asa::cx {name i} {return [lindex $::asa::col($name,$i) 0]}
proc asa::gx {name i} {
    lassign $::asa::gate($name,$i) a b
    return [expr {($a + $b) / 2}]
}

# =============================================================================
# Wiring helpers
# =============================================================================

# metal1 strap at y joining li columns at xs with mcons, carried on to
# reach x0 and x1 on either side
proc asa::strap {y xs {x0 ""} {x1 ""}} {
    set a [expr {[tcl::mathfunc::min {*}$xs] - 0.145}]
    set b [expr {[tcl::mathfunc::max {*}$xs] + 0.145}]
    foreach x $xs {
        asa::square mcon $x $y 0.085
    }
    foreach x [list $x0 $x1] {
        if {$x eq ""} continue
        set a [expr {min($a, $x - 0.115)}]
        set b [expr {max($b, $x + 0.115)}]
    }
    asa::rect metal1 $a [expr {$y - 0.115}] $b [expr {$y + 0.115}]
}

# via1 onto a metal2 column of a net, whose extent is kept for drawing the
# column afterwards; via1 and via2 up to a metal3 line
proc asa::drop {x y net} {
    asa::via1 $x $y
    lappend ::asa::taps($net) $x $y
}

proc asa::columns {} {
    foreach net [array names ::asa::taps] {
        set xs {}
        set ys {}
        foreach {x y} $::asa::taps($net) {lappend xs $x; lappend ys $y}
        set x [lindex $xs 0]
        asa::vline metal2 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.14
        set ::asa::span($net) [list $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    }
}

proc asa::up3 {x y} {
    asa::via1 $x $y
    asa::square via2 $x $y 0.14
    asa::rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    asa::square metal3 $x $y 0.165
}

# poly bar on the far side of a row joining the gates in is, carried on
# to a pad at x where one is given
proc asa::bar {name is y {x ""}} {
    set a [lindex $::asa::gate($name,[lindex $is 0]) 0]
    set b [lindex $::asa::gate($name,[lindex $is end]) 1]
    foreach i $is {
        lassign $::asa::gate($name,$i) gx0 gx1 y0 y1
        asa::rect poly $gx0 $y1 $gx1 $y
    }
    asa::rect poly $a [expr {$y - 0.075}] $b [expr {$y + 0.075}]
    if {$x ne "" && $x < $a} {
        asa::rect poly [expr {[asa::padx $x] - 0.135}] [expr {$y - 0.075}] $b [expr {$y + 0.075}]
    }
    if {$x ne "" && $x > $b} {
        asa::rect poly $a [expr {$y - 0.075}] [expr {$x + 0.135}] [expr {$y + 0.075}]
    }
}

# A pad on the outermost track moves in by 0.055, so that the nitride cut
# that the contact brings stays inside the cell.
proc asa::padx {x} {
    return [expr {max($x, 0.185)}]
}

proc asa::pad {x y} {
    set xc [asa::padx $x]
    draw_pcont $xc $y v
    asa::square mcon $xc $y 0.085
    asa::rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$xc + 0.115}] [expr {$y + 0.145}]
}

# =============================================================================
# Core rows of one side
# =============================================================================
# From the strip outward: branch enables with half the tail, cross-coupled
# nfet, and in the well the cross-coupled pfet with the precharge of X and
# OUT, then the precharge of the branch nodes. The X capacitor stands
# beside the strip. The two sides are mirror images about the centre line,
# except that each row reaches the tracks of its own side's nets.
namespace eval asa {
    variable xrow   0.30
    variable xshield 3.67
    variable xma    3.19
}

proc asa::side {s} {
    if {$s < 0} {
        return {X X0 OUT OUT0 OUTB OUT1 MA M0A MB M0B ENA EN0A ENB EN0B}
    }
    return {X X1 OUT OUT1 OUTB OUT0 MA M1A MB M1B ENA EN1A ENB EN1B}
}

# shield segment of the bitline channel, with its own supply; segments are
# drawn and tied to their rails at the end
proc asa::shield {s v0 v1 net} {
    lappend ::asa::shields [list $s $v0 $v1 $net]
}


# bar across the cross-coupled gates of a row, tied to the OUTB track. A
# track beyond the row is reached on metal1 from a pad between the gates,
# since the precharge gates of the pfet row stand in the way of the poly.
proc asa::outb {name yb yp net} {
    set x [asa::tnet $net]
    set b [lindex $::asa::gate($name,1) 1]
    if {$x < $b} {
        asa::bar $name {0 1} $yb $x
        asa::pad $x $yp
    } else {
        asa::bar $name {0 1} $yb
        set xp [asa::gx $name 1]
        asa::pad $xp $yp
        asa::rect metal1 [expr {$xp - 0.115}] [expr {$yp - 0.115}] $x [expr {$yp + 0.115}]
    }
    asa::drop $x $yp $net
}

# SAELR joined to a SAEL bar at y that ends at gate i of a row
proc asa::saelr {name i y} {
    set x [asa::tnet SAELR]
    set b [lindex $::asa::gate($name,$i) 1]
    asa::rect poly $b [expr {$y - 0.075}] [expr {$x + 0.135}] [expr {$y + 0.075}]
    set yp [expr {$y + ($y > $::asa::yc ? 0.09 : -0.09)}]
    asa::pad $x $yp
    asa::drop $x $yp SAELR
}

proc asa::core {s} {
    namespace upvar ::asa xrow x0 xshield xs xma xma
    array set n [asa::side $s]
    set ve $::asa::striptop

    set vp [expr {$ve + 0.72}]
    # branch enables and half the tail, on one TAIL diffusion
    set v [expr {$vp + 0.165 + 0.21 + 0.13}]
    set k2 en$s
    asa::row $k2 n $x0 [asa::y $s $v] $s [list {h 1.68} [list c $n(MB)] [list g $n(ENB) 0.15] {c TAIL} \
        [list g $n(ENB) 0.15] [list c $n(MB)] [list g $n(ENB) 0.15] {c TAIL} {h 2.0} {g SAEL 0.15} {c VSS} \
        {g SAEL 0.15} {c TAIL} {h 1.68} [list g $n(ENA) 0.15] [list c $n(MA)]]
    set v1 [expr {$v + 2.0 + 0.35}]
    set v2 [expr {$v1 + 0.45}]
    set v3 [expr {$v1 + 0.7}]
    asa::bar $k2 {0 1 2} [asa::y $s $v1]
    set xb [asa::gx $k2 1]
    draw_pcont $xb [asa::y $s $v1] v
    asa::rect locali $xb [asa::y $s [expr {$v1 - 0.085}]] [expr {$xs + 0.085}] [asa::y $s [expr {$v1 + 0.085}]]
    asa::bar $k2 {3 4} [asa::y $s $v2] [asa::tnet SAEL]
    asa::pad [asa::tnet SAEL] [asa::y $s $v2]
    asa::drop [asa::tnet SAEL] [asa::y $s $v2] SAEL
    asa::bar $k2 {5} [asa::y $s $v3]
    set xa [asa::gx $k2 5]
    draw_pcont $xa [asa::y $s $v3] v
    asa::rect locali $xa [asa::y $s [expr {$v3 - 0.085}]] [expr {$xs + 0.085}] [asa::y $s [expr {$v3 + 0.085}]]
    foreach {vv net} [list $v1 $n(ENB) $v3 $n(ENA)] {
        asa::square mcon $xs [asa::y $s $vv] 0.085
        asa::up3 $xs [asa::y $s $vv]
        set ::asa::line($net) [asa::y $s $vv]
    }
    asa::strap [asa::y $s [expr {$v + 0.3}]] [list [asa::cx $k2 4]] {} $xs
    asa::strap [asa::y $s [expr {$v + 0.75}]] [list [asa::cx $k2 1] [asa::cx $k2 3] [asa::cx $k2 5]]
    asa::drop [asa::tnet TAIL] [asa::y $s [expr {$v + 0.75}]] TAIL
    asa::strap [asa::y $s [expr {$v + 1.2}]] [list [asa::cx $k2 0] [asa::cx $k2 2]] {} [asa::tnet $n(MB)]
    asa::drop [asa::tnet $n(MB)] [asa::y $s [expr {$v + 1.2}]] $n(MB)
    asa::strap [asa::y $s [expr {$v + 0.75}]] [list [asa::cx $k2 6]] {} $xma
    asa::drop $xma [asa::y $s [expr {$v + 0.75}]] $n(MA)
    asa::shield $s [expr {$v - 0.2}] [expr {$v + 1.5}] VSS

    # cross-coupled nfet, two fingers of 2.0/0.3
    set v [expr {$v3 + 0.165 + 0.21 + 0.13}]
    set k3 xn$s
    asa::row $k3 n $x0 [asa::y $s $v] $s [list {h 2.0} [list c $n(X)] [list g $n(OUTB) 0.3] [list c $n(OUT)] \
        [list g $n(OUTB) 0.3] [list c $n(X)]]
    set vb [expr {$v + 2.0 + 0.35}]
    asa::outb $k3 [asa::y $s $vb] [asa::y $s [expr {$vb + 0.09}]] $n(OUTB)
    asa::strap [asa::y $s [expr {$v + 0.6}]] [list [asa::cx $k3 0] [asa::cx $k3 2]] {} [asa::tnet $n(X)]
    asa::drop [asa::tnet $n(X)] [asa::y $s [expr {$v + 0.6}]] $n(X)
    asa::strap [asa::y $s [expr {$v + 1.4}]] [list [asa::cx $k3 1]] [asa::tnet $n(OUT)] {}
    asa::drop [asa::tnet $n(OUT)] [asa::y $s [expr {$v + 1.4}]] $n(OUT)
    set ::asa::vxn($s) [list $v [expr {$v + 2.0}]]
    asa::shield $s [expr {$v - 0.2}] [expr {$v + 2.2}] VSS
    set vend [expr {$vb + 0.09 + 0.165}]

    # well: cross-coupled pfet with the X and OUT precharge
    set v [expr {max($vend + 0.21 + 0.13, $v + 2.0 + 0.34 + 0.18)}]
    set vw [expr {$v - 0.18}]
    set k4 xp$s
    asa::row $k4 p $x0 [asa::y $s $v] $s [list {h 1.0} {c VDD} [list g $n(OUTB) 0.3] [list c $n(OUT)] \
        [list g $n(OUTB) 0.3] {c VDD} {h 1.5} {g SAEL 0.15} [list c $n(X)] {g SAEL 0.15} {c VDD} \
        {h 0.42} {g SAEL 0.15} [list c $n(OUT)]]
    set vb [expr {$v + 1.5 + 0.32}]
    asa::outb $k4 [asa::y $s $vb] [asa::y $s [expr {$vb + 0.09}]] $n(OUTB)
    set vc [expr {$vb + 0.09 + 0.165 + 0.21 + 0.075}]
    set xsael [asa::tnet SAEL]
    asa::bar $k4 {2 3 4} [asa::y $s $vc]
    asa::rect poly [expr {[asa::padx $xsael] - 0.135}] [asa::y $s [expr {$vc - 0.075}]] [lindex $::asa::gate($k4,2) 0] [asa::y $s [expr {$vc + 0.075}]]
    asa::pad $xsael [asa::y $s [expr {$vc + 0.09}]]
    asa::drop $xsael [asa::y $s [expr {$vc + 0.09}]] SAEL
    asa::saelr $k4 4 [asa::y $s $vc]
    asa::strap [asa::y $s [expr {$v + 0.65}]] [list [asa::cx $k4 0] [asa::cx $k4 2] [asa::cx $k4 4]] {} $xs
    asa::strap [asa::y $s [expr {$v + 0.21}]] [list [asa::cx $k4 1] [asa::cx $k4 5]] [asa::tnet $n(OUT)] {}
    asa::drop [asa::tnet $n(OUT)] [asa::y $s [expr {$v + 0.21}]] $n(OUT)
    asa::strap [asa::y $s [expr {$v + 1.2}]] [list [asa::cx $k4 3]] [asa::tnet $n(X)] {}
    asa::drop [asa::tnet $n(X)] [asa::y $s [expr {$v + 1.2}]] $n(X)
    asa::shield $s [expr {$v - 0.2}] [expr {$v + 1.7}] VDD
    set vend [expr {$vc + 0.09 + 0.165}]

    # precharge of the branch nodes, its gates carried back to the SAEL bar
    # of the row before, and its three nets strapped out on three levels
    set v [expr {$vend + 0.21 + 0.13}]
    set k5 xm$s
    asa::row $k5 p $x0 [asa::y $s $v] $s [list {h 0.42} {c VDD} {g SAEL 0.15} [list c $n(MB)] {b} {c VDD} \
        {g SAEL 0.15} [list c $n(MA)]]
    foreach i {0 1} {asa::stem $k5 $i [asa::y $s $vc]}
    lassign $::asa::gate($k5,0) a
    lassign $::asa::gate($k4,2) c
    asa::rect poly $a [asa::y $s [expr {$vc - 0.075}]] $c [asa::y $s [expr {$vc + 0.075}]]
    asa::strap [asa::y $s [expr {$v + 0.21}]] [list [asa::cx $k5 3]] {} $xma
    asa::drop $xma [asa::y $s [expr {$v + 0.21}]] $n(MA)
    asa::extend $k5 1 [asa::y $s [expr {$v + 0.745}]]
    asa::sddrop $k5 {1} [asa::y $s [expr {$v + 0.66}]] $n(MB)
    foreach i {0 2} {asa::extend $k5 $i [asa::y $s [expr {$v + 1.165}]]}
    asa::strap [asa::y $s [expr {$v + 1.08}]] [list [asa::cx $k5 0] [asa::cx $k5 2]] {} $xs
    asa::shield $s [expr {$v - 0.2}] [expr {$v + 1.3}] VDD
    set vb [expr {$v + 1.08 - 0.2}]

    # well tap beside the branch precharge, substrate tap beside the
    # cross-coupled nfet
    asa::shieldtap n [asa::y $s [expr {$v + 0.45}]] [asa::y $s [expr {$v + 0.95}]]
    lassign $::asa::vxn($s) n0 n1
    set xt0 [expr {$::asa::rowend($k3) + 0.3}]
    asa::tap p $xt0 [expr {$::asa::xshield - 0.4}] [asa::y $s $n0] [asa::y $s [expr {$n0 + 0.42}]] $xs

    set vtop [expr {$vb + 0.09 + 0.165 + 0.2}]
    asa::rect nwell 0 [asa::y $s $vw] $::asa::width [asa::y $s $vtop]
    set ::asa::coreend($s) $vtop
}

# Tap strip from x0 to x1 between y0 and y1, tied on metal1 to the shield
# of its supply at xs
proc asa::tap {type x0 x1 y0 y1 xs} {
    set d [expr {$type eq "n" ? "nsubdiff" : "psubdiff"}]
    set c [expr {$type eq "n" ? "nsubdiffcont" : "psubdiffcont"}]
    asa::rect $d $x0 $y0 $x1 $y1
    set y [expr {($y0 + $y1) / 2}]
    asa::crow $c $x0 $x1 $y
    asa::strap $y [list [expr {($x0 + $x1) / 2}]] {} $xs
}

# =============================================================================
# X capacitor beside the strip
# =============================================================================
# One finger of 6.0/1.0 beside each half of the strip. Its gate is contacted
# on the X track past the strip's end, and its source and drain reach the
# VSS shield of the channel on a strap beyond the strip.
proc asa::cap {s} {
    namespace upvar ::asa xrow x0 xshield xs hb hb striptop ve
    array set n [asa::side $s]
    set name cap$s
    set v0 [expr {$ve - 0.21 - 6.0}]
    asa::row $name n $x0 [asa::y $s $v0] $s [list {h 6.0} {c VSS} [list g $n(X) 1.0] {c VSS}]

    # source and drain out to the strap
    set vs [expr {$ve + 0.27}]
    foreach i {0 1} {
        set x [asa::cx $name $i]
        asa::rect locali [expr {$x - 0.085}] [asa::y $s [expr {$ve - 0.6}]] [expr {$x + 0.085}] [asa::y $s $vs]
    }
    asa::strap [asa::y $s $vs] [list [asa::cx $name 0] [asa::cx $name 1]] {} $xs
    asa::shield $s [expr {$vs - 0.115}] [expr {$vs + 0.3}] VSS

    # gate out past the strap to its pad on the X track
    set vp [expr {$ve + 0.72}]
    set xx [asa::tnet $n(X)]
    lassign $::asa::gate($name,0) gx0 gx1 ya yb
    asa::rect poly $gx0 $yb $gx1 [asa::y $s $vp]
    if {$xx > $gx1} {
        asa::rect poly $gx0 [asa::y $s [expr {$vp - 0.075}]] [expr {$xx + 0.135}] [asa::y $s [expr {$vp + 0.075}]]
    }
    draw_pcont $xx [asa::y $s $vp] v
    asa::square mcon $xx [asa::y $s $vp] 0.085
    asa::drop $xx [asa::y $s $vp] $n(X)
}

# =============================================================================
# Sense-enable buffer and output path
# =============================================================================
# Below the lower core, in pairs of rows that share their gates across the
# well edge: the SAE buffer with the local SEL1 inverter, the L stacks with
# the DOUT inverter, and the D inverters with the DOUT keeper. Local nets
# run on metal2 in the columns that the core's tracks leave free, and SEL0
# and SAE come down from their metal3 lines in the last column.
namespace eval asa {
    variable local
    array set local {DOUT 0.81 SAEB 1.15 D0 1.49 SAED 1.83 L 2.17 D1 2.54 SEL1 2.88 DROP 3.25}
}

proc asa::lx {net} {
    if {[info exists ::asa::local($net)]} {return $::asa::local($net)}
    return [asa::tnet $net]
}

# gate pad at (x, y) joined on metal1 to the column of a net
proc asa::gatedrop {x y net} {
    set xt [asa::lx $net]
    asa::pad $x $y
    set h [expr {abs($x - $xt) < 0.6 ? 0.16 : 0.115}]
    asa::rect metal1 [expr {min($x, $xt) - 0.115}] [expr {$y - $h}] [expr {max($x, $xt) + 0.115}] [expr {$y + $h}]
    asa::drop $xt $y $net
}

# contact columns of a row joined on metal1 at y to the column of a net
proc asa::sddrop {name is y net} {
    set xs {}
    foreach i $is {lappend xs [asa::cx $name $i]}
    if {$net in {VDD VSS}} {
        asa::strap $y $xs {} $::asa::xshield
        return
    }
    set xt [asa::lx $net]
    asa::strap $y $xs [expr {min($xt, [tcl::mathfunc::min {*}$xs])}] [expr {max($xt, [tcl::mathfunc::max {*}$xs])}]
    asa::drop $xt $y $net
}

# pad across the stems of gates is of a row, 0.33 tall so that it leaves
# no notch between them, contacted in its middle and tied to a net's column
proc asa::barpad {name is y net} {
    set a [lindex $::asa::gate($name,[lindex $is 0]) 0]
    set b [lindex $::asa::gate($name,[lindex $is end]) 1]
    asa::rect poly $a [expr {$y - 0.165}] $b [expr {$y + 0.165}]
    set x [expr {($a + $b) / 2}]
    asa::square polycont $x $y 0.085
    asa::rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    set xt [asa::lx $net]
    asa::square mcon $x $y 0.085
    asa::rect metal1 [expr {min($x, $xt) - 0.115}] [expr {$y - 0.145}] [expr {max($x, $xt) + 0.115}] [expr {$y + 0.145}]
    asa::drop $xt $y $net
}

# li of contact i of a row carried on to y
proc asa::extend {name i y} {
    lassign $::asa::col($name,$i) x ya yb
    asa::rect locali [expr {$x - 0.085}] [expr {min($ya, $y)}] [expr {$x + 0.085}] [expr {max($yb, $y)}]
}

# gate stem from a row's gate out to y
proc asa::stem {name i y} {
    lassign $::asa::gate($name,$i) a b y0 y1
    asa::rect poly $a $y1 $b $y
}

# metal3 line reached from a pad through the drop column
proc asa::sigdrop {x y net} {
    asa::gatedrop $x $y DROP
    asa::up3 [asa::lx DROP] $y
    set ::asa::line($net) $y
}

# A metal1 run from the SAEL track crosses OUT0, so it carries on under
# OUT1 as far past it, where SAELR would stand.
proc asa::twinrun {y net} {
    set x [asa::twinx [asa::lx $net]]
    asa::rect metal1 [expr {[asa::lx $net] - 0.13}] [expr {$y - 0.115}] [expr {$x + 0.13}] [expr {$y + 0.115}]
}

proc asa::output {} {
    namespace upvar ::asa xrow x0 xshield xs
    set s -1
    set vw0 $::asa::coreend($s)

    # The buffer rows stand one track in, so that the SAEB drains lie
    # clear of OUT0.
    set xb [expr {$x0 + [asa::tx 1] - [asa::tx 0]}]

    # SAE buffer and SEL1 inverter
    set v [expr {$vw0 + 0.14}]
    set vsp $v
    asa::row sp p $xb [asa::y $s $v] $s {{h 0.52} {c SAEB} {g SAE 0.15} {c VDD} {h 2.5 0.015} {g SAEB 0.15} {c SAEL}
        {g SAEB 0.15} {c VDD} {b} {h 0.84} {c SEL1} {g SEL0 0.15} {c VDD}}
    set vg [expr {$v + 2.5 + 0.4}]
    set vwell [expr {$v + 2.5 + 0.18}]
    set v [expr {$vg + 0.4}]
    set vsn $v
    asa::row sn n $xb [asa::y $s $v] $s {{h 2.0} {c SAEB} {g SAE 0.15} {c VSS} {h 1.25} {g SAEB 0.15} {c SAEL}
        {g SAEB 0.15} {c VSS} {b} {h 0.42} {c SEL1} {g SEL0 0.15} {c VSS}}
    foreach i {0 1 2 3} {asa::stem sp $i [lindex $::asa::gate(sn,$i) 3]}
    asa::barpad sp {1 2} [asa::y $s $vg] SAEB
    asa::sigdrop [asa::gx sp 3] [asa::y $s $vg] SEL0
    set vs [expr {$vsn + 2.0 + 0.4}]
    asa::stem sn 0 [asa::y $s $vs]
    asa::gatedrop [asa::gx sn 0] [asa::y $s $vs] SAED
    asa::up3 [asa::lx SAED] [asa::y $s $vs]
    set ::asa::line(SAE) [asa::y $s $vs]

    asa::sddrop sp {1 3 5} [asa::y $s [expr {$vsp + 0.2}]] VDD
    asa::extend sp 0 [asa::y $s [expr {$vsp + 1.035}]]
    asa::sddrop sp {0} [asa::y $s [expr {$vsp + 0.95}]] SAEB
    asa::sddrop sp {2} [asa::y $s [expr {$vsp + 1.5}]] SAEL
    asa::twinrun [asa::y $s [expr {$vsp + 1.5}]] SAEL
    asa::sddrop sp {4} [asa::y $s [expr {$vsp + 0.65}]] SEL1
    asa::extend sn 5 [asa::y $s [expr {$vsn + 0.7}]]
    asa::sddrop sn {1 3 5} [asa::y $s [expr {$vsn + 0.615}]] VSS
    asa::sddrop sn {0} [asa::y $s [expr {$vsn + 0.18}]] SAEB
    asa::sddrop sn {2} [asa::y $s [expr {$vsn + 1.03}]] SAEL
    asa::twinrun [asa::y $s [expr {$vsn + 1.03}]] SAEL
    asa::sddrop sn {4} [asa::y $s [expr {$vsn + 0.18}]] SEL1
    asa::shield $s [expr {$vsp - 0.2}] [expr {$vwell + 0.1}] VDD
    asa::rect nwell 0 [asa::y $s $vw0] $::asa::width [asa::y $s $vwell]

    # D inverters and the DOUT keeper: the nfet row first, its SAEB gate
    # contacted back toward the buffer
    set vk [expr {$vs + 0.54}]
    set v [expr {$vk + 0.4}]
    set vn2 $v
    set items {{h 0.42} {c L} {g DOUT 0.5} {u} {g SAEX 0.15} {c SUP} {h DW} {g OUT0 0.15} {c D0} {b}
        {c D1} {g OUT1 0.15} {c SUP}}
    asa::row on2 n $x0 [asa::y $s $v] $s [string map {SAEX SAEB SUP VSS DW 0.84} $items]
    asa::stem on2 1 [asa::y $s $vk]
    asa::rect poly [lindex $::asa::gate(on2,1) 0] [asa::y $s [expr {$vk - 0.075}]] [lindex $::asa::gate(on2,1) 1] [asa::y $s $vn2]
    asa::gatedrop [asa::gx on2 1] [asa::y $s $vk] SAEB
    asa::shield $s [expr {$vsn - 0.2}] [expr {$vn2 + 1.0}] VSS

    # pfet row across the well edge, sharing the DOUT, OUT0 and OUT1 gates.
    # The OUT pads stand clear of the D columns, so their stems jog aside.
    set va [expr {$vn2 + 0.84 + 0.4}]
    set vb [expr {$va + 0.54}]
    set v [expr {$vb + 0.4}]
    set vp2 $v
    set vw1 [expr {$vp2 - 0.18}]
    asa::row op2 p $x0 [asa::y $s $v] $s [string map {SAEX SAEL SUP VDD DW 1.26} $items]
    foreach i {0 2 3} {asa::stem on2 $i [lindex $::asa::gate(op2,$i) 2]}
    asa::gatedrop [asa::gx on2 0] [asa::y $s $vb] DOUT
    set xo1 [expr {[lindex $::asa::gate(on2,3) 1] + 0.1}]
    asa::rect poly [lindex $::asa::gate(on2,3) 0] [asa::y $s [expr {$va - 0.075}]] [expr {$xo1 + 0.135}] [asa::y $s [expr {$va + 0.075}]]
    asa::gatedrop $xo1 [asa::y $s $va] OUT1
    asa::sddrop on2 {0} [asa::y $s [expr {$vn2 + 0.21}]] L
    asa::extend on2 1 [asa::y $s [expr {$vn2 + 0.7}]]
    asa::sddrop on2 {1 4} [asa::y $s [expr {$vn2 + 0.63}]] VSS
    foreach i {0 2 3} {
        lassign $::asa::col(on2,$i) x ya yb
        lassign $::asa::col(op2,$i) x2 za zb
        asa::rect locali [expr {$x - 0.085}] [expr {min($ya, $yb, $za, $zb)}] [expr {$x + 0.085}] [expr {max($ya, $yb, $za, $zb)}]
    }
    asa::sddrop op2 {2} [asa::y $s [expr {$vp2 + 0.21}]] D0
    asa::sddrop op2 {3} [asa::y $s [expr {$vp2 + 0.21}]] D1
    asa::extend op2 1 [asa::y $s [expr {$vp2 + 0.7}]]
    asa::sddrop op2 {1 4} [asa::y $s [expr {$vp2 + 0.63}]] VDD

    # SAEL and OUT0 on the far side of the pfet row
    set vc [expr {$vp2 + 1.26 + 0.4}]
    set vd [expr {$vc + 0.54}]
    asa::stem op2 1 [asa::y $s $vc]
    asa::gatedrop [asa::gx op2 1] [asa::y $s $vc] SAEL
    asa::twinrun [asa::y $s $vc] SAEL
    set xo0 [expr {[lindex $::asa::gate(op2,2) 0] - 0.1}]
    asa::stem op2 2 [asa::y $s $vd]
    asa::rect poly [expr {$xo0 - 0.135}] [asa::y $s [expr {$vd - 0.075}]] [lindex $::asa::gate(op2,2) 1] [asa::y $s [expr {$vd + 0.075}]]
    asa::gatedrop $xo0 [asa::y $s $vd] OUT0

    # L stacks and the DOUT inverter. The nfet stack is laid in reverse so
    # that SEL1 and SEL0 share their poly with the pfet stack, and the
    # pfet row's OUT gates are joined in poly to the D inverters' above.
    set v [expr {$vd + 0.165 + 0.21 + 0.13}]
    set vp1 $v
    asa::row op1 p $x0 [asa::y $s $v] $s {{h 4.0} {c VDD} {g L 0.15} {c DOUT} {g L 0.15} {c VDD} {g SEL1 0.15}
        {u} {g OUT0 0.15} {c L} {g OUT1 0.15} {u} {g SEL0 0.15} {c VDD}}
    lassign $::asa::gate(op2,2) a b
    lassign $::asa::gate(op1,3) c d
    asa::rect poly [expr {min($a, $c)}] [asa::y $s [expr {$vd - 0.075}]] [expr {max($b, $d)}] [asa::y $s [expr {$vd + 0.075}]]
    asa::stem op1 3 [asa::y $s $vd]
    lassign $::asa::gate(op2,3) a b
    lassign $::asa::gate(op1,4) c d
    asa::stem op2 3 [asa::y $s $vc]
    asa::rect poly [expr {min($a, $c)}] [asa::y $s [expr {$vc - 0.075}]] [expr {max($b, $d)}] [asa::y $s [expr {$vc + 0.075}]]
    asa::stem op1 4 [asa::y $s $vc]
    asa::sddrop op1 {0 2 4} [asa::y $s [expr {$vp1 + 0.2}]] VDD
    asa::sddrop op1 {1} [asa::y $s [expr {$vp1 + 0.63}]] DOUT

    set ve1 [expr {$vp1 + 4.0 + 0.4}]
    set ve2 [expr {$ve1 + 0.54}]
    set v [expr {$ve2 + 0.4}]
    set vn1 $v
    set vwell [expr {$vp1 + 4.0 + 0.18}]
    asa::row on1 n $x0 [asa::y $s $v] $s {{h 2.0} {c VSS} {g L 0.15} {c DOUT} {g L 0.15} {c VSS} {g SEL1 0.15}
        {u} {g D0 0.15} {c L} {g D1 0.15} {u} {g SEL0 0.15} {c VSS}}
    foreach i {0 1 2 5} {asa::stem op1 $i [lindex $::asa::gate(on1,$i) 2]}
    asa::barpad op1 {0 1} [asa::y $s $ve1] L
    lassign $::asa::col(op1,3) x ya yb
    lassign $::asa::col(on1,3) x za zb
    asa::rect locali [expr {$x - 0.085}] [expr {min($ya, $yb, $za, $zb)}] [expr {$x + 0.085}] [expr {max($ya, $yb, $za, $zb)}]
    asa::strap [asa::y $s $ve1] [list $x] $x [asa::lx L]
    asa::gatedrop [asa::gx op1 5] [asa::y $s $ve1] DROP
    asa::gatedrop [asa::gx op1 2] [asa::y $s $ve2] SEL1
    asa::sddrop on1 {0 2 4} [asa::y $s [expr {$vn1 + 0.2}]] VSS
    asa::sddrop on1 {1} [asa::y $s [expr {$vn1 + 0.63}]] DOUT

    # D0 and D1 on the far side of the nfet row, their pads pushed apart
    set vf [expr {$vn1 + 2.0 + 0.52}]
    foreach i {3 4} dx {-0.03 0.03} net {D0 D1} {
        lassign $::asa::gate(on1,$i) a b
        set xp [expr {($a + $b) / 2 + $dx}]
        asa::stem on1 $i [asa::y $s $vf]
        asa::rect poly [expr {min($a, $xp - 0.135)}] [asa::y $s [expr {$vf - 0.075}]] [expr {max($b, $xp + 0.135)}] [asa::y $s [expr {$vf + 0.075}]]
        asa::gatedrop $xp [asa::y $s $vf] $net
    }
    asa::shield $s [expr {$vp2 - 0.2}] [expr {$vwell + 0.1}] VDD
    asa::shield $s [expr {$vwell + 0.3}] [expr {$vf + 0.3}] VSS
    asa::rect nwell 0 [asa::y $s $vw1] $::asa::width [asa::y $s $vwell]
    asa::shieldtap n [asa::y $s $vp1] [asa::y $s [expr {$vp1 + 1.0}]]
    asa::shieldtap p [asa::y $s $vn1] [asa::y $s [expr {$vn1 + 0.6}]]
    asa::shieldtap p [asa::y $s $vn2] [asa::y $s [expr {$vn2 + 0.6}]]
    set ::asa::outv [expr {$vf + 0.165}]
}

# tap under the channel shield, tied to it on li
proc asa::shieldtap {type y0 y1} {
    set d [expr {$type eq "n" ? "nsubdiff" : "psubdiff"}]
    set c [expr {$type eq "n" ? "nsubdiffcont" : "psubdiffcont"}]
    set x $::asa::xshield
    asa::rect $d [expr {$x - 0.16}] [expr {min($y0, $y1)}] [expr {$x + 0.16}] [expr {max($y0, $y1)}]
    set y [expr {($y0 + $y1) / 2}]
    asa::square $c $x $y 0.085
    asa::rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    asa::square mcon $x $y 0.085
    asa::rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

# =============================================================================
# Upper side: tail and OUT precharge, then fill
# =============================================================================
# XPT and XPEQ sit beyond the upper core in its well. The upper side then
# runs empty to the lower side's reach, so that both bitlines run the same
# length into the latch.
proc asa::upper {} {
    namespace upvar ::asa xrow x0 xshield xs
    set s 1
    set v [expr {$::asa::coreend($s) + 0.14}]
    set v0 $v
    asa::row xt p $x0 [asa::y $s $v] $s {{h 1.0} {c VDD} {g SAEL 0.15} {c TAIL} {g SAEL 0.15} {c VDD}}
    set vb [expr {$v + 1.0 + 0.32}]
    asa::bar xt {0 1} [asa::y $s $vb]
    asa::sddrop xt {0 2} [asa::y $s [expr {$v + 0.25}]] VDD
    asa::sddrop xt {1} [asa::y $s [expr {$v + 0.7}]] TAIL
    asa::shieldtap n [asa::y $s $v] [asa::y $s [expr {$v + 0.6}]]

    set vq [expr {$vb + 0.09 + 0.165 + 0.21 + 0.13}]
    asa::row xq p 1.5 [asa::y $s $vq] $s {{h 0.42} {c OUT0} {g SAEL 0.15} {c OUT1}}
    asa::stem xq 0 [asa::y $s $vb]
    lassign $::asa::gate(xt,1) a b
    lassign $::asa::gate(xq,0) c d
    asa::rect poly $a [asa::y $s [expr {$vb - 0.075}]] $d [asa::y $s [expr {$vb + 0.075}]]
    asa::saelr xq 0 [asa::y $s $vb]
    asa::sddrop xq {0} [asa::y $s [expr {$vq + 0.21}]] OUT0
    asa::extend xq 1 [asa::y $s [expr {$vq + 0.745}]]
    asa::sddrop xq {1} [asa::y $s [expr {$vq + 0.66}]] OUT1
    set vb [expr {$vq + 0.66 - 0.32 + 0.165}]

    set vw [expr {$vb + 0.09 + 0.165 + 0.2}]
    asa::rect nwell 0 [asa::y $s $::asa::coreend($s)] $::asa::width [asa::y $s $vw]
    asa::shield $s [expr {$v0 - 0.2}] [expr {$vw - 0.1}] VDD

    # the rest of the upper side stays empty up to the lower side's reach,
    # with the channel shielded on VSS
    asa::shield $s [expr {$vw + 0.2}] [expr {$::asa::outv + 0.5}] VSS
}

# =============================================================================
# Track balance
# =============================================================================
# The output rows stand below the lower core only. Above the upper core each
# track therefore runs on as far as its twin runs below the lower one, and
# quiet stubs on VSS stand beside each OUT track where the output rows'
# columns stand beside its twin. The stubs end on one metal1 strap to the
# channel's VSS shield.
namespace eval asa {
    variable twins {OUT0 OUT1 SAEL SAELR X0 X1 M0B M1B TAIL TAIL}
}

# x of the track mirrored to a column at x
proc asa::twinx {x} {
    set n [llength $::asa::trackx]
    set k [expr {round(($x - [asa::tx 0]) / ([asa::tx 1] - [asa::tx 0]))}]
    return [asa::tx [expr {$n - 1 - $k}]]
}

proc asa::balance {} {
    set yc $::asa::yc
    foreach {a b} $::asa::twins {
        foreach {n t} [list $a $b $b $a] {
            lassign $::asa::span($n) x y0 y1
            lassign $::asa::span($t) xt t0 t1
            set lo [expr {min($y0, 2 * $yc - $t1)}]
            set hi [expr {max($y1, 2 * $yc - $t0)}]
            asa::vline metal2 $x $lo $hi 0.14
            set ::asa::span($n) [list $x $lo $hi]
        }
    }

    # Each via pad of a twin track gets a bare metal2 pad at the mirrored
    # place, so the tracks beside them see the same widths.
    foreach {a b} {SAEL SAELR OUT0 OUT1} {
        foreach {n t} [list $a $b $b $a] {
            foreach {x y} $::asa::taps($n) {
                set ym [expr {2 * $yc - $y}]
                set have 0
                foreach {xt yt} $::asa::taps($t) {
                    if {abs($yt - $ym) < 0.1} {set have 1}
                }
                if {!$have} {
                    set xm [asa::tnet $t]
                    asa::rect metal2 [expr {$xm - 0.13}] [expr {$ym - 0.16}] [expr {$xm + 0.13}] [expr {$ym + 0.16}]
                }
            }
        }
    }

    set stubs {}
    foreach n [array names ::asa::local] {
        lassign $::asa::span($n) x y0 y1
        foreach o {OUT0 OUT1} {
            lassign $::asa::span($o) xo o0 o1
            if {abs($x - $xo) > 0.4 || abs($x - $xo) < 0.2} continue
            set a [expr {max($y0, $o0)}]
            set b [expr {min($y1, $o1)}]
            if {$b > $a} {lappend stubs [asa::twinx $x] [expr {2 * $yc - $b}] [expr {2 * $yc - $a}]}
        }
    }
    set top [expr {$yc + 0.3}]
    foreach n {OUT0 OUT1 SAEL SAELR} {
        set top [expr {max($top, [lindex $::asa::span($n) 2] + 0.5)}]
    }
    set xs {}
    foreach {x a b} $stubs {
        asa::vline metal2 $x $a $top 0.14
        asa::via1 $x $top
        lappend xs $x
    }
    if {[llength $xs]} {
        asa::rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {$top - 0.115}] \
            [expr {$::asa::xshield + 0.13}] [expr {$top + 0.115}]
    }
}

# =============================================================================
# Bitline channel, rails and lines
# =============================================================================
# The outer bitline track runs on metal1 from the strip to the edge between
# the channel's shield segments and the next column's cells. Each segment
# reaches a metal3 rail of its supply, and the strip's own shield reaches
# the VSS segment at the capacitor strap.
proc asa::channel {s} {
    namespace upvar ::asa xout xout xmid xmid xshield xs striptop ve half half
    set segs {}
    foreach seg $::asa::shields {
        lassign $seg ss v0 v1 net
        if {$ss == $s} {lappend segs [list $v0 $v1 $net]}
    }
    set segs [lsort -real -index 0 $segs]

    # merge neighbours of one supply across small gaps, and keep the others
    # 0.3 apart
    set merged {}
    foreach seg $segs {
        lassign $seg v0 v1 net
        if {[llength $merged]} {
            lassign [lindex $merged end] a b n
            if {$n eq $net && $v0 - $b < 0.8} {
                lset merged end [list $a [expr {max($b, $v1)}] $n]
                continue
            }
            if {$v0 < $b + 0.3} {set v0 [expr {$b + 0.3}]}
        }
        lappend merged [list $v0 $v1 $net]
    }

    # segments and their rails, clear of the control lines
    set taken {}
    foreach net [array names ::asa::line] {lappend taken $::asa::line($net)}
    foreach {net y} $::asa::rails {lappend taken $y}
    foreach seg $merged {
        lassign $seg v0 v1 net
        asa::vline metal1 $xs [asa::y $s $v0] [asa::y $s $v1] 0.26
        set vm [expr {($v0 + $v1) / 2}]
        foreach dv {0 0.35 -0.35 0.7 -0.7 1.05 -1.05} {
            set y [asa::y $s [expr {$vm + $dv}]]
            set ok [expr {$vm + $dv >= $v0 + 0.17 && $vm + $dv <= $v1 - 0.17}]
            foreach t $taken {if {abs($t - $y) < 0.64} {set ok 0}}
            if {$ok} break
        }
        if {!$ok} {error "asa: no rail for the $net segment from $v0 to $v1 on side $s"}
        asa::via1 $xs $y
        asa::square via2 $xs $y 0.14
        asa::rect metal2 [expr {$xs - 0.14}] [expr {$y - 0.185}] [expr {$xs + 0.14}] [expr {$y + 0.185}]
        lappend taken $y
        lappend ::asa::rails $net $y
    }

    # strip shield to the VSS segment at the capacitor strap
    set vs [expr {$ve + 0.27}]
    set ydum [lindex $::asa::pads(VSS) [expr {$s > 0 ? 0 : 1}] 1]
    foreach p $::asa::pads(VSS) {
        if {$s * ([lindex $p 1] - $::asa::yc) > 0} {set ydum [lindex $p 1]}
    }
    asa::rect metal1 [expr {$xmid - 0.07}] [expr {min($ydum, [asa::y $s $vs])}] [expr {$xmid + 0.07}] [expr {max($ydum, [asa::y $s $vs])}]
    asa::rect metal1 $xs [asa::y $s [expr {$vs - 0.115}]] [expr {$xmid + 0.07}] [asa::y $s [expr {$vs + 0.115}]]

    # outer track from the strip to the edge zone, and the entry from metal3
    set ystrip [asa::y $s [expr {$ve + 0.3}]]
    set yedge [asa::y $s [expr {$half - 0.6}]]
    asa::vline metal1 $xout [expr {min($ystrip, $yedge)}] [expr {max($ystrip, $yedge)}] 0.14
    asa::via1 $xout $yedge
    draw_via2 $xout $yedge
    set ye [expr {$s < 0 ? 0 : 2 * $half}]
    asa::vline metal3 $xout [expr {min($ye, $yedge)}] [expr {max($ye, $yedge)}] 0.30
    asa::rect metal3 [expr {$xout - 0.19}] [expr {$yedge - 0.165}] [expr {$xout + 0.19}] [expr {$yedge + 0.165}]
}

# m3 control lines and rails across the cell
proc asa::lines {} {
    set W $::asa::width
    foreach net [array names ::asa::line] {
        set y $::asa::line($net)
        asa::rect metal3 0 [expr {$y - 0.15}] $W [expr {$y + 0.15}]
    }
    foreach {net y} $::asa::rails {
        asa::rect metal3 0 [expr {$y - 0.17}] $W [expr {$y + 0.17}]
    }
}

# DOUT leaves on metal4 at the bottom edge, reached from its column by a
# short metal3 jog below the output rows
proc asa::dout {} {
    lassign $::asa::span(DOUT) x y0 y1
    set xd 2.60
    set y [expr {min($y0, $y1) - 0.5}]
    asa::vline metal2 $x $y [expr {min($y0, $y1)}] 0.14
    draw_via2 $x $y
    asa::rect metal3 [expr {$x - 0.19}] [expr {$y - 0.15}] [expr {$xd + 0.19}] [expr {$y + 0.15}]
    draw_via3 $xd $y
    asa::vline metal4 $xd 0 $y 0.30
    set ::asa::ydout $y
}

# supply rails at an edge, with the column's VDD and VSS columns on metal2
proc asa::edge {s} {
    set yedge [expr {$s < 0 ? 0 : 2 * $::asa::half}]
    foreach {net x dv} [list VSS $bitcell::vss 1.3 VDD $bitcell::vdd 1.94] {
        set y [expr {$yedge - $s * $dv}]
        asa::rect metal3 0 [expr {$y - 0.17}] $::asa::width [expr {$y + 0.17}]
        asa::vline metal2 $x [expr {min($y, $yedge)}] [expr {max($y, $yedge)}] $bitcell::supw
        draw_via2 $x $y
        lappend ::asa::rails $net $y
    }
}

# =============================================================================
# asa
# =============================================================================

proc asa::build {cell yc} {
    namespace upvar ::asa width W
    set ::asa::yc $yc
    set ::asa::hb $::rblpre::half
    foreach v {shields rails} {set ::asa::$v {}}
    foreach v {line taps pads sdrows span} {array unset ::asa::$v}

    load $cell -force
    snap internal
    foreach s {-1 1} {
        asa::strip $s
        asa::bitlines $s
        asa::cap $s
        asa::core $s
    }
    asa::output
    asa::upper
    asa::columns
    asa::balance
}

proc asa::draw {} {
    # A first pass in a scratch cell finds the lower side's reach, which
    # sets the cell's height.
    asa::build asa_reach 100.0
    set ::asa::half [expr {$::asa::outv + 2.5}]
    asa::build asa $::asa::half
    load asa
    set ::asa::height [expr {2 * $::asa::half}]

    asa::dout
    lappend ::asa::rails {}
    set ::asa::rails [lrange $::asa::rails 0 end-1]
    set ::asa::line(DOUTVIA) $::asa::ydout
    foreach s {-1 1} {asa::edge $s}
    foreach s {-1 1} {asa::channel $s}
    unset ::asa::line(DOUTVIA)
    asa::lines
    asa::labels
}

proc asa::labels {} {
    set W $::asa::width
    set H $::asa::height
    foreach net {SAE SEL0 EN0A EN0B EN1A EN1B} {
        set y $::asa::line($net)
        box 0um [expr {$y - 0.15}]um 0.3um [expr {$y + 0.15}]um
        label $net c metal3
    }
    # Every rail is labelled: the column's straps join them.
    foreach {net y} $::asa::rails {
        box 0um [expr {$y - 0.17}]um 0.3um [expr {$y + 0.17}]um
        label $net c metal3
    }
    foreach {net y0 y1} [list RBL0 0 0.3 RBL1 [expr {$H - 0.3}] $H] {
        box [expr {$::asa::xout - 0.15}]um ${y0}um [expr {$::asa::xout + 0.15}]um ${y1}um
        label $net c metal3
    }

    # The bitlines cross over inside the precharge cell, so the inner track
    # of each half is labelled where it meets that cell.
    set yc $::asa::yc
    set hb $::asa::hb
    foreach {net y0 y1} [list RBL0 [expr {$yc + $hb}] [expr {$yc + $hb + 0.2}] \
                              RBL1 [expr {$yc - $hb - 0.2}] [expr {$yc - $hb}]] {
        box [expr {$::asa::xin - 0.07}]um ${y0}um [expr {$::asa::xin + 0.07}]um ${y1}um
        label $net c metal1
    }
    box 2.45um 0um 2.75um 0.3um
    label DOUT c metal4
}

# Snap and units are the caller's, so both are put back afterwards.
set asa::units [units]
set asa::snap  [snap]
asa::draw
snap $asa::snap
units $asa::units
