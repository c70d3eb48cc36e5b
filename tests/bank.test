# =====================================================================
#  bank.test : varactor gate wiring, extracted against hand
# =====================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests listed.tcl]

# The extraction keeps the gate Cont cuts, which the RF form holds too
::listed::names bank-3.5

set extracted [file join $root build extracted varactor.spice]
set sizes [file join $root vco sizes.txt]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# One value of the sizes file
proc size {key} {
    global sizes
    foreach line [split [slurp $sizes] \n] {
        set words [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        if {[lindex $words 0] eq $key && [llength $words] == 2} {
            return [lindex $words 1]
        }
    }
    error "bank: $sizes has no '$key'"
}

# ---------------------------------------------------------------------
#  Netlist reader
# ---------------------------------------------------------------------

namespace eval ::bank {}

# Resistors, MIM bottom plate and MOS fingers of subcircuit varactor
proc ::bank::read {text} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string match +* $line] && [llength $lines]} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }

    set found 0
    set inside 0
    set resistors {}
    set plates {}
    set fingers {}
    foreach entry $lines {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq "" || [string match {\**} $first]} {
            continue
        }
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq "varactor"}]
            set found [expr {$found || $inside}]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }

        if {[string match r* $first]} {
            if {[llength $words] != 4} {
                error "bank: line $number: cannot read '$line'"
            }
            lassign $words name a b value
            if {![string is double -strict $value] || !($value > 0.0) || $value > 1e300} {
                error "bank: line $number: resistor $name value '$value' is not a positive number"
            }
            if {$a ne $b} {
                lappend resistors [list $name $a $b $value]
            }
        } elseif {[string match x* $first]} {
            set model ""
            set params [dict create]
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} {
                    lassign [split $word =] key value
                    dict set params $key $value
                } else {
                    set model $word
                }
            }
            set nodes [lrange $words 1 [expr {[lsearch -exact $words $model] - 1}]]
            if {$model eq "cap_cmim"} {
                if {[llength $nodes] != 2} {
                    error "bank: line $number: cannot read '$line'"
                }
                lappend plates [lindex $nodes 1]
            } elseif {$model eq "sg13_lv_nmos"} {
                if {[llength $nodes] != 4} {
                    error "bank: line $number: cannot read '$line'"
                }
                lappend fingers [list [lindex $words 0] [lindex $nodes 1] $params]
            }
        }
    }

    if {!$found} {
        error "bank: no subcircuit varactor"
    }
    if {[llength $plates] != 1} {
        error "bank: expected one cap_cmim, found [llength $plates]"
    }
    return [dict create resistors $resistors plate [lindex $plates 0] fingers $fingers]
}

# ---------------------------------------------------------------------
#  Nodal solve
# ---------------------------------------------------------------------

# Gaussian elimination with partial pivoting
proc ::bank::solve {matrix vector} {
    set size [llength $vector]
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        if {[lindex $matrix $pivot $k] == 0.0} {
            error "bank: singular network"
        }
        if {$pivot != $k} {
            set row [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $row
            set value [lindex $vector $k]
            lset vector $k [lindex $vector $pivot]
            lset vector $pivot $value
        }
        set top [lindex $matrix $k]
        set diagonal [lindex $top $k]
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set row [lindex $matrix $i]
            set factor [expr {[lindex $row $k] / $diagonal}]
            if {$factor == 0.0} {
                continue
            }
            for {set j $k} {$j < $size} {incr j} {
                lset row $j [expr {[lindex $row $j] - $factor * [lindex $top $j]}]
            }
            lset matrix $i $row
            lset vector $i [expr {[lindex $vector $i] - $factor * [lindex $vector $k]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $vector $i]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $result $j]}]
        }
        lset result $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $result
}

