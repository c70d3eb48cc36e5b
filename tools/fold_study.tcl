#!/usr/bin/env tclsh
# =====================================================================
#  fold_study.tcl : VCO netlist with folded varactor banks, for studies
# =====================================================================

# Each bank's fingers become one sg13_lv_nmos with m set to the finger
# count, for
#   signoff sim signoff/vco.toml BENCH --schematic -D vco_schematic=OUTPUT
# The kit's device takes m, a project subcircuit must not. Core and bank
# are renamed, so that neither can be taken for the vco_core and
# varactor that the configuration lists. XCORE, XVP, XVN and the gate
# net G keep their names for the benches' probes.

set usage "usage: fold_study.tcl VCO_SCHEMATIC CORE_SCHEMATIC VARACTOR_SCHEMATIC OUTPUT"

source [file join [file dirname [info script]] script.tcl]

proc comment {line} {
    set line [string trim $line]
    return [expr {$line eq "" || [string index $line 0] eq "*"}]
}

# ---------------------------------------------------------------------
#  Netlist reader
# ---------------------------------------------------------------------

# Ports and body of the one subcircuit that the file must hold
proc subcircuit {path name} {
    regsub -all {\n\+} [slurp $path] " " text
    set found {}
    set open ""
    foreach line [split $text \n] {
        if {[comment $line]} {
            if {$open ne ""} {
                lappend body [string trim $line]
            }
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -nocase -- [lindex $words 0] {
            .subckt {
                if {$open ne "" || [llength $words] < 2} {
                    fail "$path: unexpected '[join $words]'"
                }
                set open [lindex $words 1]
                set ports [lrange $words 2 end]
                set body {}
            }
            .ends {
                if {$open eq "" || ([llength $words] > 1
                        && ![string equal -nocase [lindex $words 1] $open])} {
                    fail "$path: unexpected '[join $words]'"
                }
                lappend found $open [list $ports $body]
                set open ""
            }
            default {
                if {$open eq ""} {
                    fail "$path: '[join $words]' outside a subcircuit"
                }
                lappend body [string trim $line]
            }
        }
    }
    if {$open ne ""} {
        fail "$path: subcircuit $open has no .ends"
    }
    if {[llength $found] != 2 || ![string equal -nocase [lindex $found 0] $name]} {
        fail "$path must hold exactly one subcircuit, $name"
    }
    return [lindex $found 1]
}

# Line with the model of an instance renamed, or "" when the line is
# no instance of model from
proc rename {line from to} {
    if {![string match -nocase x* $line]} {
        return ""
    }
    foreach span [lreverse [regexp -all -inline -indices {\S+} $line]] {
        set word [string range $line {*}$span]
        if {[string first = $word] < 0} {
            if {![string equal -nocase $word $from]} {
                return ""
            }
            return [string replace $line {*}$span $to]
        }
    }
    return ""
}

proc instance {line} {
    return [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
}

proc cell {name ports body} {
    return [list ".subckt $name [join $ports]" {*}$body ".ends $name" ""]
}

# ---------------------------------------------------------------------
#  Inputs
# ---------------------------------------------------------------------

lassign [arguments $usage 4] top_path core_path bank_path output

lassign [subcircuit $top_path vco] top_ports top_body
lassign [subcircuit $core_path vco_core] core_ports core_body
lassign [subcircuit $bank_path varactor] bank_ports bank_body

# ---------------------------------------------------------------------
#  Bank
# ---------------------------------------------------------------------

# Fingers must agree in nets and in every parameter but m, whose
# values add up to the folded device's m.
set first ""
set count 0
set folded {}
foreach line $bank_body {
    if {[comment $line] || ![regexp -nocase {\ssg13_lv_nmos(\s|$)} $line]} {
        lappend folded $line
        continue
    }
    set words [regexp -all -inline {\S+} $line]
    if {![string match -nocase x* $line] || [llength $words] < 6
            || ![string equal -nocase [lindex $words 5] sg13_lv_nmos]} {
        fail "$bank_path: unparsed finger '$line'"
    }
    set params [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([^=]+)=([^=]+)$} [string tolower $word] -> key value] || [dict exists $params $key]} {
            fail "$bank_path: unparsed finger '$line'"
        }
        dict set params $key $value
    }
    foreach key {w l} {
        if {![dict exists $params $key]} {
            fail "$bank_path: finger '$line' has no $key"
        }
    }
    set copies [expr {[dict exists $params m] ? [dict get $params m] : 1}]
    if {![regexp {^[1-9][0-9]*$} $copies]} {
        fail "$bank_path: finger '$line' has m=$copies, not a whole number"
    }
    dict unset params m
    set nets [string tolower [lrange $words 1 4]]

    if {$first eq ""} {
        set first $line
        set first_nets $nets
        set first_params $params
        lappend folded @bank
    } else {
        set name [lindex $words 0]
        set reference [lindex $first 0]
        if {$nets ne $first_nets} {
            fail "$bank_path: finger $name sits on '$nets', $reference on '$first_nets'"
        }
        foreach key [lsort -unique [concat [dict keys $params] [dict keys $first_params]]] {
            set value [expr {[dict exists $params $key] ? [dict get $params $key] : "none"}]
            set expected [expr {[dict exists $first_params $key] ? [dict get $first_params $key] : "none"}]
            if {$value ne $expected} {
                fail "$bank_path: finger $name has $key=$value, $reference $key=$expected"
            }
        }
    }
    incr count $copies
}
if {$first eq ""} {
    fail "$bank_path: no sg13_lv_nmos finger in varactor"
}

if {![regsub -nocase {(\s)m=\S+} $first "\\1m=$count" device]} {
    set device "$first m=$count"
}
set at [lsearch -exact $folded @bank]
set folded [lreplace $folded $at $at "* bank, $count fingers as one device" $device]

# ---------------------------------------------------------------------
#  Core and top cell
# ---------------------------------------------------------------------

# Body lines with every instance of cell renamed, and the names of
# those instances
proc retarget {body cell renamed} {
    set lines {}
    set names {}
    foreach line $body {
        set changed [rename $line $cell $renamed]
        if {$changed ne ""} {
            lappend names [instance $line]
            set line $changed
        }
        lappend lines $line
    }
    return [list $lines $names]
}

lassign [retarget $core_body varactor varactor_folded] core banks
foreach name {xvp xvn} {
    if {$name ni $banks} {
        fail "$core_path has no [string toupper $name] instance of varactor"
    }
}

lassign [retarget $top_body vco_core vco_core_folded] top cores
if {"xcore" ni $cores} {
    fail "$top_path has no XCORE instance of vco_core"
}

# ---------------------------------------------------------------------
#  Output
# ---------------------------------------------------------------------

set rule "* [string repeat = 69]"
set lines [list $rule "*  [file tail $output] : VCO with folded varactor banks, study netlist" $rule \
    "* Generated by tools/fold_study.tcl from $top_path," \
    "* $core_path and $bank_path; not a signed-off netlist." ""]
lappend lines {*}[cell varactor_folded $bank_ports $folded]
lappend lines {*}[cell vco_core_folded $core_ports $core]
lappend lines {*}[cell vco $top_ports $top]

save $output $lines
