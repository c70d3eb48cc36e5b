# =====================================================================
#  layout.test : leaf cells, spiral tiler and markers
# =====================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root thesp]
package require thesp

set cases [file join $root tests cases]
set tank [file join $cases hand_1n0.par]
set odd [file join $cases leaf_spiral_odd.par]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] thesp-layout-[pid]]
file delete -force $scratch
file mkdir $scratch

# ---------------------------------------------------------------------
#  Tools
# ---------------------------------------------------------------------

# A missing tool fails here and in every test that needs it, never skips
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : ""}]
set rcfile [expr {[info exists env(PDK_ROOT)]
    ? [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc] : ""}]

test layout-0.1 {magic, Python with klayout and the kit's rc file are present} -body {
    list [expr {[auto_execok magic] ne ""}] [expr {$python ne "" && [file executable $python]}] \
        [file isfile $rcfile]
} -result {1 1 1}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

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

# Magic in batch on a script, with THESP_PARAMS and THESP_OUT set
# when given (an empty value leaves the variable unset)
proc magic_run {script params out} {
    global env rcfile
    foreach {variable value} [list THESP_PARAMS $params THESP_OUT $out] {
        if {$value eq ""} {
            unset -nocomplain env($variable)
        } else {
            set env($variable) $value
        }
    }
    set result [run magic -dnull -noconsole -rcfile $rcfile $script </dev/null]
    unset -nocomplain env(THESP_PARAMS) env(THESP_OUT)
    return $result
}

proc tile {params out} {
    global root
    return [magic_run [file join $root thesp tiler.tcl] $params $out]
}

proc markers {gds} {
    global root python
    return [run $python [file join $root layout markers.py] $gds]
}

# Top cell of a GDS, flattened, as a dict keyed by "layer/datatype":
# merged area (um2), merged polygons, raw shapes, bounding box, the
# lowest-left shape and the texts as {string x y}
set inspector {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cells()
if len(top) != 1:
    sys.exit(f"{len(top)} top cells")
top = top[0]
dbu = layout.dbu
for index in layout.layer_indexes():
    info = layout.get_info(index)
    key = f"{info.layer}/{info.datatype}"
    region = db.Region(top.begin_shapes_rec(index))
    polygons = list(region.each())
    texts = list(db.Texts(top.begin_shapes_rec(index)).each())
    if not polygons and not texts:
        continue
    words = [key]
    if not polygons:
        words += ["0", "0", "0", "{}", "{}"]
    else:
        merged = region.merged()
        box = merged.bbox().to_dtype(dbu)
        first = min((p.bbox() for p in polygons), key=lambda b: (b.bottom, b.left)).to_dtype(dbu)
        words += [f"{merged.area() * dbu * dbu:.3f}", str(merged.count()), str(len(polygons)),
                  f"{{{box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}}}",
                  f"{{{first.left:.3f} {first.bottom:.3f} {first.right:.3f} {first.top:.3f}}}"]
    words.append("{" + " ".join(f"{{{t.string} {t.x * dbu:.3f} {t.y * dbu:.3f}}}" for t in texts) + "}")
    print(" ".join(words))
}

proc inspect {gds} {
    global python inspector
    if {![file isfile $gds] || [catch {exec $python - $gds << $inspector} text]} {
        return {}
    }
    set result [dict create]
    foreach line [split $text \n] {
        lassign $line key area polygons shapes box first texts
        dict set result $key [dict create area $area polygons $polygons shapes $shapes \
            box $box first $first texts $texts]
    }
    return $result
}

proc field {layers key name} {
    if {![dict exists $layers $key]} {
        return "no $key"
    }
    return [dict get $layers $key $name]
}

# ---------------------------------------------------------------------
#  Leaf cells
# ---------------------------------------------------------------------

# Paint of a .mag file as {type x1 y1 x2 y2} in its own units
proc paint_of {path} {
    set result {}
    set type ""
    foreach line [split [slurp $path] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            set type $section
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            lappend result [list $type $x1 $y1 $x2 $y2]
        }
    }
    return $result
}

