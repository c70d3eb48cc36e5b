# =====================================================================
#  geometry_check.test : drawn spiral against its parameter file
# =====================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set check [file join $root checks geometry.py]
set draw [file join $root tests cases geometry_spiral.py]
set plant [file join $root tests cases geometry_plant.py]
source [file join $root tests listed.tcl]

# Widenings that the erosion cannot see
::listed::names geometry_check-7.7

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] thesp-geometry-[pid]]
file delete -force $scratch
file mkdir $scratch

# A missing Python fails here and in every case that needs it
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : ""}]

test geometry_check-0.1 {Python with klayout is present} -body {
    expr {$python ne "" && [file executable $python]}
} -result 1

proc save {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Exit status and merged output of a command
proc run {args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            regsub {\n?child process exited abnormally$} $output "" output
            return [list [lindex $code 2] $output]
        }
        return [list -1 $output]
    }
    return [list 0 $output]
}

# Parameter file of a hand-drawn spiral
proc sheet {name n w s din} {
    global scratch
    save [file join $scratch $name.par] [join [list "name $name" "shape square" "n $n" \
        "w ${w}u" "s ${s}u" "din ${din}u" "freq 5G"] \n]\n
}

# Draws a spiral and runs the check on it against a parameter file
proc judged {name quarters w s din par args} {
    global python draw check scratch
    set gds [file join $scratch $name.gds]
    lassign [run $python $draw $gds $quarters $w $s $din {*}$args] status output
    if {$status != 0} {
        error "drawing $name failed: $output"
    }
    return [run $python $check $gds $par]
}

# Tank spiral that make drew, checked with defects planted on a copy
proc tank {name args} {
    global python plant check scratch root
    set copy [file join $scratch $name.gds]
    lassign [run $python $plant [file join $root build layout tank_1n0.gds] $copy 8 30 2 108.5 {*}$args] status output
    if {$status != 0} {
        error "planting $name failed: $output"
    }
    return [run $python $check $copy [file join $root build thesp tank_1n0.par]]
}

# Report line of the widened track, or nothing
proc widened {output} {
    regexp -line -inline {^geometry: FAIL widened track: .*$} $output
}

# Measured column of one row of the report
proc measured {output quantity} {
    foreach line [split $output \n] {
        if {[regexp "^  [string map {{ } {\s}} $quantity]\\s+(.+?)\\s{2,}\\S+.*\\s(pass|FAIL)$" $line -> value]} {
            return [string trim $value]
        }
    }
    return "no row $quantity"
}

set hand [sheet hand 3 5 2.5 40]

# ---------------------------------------------------------------------
#  Geometry known by construction
# ---------------------------------------------------------------------

# n 3, w 5, s 2.5, din 40: dout = 40 + 2 * 3 * 5 + 2 * 2 * 2.5 = 80 on
# both axes, three tracks on each side, opening centred at (20, 20)
test geometry_check-1.1 {hand-drawn spiral measures as drawn} -body {
    lassign [judged hand 12 5 2.5 40 $hand] status output
    list $status [measured $output turns] [measured $output width] [measured $output spacing] \
        [measured $output {din x}] [measured $output {din y}] [measured $output {dout x}] \
        [measured $output {dout y}] [regexp {centre of the opening at \(20\.000, 20\.000\) um} $output] \
        [measured $output widening] [measured $output TopMetal2] [measured $output TopVia2] \
        [lindex [split $output \n] end]
} -result {0 {3 (3/3/3/3)} {5.000 to 5.000} {2.500 to 2.500} 40.000 40.000 80.000 80.000 1 {nothing left} {2 polygons, 0 holes} {2 clusters} {geometry: PASS hand_spiral}}

# 2.25 turns: tracks 3/2/2/2, dout x = 40 + 4 * 5 + 2 * 2.5 = 65 and
# dout y = 40 + 5 * 5 + 3 * 2.5 = 72.5
test geometry_check-1.2 {part turn measured on both axes} -body {
    lassign [judged part 9 5 2.5 40 [sheet part 2.25 5 2.5 40]] status output
    list $status [measured $output turns] [measured $output {dout x}] [measured $output {dout y}]
} -result {0 {2.25 (3/2/2/2)} 65.000 72.500}

