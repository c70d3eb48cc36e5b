# =====================================================================
#  tiler.tcl : tiles a square spiral from leaf cells in Magic
# =====================================================================
#
# Runs in Magic with the kit's rc file, THESP_PARAMS naming the
# parameter file and THESP_OUT the output folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc thesp/tiler.tcl </dev/null

namespace eval ::thesp::tiler {
    # Magic's own array and load, not Tcl's
    namespace path ::magic

    variable home [file dirname [file dirname [file normalize [info script]]]]

    # leaf cell and edge length in um
    variable leaves {
        segment    {thesp_segment    0.5}
        underpass  {thesp_underpass  0.5}
        via        {thesp_via        2.0}
        tie        {thesp_tie        2.0}
    }
    variable grid 0.5
    variable written {}
}

# ---------------------------------------------------------------------
#  Grid and units
# ---------------------------------------------------------------------

# Whole number of grid steps in a length, or an error when off grid
proc ::thesp::tiler::steps {length {pitch 0.5}} {
    set count [expr {$length / $pitch}]
    if {abs($count - round($count)) > 1e-6} {
        error "thesp: $length um is not a multiple of $pitch um"
    }
    return [expr {int(round($count))}]
}

proc ::thesp::tiler::um {value} {
    return [format %.3fum $value]
}

proc ::thesp::tiler::point {x y} {
    box values [um $x] [um $y] [um $x] [um $y]
}

# ---------------------------------------------------------------------
#  Leaf cells
# ---------------------------------------------------------------------

# Leaf cell folder on Magic's search path
proc ::thesp::tiler::leaves {} {
    variable home
    variable leaves
    set folder [file join $home layout leaf]
    foreach {kind entry} $leaves {
        lassign $entry cell size
        if {![file readable [file join $folder $cell.mag]]} {
            error "thesp: leaf cell $cell.mag not found in $folder"
        }
    }
    addpath $folder
}

# Places one array of a leaf cell with its lower left corner at x y.
# getcell reports a missing cell without raising an error, so the
# placed extent is compared with the tile size instead.
proc ::thesp::tiler::array_of {kind x y across up} {
    variable leaves
    lassign [dict get $leaves $kind] cell size
    point $x $y
    getcell $cell child 0 0
    lassign [box values] x1 y1 x2 y2
    if {abs($x2 - $x1 - $size) > 1e-6 || abs($y2 - $y1 - $size) > 1e-6} {
        error "thesp: leaf cell $cell did not load as a $size um tile"
    }
    if {$across > 1 || $up > 1} {
        array $across $up
    }
    return [expr {$across * $up}]
}

# Fills a rectangle with tiles of one kind
proc ::thesp::tiler::fill {kind rect} {
    variable leaves
    set size [lindex [dict get $leaves $kind] 1]
    lassign $rect x1 y1 x2 y2
    set across [steps [expr {$x2 - $x1}] $size]
    set up [steps [expr {$y2 - $y1}] $size]
    if {$across < 1 || $up < 1} {
        error "thesp: $kind rectangle $rect is empty"
    }

    # origin on the grid
    steps $x1
    steps $y1
    return [array_of $kind $x1 $y1 $across $up]
}

# Via tiles centred in a landing square, floor(w/2) on each side as
# ::thesp::geometry::vias counts them, offset on the grid
proc ::thesp::tiler::landing {rect} {
    variable leaves
    variable grid
    set pitch [lindex [dict get $leaves via] 1]
    if {abs($pitch - [::thesp::geometry::via_pitch]) > 1e-9} {
        error "thesp: via tile is $pitch um but the geometry counts vias at [::thesp::geometry::via_pitch] um"
    }
    lassign $rect x1 y1 x2 y2
    set side [expr {$x2 - $x1}]
    if {abs($side - ($y2 - $y1)) > 1e-6} {
        error "thesp: via landing $rect is not square"
    }
    set count [::thesp::geometry::vias $side]
    set across [expr {int(round(sqrt($count)))}]
    if {$across < 1 || $across * $across != $count} {
        error "thesp: via landing $rect takes $count vias, not a square array"
    }
    set offset [expr {floor(($side - $across * $pitch) / 2.0 / $grid) * $grid}]
    return [array_of via [expr {$x1 + $offset}] [expr {$y1 + $offset}] $across $across]
}

