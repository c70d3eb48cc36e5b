# =====================================================================
#  family.test : spiral family in the sign-off configuration
# =====================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root thesp]
package require thesp

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Spirals that make draws, each with the parameter file it reads
proc spirals {} {
    global root
    exec make -s --no-print-directory -C $root \
        --eval {spirals: ; @echo $(foreach name,$(SPIRALS),$(name) $(call params,$(name)))} spirals
}

# [[cell]] tables of a configuration as a list of dicts. Only the flat
# key = "string" lines that the cell tables use are read; any other
# line inside a cell table is an error.
proc cells {path} {
    set result {}
    set inside 0
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend result $cell
            }
            set inside [expr {$line eq {[[cell]]}}]
            set cell [dict create]
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*"([^"]*)"$} $line -> key value]} {
            error "$path:$number: cannot read cell line '$line'"
        }
        dict set cell $key $value
    }
    if {$inside} {
        lappend result $cell
    }
    return $result
}

set configuration [file join $root signoff vco.toml]
set listed [dict create]
foreach cell [cells $configuration] {
    dict set listed [dict get $cell name] $cell
}

set family {}
foreach {name path} [spirals] {
    lappend family $name [::thesp::params::read [file join $root $path]]
}

# ---------------------------------------------------------------------
#  Configuration
# ---------------------------------------------------------------------

test family-1.1 {make draws the tank spiral and a family beside it} -body {
    list [lindex [dict keys $family] 0] [expr {[dict size $family] >= 7}]
} -result {tank_1n0 1}

test family-1.2 {every spiral that make draws is a sign-off cell} -body {
    set missing {}
    foreach name [dict keys $family] {
        if {![dict exists $listed $name]} {
            lappend missing $name
        }
    }
    set missing
} -result {}

test family-1.3 {each cell is judged on what make builds and thesp pi writes} -body {
    set wrong {}
    foreach name [dict keys $family] {
        set cell [dict get $listed $name]
        if {[dict get $cell layout] ne "build/layout/$name.gds"
            || [dict get $cell extracted] ne "build/thesp/${name}_extracted.spice"
            || ![file isfile [file join $root [dict get $cell schematic]]]} {
            lappend wrong $name
        }
    }
    set wrong
} -result {}

# The schematics are written apart from Thesp, so a change of a
# parameter file that moves the deck's measure shows here before LVS
test family-1.4 {each schematic carries the deck values of its spiral} -body {
    set wrong {}
    foreach {name params} $family {
        set text [slurp [file join $root [dict get $listed $name schematic]]]
        if {![regexp -line {^X1 LA LB VSS inductor2 (.*)$} $text -> words]} {
            lappend wrong "$name: no inductor2 instance"
            continue
        }
        set written [dict create]
        foreach word $words {
            lassign [split $word =] key value
            dict set written $key $value
        }
        if {$written ne [::thesp::spice::deck_values $params]} {
            lappend wrong "$name: $written"
        }
    }
    set wrong
} -result {}

test family-1.5 {cell reader fails on a garbled cell line} -body {
    set path [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] family-[pid].toml]
    set channel [open $path w]
    puts $channel "\[\[cell\]\]\nname = \"a\"\nlayout = build/a.gds"
    close $channel
    set code [catch {cells $path} message]
    file delete $path
    list $code [string match "*:3: cannot read cell line*" $message]
} -result {1 1}

# ---------------------------------------------------------------------
#  Edges of the grid
# ---------------------------------------------------------------------

proc spread {key} {
    global family
    set values [lmap {name params} $family {dict get $params $key}]
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

test family-2.1 {track width from the TopMetal2 minimum to 30 um} -body {
    spread w
} -result {2.0 30.0}

test family-2.2 {fewest and most whole turns} -body {
    spread n
} -result {2.0 8.0}

test family-2.3 {least spacing and spacing at 3w} -body {
    set ratios [lmap {name params} $family {expr {[dict get $params s] / [dict get $params w]}}]
    list [lindex [spread s] 0] [tcl::mathfunc::max {*}$ratios]
} -result {2.0 3.0}

test family-2.4 {an odd track width} -body {
    set odd 0
    foreach {name params} $family {
        set w [dict get $params w]
        if {$w == round($w) && int($w) % 2 == 1} {
            incr odd
        }
    }
    expr {$odd > 0}
} -result 1

test family-2.5 {one IND region at the GFil.i side} -body {
    set largest 0.0
    foreach {name params} $family {
        dict with params {
            lassign [::thesp::geometry::ind_box $n $w $s $din] x1 y1 x2 y2
        }
        set largest [expr {max($largest, $x2 - $x1, $y2 - $y1)}]
    }
    set largest
} -result 400.0

test family-2.6 {every family spiral passes Thesp's sign-off edges} -body {
    set refused {}
    foreach {name params} $family {
        if {[catch {::thesp::params::signable $params} message]} {
            lappend refused $message
        }
    }
    set refused
} -result {}

cleanupTests
