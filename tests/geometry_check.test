# =====================================================================
#  geometry_check.test : drawn spiral against its parameter file
# =====================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set check [file join $root checks geometry.py]
set draw [file join $root tests cases geometry_spiral.py]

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
        [measured $output TopMetal2] [measured $output TopVia2] [lindex [split $output \n] end]
} -result {0 {3 (3/3/3/3)} {5.000 to 5.000} {2.500 to 2.500} 40.000 40.000 80.000 80.000 1 {2 polygons, 0 holes} {2 clusters} {geometry: PASS hand_spiral}}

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

file delete -force $scratch
cleanupTests
