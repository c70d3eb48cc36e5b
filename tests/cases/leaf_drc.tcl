# =====================================================================
#  leaf_drc.tcl : leaf cell test structures for the kit DRC
# =====================================================================
#
# Run inside Magic with the kit's rc file and THESP_OUT naming the
# output folder. Writes leaf_drc.gds and leaf_drc.expect, one line per
# structure: name, box in um and the rules it must break.

namespace eval ::leaf {
    # Magic's own array and load, not Tcl's
    namespace path ::magic

    variable home [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable size {segment 0.5 corner 0.5 underpass 0.5 via 2.0}
    variable gap 20.0

    # name, rules broken, then items: KIND x y across up (um, tiles)
    # or paint TYPE x1 y1 x2 y2 (um). The kit's TM2.bR check measures a
    # wide line only against a narrower one, so the wide structures pair
    # a 10 um line with a 2 um line.
    variable structures {
        segment_width         {}       {segment 0 0 4 40  segment 6 0 40 4}
        corner_width          {}       {corner 0 0 4 4}
        segment_corner        {}       {corner 0 0 4 4  segment 2 0 20 4  segment 0 2 4 20}
        underpass_width       {}       {underpass 0 0 4 40  underpass 6 0 40 4}
        via_single            {}       {via 0 0 1 1  corner 0 0 4 4  underpass 0 0 4 4}
        via_crossing          {}       {underpass 0 0 4 28  via 0 0 1 1  via 0 12 1 1
                                        corner 0 0 4 4  corner 0 12 4 4  segment 0 -10 4 20
                                        segment 2 12 20 4  segment -6 4 28 12}
        via_array             {}       {via 0 0 3 3  segment 0 0 12 12  underpass 0 0 12 12}
        via_offset            {}       {via 0.5 0.5 3 3  corner 0 0 14 14  underpass 0 0 14 14}
        wide_inside_ind       {}       {segment 0 0 20 120  segment 12 0 4 120
                                        paint inductor -5 -5 19 65}
        wide_outside_ind      {TM2.bR} {segment 0 0 20 120  segment 12 0 4 120}
        segment_narrow        {TM2.a}  {segment 0 0 3 40}
        underpass_narrow      {TM1.a}  {underpass 0 0 3 40}
        segment_gap           {}       {segment 0 0 4 20  segment 4 0 4 20}
        segment_gap_narrow    {TM2.b}  {segment 0 0 4 20  segment 3.5 0 4 20}
        underpass_gap         {}       {underpass 0 0 4 20  underpass 4 0 4 20}
        underpass_gap_narrow  {TM1.b}  {underpass 0 0 4 20  underpass 3.5 0 4 20}
        via_pitch_narrow      {TV2.b}  {via 0 0 1 1  via 1.5 0 1 1  corner 0 0 7 4
                                        underpass 0 0 7 4}
    }
}

proc ::leaf::um {value} {
    return [format %.3fum $value]
}

# Extent of a structure's items in um
proc ::leaf::extent {items} {
    variable size
    set left Inf; set bottom Inf; set right -Inf; set top -Inf
    set index 0
    while {$index < [llength $items]} {
        set kind [lindex $items $index]
        if {$kind eq "paint"} {
            lassign [lrange $items [expr {$index + 2}] [expr {$index + 5}]] x1 y1 x2 y2
            incr index 6
        } else {
            lassign [lrange $items [expr {$index + 1}] [expr {$index + 4}]] x1 y1 across up
            set pitch [dict get $size $kind]
            set x2 [expr {$x1 + $across * $pitch}]
            set y2 [expr {$y1 + $up * $pitch}]
            incr index 5
        }
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }
    return [list $left $bottom $right $top]
}

# Draws a structure with its items shifted by dx
proc ::leaf::draw {items dx} {
    set index 0
    while {$index < [llength $items]} {
        set kind [lindex $items $index]
        if {$kind eq "paint"} {
            lassign [lrange $items [expr {$index + 1}] [expr {$index + 5}]] type x1 y1 x2 y2
            box values [um [expr {$x1 + $dx}]] [um $y1] [um [expr {$x2 + $dx}]] [um $y2]
            paint $type
            incr index 6
        } else {
            lassign [lrange $items [expr {$index + 1}] [expr {$index + 4}]] x y across up
            set x [expr {$x + $dx}]
            box values [um $x] [um $y] [um $x] [um $y]
            getcell thesp_$kind child 0 0
            if {[lindex [box values] 2] == $x} {
                error "leaf cell thesp_$kind did not load"
            }
            if {$across > 1 || $up > 1} {
                array $across $up
            }
            incr index 5
        }
    }
}

proc ::leaf::main {} {
    variable home
    variable structures
    variable gap
    if {![info exists ::env(THESP_OUT)]} {
        error "THESP_OUT is not set"
    }
    set out [file normalize $::env(THESP_OUT)]
    file mkdir $out

    addpath [file join $home layout leaf]
    units microns
    cellname create leaf_drc
    load leaf_drc

    # structures side by side
    set lines {}
    set cursor 0.0
    foreach {name rules items} $structures {
        lassign [extent $items] left bottom right top
        set dx [expr {$cursor - $left}]
        draw $items $dx
        lappend lines [format "%-22s %8.3f %8.3f %8.3f %8.3f %s" $name \
            [expr {$left + $dx}] $bottom [expr {$right + $dx}] $top $rules]
        set cursor [expr {$right + $dx + $gap}]
    }

    set here [pwd]
    cd $out
    save leaf_drc
    gds write leaf_drc.gds
    cd $here
    set channel [open [file join $out leaf_drc.expect] w]
    puts $channel [join $lines \n]
    close $channel
}

if {[catch {::leaf::main} message]} {
    puts stderr "leaf_drc: $message"
    exit 1
}
quit -noprompt