# ---------------------------------------------------------------------
#  Shorts
# ---------------------------------------------------------------------

test geometry_check-2.1 {bridge between turns is a shorted turn} -body {
    lassign [judged bridge 12 5 2.5 40 $hand bridge] status output
    list $status [regexp -line {^geometry: FAIL shorted turn: 1 hole} $output] [measured $output TopMetal2]
} -result {1 1 {2 polygons, 1 holes}}

test geometry_check-2.2 {bridge from the outer turn to the LB lead is a shorted inductor} -body {
    lassign [judged lead 12 5 2.5 40 $hand lead_bridge] status output
    list $status [regexp -line {^geometry: FAIL shorted inductor} $output] [measured $output TopMetal2]
} -result {1 1 {1 polygons, 0 holes}}

test geometry_check-2.3 {stray TopVia2 under a turn is a shorted turn through the underpass} -body {
    lassign [judged via 12 5 2.5 40 $hand stray_via] status output
    list $status [regexp -line {^geometry: FAIL shorted turn through the underpass: TopVia2 at \(5\.000, -10\.000\) um} $output] \
        [measured $output TopVia2]
} -result {1 1 {3 clusters}}

test geometry_check-2.4 {no TopVia2 at all fails} -body {
    lassign [judged novia 12 5 2.5 40 $hand no_vias] status output
    list $status [regexp -all -line {^geometry: FAIL underpass: 0 TopVia2 clusters} $output]
} -result {1 2}

# ---------------------------------------------------------------------
#  Limits
# ---------------------------------------------------------------------

# Narrowing a track's outer edge widens the gap beside it by as much
test geometry_check-3.1 {one track 0.49 um narrow, width and spacing just inside} -body {
    lassign [judged inside 12 5 2.5 40 $hand narrow:5:0.49] status output
    list $status [measured $output width] [measured $output spacing]
} -result {0 {4.510 to 5.000} {2.500 to 2.990}}

test geometry_check-3.2 {one track a grid step narrow, width and spacing just past} -body {
    lassign [judged past 12 5 2.5 40 $hand narrow:5:0.5] status output
    list $status [regexp -line {^geometry: FAIL width: 4\.500 um drawn} $output] \
        [regexp -line {^geometry: FAIL spacing: 3\.000 um drawn} $output]
} -result {1 1 1}

test geometry_check-3.3 {every track a grid step wide} -body {
    lassign [judged wide 12 5.5 2.5 40 $hand] status output
    list $status [regexp -line {^geometry: FAIL width: 5\.500 um drawn, 5 um} $output] \
        [regexp -line {^geometry: FAIL dout x: 83\.000 um drawn} $output]
} -result {1 1 1}

test geometry_check-3.4 {every gap a grid step wide} -body {
    lassign [judged gap 12 5 3 40 $hand] status output
    list $status [regexp -line {^geometry: FAIL spacing: 3\.000 um drawn, 2\.5 um} $output]
} -result {1 1}

test geometry_check-3.5 {opening a grid step wide} -body {
    lassign [judged opening 12 5 2.5 40.5 $hand] status output
    list $status [regexp -line {^geometry: FAIL din x: 40\.500 um drawn} $output] \
        [regexp -line {^geometry: FAIL din y: 40\.500 um drawn} $output]
} -result {1 1 1}

test geometry_check-3.6 {a quarter turn more than the parameter file} -body {
    lassign [judged more 13 5 2.5 40 $hand] status output
    list $status [regexp -line {^geometry: FAIL turns: 3\.25 drawn, 3 in the parameter file} $output]
} -result {1 1}

test geometry_check-3.7 {a quarter turn fewer than the parameter file} -body {
    lassign [judged fewer 12 5 2.5 40 [sheet quarter 3.25 5 2.5 40]] status output
    list $status [regexp -line {^geometry: FAIL turns: 3 drawn, 3\.25 in the parameter file} $output]
} -result {1 1}

# ---------------------------------------------------------------------
#  Worst value in both orders
# ---------------------------------------------------------------------