# A .mag file without magscale counts in lambda, 10 nm in this kit,
# so 0.5 um is 50 units and 2.0 um is 200
test layout-1.1 {leaf cells hold one tile each at the unit pitch} -body {
    lmap cell {thesp_segment thesp_underpass thesp_via} {
        paint_of [file join $root layout leaf $cell.mag]
    }
} -result {{{metal7 0 0 50 50}} {{metal6 0 0 50 50}} {{via6 0 0 200 200}}}

test layout-1.2 {leaf cells carry no scale line} -body {
    lmap cell {thesp_segment thesp_underpass thesp_via} {
        regexp -line {^magscale} [slurp [file join $root layout leaf $cell.mag]]
    }
} -result {0 0 0}

# ---------------------------------------------------------------------
#  Tank spiral
# ---------------------------------------------------------------------

set spiral [file join $scratch spiral]
lassign [tile $tank $spiral] tile_status tile_output
set gds [file join $spiral hand_1n0.gds]
lassign [markers $gds] marker_status marker_output
set layers [inspect $gds]

test layout-2.1 {tiler and marker script succeed and write the three files} -body {
    list $tile_status $marker_status \
        [lsort [lmap path [glob -nocomplain -directory $spiral hand_1n0.*] {file tail $path}]]
} -result {0 0 {hand_1n0.gds hand_1n0.mag hand_1n0.markers}}

# Every turn, corner and lead is an array of segment tiles: 2 turns
# give 8 straight pieces, 9 corner squares and 2 leads
test layout-2.2 {arrays of each leaf cell} -body {
    set text [slurp [file join $spiral hand_1n0.mag]]
    lmap cell {thesp_segment thesp_underpass thesp_via thesp_tie} {
        regexp -all -line "^use $cell " $text
    }
} -result {19 1 2 1}

# Turns: centre-line length 1344 um at w 30 um, plus half a square at
# each end, 1344 * 30 + 30 * 30 = 41220 um2. The outer end's square
# stops at -(w + s) - w = -62 um and the LB landing one pitch lower at
# -94 um, IND 5 um below that at -99 um and the leads 5 um further at
# -104 um. LA lead 30 * 42 = 1260 um2, LB lead from the landing top at
# -64 um 30 * 40 = 1200 um2, total 43680 um2 in two polygons.
test layout-2.3 {TopMetal2 area and pieces} -body {
    list [field $layers 134/0 area] [field $layers 134/0 polygons]
} -result {43680.000 2}

# Underpass 30 um wide from the landing at -94 um to the inner end at 0
test layout-2.4 {TopMetal1 underpass} -body {
    list [field $layers 126/0 area] [field $layers 126/0 box]
} -result {2820.000 {2.000 -94.000 32.000 0.000}}

# floor(30 / 2)^2 = 225 vias per landing, the lowest-left 0.55 um in
# from the LB landing corner at (2, -94)
test layout-2.5 {TopVia2 count and placement} -body {
    list [field $layers 133/0 shapes] [field $layers 133/0 area] [field $layers 133/0 first]
} -result {450 364.500 {2.550 -93.450 3.450 -92.550}}

# Metal extent -62..172 um across and -94..172 um up, 5 um margin
test layout-2.6 {IND and the PWell block cover the same box} -body {
    list [field $layers 27/0 box] [field $layers 46/21 box] [field $layers 46/21 polygons]
} -result {{-67.000 -99.000 177.000 177.000} {-67.000 -99.000 177.000 177.000} 1}

test layout-2.7 {LA and LB are TopMetal2 text on the leads outside IND} -body {
    field $layers 134/25 texts
} -result {{LA -47.000 -101.500} {LB 17.000 -101.500}}

