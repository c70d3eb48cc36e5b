# =====================================================================
#  core.test : VCO core layout, its extraction and study netlist
# =====================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] thesp-core-[pid]]
file delete -force $scratch
file mkdir $scratch

set sizes [file join $root vco sizes.txt]
set extracted [file join $root build extracted vco_core.spice]
set study [file join $root build vco vco_study.spice]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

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

# One value of the sizes file
proc size {key} {
    if {![regexp -line "^$key +(\\S+)$" [slurp $::sizes] -> value]} {
        error "sizes file has no line for $key"
    }
    return $value
}

# Sizes file with some KEY VALUE lines replaced
proc edited {name changes} {
    set text [slurp $::sizes]
    foreach {key value} $changes {
        if {![regsub -line "^$key +\\S+$" $text "$key $value" text]} {
            error "sizes file has no line for $key"
        }
    }
    return [save [file join $::scratch $name] $text]
}

# Channel area in um2 of the MOS devices of one gate length in a GDS,
# Activ and GatPoly both drawn, from the flattened top cell
proc channel {gds length} {
    set script [join [list \
        "import sys" "import klayout.db as db" \
        "layout = db.Layout()" "layout.read(sys.argv\[1\])" \
        "top = layout.top_cell()" \
        "activ = db.Region(top.begin_shapes_rec(layout.layer(1, 0)))" \
        "poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))" \
        "gates = activ & poly" \
        "width = round(float(sys.argv\[2\]) / layout.dbu)" \
        "area = sum(p.area() for p in gates.each() if min(p.bbox().width(), p.bbox().height()) == width)" \
        "print(f'channel {area * layout.dbu ** 2:.4f}')"] \n]
    lassign [run $::python -c $script $gds $length] status output
    if {$status != 0 || ![regexp -line {^channel (\S+)$} $output -> area]} {
        error "channel area of $gds failed: $output"
    }
    return $area
}

# Core layout drawn from a sizes file into the scratch folder
proc core {name path} {
    set gds [file join $::scratch $name.gds]
    lassign [run sh -c "cd '$::root' && klayout -b -r layout/vco_core.py -rd sizes='$path' -rd out='$gds'"] status output
    if {$status != 0} {
        error "core layout from $path failed: $output"
    }
    return $gds
}

# Fingers of the extracted core: length, width, gate, drain and source
# nets with their piece suffix removed, and rfmode
proc devices {path} {
    set result {}
    foreach line [split [slurp $path] \n] {
        if {![regexp {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_lv_nmos\s(.*)$} $line -> drain gate source rest]} {
            continue
        }
        if {![regexp {\sw=([0-9.]+)u\s} " $rest " -> width] || ![regexp {\sl=([0-9.]+)u\s} " $rest " -> length]} {
            error "device without w or l: $line"
        }
        set rfmode [expr {[regexp {\srfmode=(\S+)} " $rest" -> value] ? $value : 0}]
        lappend result [dict create drain [net $drain] gate [net $gate] source [net $source] \
            width $width length $length rfmode $rfmode]
    }
    if {![llength $result]} {
        error "$path holds no sg13_lv_nmos"
    }
    return $result
}

proc net {name} {
    return [string tolower [regsub {__.*$} $name ""]]
}

# Mirror ratio: width of the tail outputs over the diode-connected
# reference, dummies (every pin on VSS) left out
proc ratio {devices length} {
    set tail 0.0
    set reference 0.0
    foreach device $devices {
        if {[dict get $device length] != $length} {
            continue
        }
        set ends [lsort [list [dict get $device drain] [dict get $device source]]]
        if {[dict get $device gate] ne "ibias"} {
            continue
        }
        if {$ends eq {tail vss}} {
            set tail [expr {$tail + [dict get $device width]}]
        } elseif {$ends eq {ibias vss}} {
            set reference [expr {$reference + [dict get $device width]}]
        } else {
            error "mirror device on '$ends'"
        }
    }
    if {$reference == 0} {
        error "no reference device"
    }
    return [expr {$tail / $reference}]
}

# ---------------------------------------------------------------------
#  Layout from the sizes file
# ---------------------------------------------------------------------

set default [core default $sizes]

# Both banks' fingers of 8 by 0.13 um, and the reference, its copies
# and the dummies at both ends of 14 by 0.5 um
test core-1.1 {drawn channel area of the banks and the mirror} -body {
    list [format %.2f [channel $default [size finger_l]]] [format %.2f [channel $default [size tail_l]]]
} -result [list [format %.2f [expr {2 * [size fingers] * [size finger_w] * [size finger_l]}]] \
    [format %.2f [expr {(1 + [size tail_copies] + 2 * [size tail_dummies]) * [size tail_w] * [size tail_l]}]]]

# One edit of the sizes file moves the layout as it moves the netlist
# (tests/varactor.test varactor-5.8)
test core-1.2 {a wider finger widens every bank finger in the layout} -body {
    set gds [core wide [edited wide.txt {finger_w 12}]]
    format %.2f [expr {[channel $gds 0.13] - [channel $default 0.13]}]
} -result [format %.2f [expr {2 * [size fingers] * (12 - [size finger_w]) * 0.13}]]

