# =====================================================================
#  greenhouse.test : partial inductance sum against closed forms
# =====================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root thesp]
package require thesp
source [file join $root tests listed.tcl]

# Spirals where the two estimates are known to part by more than 10 %
::listed::names greenhouse-5.2

# Relative agreement within 1e-4
proc tight {expected actual} {
    expr {[string is double -strict $actual] && abs($actual / $expected - 1.0) < 1e-4}
}
customMatch tight tight

# ---------------------------------------------------------------------
#  Neumann integral by quadrature
# ---------------------------------------------------------------------

# Five-point Gauss-Legendre nodes and weights on -1..1
set gauss {
    -0.9061798459386640  0.2369268850561891
    -0.5384693101056831  0.4786286704993665
     0.0                 0.5688888888888889
     0.5384693101056831  0.4786286704993665
     0.9061798459386640  0.2369268850561891
}

# Nodes and weights on a0..a1 split into equal panels
proc nodes {a0 a1 panels} {
    global gauss
    set result {}
    set step [expr {($a1 - $a0) / double($panels)}]
    for {set panel 0} {$panel < $panels} {incr panel} {
        set middle [expr {$a0 + ($panel + 0.5) * $step}]
        foreach {node weight} $gauss {
            lappend result [expr {$middle + $node * $step / 2.0}] [expr {$weight * $step / 2.0}]
        }
    }
    return $result
}

# mu0 / 4 pi times the double integral of 1 / r, lengths in um
proc neumann {a0 a1 b0 b1 d} {
    set sum 0.0
    set across [expr {double($d * $d)}]
    set inner [nodes $b0 $b1 40]
    foreach {x wx} [nodes $a0 $a1 40] {
        foreach {y wy} $inner {
            set sum [expr {$sum + $wx * $wy / sqrt(($x - $y) * ($x - $y) + $across)}]
        }
    }
    return [expr {1e-7 * $sum * 1e-6}]
}

# Segment dict of the form geometry::segments returns
proc segment {x0 y0 x1 y1} {
    dict create x0 $x0 y0 $y0 x1 $x1 y1 $y1 length [expr {abs($x1 - $x0) + abs($y1 - $y0)}]
}

# ---------------------------------------------------------------------
#  Filaments
# ---------------------------------------------------------------------

# l 100, d 10 um: 2e-7 * 100e-6 * (asinh(10) - sqrt(1.01) + 0.1)
#   = 2e-11 * (2.998223 - 1.004988 + 0.1) = 4.18647e-11
test greenhouse-1.1 {equal aligned filaments, closed form} -body {
    ::thesp::greenhouse::filament 0 100 0 100 10
} -match tight -result [expr {2e-7 * 100e-6 * (log(10.0 + sqrt(101.0)) - sqrt(1.01) + 0.1)}]

test greenhouse-1.2 {unequal offset filaments, Neumann by quadrature} -body {
    ::thesp::greenhouse::filament 0 100 30 180 10
} -match tight -result [neumann 0 100 30 180 10]

test greenhouse-1.3 {unequal offset filaments, other order} -body {
    ::thesp::greenhouse::filament 30 180 0 100 10
} -match tight -result [neumann 0 100 30 180 10]

test greenhouse-1.4 {filaments with no overlap, Neumann by quadrature} -body {
    ::thesp::greenhouse::filament -60 -20 15 95 7
} -match tight -result [neumann -60 -20 15 95 7]

# ---------------------------------------------------------------------
#  Geometric mean distance
# ---------------------------------------------------------------------

# Series to (w/d)^10 at d/w = 3, the rest is below 1e-8
test greenhouse-2.1 {closed form against the series} -body {
    ::thesp::greenhouse::gmd 6 2
} -match tight -result [expr {6.0 * exp(-1.0 / (12 * 3.0**2) - 1.0 / (60 * 3.0**4)
    - 1.0 / (168 * 3.0**6) - 1.0 / (360 * 3.0**8) - 1.0 / (660 * 3.0**10))}]

# ---------------------------------------------------------------------
#  Self term
# ---------------------------------------------------------------------

# l 100, w 10, t 3 um: ln(200/13) = 2.733368, (w + t)/3l = 0.043333,
#   2e-7 * 100e-6 * (2.733368 + 0.50049 + 0.043333) = 6.55438e-11
test greenhouse-3.1 {bar of 100 x 10 x 3 um} -body {
    ::thesp::greenhouse::self 100 10 3
} -match tight -result 6.55438e-11

# ---------------------------------------------------------------------
#  Signs and pair count
# ---------------------------------------------------------------------

set alone [expr {2.0 * [::thesp::greenhouse::self 100 2 3]}]

test greenhouse-4.1 {currents the same way raise the total} -body {
    set pair [list [segment 0 0 100 0] [segment 0 10 100 10]]
    expr {[::thesp::greenhouse::summation $pair 2 3] > $alone}
} -result 1