# Resistance from node origin to the nodes of sinks shorted together,
# every other node left floating
proc ::bank::resistance {resistors origin sinks} {
    if {$origin in $sinks} {
        return 0.0
    }
    set adjacent [dict create]
    foreach resistor $resistors {
        lassign $resistor name a b value
        dict lappend adjacent $a $b
        dict lappend adjacent $b $a
    }

    # The sinks are the reference, so the walk stops at them
    set reached [dict create $origin 1]
    set queue [list $origin]
    while {[llength $queue]} {
        set queue [lassign $queue node]
        if {$node in $sinks || ![dict exists $adjacent $node]} {
            continue
        }
        foreach next [dict get $adjacent $node] {
            if {![dict exists $reached $next]} {
                dict set reached $next 1
                lappend queue $next
            }
        }
    }
    foreach sink $sinks {
        if {![dict exists $reached $sink]} {
            error "bank: no resistive path from plate node '$origin' to gate node '$sink'"
        }
    }

    set index [dict create]
    foreach node [dict keys $reached] {
        if {$node ni $sinks} {
            dict set index $node [dict size $index]
        }
    }
    set size [dict size $index]
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    foreach resistor $resistors {
        lassign $resistor name a b value
        if {![dict exists $reached $a] || ![dict exists $reached $b]} {
            continue
        }
        set conductance [expr {1.0 / $value}]
        set i [expr {[dict exists $index $a] ? [dict get $index $a] : -1}]
        set j [expr {[dict exists $index $b] ? [dict get $index $b] : -1}]
        if {$i >= 0} {
            lset matrix $i $i [expr {[lindex $matrix $i $i] + $conductance}]
        }
        if {$j >= 0} {
            lset matrix $j $j [expr {[lindex $matrix $j $j] + $conductance}]
        }
        if {$i >= 0 && $j >= 0} {
            lset matrix $i $j [expr {[lindex $matrix $i $j] - $conductance}]
            lset matrix $j $i [expr {[lindex $matrix $j $i] - $conductance}]
        }
    }
    set current [lrepeat $size 0.0]
    lset current [dict get $index $origin] 1.0
    return [lindex [solve $matrix $current] [dict get $index $origin]]
}

# Gate wiring of each PCell, from the plate to its own gate node with
# the others floating, and of the whole bank with every gate shorted.
# Fingers are grouped by gate node, which must give count nodes of
# per_cell fingers each.
proc ::bank::figures {netlist per_cell count} {
    set gates [dict create]
    foreach finger [dict get $netlist fingers] {
        dict incr gates [lindex $finger 1]
    }
    set nodes [lsort -dictionary [dict keys $gates]]
    if {[llength $nodes] != $count || [llength [lsearch -all -exact [dict values $gates] $per_cell]] != $count} {
        error "bank: fingers sit on gate nodes {$gates}, expected $count nodes of $per_cell"
    }
    set resistors [dict get $netlist resistors]
    set plate [dict get $netlist plate]
    set cells {}
    foreach node $nodes {
        lappend cells $node [resistance $resistors $plate [list $node]]
    }
    return [dict create cells $cells bank [resistance $resistors $plate $nodes]]
}

# ---------------------------------------------------------------------
#  Reduction on hand networks
# ---------------------------------------------------------------------

proc finger {name gate} {
    return "XM$name VTUNE $gate VTUNE VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1 rfmode=1"
}

# Bank netlist with its plate on node plate and the given lines
proc network {args} {
    join [list ".subckt varactor OUT VTUNE VB VSS" "XC1 OUT plate cap_cmim w=70u l=70u" \
        {*}$args ".ends varactor"] \n
}

proc reduced {text {per_cell 1} {count 1}} {
    set figures [::bank::figures [::bank::read $text] $per_cell $count]
    list [lmap {node value} [dict get $figures cells] {format %.6g $value}] \
        [format %.6g [dict get $figures bank]]
}

test bank-1.1 {two resistors in series, both orders} -body {
    list [reduced [network [finger 1 gate] "R1 plate mid 1" "R2 mid gate 2"]] \
        [reduced [network "R2 gate mid 2" "R1 mid plate 1" [finger 1 gate]]]
} -result {{3 3} {3 3}}

test bank-1.2 {two resistors in parallel, both orders} -body {
    list [reduced [network [finger 1 gate] "R1 plate gate 1" "R2 plate gate 3"]] \
        [reduced [network [finger 1 gate] "R2 gate plate 3" "R1 gate plate 1"]]
} -result {{0.75 0.75} {0.75 0.75}}

test bank-1.3 {two cells on one strap, each alone and shorted} -body {
    reduced [network [finger 1 left] [finger 2 left] [finger 3 right] [finger 4 right] \
        "R1 plate strap 0.5" "R2 strap left 2" "R3 strap right 2"] 2 2
} -result {{2.5 2.5} 1.5}

# Not reducible by series and parallel steps
test bank-1.4 {bridge} -body {
    reduced [network [finger 1 gate] "R1 plate a 1" "R2 plate b 2" "R3 a gate 2" "R4 b gate 1" "R5 a b 1"]
} -result {1.4 1.4}

test bank-1.5 {a cell without a path from the plate fails} -body {
    reduced [network [finger 1 left] [finger 2 right] "R1 plate left 1" "R2 island right 1"] 1 2
} -returnCodes error -result {bank: no resistive path from plate node 'plate' to gate node 'right'}

test bank-1.6 {gates on the plate node give no resistance} -body {
    reduced [network [finger 1 plate] "R1 plate VB 22e3"]
} -result {0 0}