test geometry_check-4.1 {narrowest segment first} -body {
    lassign [judged first 12 5 2.5 40 $hand narrow:0:1.0 narrow:11:0.5] status output
    list $status [measured $output width] [regexp -line {^geometry: FAIL width: 4\.000 um drawn} $output]
} -result {1 {4.000 to 5.000} 1}

test geometry_check-4.2 {narrowest segment last} -body {
    lassign [judged last 12 5 2.5 40 $hand narrow:0:0.5 narrow:11:1.0] status output
    list $status [measured $output width] [regexp -line {^geometry: FAIL width: 4\.000 um drawn} $output]
} -result {1 {4.000 to 5.000} 1}

# A negative narrowing draws the track wider
test geometry_check-4.3 {wider segment first, worse than a narrower one} -body {
    lassign [judged wider_first 12 5 2.5 40 $hand narrow:0:-1.0 narrow:11:0.5] status output
    regexp -line -inline {^geometry: FAIL width: .*$} $output
} -result {{geometry: FAIL width: 6.000 um drawn, 5 um in the parameter file}}

test geometry_check-4.4 {wider segment last, worse than a narrower one} -body {
    lassign [judged wider_last 12 5 2.5 40 $hand narrow:0:0.5 narrow:11:-1.0] status output
    regexp -line -inline {^geometry: FAIL width: .*$} $output
} -result {{geometry: FAIL width: 6.000 um drawn, 5 um in the parameter file}}

# ---------------------------------------------------------------------
#  Inputs that cannot be read
# ---------------------------------------------------------------------

test geometry_check-5.1 {missing GDS} -body {
    run $python $check [file join $scratch absent.gds] $hand
} -match glob -result {2 {geometry: ERROR layout */absent.gds not found}}

test geometry_check-5.2 {GDS without IND} -body {
    judged noind 12 5 2.5 40 $hand no_ind
} -match glob -result {2 {geometry: ERROR */noind.gds has no IND (27/0) region}}

test geometry_check-5.3 {missing parameter file} -body {
    run $python [file join $root checks geometry.py] [file join $scratch hand.gds] [file join $scratch absent.par]
} -match glob -result {2 {geometry: ERROR parameter file */absent.par not found}}

test geometry_check-5.4 {garbled parameter value} -body {
    judged garbled 12 5 2.5 40 [save [file join $scratch garbled.par] \
        "name garbled\nshape square\nn 3\nw thirty\ns 2.5u\ndin 40u\nfreq 5G\n"]
} -match glob -result {2 {geometry: ERROR *garbled.par: w: 'thirty' is not a number}}

test geometry_check-5.5 {parameter line of three words} -body {
    judged words 12 5 2.5 40 [save [file join $scratch words.par] \
        "name words\nshape square\nn 3\nw 5u 6u\ns 2.5u\ndin 40u\nfreq 5G\n"]
} -match glob -result {2 {geometry: ERROR *words.par:4: cannot read 'w 5u 6u'*}}

test geometry_check-5.6 {parameter file without din} -body {
    judged nodin 12 5 2.5 40 [save [file join $scratch nodin.par] \
        "name nodin\nshape square\nn 3\nw 5u\ns 2.5u\nfreq 5G\n"]
} -match glob -result {2 {geometry: ERROR *nodin.par: missing key 'din'}}

test geometry_check-5.7 {a file that is not GDS} -body {
    set text [save [file join $scratch text.gds] "not a layout\n"]
    run $python $check $text $hand
} -match glob -result {2 {geometry: ERROR cannot read *text.gds*}}

test geometry_check-5.8 {no arguments} -body {
    run $python $check
} -match glob -result {2 {usage: geometry.py SPIRAL.gds SPIRAL.par}}

# The erosion is taken from w
test geometry_check-5.9 {parameter file without w} -body {
    judged nowidth 12 5 2.5 40 [save [file join $scratch nowidth.par] \
        "name nowidth\nshape square\nn 3\ns 2.5u\ndin 40u\nfreq 5G\n"]
} -match glob -result {2 {geometry: ERROR *nowidth.par: missing key 'w'}}

# ---------------------------------------------------------------------
#  Spirals that make draws
# ---------------------------------------------------------------------