test greenhouse-4.2 {opposed currents lower the total} -body {
    set pair [list [segment 0 0 100 0] [segment 100 10 0 10]]
    expr {[::thesp::greenhouse::summation $pair 2 3] < $alone}
} -result 1

test greenhouse-4.3 {perpendicular segments do not couple} -body {
    ::thesp::greenhouse::mutual [segment 0 0 100 0] [segment 110 10 110 110] 2
} -result 0.0

test greenhouse-4.4 {a pair adds its mutual twice} -body {
    set first [segment 0 0 100 0]
    set second [segment 20 -8 120 -8]
    expr {$alone + 2.0 * [::thesp::greenhouse::mutual $first $second 2]}
} -match tight -result [::thesp::greenhouse::summation [list [segment 0 0 100 0] [segment 20 -8 120 -8]] 2 3]

# Two collinear filaments of 90.5 um with a 47 um gap, like the output
# leads of the VCO floorplan (Grover's collinear case, d = 0):
#   1e-7 * [228 ln 228 - 2 * 137.5 ln 137.5 + 47 ln 47] um = 6.4851e-12 H
# The strip's own GMD (e^-1.5 w = 4.46 um at w = 20) moves it by less
# than 1 %.
proc collinear {a b gap} {
    expr {1e-7 * 1e-6 * (($a + $b + $gap) * log($a + $b + $gap) - ($a + $gap) * log($a + $gap)
                         - ($b + $gap) * log($b + $gap) + $gap * log($gap))}
}

test greenhouse-4.5 {collinear leads against the filament formula} -body {
    set value [::thesp::greenhouse::mutual [segment 23.5 20 114 20] [segment -114 20 -23.5 20] 20]
    list [format %.4e [collinear 90.5 90.5 47]] [expr {abs($value / [collinear 90.5 90.5 47] - 1.0) < 0.01}]
} -result {6.4851e-12 1}

test greenhouse-4.6 {collinear leads with opposed currents} -body {
    set value [::thesp::greenhouse::mutual [segment 23.5 20 114 20] [segment -23.5 20 -114 20] 20]
    expr {abs($value / -[collinear 90.5 90.5 47] - 1.0) < 0.01}
} -result 1

# ---------------------------------------------------------------------
#  Against the Mohan current sheet
# ---------------------------------------------------------------------

# Greenhouse against Mohan in percent, within 10 %
proc apart {name n w s din} {
    set sum [::thesp::greenhouse::inductance $n $w $s $din]
    set mohan [::thesp::model::inductance $n $w $s $din]
    ::listed::within $name "Greenhouse against Mohan" [expr {100.0 * ($sum / $mohan - 1.0)}] 10 %
}

test greenhouse-5.1 {n 2, w 30, s 2, din 110} -body {
    apart greenhouse-5.1 2 30 2 110
} -result 1

# The 3 um TopMetal2 is thicker than the 2 um track, and the current
# sheet takes no account of thickness. Greenhouse lands 14 % lower.
test greenhouse-5.2 {n 2, w 2, s 2, din 60} -body {
    apart greenhouse-5.2 2 2 2 60
} -result 1

test greenhouse-5.3 {n 3, w 7, s 2, din 60} -body {
    apart greenhouse-5.3 3 7 2 60
} -result 1

test greenhouse-5.4 {n 8, w 2, s 2, din 60} -body {
    apart greenhouse-5.4 8 2 2 60
} -result 1

test greenhouse-5.5 {n 3, w 30, s 2, din 40} -body {
    apart greenhouse-5.5 3 30 2 40
} -result 1

# ---------------------------------------------------------------------
#  Bad input
# ---------------------------------------------------------------------

test greenhouse-6.1 {w is not a number} -body {
    ::thesp::greenhouse::inductance 2 thirty 2 110
} -returnCodes error -match glob -result "thesp: *"

test greenhouse-6.2 {w is missing} -body {
    ::thesp::greenhouse::inductance 2 {} 2 110
} -returnCodes error -match glob -result "thesp: *"

# With the bars taken as thin sheets, as the current sheet takes them,
# the sums fall within 3 % of Mohan on all five
test greenhouse-5.6 {thin-sheet sums within 3 % of Mohan} -body {
    set apart {}
    foreach spiral {{2 30 2 110} {2 2 2 60} {3 7 2 60} {8 2 2 60} {3 30 2 40}} {
        lassign $spiral n w s din
        set sum [::thesp::greenhouse::summation [::thesp::geometry::segments $n $w $s $din] $w 0.0]
        set mohan [::thesp::model::inductance $n $w $s $din]
        if {abs($sum / $mohan - 1.0) > 0.03} {
            lappend apart $spiral
        }
    }
    set apart
} -result {}

test greenhouse-7.1 {every listed miss ran} -body {
    ::listed::unmeasured
} -result {}

cleanupTests
