# =====================================================================
#  hbt_wiring.test : HBT pin wiring resistors in a netlist copy
# =====================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] thesp-hbt-[pid]]
file delete -force $scratch
file mkdir $scratch

set tool  [file join $root tools hbt_wiring.tcl]
set cases [file join $root tests cases]
set pair  [file join $cases hbt_pair.spice]

# Unequal on every pin, so that a value on the wrong pin or device shows
set values {OUTP {c 1.5 b 25.0 e 0.41} OUTN {c 2.5 b 38.3 e 0.52}}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc save {path text} {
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

proc wire {netlist {resistances ""} {name out.spice}} {
    if {$resistances eq ""} {
        set resistances $::values
    }
    set output [file join $::scratch $name]
    file delete $output
    lassign [run tclsh $::tool $netlist $resistances $output] status message
    if {$status != 0} {
        return [list $status $message]
    }
    return [list 0 [slurp $output]]
}

# Device line and its resistors, as {instance {c b e} {pin {net ohms}}}
proc pins {text instance} {
    set found {}
    set resistors [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq $instance} {
            set found [lrange $words 1 3]
        }
        if {[regexp "^Rhbt_${instance}_(\[cbe\])\$" [lindex $words 0] -> pin]} {
            dict set resistors $pin [list [lindex $words 1] [lindex $words 3]]
        }
    }
    return [list $found $resistors]
}

# Pair case with its two npn13G2 calls in the other order
proc swapped {} {
    set lines [split [slurp $::pair] \n]
    set q2 [lsearch -glob $lines {Xxcore_Q2 *}]
    set q1 [lsearch -glob $lines {Xxcore_Q1 *}]
    set moved [concat [list [lindex $lines $q1]] [lrange $lines $q2 [expr {$q1 - 1}]]]
    set lines [lreplace $lines $q2 $q1 {*}$moved]
    return [save [file join $::scratch swapped.spice] [join $lines \n]]
}

# ---------------------------------------------------------------------
#  Placement
# ---------------------------------------------------------------------

test hbt-1.1 {each device's resistors sit on its own pins, by collector net} -body {
    lassign [wire $pair] status text
    list $status [pins $text Xxcore_Q1] [pins $text Xxcore_Q2]
} -result [list 0 \
    {{Xxcore_Q1_c Xxcore_Q1_b Xxcore_Q1_e} {c {OUTP 1.5} b {OUTN 25.0} e {xcore_tail 0.41}}} \
    {{Xxcore_Q2_c Xxcore_Q2_b Xxcore_Q2_e} {c {OUTN 2.5} b {OUTP 38.3} e {xcore_tail 0.52}}}]

test hbt-1.2 {the other order of the instances gives the same pins} -body {
    lassign [wire [swapped]] status text
    list $status [pins $text Xxcore_Q1] [pins $text Xxcore_Q2]
} -result [list 0 \
    {{Xxcore_Q1_c Xxcore_Q1_b Xxcore_Q1_e} {c {OUTP 1.5} b {OUTN 25.0} e {xcore_tail 0.41}}} \
    {{Xxcore_Q2_c Xxcore_Q2_b Xxcore_Q2_e} {c {OUTN 2.5} b {OUTP 38.3} e {xcore_tail 0.52}}}]

test hbt-1.3 {the substrate pin, the parameters and every other line are kept} -body {
    lassign [wire $pair] status text
    set kept {}
    foreach line [split $text \n] {
        if {[string match {Xxcore_Q*} $line]} {
            lappend kept [lrange $line 4 end]
        } elseif {[string match {R*} $line] || [string match {C*} $line] || [string match {Xxcore_0 *} $line]} {
            lappend kept [lindex $line 0]
        }
    }
    list $status $kept
} -result {0 {Xxcore_0 Rw2810 {VSS npn13g2 nx=1} Rhbt_Xxcore_Q2_c Rhbt_Xxcore_Q2_b Rhbt_Xxcore_Q2_e {VSS npn13g2 nx=1} Rhbt_Xxcore_Q1_c Rhbt_Xxcore_Q1_b Rhbt_Xxcore_Q1_e C0}}

test hbt-1.4 {collector nets match in any case, as SPICE names do} -body {
    lassign [wire $pair {outp {c 1.5 b 25.0 e 0.41} Outn {c 2.5 b 38.3 e 0.52}}] status text
    list $status [lindex [pins $text Xxcore_Q1] 1] [lindex [pins $text Xxcore_Q2] 1]
} -result {0 {c {OUTP 1.5} b {OUTN 25.0} e {xcore_tail 0.41}} {c {OUTN 2.5} b {OUTP 38.3} e {xcore_tail 0.52}}}

# ---------------------------------------------------------------------
#  Refusals
# ---------------------------------------------------------------------

test hbt-2.1 {a missing netlist fails} -body {
    wire [file join $scratch nothing.spice]
} -match glob -result {1 {*nothing.spice' not found}}

test hbt-2.2 {an npn13G2 call without its pins fails} -body {
    wire [file join $cases hbt_garbled.spice]
} -match glob -result {1 {*npn13G2 call without collector, base, emitter and substrate*}}

test hbt-2.3 {one npn13G2 alone fails} -body {
    wire [file join $cases hbt_single.spice]
} -match glob -result {1 {*holds 1 npn13G2 instances, not 2}}

test hbt-2.4 {a third npn13G2 fails} -body {
    set text [slurp $pair]
    regsub {(\nC0 )} $text "\nXxcore_Q3 OUTP OUTN xcore_tail VSS npn13g2 nx=1\\1" text
    wire [save [file join $scratch three.spice] $text]
} -match glob -result {1 {*holds 3 npn13G2 instances, not 2}}

test hbt-2.5 {a collector net without resistances fails} -body {
    wire $pair {OUTP {c 1.5 b 25.0 e 0.41} OUTX {c 2.5 b 38.3 e 0.52}}
} -match glob -result {1 {*Xxcore_Q2 has collector 'OUTN', for which no resistances are given}}

test hbt-2.6 {resistances without a pin, not above zero, garbled or twice for one net fail} -body {
    list [wire $pair {OUTP {c 1.5 b 25.0} OUTN {c 2.5 b 38.3 e 0.52}}] \
        [wire $pair {OUTP {c 1.5 b 25.0 e 0} OUTN {c 2.5 b 38.3 e 0.52}}] \
        [wire $pair {OUTP {c 1.5 b 25.0 e 0.41} OUTN {c 2.5 b 38,3 e 0.52}}] \
        [wire $pair {OUTP {c 1.5 b 25.0 e 0.41} outp {c 2.5 b 38.3 e 0.52}}]
} -match glob -result {{1 {*OUTP must give c, b and e*}} {1 {*OUTP e must be a positive*}} {1 {*OUTN b must be a positive*}} {1 {*name one collector net twice*}}}

file delete -force $scratch
cleanupTests
