# =====================================================================
#  geometry.test : segment lengths and drawn extents
# =====================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root thesp]
package require thesp

proc lengths {n w s din} {
    set result {}
    foreach segment [::thesp::geometry::segments $n $w $s $din] {
        lappend result [format %g [dict get $segment length]]
    }
    return $result
}

# ---------------------------------------------------------------------
#  Segment list
# ---------------------------------------------------------------------

# hand_1n0: pitch 32 um, inner end at x = 17, first segment to the
# right track centre at 125, then each side grows by one pitch per turn
test geometry-1.1 {hand_1n0 segments} -body {
    lengths 2 30 2 110
} -result {108 140 140 172 172 204 204 204}

test geometry-1.2 {hand_1n0 total centre-line length} -body {
    ::thesp::geometry::length 2 30 2 110
} -result 1344.0

# 1.75 turns, w 20, s 2, din 157: 167 - 12, 167 + 10, 167 + 10,
# 167 + 32, 189 + 10, 189 + 32, and the last back to x = -10
test geometry-1.3 {part-turn segments} -body {
    lengths 1.75 20 2 157
} -result {155 177 177 199 199 221 199}

test geometry-1.4 {part-turn total length} -body {
    ::thesp::geometry::length 1.75 20 2 157
} -result 1327.0

# ---------------------------------------------------------------------
#  Odd quarter turns
# ---------------------------------------------------------------------

test geometry-2.1 {odd quarter turns draw unequal axes} -body {
    set extents [::thesp::geometry::extents 1.75 20 2 157]
    list [dict get $extents dout_x] [dict get $extents dout_y]
} -result {219.0 241.0}

test geometry-2.2 {Mohan outer diameter is the mean of the axes} -body {
    ::thesp::geometry::dout_mohan 1.75 20 2 157
} -result 230.0

test geometry-2.3 {odd_1p75 case file draws the same axes} -body {
    set params [::thesp::params::read [file join $root tests cases odd_1p75.par]]
    dict with params {
        set extents [::thesp::geometry::extents $n $w $s $din]
    }
    list [dict get $extents dout_x] [dict get $extents dout_y] [::thesp::geometry::dout_mohan $n $w $s $din]
} -result {219.0 241.0 230.0}

test geometry-2.4 {hand_1n0 footprint} -body {
    set extents [::thesp::geometry::extents 2 30 2 110]
    list [dict get $extents dout_x] [dict get $extents dout_y]
} -result {234.0 234.0}

# ---------------------------------------------------------------------
#  Underpass
# ---------------------------------------------------------------------

# inner end at y = -15, landing below two tracks at y = -15 - 2 * 32
test geometry-3.1 {hand_1n0 underpass length} -body {
    ::thesp::geometry::underpass_length 2 30 2 110
} -result 64.0

test geometry-3.2 {crossings of two and three turns} -body {
    list [::thesp::geometry::crossings 2 30 2 110] [::thesp::geometry::crossings 3 10 2 60]
} -result {1 2}

cleanupTests
