#!/usr/bin/env tclsh
# =====================================================================
#  hbt_wiring.tcl : HBT pin wiring resistors in an extracted netlist
# =====================================================================

# Magic puts each npn13G2 pin on the root of its net, so the wiring
# between the pair and the tank, tail and cross-coupled bases carries
# no resistance in the core's RC extraction. This copy puts one
# resistor in series with each collector, base and emitter. The two
# devices are told apart by their collector nets, never by their order
# in the file. RESISTANCES is a dict of collector net to c, b and e in
# ohms, e.g. {OUTP {c 8.19 b 25.0 e 0.41} OUTN {c 8.19 b 38.3 e 0.41}}.

set usage "usage: hbt_wiring.tcl NETLIST RESISTANCES OUTPUT"

source [file join [file dirname [info script]] script.tcl]

lassign [arguments $usage 3] netlist resistances output

# ---------------------------------------------------------------------
#  Resistances
# ---------------------------------------------------------------------

set pins {c b e}
if {[catch {dict size $resistances}] || [dict size $resistances] != 2} {
    fail "resistances must give two collector nets, got '$resistances'"
}
# SPICE names ignore case, so the nets are looked up in lower case
set lookup [dict create]
dict for {collector values} $resistances {
    if {[catch {dict size $values}] || [lsort [dict keys $values]] ne [lsort $pins]} {
        fail "resistances of $collector must give c, b and e, got '$values'"
    }
    dict for {pin ohms} $values {
        if {![string is double -strict $ohms] || $ohms <= 0} {
            fail "resistance $collector $pin must be a positive number of ohms, got '$ohms'"
        }
    }
    dict set lookup [string tolower $collector] $values
}
if {[dict size $lookup] != 2} {
    fail "resistances name one collector net twice: '$resistances'"
}

# ---------------------------------------------------------------------
#  Netlist
# ---------------------------------------------------------------------

set lines [split [string trimright [slurp $netlist] \n] \n]

# Logical lines: first and last physical line, continuations joined
set records {}
set index 0
while {$index < [llength $lines]} {
    set text [lindex $lines $index]
    set last $index
    while {[string index [lindex $lines [expr {$last + 1}]] 0] eq "+"} {
        incr last
        append text " " [string range [lindex $lines $last] 1 end]
    }
    lappend records [list $index $last $text]
    set index [expr {$last + 1}]
}

# Every word in use, so that no new node or resistor takes a name
# that is already there
set words [dict create]
foreach record $records {
    foreach word [regexp -all -inline {\S+} [string tolower [lindex $record 2]]] {
        dict set words $word 1
    }
}

# npn13G2 calls: instance, collector, base, emitter, substrate, model
set devices {}
foreach record $records {
    lassign $record first last text
    set fields [regexp -all -inline {\S+} $text]
    if {![string match -nocase x* [lindex $fields 0]]} {
        continue
    }
    set model [lsearch -exact -nocase $fields npn13g2]
    if {$model < 0} {
        continue
    }
    if {$model != 5} {
        fail "$netlist:[expr {$first + 1}]: npn13G2 call without collector, base, emitter and substrate: '$text'"
    }
    foreach net [lrange $fields 1 4] {
        if {![regexp {^[^=(){},]+$} $net]} {
            fail "$netlist:[expr {$first + 1}]: '$net' is not a net name: '$text'"
        }
    }
    lappend devices [list $first $last $fields]
}
if {[llength $devices] != 2} {
    fail "$netlist holds [llength $devices] npn13G2 instances, not 2"
}

set seen {}
foreach device $devices {
    set fields [lindex $device 2]
    set collector [lindex $fields 1]
    if {![dict exists $lookup [string tolower $collector]]} {
        fail "[lindex $fields 0] has collector '$collector', for which no resistances are given"
    }
    if {[string tolower $collector] in $seen} {
        fail "both npn13G2 instances have collector '$collector'"
    }
    lappend seen [string tolower $collector]
}

# ---------------------------------------------------------------------
#  Copy with the resistors
# ---------------------------------------------------------------------

set inserts [dict create]
foreach device $devices {
    lassign $device first last fields
    set instance [lindex $fields 0]
    set values [dict get $lookup [string tolower [lindex $fields 1]]]
    set wired [list $instance]
    set added {}
    foreach pin $pins net [lrange $fields 1 3] {
        set node "${instance}_$pin"
        set resistor "Rhbt_${instance}_$pin"
        foreach name [list $node $resistor] {
            if {[dict exists $words [string tolower $name]]} {
                fail "$netlist already uses the name '$name'"
            }
        }
        lappend wired $node
        lappend added [format "%-20s %-12s %-16s %s" $resistor $net $node [dict get $values $pin]]
    }
    lappend wired {*}[lrange $fields 4 end]
    dict set inserts $first [list $last [join [concat [list [join $wired]] $added] \n]]
}

set note [list "* HBT pin wiring in series, added by tools/hbt_wiring.tcl (ohms):"]
foreach collector [lsort [dict keys $resistances]] {
    set values [dict get $resistances $collector]
    lappend note [format "*   collector %-6s c %-8s b %-8s e %s" $collector \
        [dict get $values c] [dict get $values b] [dict get $values e]]
}

set copy {}
set noted 0
set index 0
while {$index < [llength $lines]} {
    set line [lindex $lines $index]
    if {!$noted && [string index $line 0] ne "*"} {
        lappend copy {*}$note
        set noted 1
    }
    if {[dict exists $inserts $index]} {
        lassign [dict get $inserts $index] last text
        lappend copy $text
        set index [expr {$last + 1}]
        continue
    }
    lappend copy $line
    incr index
}

save $output $copy