# TopMetal2 port label at a point. The metal lies in the tiles below,
# so Magic would move a plain label to space. A sticky label keeps
# metal7 and is written as TopMetal2 text.
proc ::thesp::tiler::port_label {text index x y {layer metal7}} {
    point $x $y
    label $text c $layer
    select clear
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    select area labels
    setlabel layer $layer
    setlabel sticky true
    port make $index
    select clear
}

# ---------------------------------------------------------------------
#  Markers
# ---------------------------------------------------------------------

# Kit markers that Magic cannot write, for layout/markers.py
proc ::thesp::tiler::markers {path name drawn} {
    set lines [list "# $name.markers : kit inductor markers, um" \
        "# kind layer datatype \[text\] coordinates"]
    foreach {key label} {pin_la LA pin_lb LB} {
        lassign [lindex [dict get $drawn $key] 0] x1 y1 x2 y2
        lappend lines [format "box   27  2 %-10s %9.3f %9.3f %9.3f %9.3f" "" $x1 $y1 $x2 $y2]
        lappend lines [format "text  27 25 %-10s %9.3f %9.3f" $label \
            [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    lassign [lindex [dict get $drawn ind] 0] x1 y1 x2 y2
    lappend lines [format "text  63  0 %-10s %9.3f %9.3f" inductor2 \
        [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# ---------------------------------------------------------------------
#  Spiral
# ---------------------------------------------------------------------

proc ::thesp::tiler::main {} {
    variable leaves
    variable written
    foreach variable {THESP_PARAMS THESP_OUT} {
        if {![info exists ::env($variable)] || $::env($variable) eq ""} {
            error "thesp: $variable is not set"
        }
    }
    set params [::thesp::params::read $::env(THESP_PARAMS)]
    set out [file normalize $::env(THESP_OUT)]
    dict with params {}
    foreach {kind entry} $leaves {
        if {$name eq [lindex $entry 0]} {
            error "thesp: spiral name $name is taken by a leaf cell"
        }
    }
    set drawn [::thesp::geometry::shapes $n $w $s $din]

    file mkdir $out
    foreach suffix {mag gds markers} {
        lappend written [file join $out $name.$suffix]
    }
    file delete {*}$written

    leaves
    units microns
    cellname create $name
    load $name

    # Corners are tiled from segment tiles. The square corner is what the
    # Mohan square coefficients and the kit's LVS deck take, and a mitre
    # would need a leaf cell for every track width.
    set tiles [dict create]
    foreach {key kind} {straight segment corner segment lead_la segment lead_lb segment underpass underpass} {
        foreach rect [dict get $drawn $key] {
            dict incr tiles $kind [fill $kind $rect]
        }
    }
    foreach rect [dict get $drawn via] {
        dict incr tiles via [landing $rect]
    }

    # IND and the PWell block on it
    lassign [lindex [dict get $drawn ind] 0] x1 y1 x2 y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint inductor
    paint pblock

    # substrate tie
    dict incr tiles tie [fill tie [lindex [dict get $drawn tie] 0]]

    # port labels on the leads and the tie
    foreach {key label index} {label_la LA 1 label_lb LB 2} {
        port_label $label $index {*}[dict get $drawn $key]
    }
    port_label VSS 3 {*}[dict get $drawn label_vss] metal1

    # Every tile writes whole shapes of its own, so the search for
    # interactions between cells is switched off. It changes nothing
    # in the GDS and costs about 30 s on the tank spiral.
    cif *hier write disable
    cif *array write disable

    # save names the cell after its argument, so write from THESP_OUT
    set here [pwd]
    cd $out
    save $name
    gds write $name.gds
    cd $here
    markers [file join $out $name.markers] $name $drawn
    foreach file $written {
        if {![file exists $file]} {
            error "thesp: Magic did not write $file"
        }
    }
    set written {}

    set summary {}
    dict for {kind count} $tiles {
        lappend summary "$count $kind"
    }
    puts "thesp layout: $name tiled from [join $summary {, }] tiles into $out"
}

# ---------------------------------------------------------------------
#  Batch entry
# ---------------------------------------------------------------------

if {[catch {
    lappend auto_path $::thesp::tiler::home
    package require thesp
    ::thesp::tiler::main
} message]} {
    puts stderr "thesp layout: [regsub {^thesp: } $message {}]"
    file delete {*}$::thesp::tiler::written
    exit 1
}
quit -noprompt