test layout-2.8 {LA and LB are Magic ports on metal7} -body {
    set text [slurp [file join $spiral hand_1n0.mag]]
    list [regexp {rlabel metal7 s \S+ \S+ \S+ \S+ 0 LA\nport 1 } $text] \
        [regexp {rlabel metal7 s \S+ \S+ \S+ \S+ 0 LB\nport 2 } $text]
} -result {1 1}

# Pins on the lead metal at the IND edge, 0.5 um in from the lead sides
test layout-2.9 {IND:pin, IND:text and TEXT markers} -body {
    list [field $layers 27/2 polygons] [field $layers 27/2 box] \
        [field $layers 27/25 texts] [field $layers 63/0 texts]
} -result {2 {-61.500 -99.000 31.500 -98.000} {{LA -47.000 -98.500} {LB 17.000 -98.500}} {{inductor2 55.000 39.000}}}

# Magic's inductor type also writes NoRCX and the nofill layers of
# every level from Activ to TopMetal2 over IND. The substrate tie adds
# Activ, pSD, Cont, Metal1 and the VSS text.
test layout-2.10 {layers written, no others} -body {
    lsort -dictionary [dict keys $layers]
} -result {1/0 1/23 5/23 6/0 8/0 8/23 8/25 10/23 14/0 27/0 27/2 27/25 30/23 46/21 50/23 63/0 67/23 126/0 126/23 133/0 134/0 134/23 134/25 148/0}

# Tie 4 um right of the LB lead (x 32) and 5 um below IND (y -99),
# 2 um of pSD Activ, Metal1 0.1 um in, contacts 0.2 um in
test layout-2.10.1 {substrate tie labelled VSS outside IND} -body {
    list [field $layers 1/0 box] [field $layers 14/0 box] [field $layers 8/0 box] \
        [field $layers 6/0 box] [field $layers 8/25 texts]
} -result {{36.000 -104.000 38.000 -102.000} {35.970 -104.030 38.030 -101.970} {36.100 -103.900 37.900 -102.100} {36.200 -103.800 37.800 -102.200} {{VSS 37.000 -103.000}}}

test layout-2.11 {a second marker run replaces the markers} -body {
    lassign [markers $gds] status output
    set again [inspect $gds]
    list $status [field $again 27/2 shapes] [llength [field $again 27/25 texts]] \
        [llength [field $again 63/0 texts]]
} -result {0 2 2 1}

# ---------------------------------------------------------------------
#  Family built by make
# ---------------------------------------------------------------------

proc area_of {boxes} {
    set total 0.0
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        set total [expr {$total + ($x2 - $x1) * ($y2 - $y1)}]
    }
    return $total
}

# Each spiral's GDS from make against the shapes Thesp computes: the
# straight pieces, corner squares and both leads tile TopMetal2 without
# overlap, the LB landing lies inside its lead
set spirals [exec make -s --no-print-directory -C $root \
    --eval {spirals: ; @echo $(foreach name,$(SPIRALS),$(name) $(call params,$(name)))} spirals]
foreach {name path} $spirals {
    set params [::thesp::params::read [file join $root $path]]
    dict with params {
        set drawn [::thesp::geometry::shapes $n $w $s $din]
        set vias [::thesp::geometry::vias $w]
    }
    set expected [list 2 [format %.3f [area_of [concat [dict get $drawn straight] \
        [dict get $drawn corner] [dict get $drawn lead_la] [dict get $drawn lead_lb]]]] \
        [expr {2 * $vias}] [format {%.3f %.3f %.3f %.3f} {*}[lindex [dict get $drawn ind] 0]] 2]
    test layout-6.$name "$name as built: TopMetal2 pieces and area, vias, IND, pins" -body {
        set built [inspect [file join $root build layout $name.gds]]
        list [field $built 134/0 polygons] [field $built 134/0 area] [field $built 133/0 shapes] \
            [field $built 27/0 box] [field $built 27/2 polygons]
    } -result $expected
}

# ---------------------------------------------------------------------
#  Part turn with odd width
# ---------------------------------------------------------------------

