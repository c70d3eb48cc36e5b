#!/usr/bin/env tclsh
# =====================================================================
#  vco_extracted.tcl : composed extracted netlist of the VCO
# =====================================================================
#
# Usage: vco_extracted.tcl SCHEMATIC CORE SPIRAL WIRING OUTPUT
#
# Magic cannot extract an inductor, so the VCO is signed off on a
# netlist of three parts (architecture section 6.5):
#   CORE    signoff extract of vco_core, with RC parasitics
#   SPIRAL  thesp pi's extracted spiral: inductor2 with shunt=0 and
#           the shunt branches in plain numbers at the rho_sub of
#           lowest Q
#   WIRING  Magic's capacitance of the top-level wiring, the spiral
#           metal inside IND left out (tools/vco_wiring.tcl)
# The netlist is flat, as signoff's own extractions are: the core's
# elements and inner nets take the prefix of its instance (xcore_tail
# for x1/tail), which is where signoff looks for the benches' probes,
# and the spirals and the wiring are placed as the schematic places
# XLP and XLN, every net under the top cell's name.

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] thesp]
package require thesp

set usage "usage: vco_extracted.tcl SCHEMATIC CORE SPIRAL WIRING OUTPUT"

source [file join [file dirname [info script]] script.tcl]

# Netlist text with its continuation lines joined
proc netlist {path} {
    regsub -all {\n\+} [slurp $path] " " text
    return $text
}

# Body lines and port list of the one subcircuit NAME in TEXT
proc subckt {text name path} {
    set found [regexp -all -line -inline "^\\.subckt\\s+$name\\s+(.*)\$" $text]
    if {[llength $found] != 2} {
        fail "$path holds [expr {[llength $found] / 2}] subcircuits $name, not 1"
    }
    set ports [lindex $found 1]
    set start [string first [lindex $found 0] $text]
    set stop [string first "\n.ends" $text $start]
    if {$stop < 0} {
        fail "$path: subcircuit $name has no .ends"
    }
    set body {}
    foreach line [lrange [split [string range $text $start $stop] \n] 1 end] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        lappend body $line
    }
    return [list $ports $body]
}

lassign [arguments $usage 5] schematic_path core_path spiral_path wiring_path output

# ---------------------------------------------------------------------
#  Schematic
# ---------------------------------------------------------------------

lassign [subckt [netlist $schematic_path] vco $schematic_path] top_ports cell
set spirals {}
set core_ports {}
foreach line $cell {
    set words [regexp -all -inline {\S+} $line]
    switch -- [lindex $words end] {
        vco_core {
            if {[llength $core_ports]} {
                fail "$schematic_path has more than one vco_core instance"
            }
            set core_ports [lrange $words 1 end-1]
            set prefix [string tolower [lindex $words 0]]
        }
        tank_1n0 {
            if {[llength $words] != 5} {
                fail "$schematic_path: spiral instance '$line' is not NAME LA LB VSS tank_1n0"
            }
            if {[dict exists $spirals [lindex $words 0]]} {
                fail "$schematic_path names two spirals [lindex $words 0]"
            }
            lappend spirals [lindex $words 0] [lrange $words 1 3]
        }
        default {
            fail "$schematic_path: instance '$line' is neither the core nor a spiral"
        }
    }
}
if {![llength $core_ports]} {
    fail "$schematic_path has no vco_core instance"
}
if {[dict size $spirals] != 2} {
    fail "$schematic_path has [dict size $spirals] spirals, not 2"
}

# ---------------------------------------------------------------------
#  Core
# ---------------------------------------------------------------------

lassign [subckt [netlist $core_path] vco_core $core_path] core_header core_body
if {[llength $core_header] != [llength $core_ports]} {
    fail "$core_path has ports '$core_header', the schematic's core instance [llength $core_ports] nets"
}
foreach net {tail xvp_g xvn_g} {
    if {![regexp -line "\\s${net}(\\s|\$)" [join $core_body \n]]} {
        fail "$core_path has no net '$net' to probe"
    }
}

# Element lines of the core, flattened under the instance
set ports [dict create]
foreach port $core_header net $core_ports {
    dict set ports $port $net
}
set core_lines {}
foreach line $core_body {
    set words [regexp -all -inline {\S+} $line]
    set name [lindex $words 0]
    set kind [string toupper [string index $name 0]]
    switch -- $kind {
        X {
            # pins run up to the model, the word before the parameters
            set model [lsearch -glob [lrange $words 1 end] *=*]
            set pins [expr {($model < 0 ? [llength $words] - 1 : $model + 1) - 2}]
        }
        R - C {
            set pins 2
        }
        default {
            fail "$core_path: '$line' is no device, R or C"
        }
    }
    if {$pins < 1} {
        fail "$core_path: '$line' has no pins"
    }
    set out [list "$kind${prefix}_[string range $name 1 end]"]
    foreach net [lrange $words 1 $pins] {
        if {[dict exists $ports $net]} {
            set net [dict get $ports $net]
        } elseif {$net ne "0"} {
            # ground stays global: signoff ties floating pieces to it
            set net ${prefix}_$net
        }
        lappend out $net
    }
    lappend core_lines [join [concat $out [lrange $words [expr {$pins + 1}] end]] " "]
}

