# =====================================================================
#  greenhouse.tcl : partial inductance sum over the spiral turns
# =====================================================================
#
# H. M. Greenhouse, "Design of planar rectangular microelectronic
# inductors", IEEE Transactions on Parts, Hybrids and Packaging, 1974.
# Lengths are in um on the segment centre lines, results in H.

namespace eval ::thesp::greenhouse {
    namespace export inductance

    variable mu0 [expr {4e-7 * acos(-1)}]
    variable pi  [expr {acos(-1)}]
}

# ---------------------------------------------------------------------
#  Self and mutual terms
# ---------------------------------------------------------------------

# Straight bar of width w and thickness t
proc ::thesp::greenhouse::self {length w t} {
    variable mu0
    variable pi
    set section [expr {double($w + $t)}]
    return [expr {$mu0 * $length * 1e-6 / (2.0 * $pi)
                  * (log(2.0 * $length / $section) + 0.50049 + $section / (3.0 * $length))}]
}

# Geometric mean distance of two coplanar tracks of width w with their
# centres d apart, in closed form rather than the series in (w/d)^2
proc ::thesp::greenhouse::gmd {d w} {
    set near [expr {double($d - $w)}]
    set far  [expr {double($d + $w)}]
    return [expr {exp(($far * $far * log($far) + $near * $near * log($near)
                       - 2.0 * $d * $d * log($d)) / (2.0 * $w * $w) - 1.5)}]
}

# u asinh(u/d) - sqrt(u^2 + d^2), even in u. Tcl 8.6 has no asinh, and
# the log form loses digits for negative u, so it is taken on |u|.
proc ::thesp::greenhouse::primitive {u d} {
    set u [expr {abs($u)}]
    set ratio [expr {$u / double($d)}]
    return [expr {$u * log($ratio + sqrt($ratio * $ratio + 1.0)) - sqrt($u * $u + $d * $d)}]
}

# Two parallel filaments d apart, spanning a0..a1 and b0..b1 along
# their common direction, with current the same way in both
proc ::thesp::greenhouse::filament {a0 a1 b0 b1 d} {
    variable mu0
    variable pi
    set sum [expr {[primitive [expr {$a1 - $b0}] $d] - [primitive [expr {$a1 - $b1}] $d]
                   - [primitive [expr {$a0 - $b0}] $d] + [primitive [expr {$a0 - $b1}] $d]}]
    return [expr {$mu0 / (4.0 * $pi) * $sum * 1e-6}]
}

# Axis (0 along x, 1 along y), cross coordinate, start and end
proc ::thesp::greenhouse::run {segment} {
    dict with segment {
        if {$y0 == $y1} {
            return [list 0 $y0 $x0 $x1]
        }
        return [list 1 $x0 $y0 $y1]
    }
}

# Two segments of width w, positive when the currents run the same way
proc ::thesp::greenhouse::mutual {first second w} {
    lassign [run $first] axis1 across1 start1 end1
    lassign [run $second] axis2 across2 start2 end2
    if {$axis1 != $axis2} {
        return 0.0
    }
    set sign [expr {($end1 > $start1) == ($end2 > $start2) ? 1.0 : -1.0}]
    set apart [expr {abs($across1 - $across2)}]
    if {$apart == 0} {
        # Collinear tracks with a gap: the strip's own GMD, e^-1.5 w
        set d [expr {exp(-1.5) * $w}]
    } else {
        set d [gmd $apart $w]
    }
    return [expr {$sign * [filament [expr {min($start1, $end1)}] [expr {max($start1, $end1)}] \
                                    [expr {min($start2, $end2)}] [expr {max($start2, $end2)}] $d]}]
}

# ---------------------------------------------------------------------
#  Sum over the segments
# ---------------------------------------------------------------------

# Every pair is visited once and added twice, as Mij and Mji
proc ::thesp::greenhouse::summation {segments w t} {
    set total 0.0
    set count [llength $segments]
    for {set i 0} {$i < $count} {incr i} {
        set first [lindex $segments $i]
        set total [expr {$total + [self [dict get $first length] $w $t]}]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set total [expr {$total + 2.0 * [mutual $first [lindex $segments $j] $w]}]
        }
    }
    return $total
}

# Turns only, without the underpass and leads, as in the Mohan value
proc ::thesp::greenhouse::inductance {n w s din} {
    set segments [::thesp::geometry::segments $n $w $s $din]
    return [summation $segments $w [::thesp::process::value t_tm2]]
}