set part [file join $scratch part]
lassign [tile $odd $part] odd_status odd_output
set odd_gds [file join $part leaf_spiral_odd.gds]
lassign [markers $odd_gds] odd_marker_status odd_marker_output
set odd_layers [inspect $odd_gds]

# floor(7 / 2) = 3 vias a side, 6 um of tiles in 7 um, so 0.5 um in.
# The underpass drops two pitches below the bottom track centre,
# -2 * 9 - 3.5 = -21.5 um, so the LB landing spans -25..-18 um and the
# lowest via starts at 2 + 0.5 + 0.55 = 3.05 and -25 + 1.05 = -23.95.
test layout-3.1 {odd width: 3 x 3 vias per landing, 0.5 um in} -body {
    list $odd_status $odd_marker_status [field $odd_layers 133/0 shapes] \
        [field $odd_layers 133/0 first] [field $odd_layers 126/0 box]
} -result {0 0 18 {3.050 -23.950 3.950 -23.050} {2.000 -25.000 9.000 0.000}}

# ---------------------------------------------------------------------
#  Failures
# ---------------------------------------------------------------------

test layout-4.1 {tiler fails without THESP_PARAMS} -body {
    lassign [tile "" [file join $scratch unset]] status output
    list $status [regexp {THESP_PARAMS is not set} $output]
} -result {1 1}

test layout-4.2 {tiler fails on a garbled parameter file and writes nothing} -body {
    set out [file join $scratch garbled]
    set params [save [file join $scratch garbled.par] "name bad\nw = 30u\n"]
    lassign [tile $params $out] status output
    list $status [regexp {cannot read line 'w = 30u'} $output] [glob -nocomplain -directory $out *]
} -result {1 1 {}}

test layout-4.3 {tiler refuses a spiral named like a leaf cell} -body {
    set out [file join $scratch taken]
    set params [save [file join $scratch taken.par] \
        [regsub -line {^name\s.*$} [slurp $tank] {name    thesp_via}]]
    lassign [tile $params $out] status output
    list $status [regexp {name thesp_via is taken by a leaf cell} $output] \
        [glob -nocomplain -directory $out *]
} -result {1 1 {}}

# A copy of the tank GDS with a given markers file beside it
proc marked {name text} {
    global scratch gds
    set folder [file join $scratch $name]
    file mkdir $folder
    set copy [file join $folder hand_1n0.gds]
    file copy -force $gds $copy
    # Latin-1 writes \xff as one byte, which is not UTF-8
    if {$text ne ""} {
        set channel [open [file join $folder hand_1n0.markers] w]
        fconfigure $channel -encoding iso8859-1
        puts -nonewline $channel $text
        close $channel
    }
    return $copy
}

foreach {case text message} {
    missing    ""                                      {markers file .*hand_1n0.markers not found}
    garbled    "box 27 2 0 0 1\n"                      {hand_1n0.markers:1: cannot read 'box 27 2 0 0 1'}
    number     "text 27 25 LA x 0\n"                   {hand_1n0.markers:1: 'x' is not a number}
    layer      "box 27 two 0 0 1 1\n"                  {hand_1n0.markers:1: 'two' is not a GDS layer}
    flat       "box 27 2 0 0 0 1\n"                    {hand_1n0.markers:1: box has no area}
    empty      "# nothing\n"                           {holds no markers}
    binary     "\xff\xfe\x00box\n"                      {is not text}
} {
    test layout-5.$case "marker script refuses a $case markers file and leaves the GDS alone" -body {
        set copy [marked $case $text]
        set before [slurp $copy]
        lassign [markers $copy] status output
        list $status [regexp $message $output] [expr {[slurp $copy] eq $before}]
    } -result {1 1 1}
}

test layout-5.7 {marker script fails on a missing GDS} -body {
    lassign [markers [file join $scratch absent.gds]] status output
    list $status [regexp {layout .*absent.gds not found} $output]
} -result {1 1}

file delete -force $scratch
cleanupTests
