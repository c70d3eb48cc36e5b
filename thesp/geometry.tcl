# =====================================================================
#  geometry.tcl : square spiral segment list and drawn shapes
# =====================================================================
#
# Coordinates are in um with the inner opening's lower left corner at
# the origin, so the opening is the square 0..din on both axes. The
# spiral starts at its inner end on the bottom side and winds outward
# counter-clockwise, one segment per quarter turn. Its outer end runs
# straight on as the LA lead. The inner end drops through a TopMetal1
# underpass under the bottom tracks to the LB landing.

namespace eval ::thesp::geometry {
    namespace export segments shapes extents
}

# ---------------------------------------------------------------------
#  Parameters
# ---------------------------------------------------------------------

proc ::thesp::geometry::check {n w s din} {
    foreach {name value} [list n $n w $w s $s din $din] {
        if {![string is double -strict $value]} {
            error "thesp: $name is not a number: '$value'"
        }
    }
    set quarters [expr {4.0 * $n}]
    if {abs($quarters - round($quarters)) > 1e-9} {
        error "thesp: n must be a whole number of quarter turns, got $n"
    }
    if {$n < 1.5 || $n > 8} {
        error "thesp: n must lie in 1.5 to 8 turns, got $n"
    }
    if {$w <= 0 || $s <= 0 || $din <= 0} {
        error "thesp: w, s and din must be positive"
    }
    foreach {name value} [list w $w s $s din $din] {
        set steps [expr {$value / 0.5}]
        if {abs($steps - round($steps)) > 1e-9} {
            error "thesp: $name = $value is off the 0.5 um grid"
        }
    }
    if {$din < $w + $s} {
        error "thesp: din = $din leaves no room for the inner end (needs w + s = [expr {$w + $s}])"
    }
    return [expr {int(round($quarters))}]
}

# ---------------------------------------------------------------------
#  Centre lines
# ---------------------------------------------------------------------

# Centre-line coordinate of a track: y for bottom and top, x for
# right and left. Sides are numbered 0 bottom, 1 right, 2 top, 3 left.
proc ::thesp::geometry::track {side index w s din} {
    set pitch [expr {$w + $s}]
    switch -- $side {
        0 { return [expr {-$index * $pitch - $w / 2.0}] }
        1 { return [expr {$din + $index * $pitch + $w / 2.0}] }
        2 { return [expr {$din + $index * $pitch + $w / 2.0}] }
        3 { return [expr {-$index * $pitch - $w / 2.0}] }
    }
}

# Corner between segment i and segment i+1 (i = -1 gives the inner
# end). The last segment stops on the centre line of the outermost
# track of the next side, so its end lies flush with that track.
proc ::thesp::geometry::vertex {i w s din {last 0}} {
    if {$i < 0} {
        return [list [expr {$s + $w / 2.0}] [expr {-$w / 2.0}]]
    }
    set here [track [expr {$i % 4}] [expr {$i / 4}] $w $s $din]
    set index [expr {($i + 1) / 4 - ($last ? 1 : 0)}]
    set next [track [expr {($i + 1) % 4}] $index $w $s $din]
    if {$i % 2 == 0} {
        return [list $next $here]
    }
    return [list $here $next]
}

# One dict per quarter turn: side, track, centre-line ends and length.
proc ::thesp::geometry::segments {n w s din} {
    set count [check $n $w $s $din]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [vertex [expr {$i - 1}] $w $s $din] x0 y0
        lassign [vertex $i $w $s $din [expr {$i == $count - 1}]] x1 y1
        lappend result [dict create index $i side [expr {$i % 4}] track [expr {$i / 4}] \
            x0 $x0 y0 $y0 x1 $x1 y1 $y1 length [expr {abs($x1 - $x0) + abs($y1 - $y0)}]]
    }
    return $result
}

# Total centre-line length of the turns, from inner end to outer end
proc ::thesp::geometry::length {n w s din} {
    set total 0.0
    foreach segment [segments $n $w $s $din] {
        set total [expr {$total + [dict get $segment length]}]
    }
    return $total
}

# Number of turns that the underpass crosses
proc ::thesp::geometry::crossings {n w s din} {
    set count [check $n $w $s $din]
    return [expr {($count - 1) / 4}]
}