# ---------------------------------------------------------------------
#  Spirals
# ---------------------------------------------------------------------

lassign [subckt [netlist $spiral_path] tank_1n0 $spiral_path] spiral_ports spiral_body
if {$spiral_ports ne "LA LB VSS"} {
    fail "$spiral_path: tank_1n0 has ports '$spiral_ports', not 'LA LB VSS'"
}
set inductors 0
foreach line $spiral_body {
    if {[regexp {^[Xx]\S*\s+\S+\s+\S+\s+\S+\s+inductor2\s} $line]} {
        if {![regexp {\sshunt=0(\s|$)} $line]} {
            fail "$spiral_path: the inductor2 instance has no shunt=0"
        }
        incr inductors
    } elseif {![regexp {^[CcRr]\S*\s+\S+\s+\S+\s+[0-9.eE+-]+$} $line]} {
        fail "$spiral_path: '$line' is neither the inductor2 nor a plain R or C"
    }
}
if {$inductors != 1} {
    fail "$spiral_path holds $inductors inductor2 instances, not 1"
}

set spiral_lines {}
foreach {instance nets} $spirals {
    set suffix [string tolower [string range $instance 1 end]]
    set map [dict create LA [lindex $nets 0] LB [lindex $nets 1] VSS [lindex $nets 2]]
    lappend spiral_lines "* $instance, tank_1n0 between [lindex $nets 0] and [lindex $nets 1]"
    foreach line $spiral_body {
        set words [regexp -all -inline {\S+} $line]
        set count [expr {[string match {[Xx]*} $line] ? 3 : 2}]
        set name [expr {$count == 3 ? $instance : "[lindex $words 0]_$suffix"}]
        set out [list $name]
        foreach net [lrange $words 1 $count] {
            lappend out [expr {[dict exists $map $net] ? [dict get $map $net] : "${suffix}_$net"}]
        }
        lappend spiral_lines [join [concat $out [lrange $words [expr {$count + 1}] end]] " "]
    }
}

# ---------------------------------------------------------------------
#  Top-level wiring
# ---------------------------------------------------------------------

set wiring_lines {}
set wiring_total 0.0
set index 0
foreach line [split [slurp $wiring_path] \n] {
    regsub {\s*\$.*$} $line "" line
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "*"} {
        continue
    }
    if {![regexp {^[Cc]\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([fp]?)$} $line -> a b value unit]} {
        fail "$wiring_path: '$line' is not a capacitor"
    }
    foreach net [list $a $b] {
        if {$net ni $top_ports} {
            fail "$wiring_path: net '$net' is not a port of the top cell ($top_ports)"
        }
    }
    set farad [expr {$value * [dict get {"" 1.0 f 1e-15 p 1e-12} $unit]}]
    set wiring_total [expr {$wiring_total + $farad}]
    lappend wiring_lines [format "Cw%d %s %s %.6g" $index $a $b $farad]
    incr index
}
if {!$index} {
    fail "$wiring_path holds no capacitor"
}

# ---------------------------------------------------------------------
#  Netlist
# ---------------------------------------------------------------------

set rule "* [string repeat = 69]"
set lines [list $rule "*  [file tail $output] : VCO extracted netlist, composed" $rule \
    "* Generated by tools/vco_extracted.tcl from" \
    "*   $core_path (core, RC)" \
    "*   $spiral_path (spirals, shunt branches at lowest Q)" \
    "*   $wiring_path (top-level wiring, C only)" \
    "* and the instances of $schematic_path. The tank wiring's L and R" \
    "* are in the pi model's series branch (vco/wires.txt)." \
    [format "* Top-level wiring capacitance %.4g fF." [expr {$wiring_total * 1e15}]] \
    "" \
    ".subckt vco $top_ports" \
    "* [string toupper $prefix], vco_core" {*}$core_lines \
    {*}$spiral_lines \
    "* top-level wiring" {*}$wiring_lines \
    ".ends vco"]
# written beside the output and renamed, so a failed write leaves no
# file that make takes for up to date
if {[catch {
    file mkdir [file dirname $output]
    ::thesp::spice::write_file $output "[join $lines \n]\n"
} message]} {
    fail $message
}
puts "wrote $output"