# make keeps a report only when the check passes
test geometry_check-6.1 {every spiral that make draws passes the check} -body {
    set spirals [exec make -s --no-print-directory -C $root --eval {spirals: ; @echo $(SPIRALS)} spirals]
    set wrong {}
    foreach name $spirals {
        set report [file join $root build layout $name.geometry]
        if {![file exists $report]} {
            lappend wrong "$name: no report"
            continue
        }
        set channel [open $report r]
        set last [lindex [split [string trim [read $channel]] \n] end]
        close $channel
        if {$last ne "geometry: PASS $name"} {
            lappend wrong "$name: $last"
        }
    }
    list [llength $spirals] $wrong
} -result {8 {}}

# ---------------------------------------------------------------------
#  Widened tracks on the tank spiral
# ---------------------------------------------------------------------

# The figures below hold for this spiral alone
test geometry_check-7.0 {the tank spiral is the one reviewed} -body {
    set channel [open [file join $root build thesp tank_1n0.par] r]
    set text [read $channel]
    close $channel
    lmap key {n w s din} {
        expr {[regexp -line "^$key\\s+(\\S+)" $text -> value] ? $value : "no $key"}
    }
} -result {2 30u 2u 108.5u}

# 1 um by 40 um on the outer top side (segment 6, x -62 to 170.5 at
# y 140.5 to 170.5), starting F of the 232.5 um side from its left end.
# Eroding by (30 + 0.5) / 2 - 0.001 = 15.249 um leaves 31 - 30.498 =
# 0.502 um across and 40 - 30.498 = 9.502 um along, centred at
# x = -62 + 232.5 F + 20 and y = (140.5 + 171.5) / 2 = 156.
foreach {number fraction x} {1 0.20 4.500  2 0.35 39.375  3 0.50 74.250  4 0.65 109.125  5 0.80 144.000} {
    test geometry_check-7.$number "1 um widening [expr {round($fraction * 100)}] % along the outer top side" -body {
        lassign [tank top$number widen:6:$fraction:1:40] status output
        list $status [widened $output]
    } -result [list 1 [list "geometry: FAIL widened track: TopMetal2 remains within 9.502 x 0.502 um at ($x, 156.000) um after eroding by 15.249 um"]]
}

# Segment 3 spans x -30 to 0 and y -62 to 138.5, so 60 % along puts the
# box at x 0 to 1, y 58.3 to 98.3, clear of the ray at y 54.25. What is
# left is 0.502 x 9.502 um centred at (-14.5, 78.3).
test geometry_check-7.6 {1 um widening into the opening on the inner left side} -body {
    lassign [tank inner widen:3:0.6:-1:40] status output
    list $status [regexp -all -line {^geometry: FAIL} $output] [widened $output]
} -result {1 1 {{geometry: FAIL widened track: TopMetal2 remains within 0.502 x 9.502 um at (-14.500, 78.300) um after eroding by 15.249 um}}}

# A widening shorter than twice the erosion (30.498 um here) erodes
# away with the track, and at 20 % no ray crosses it
test geometry_check-7.7 {1 um by 20 um on the outer top side, shorter than the erosion} -body {
    lassign [tank short widen:6:0.20:1:20] status output
    if {$status ni {0 1}} {
        error "check did not run: $output"
    }
    set missed [expr {[llength [widened $output]] ? 0.0 : 1.0}]
    ::listed::within geometry_check-7.7 "widening not reported" $missed 0.5 um
} -result 1

# ---------------------------------------------------------------------
#  Widened tracks on the hand-drawn spiral
# ---------------------------------------------------------------------

# Outer top side, segment 10, x -20 to 60 at y 55 to 60. The box runs
# from x -16 to 4 at y 60 to 61. Eroding by (5 + 0.5) / 2 - 0.001 =
# 2.749 um leaves 1 + 5 - 2 * 2.749 = 0.502 um across and
# 20 - 2 * 2.749 = 14.502 um along, centred at (-6, 58).
test geometry_check-8.1 {1 um widening on the outer top side against a hand calculation} -body {
    lassign [judged top 12 5 2.5 40 $hand widen:10:0.05:1:20] status output
    list $status [regexp -all -line {^geometry: FAIL} $output] [measured $output widening] [widened $output]
} -result {1 1 {14.502 x 0.502} {{geometry: FAIL widened track: TopMetal2 remains within 14.502 x 0.502 um at (-6.000, 58.000) um after eroding by 2.749 um}}}