# ---------------------------------------------------------------------
#  Drawn shapes
# ---------------------------------------------------------------------

proc ::thesp::geometry::box {x y half} {
    return [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

# Bounding box of a list of {x1 y1 x2 y2}
proc ::thesp::geometry::bbox {boxes} {
    lassign [lindex $boxes 0] left bottom right top
    foreach b $boxes {
        lassign $b x1 y1 x2 y2
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }
    return [list $left $bottom $right $top]
}

# Pin rectangle pulled 0.5 um in from the sides of its lead
proc ::thesp::geometry::inset {pin side} {
    lassign $pin x1 y1 x2 y2
    if {$side % 2} {
        return [list [expr {$x1 + 0.5}] $y1 [expr {$x2 - 0.5}] $y2]
    }
    return [list $x1 [expr {$y1 + 0.5}] $x2 [expr {$y2 - 0.5}]]
}

# Every shape of the spiral, as a dict of lists of {x1 y1 x2 y2} in um:
#   straight   TopMetal2 between corners
#   corner     TopMetal2 squares at the ends of each segment
#   underpass  TopMetal1 strip from the inner end to the LB landing
#   via        TopVia2 landing squares at both ends of the underpass
#   lead_la    TopMetal2 lead from the outer end out past IND
#   lead_lb    TopMetal2 landing and lead from the underpass out past IND
#   ind        IND region, also the PWell block
#   pin_la pin_lb   IND:pin rectangles on the leads at the IND edge
#   label_la label_lb   label points on the leads outside IND
#   tie        substrate tie outside IND, labelled VSS at label_vss
# margin is the gap from the metal to the IND edge and reach the
# length of lead beyond it.
proc ::thesp::geometry::shapes {n w s din {margin 5.0} {reach 5.0}} {
    set segs [segments $n $w $s $din]
    set half [expr {$w / 2.0}]
    set straight {}
    set corner {}
    foreach segment $segs {
        dict with segment {
            if {$y0 == $y1} {
                set a [expr {min($x0, $x1) + $half}]
                set b [expr {max($x0, $x1) - $half}]
                if {$b > $a} {
                    lappend straight [list $a [expr {$y0 - $half}] $b [expr {$y0 + $half}]]
                }
            } else {
                set a [expr {min($y0, $y1) + $half}]
                set b [expr {max($y0, $y1) - $half}]
                if {$b > $a} {
                    lappend straight [list [expr {$x0 - $half}] $a [expr {$x0 + $half}] $b]
                }
            }
            lappend corner [box $x0 $y0 $half]
        }
    }
    set last [lindex $segs end]
    set outer [box [dict get $last x1] [dict get $last y1] $half]
    lappend corner $outer

    # underpass and its landings
    lassign [vertex -1 $w $s $din] xin yin
    set count [llength $segs]
    set below [expr {($count - 1) / 4 + 1}]
    set ylb [track 0 $below $w $s $din]
    set landing [box $xin $ylb $half]
    set underpass [list [expr {$xin - $half}] [expr {$ylb - $half}] [expr {$xin + $half}] [expr {$yin + $half}]]
    set via [list [box $xin $yin $half] $landing]

    # IND region and the leads through its edge
    lassign [bbox [concat $straight $corner [list $underpass $landing]]] left bottom right top
    set ind [list [expr {$left - $margin}] [expr {$bottom - $margin}] [expr {$right + $margin}] [expr {$top + $margin}]]
    lassign $ind il ib ir it
    lassign $outer ox1 oy1 ox2 oy2
    switch -- [dict get $last side] {
        0 { set lead_la [list $ox2 $oy1 [expr {$ir + $reach}] $oy2]
            set pin_la [list [expr {$ir - 1.0}] $oy1 $ir $oy2]
            set label_la [list [expr {$ir + $reach / 2.0}] [expr {($oy1 + $oy2) / 2.0}]] }
        1 { set lead_la [list $ox1 $oy2 $ox2 [expr {$it + $reach}]]
            set pin_la [list $ox1 [expr {$it - 1.0}] $ox2 $it]
            set label_la [list [expr {($ox1 + $ox2) / 2.0}] [expr {$it + $reach / 2.0}]] }
        2 { set lead_la [list [expr {$il - $reach}] $oy1 $ox1 $oy2]
            set pin_la [list $il $oy1 [expr {$il + 1.0}] $oy2]
            set label_la [list [expr {$il - $reach / 2.0}] [expr {($oy1 + $oy2) / 2.0}]] }
        3 { set lead_la [list $ox1 [expr {$ib - $reach}] $ox2 $oy1]
            set pin_la [list $ox1 $ib $ox2 [expr {$ib + 1.0}]]
            set label_la [list [expr {($ox1 + $ox2) / 2.0}] [expr {$ib - $reach / 2.0}]] }
    }
    lassign $landing lx1 ly1 lx2 ly2
    set lead_lb [list $lx1 [expr {$ib - $reach}] $lx2 $ly2]
    set pin_lb [list $lx1 $ib $lx2 [expr {$ib + 1.0}]]
    set label_lb [list [expr {($lx1 + $lx2) / 2.0}] [expr {$ib - $reach / 2.0}]]

    # substrate tie for VSS beside the LB lead, outside IND
    set tie [list [expr {$lx2 + 4.0}] [expr {$ib - $reach}] [expr {$lx2 + 6.0}] [expr {$ib - $reach + 2.0}]]
    set label_vss [list [expr {$lx2 + 5.0}] [expr {$ib - $reach + 1.0}]]

    # The kit's deck takes d from the core's extent edges that touch no
    # edge meeting a pin, so the pins stay 0.5 um clear of the lead sides.
    set pin_la [inset $pin_la [dict get $last side]]
    set pin_lb [inset $pin_lb 3]

    return [dict create straight $straight corner $corner underpass [list $underpass] \
        via $via lead_la [list $lead_la] lead_lb [list $lead_lb] ind [list $ind] \
        pin_la [list $pin_la] pin_lb [list $pin_lb] label_la $label_la label_lb $label_lb \
        tie [list $tie] label_vss $label_vss]
}

# Drawn outer and inner size of the turns on both axes. With a part
# turn the two axes differ, so the footprint must take the larger.
proc ::thesp::geometry::extents {n w s din} {
    set drawn [shapes $n $w $s $din]
    lassign [bbox [concat [dict get $drawn straight] [dict get $drawn corner]]] left bottom right top
    return [dict create dout_x [expr {$right - $left}] dout_y [expr {$top - $bottom}] \
        din_x $din din_y $din dout_max [expr {max($right - $left, $top - $bottom)}]]
}

# IND region {x1 y1 x2 y2}, also the PWell block
proc ::thesp::geometry::ind_box {n w s din} {
    return [lindex [dict get [shapes $n $w $s $din] ind] 0]
}

# Outline of the turns, outer and inner, in um
proc ::thesp::geometry::outline {n w s din} {
    set drawn [extents $n $w $s $din]
    return [expr {2.0 * ([dict get $drawn dout_x] + [dict get $drawn dout_y])
                  + 2.0 * ([dict get $drawn din_x] + [dict get $drawn din_y])}]
}

# Outer diameter of the Mohan expression. For a part turn it is the
# mean of the two drawn axes, so it serves the inductance alone.
proc ::thesp::geometry::dout_mohan {n w s din} {
    return [expr {$din + 2.0 * $n * $w + 2.0 * ($n - 1) * $s}]
}

# ---------------------------------------------------------------------
#  Underpass
# ---------------------------------------------------------------------

# Pitch of the TopVia2 tile: one 0.9 um via, 1.1 um apart, 0.55 um in
proc ::thesp::geometry::via_pitch {} {
    return 2.0
}

# TopVia2 count in one landing square of side w
proc ::thesp::geometry::vias {w} {
    set across [expr {int(floor($w / [via_pitch] + 1e-9))}]
    return [expr {$across * $across}]
}

# Centre-line length of the underpass, landing to landing
proc ::thesp::geometry::underpass_length {n w s din} {
    set count [check $n $w $s $din]
    lassign [vertex -1 $w $s $din] x y
    set below [expr {($count - 1) / 4 + 1}]
    return [expr {$y - [track 0 $below $w $s $din]}]
}