test core-1.3 {fewer tail copies take devices out of the mirror} -body {
    set gds [core starved [edited starved.txt {tail_copies 8}]]
    format %.2f [expr {[channel $default 0.5] - [channel $gds 0.5]}]
} -result [format %.2f [expr {([size tail_copies] - 8) * [size tail_w] * [size tail_l]}]]

test core-1.4 {a garbled sizes file stops the layout} -body {
    set path [edited garbled.txt {cc_side wide}]
    lassign [run sh -c "cd '$root' && klayout -b -r layout/vco_core.py -rd sizes='$path' -rd out='[file join $scratch garbled.gds]'"] status output
    list $status [string match "*cc_side must be a positive length in um, got 'wide'*" $output] \
        [file exists [file join $scratch garbled.gds]]
} -result {1 1 0}

# The kit's library writes its preprocessed modules to fixed names in
# the temp folder. A folder of that name, as left by a run alongside,
# must not reach this run (two faults are built side by side).
test core-1.5 {a layout run keeps the kit's temp files to itself} -body {
    set shared [file join $scratch shared-tmp]
    foreach module {via_stack_code rfnmos_code ptap1_code ntap1_code rfcmim_code bondpad_code} {
        file mkdir [file join $shared ${module}_pre.py]
    }
    set gds [file join $scratch shared.gds]
    lassign [run sh -c "cd '$root' && TMPDIR='$shared' klayout -b -r layout/varactor.py -rd sizes='$sizes' -rd out='$gds'"] status output
    list $status [file exists $gds] [lsort [glob -nocomplain -tails -directory $shared *]]
} -result {0 1 {bondpad_code_pre.py ntap1_code_pre.py ptap1_code_pre.py rfcmim_code_pre.py rfnmos_code_pre.py via_stack_code_pre.py}}

# ---------------------------------------------------------------------
#  Extracted core
# ---------------------------------------------------------------------

test core-2.1 {mirror ratio of the extracted core is the tail copy count} -body {
    ratio [devices $extracted] [size tail_l]
} -result [expr {double([size tail_copies])}]

# rfmode reaches the extracted netlist only from the schematic
test core-2.2 {every bank finger of the extracted core is the RF form} -body {
    set fingers [lsearch -all -inline -regexp [devices $extracted] "length [size finger_l] "]
    list [llength $fingers] [llength [lsearch -all -inline -not -regexp $fingers {rfmode 1$}]]
} -result [list [expr {2 * [size fingers]}] 0]

test core-2.3 {ratio in both orders of reference and outputs} -body {
    set devices [list \
        [dict create drain ibias gate ibias source vss width 7 length 0.5 rfmode 0] \
        [dict create drain tail gate ibias source vss width 7 length 0.5 rfmode 0] \
        [dict create drain vss gate ibias source tail width 7 length 0.5 rfmode 0]]
    list [ratio $devices 0.5] [ratio [lreverse $devices] 0.5]
} -result {2.0 2.0}

test core-2.4 {a mirror device on a stray net fails} -body {
    ratio [list [dict create drain ibias gate ibias source vss width 7 length 0.5 rfmode 0] \
        [dict create drain outp gate ibias source vss width 7 length 0.5 rfmode 0]] 0.5
} -returnCodes error -result {mirror device on 'outp vss'}

test core-2.5 {a netlist without MOS devices fails} -body {
    devices [save [file join $scratch empty.spice] "* nothing\n.subckt vco_core A\n.ends\n"]
} -returnCodes error -match glob -result {*empty.spice holds no sg13_lv_nmos}

# ---------------------------------------------------------------------
#  Study netlist
# ---------------------------------------------------------------------

set generator [file join $root tools core_study.tcl]
set schematic [file join $root vco vco.spice]

test core-3.1 {study netlist puts the extracted core under the schematic's top cell} -body {
    set text [slurp $study]
    list [regexp -line {^XCORE .* vco_core_extracted$} $text] \
        [regexp -line {^\.subckt vco_core_extracted VDD VSS IBIAS VTUNE OUTP OUTN$} $text] \
        [regexp -line {^Xvp +xvp_g probe$} $text] [regexp -line {^Xvn +xvn_g probe$} $text]
} -result {1 1 1 1}

test core-3.2 {study netlist refuses a missing extraction} -body {
    run tclsh $generator [file join $scratch none.spice] $schematic [file join $scratch out.spice]
} -match glob -result {1 {core_study: '*none.spice' not found}}

test core-3.3 {study netlist refuses an extraction without the gate nets} -body {
    set path [save [file join $scratch bare.spice] ".subckt vco_core VDD VSS IBIAS VTUNE OUTP OUTN\nR1 VDD tail 1\n.ends\n"]
    run tclsh $generator $path $schematic [file join $scratch out.spice]
} -match glob -result {1 {core_study: *bare.spice has no net 'xvp_g' to probe}}

test core-3.4 {study netlist refuses a schematic without the core instance} -body {
    set path [save [file join $scratch top.spice] ".subckt vco VDD VSS IBIAS VTUNE OUTP OUTN\nXLP OUTP VDD VSS tank_1n0\n.ends vco\n"]
    run tclsh $generator $extracted $path [file join $scratch out.spice]
} -match glob -result {1 {core_study: *top.spice has no XCORE instance of vco_core}}

file delete -force $scratch
cleanupTests