# Segment 1 at x 40 to 45, y -5 to 45; the box is x 39 to 40, y 5 to 15
test geometry_check-8.2 {1 um widening into the opening on the inner right side} -body {
    lassign [judged right 12 5 2.5 40 $hand widen:1:0.2:-1:10] status output
    list $status [regexp -all -line {^geometry: FAIL} $output] [widened $output]
} -result {1 1 {{geometry: FAIL widened track: TopMetal2 remains within 0.502 x 4.502 um at (42.000, 10.000) um after eroding by 2.749 um}}}

# Segment 11 at x -20 to -15, y -27.5 to 60; the box is x -21 to -20, y 25 to 45
test geometry_check-8.3 {1 um widening on the outer left side} -body {
    lassign [judged left 12 5 2.5 40 $hand widen:11:0.6:1:20] status output
    list $status [regexp -all -line {^geometry: FAIL} $output] [widened $output]
} -result {1 1 {{geometry: FAIL widened track: TopMetal2 remains within 0.502 x 14.502 um at (-18.000, 35.000) um after eroding by 2.749 um}}}

# Twice the erosion is 5.498 um, so a widening passes up to 0.498 um
test geometry_check-8.4 {0.498 um widening, just inside} -body {
    lassign [judged thin_inside 12 5 2.5 40 $hand widen:10:0.05:0.498:20] status output
    list $status [measured $output widening]
} -result {0 {nothing left}}

test geometry_check-8.5 {0.499 um widening, just past} -body {
    lassign [judged thin_past 12 5 2.5 40 $hand widen:10:0.05:0.499:20] status output
    list $status [measured $output widening]
} -result {1 {14.502 x 0.001}}

test geometry_check-8.6 {one grid step of widening} -body {
    lassign [judged thin_step 12 5 2.5 40 $hand widen:10:0.05:0.5:20] status output
    list $status [measured $output widening]
} -result {1 {14.502 x 0.002}}

# 1.5 um leaves 1.002 um across, 1 um leaves 0.502 um. The 1.5 um box
# moves the centre 0.25 um outward, to y 58.25 or x -18.25.
test geometry_check-8.7 {larger widening on the top side, smaller on the left} -body {
    lassign [judged pair_top 12 5 2.5 40 $hand widen:10:0.05:1.5:20 widen:11:0.6:1:20] status output
    list [measured $output widening] [widened $output]
} -result {{14.502 x 1.002} {{geometry: FAIL widened track: TopMetal2 remains within 14.502 x 1.002 um at (-6.000, 58.250) um after eroding by 2.749 um, the largest of 2}}}

test geometry_check-8.8 {smaller widening on the top side, larger on the left} -body {
    lassign [judged pair_left 12 5 2.5 40 $hand widen:10:0.05:1:20 widen:11:0.6:1.5:20] status output
    list [measured $output widening] [widened $output]
} -result {{1.002 x 14.502} {{geometry: FAIL widened track: TopMetal2 remains within 1.002 x 14.502 um at (-18.250, 35.000) um after eroding by 2.749 um, the largest of 2}}}

# Corners, the inner landing and the LB lead are all w across
test geometry_check-8.9 {every width on the grid erodes away} -body {
    set wrong {}
    set count 0
    for {set step 4} {$step <= 60} {incr step} {
        set w [expr {$step / 2.0}]
        lassign [judged sweep 8 $w 2 60 [sheet sweep 2 $w 2 60]] status output
        if {$status != 0 || [measured $output widening] ne "nothing left"} {
            lappend wrong "w $w: [measured $output widening]"
        }
        incr count
    }
    list $count $wrong
} -result {57 {}}

test geometry_check-9.1 {every listed miss ran} -body {
    ::listed::unmeasured
} -result {}

file delete -force $scratch
cleanupTests