test bank-1.7 {an empty netlist fails} -body {
    reduced ""
} -returnCodes error -result {bank: no subcircuit varactor}

test bank-1.8 {a resistor without a value fails} -body {
    reduced [network [finger 1 gate] "R1 plate gate"]
} -returnCodes error -result {bank: line 4: cannot read 'R1 plate gate'}

test bank-1.9 {a garbled resistor value fails} -body {
    reduced [network [finger 1 gate] "R1 plate gate 1O"]
} -returnCodes error -result {bank: line 4: resistor R1 value '1O' is not a positive number}

test bank-1.10 {a netlist without the MIM fails} -body {
    reduced ".subckt varactor OUT VTUNE VB VSS\n[finger 1 gate]\nR1 OUT gate 1\n.ends"
} -returnCodes error -result {bank: expected one cap_cmim, found 0}

test bank-1.11 {fingers split other than by cells fail} -body {
    reduced [network [finger 1 left] [finger 2 left] [finger 3 right] "R1 plate left 1" "R2 plate right 1"] 2 2
} -returnCodes error -result {bank: fingers sit on gate nodes {left 2 right 1}, expected 2 nodes of 2}

# ---------------------------------------------------------------------
#  Extracted bank
# ---------------------------------------------------------------------

# make writes the extraction before the tests, so a missing file fails
proc extraction {} {
    global extracted
    if {![file isfile $extracted]} {
        error "bank: $extracted not found"
    }
    return [::bank::read [slurp $extracted]]
}

set per_cell [size fingers_per_cell]
set cells [expr {[size fingers] / $per_cell}]

test bank-2.1 {every finger of the extraction is the RF form, as many as the sizes file} -body {
    set length [size finger_l]
    set found {}
    set plain {}
    foreach finger [dict get [extraction] fingers] {
        lassign $finger name gate params
        set drawn [expr {[dict exists $params l] ? [dict get $params l] : ""}]
        if {![regexp {^([0-9.eE+-]+)u$} $drawn -> drawn] || ![string is double -strict $drawn]
                || abs($drawn - $length) > 1e-6} {
            continue
        }
        lappend found $name
        if {![dict exists $params rfmode] || [dict get $params rfmode] ne "1"} {
            lappend plain $name
        }
    }
    list [llength $found] $plain
} -result [list [size fingers] {}]

test bank-2.2 {fingers sit on one gate node per PCell} -body {
    set gates [dict create]
    foreach finger [dict get [extraction] fingers] {
        dict incr gates [lindex $finger 1]
    }
    lsort -integer [dict values $gates]
} -result [lrepeat $cells $per_cell]

# ---------------------------------------------------------------------
#  Hand figure
# ---------------------------------------------------------------------

# Kit values at the typical corner, ohm per square and ohm per cut:
# libs.tech/magic/ihp-sg13g2-extract.tech, extract section, variants
# () and (lvs), lines "resist (allm1)/metal1", "contact via1" to
# "contact via4" and "contact pc", in milliohm. The kit's
# parasitics/itf/sg13g2_typ.itf gives the same (RPSQ, RPV).
set metal1_sheet  0.110
set via_cut       9.0
set cont_cut      15.0

# Gate ring of one rfnmos PCell as drawn in build/layout/varactor.gds,
# in um. Every bar of the ring is 0.30 wide. The stack covers the outer
# bar (8.86 by 0.30) on Metal1 to Metal5, with one row of 18 cuts of
# 0.19 at 0.48 pitch on each via level. The fifteen fingers end on a
# GatPoly spine under each side bar, which takes 18 Cont cuts. The
# side span lies between the centre lines of the two side bars, the
# lead runs from the outer bar's centre line to the first cut, and the
# cut span from the first cut to the last.
set via_levels    4
set stack_cuts    18
set ring_width    0.30
set side_span     8.56
set lead          0.61
set side_cuts     18
set cut_span      7.66

# The side bars lead current from the outer bar to the Cont cuts. Every
# finger draws about the same current, because its own gate resistance
# in the RF form (near 69 ohm) is far above a 0.17 ohm step of ring
# between cuts, so both bars are treated as lines with evenly spread
# current. The outer bar is fed evenly by the stack and drained at
# both ends, r a/3 for each half of length a. A side bar is the lead
# to its first cut, then N evenly loaded cuts at pitch p, which add
# r p (N-1)(2N-1)/(6N). The far bar carries nothing because the two
# sides are alike. The Metal2 to Metal4 straps over the outer bar carry
# almost nothing along it, because a column of four cuts (36 ohm) is
# twenty times half the bar, and they are left out.
set line_r   [expr {$metal1_sheet / $ring_width}]
set pitch    [expr {$cut_span / ($side_cuts - 1)}]
set stack    [expr {$via_levels * $via_cut / $stack_cuts}]
set outer    [expr {$line_r * ($side_span / 2.0) / 3.0 / 2.0}]
set side     [expr {$line_r * $lead + $line_r * $pitch * ($side_cuts - 1) * (2 * $side_cuts - 1) / (6.0 * $side_cuts)}]
set hand     [expr {$stack + $outer + $side / 2.0}]
set hand_bank [expr {$hand / $cells}]

# Magic gives GatPoly no sheet resistance, so the fifteen gates of a
# PCell share one node, and it keeps a resistance of 15 ohm for each
# Cont cut. A side bar then becomes a ladder of cuts to that node,
# reduced here from the far end. It falls to the lead alone without
# the cuts.
proc ladder {rung step count} {
    if {$rung == 0.0} {
        return 0.0
    }
    set value $rung
    for {set k 1} {$k < $count} {incr k} {
        set value [expr {1.0 / (1.0 / $rung + 1.0 / ($step + $value))}]
    }
    return $value
}
proc lumped {rung} {
    global stack outer line_r lead pitch side_cuts
    expr {$stack + $outer + ($line_r * $lead + [ladder $rung [expr {$line_r * $pitch}] $side_cuts]) / 2.0}
}
set magic_view [lumped $cont_cut]
set metal_view [lumped 0.0]

proc compared {value expected} {
    format "extracted %6.3f ohm, hand %6.3f ohm, %+6.1f %%" $value $expected [expr {100.0 * ($value / $expected - 1.0)}]
}

# ---------------------------------------------------------------------
#  Extracted against hand
# ---------------------------------------------------------------------

# The hand figure leaves out the Metal5 plate and the pull of current
# toward the ends of the outer bar, a few percent each, and the
# extraction also holds the Cont cuts, about 10 % here. A bound of 30 %
# takes all of that and still fails on a factor of two either way.
test bank-3.1 {each PCell's gate wiring within 30 % of the hand figure} -body {
    puts [format "bank: hand figure per PCell %.3f ohm: vias %.3f, outer bar %.3f, side bars %.3f" \
        $hand $stack $outer [expr {$side / 2.0}]]
    set within {}
    foreach {node value} [dict get [::bank::figures [extraction] $per_cell $cells] cells] {
        puts "bank: PCell at $node: [compared $value $hand]"
        lappend within [expr {abs($value / $hand - 1.0) < 0.30}]
    }
    set within
} -result [lrepeat $cells 1]

test bank-3.2 {the bank's gate wiring within 30 % of the hand figure} -body {
    set value [dict get [::bank::figures [extraction] $per_cell $cells] bank]
    puts "bank: bank of $cells PCells: [compared $value $hand_bank]"
    expr {abs($value / $hand_bank - 1.0) < 0.30}
} -result 1

# Against the hand figure in the extraction's own terms, the fingers of
# a PCell on one node and the Cont cuts in series
test bank-3.3 {each PCell within 2 % of the hand figure with Magic's Cont cuts} -body {
    set within {}
    foreach {node value} [dict get [::bank::figures [extraction] $per_cell $cells] cells] {
        puts "bank: PCell at $node with Cont cuts: [compared $value $magic_view]"
        lappend within [expr {abs($value / $magic_view - 1.0) < 0.02}]
    }
    set within
} -result [lrepeat $cells 1]

# Magic takes the plate's current from one point of the Metal5, so the
# four stacks share about 0.02 ohm of it
test bank-3.4 {the bank within 5 % of the hand figure with Magic's Cont cuts} -body {
    set value [dict get [::bank::figures [extraction] $per_cell $cells] bank]
    set expected [expr {$magic_view / $cells}]
    puts "bank: bank with Cont cuts: [compared $value $expected]"
    expr {abs($value / $expected - 1.0) < 0.05}
} -result 1

# The RF form holds the gate contacts in its own gate resistance, so the
# extraction must add metal and vias alone. It lands a third above
# them, which is the Cont cuts counted a second time.
test bank-3.5 {the extraction adds no Cont cut to the gate wiring} -body {
    set worst 0.0
    foreach {node value} [dict get [::bank::figures [extraction] $per_cell $cells] cells] {
        set apart [expr {100.0 * ($value / $metal_view - 1.0)}]
        if {abs($apart) > abs($worst)} {
            set worst $apart
        }
    }
    ::listed::within bank-3.5 "extracted above metal and vias" $worst 5 %
} -result 1

test bank-3.6 {every listed miss ran} -body {
    ::listed::unmeasured
} -result {}

cleanupTests
