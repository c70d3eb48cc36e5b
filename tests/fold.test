# =====================================================================
#  fold.test : study netlist with folded varactor banks
# =====================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] thesp-fold-[pid]]
file delete -force $scratch
file mkdir $scratch

set cases     [file join $root tests cases]
set generator [file join $root tools fold_study.tcl]
set sizes     [file join $root vco sizes.txt]
set inputs    [dict create \
    top  [file join $root vco vco.spice] \
    core [file join $root vco vco_core.spice] \
    bank [file join $root vco varactor.spice]]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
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

proc size {key} {
    if {![regexp -line "^$key +(\\S+)$" [slurp $::sizes] -> value]} {
        error "sizes file has no line for $key"
    }
    return $value
}

# Folding run on the real inputs with some replaced, giving exit
# status, output and whether the netlist was written
proc fold {name args} {
    set paths [dict merge $::inputs $args]
    set output [file join $::scratch $name vco_folded.spice]
    file mkdir [file dirname $output]
    lassign [run tclsh $::generator {*}[dict values $paths] $output] status text
    return [list $status $text [file exists $output]]
}

proc case {name} {
    return [file join $::cases fold_$name.spice]
}

# Body lines of every subcircuit of a netlist, by lower-case name
proc cells {path} {
    set cells [dict create]
    set name ""
    foreach line [split [slurp $path] \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        switch -- [lindex $words 0] {
            .subckt {
                set name [lindex $words 1]
                dict set cells $name {}
            }
            .ends {
                set name ""
            }
            default {
                dict lappend cells $name $words
            }
        }
    }
    return $cells
}

# Instances of one model in a subcircuit, by instance name
proc calls {cells cell model} {
    set found [dict create]
    foreach words [dict get $cells $cell] {
        set positional [lsearch -all -inline -not $words *=*]
        if {[lindex $positional end] eq $model} {
            dict set found [lindex $words 0] $words
        }
    }
    return $found
}

# RF fingers below vco, each bank's as its parameters
proc banks {path} {
    set cells [cells $path]
    set banks {}
    dict for {core -} [calls $cells vco vco_core_folded] {
        dict for {bank -} [calls $cells vco_core_folded varactor_folded] {
            set fingers {}
            dict for {finger words} [calls $cells varactor_folded sg13_lv_nmos] {
                lappend fingers [lsearch -all -inline $words *=*]
            }
            lappend banks $core.$bank $fingers
        }
    }
    return $banks
}

# ---------------------------------------------------------------------
#  Folded netlist of the VCO
# ---------------------------------------------------------------------

set folded [file join $scratch real vco_folded.spice]

test fold-1.1 {each bank is one finger device with the sizes file's count and sizes} -body {
    lassign [fold real] status text
    if {$status} {
        error $text
    }
    set finger "w=[size finger_w]u l=[size finger_l]u ng=1 m=[size fingers] rfmode=1"
    set expected [list xcore.xvp [list $finger] xcore.xvn [list $finger]]
    set found [banks $folded]
    expr {$found eq $expected ? "same" : "folded {$found}, sizes file {$expected}"}
} -result same

test fold-1.2 {the bank keeps its coupling MIM and bias resistor} -body {
    set cells [cells $folded]
    list [dict keys [calls $cells varactor_folded cap_cmim]] [dict keys [calls $cells varactor_folded rhigh]] \
        [lindex [dict get $cells varactor_folded] 0]
} -result {xc1 xr1 {xc1 out g cap_cmim w=70u l=70u}}

test fold-1.3 {probed names stay: XCORE, TAIL, XVP and XVN, and the gate net G} -body {
    set cells [cells $folded]
    set tail [lsearch -all -inline [dict get $cells vco_core_folded] {xq* * tail *}]
    set gate [lindex [dict get [calls $cells varactor_folded sg13_lv_nmos] xm1] 2]
    list [dict keys [calls $cells vco vco_core_folded]] [llength $tail] \
        [dict keys [calls $cells vco_core_folded varactor_folded]] $gate
} -result {xcore 2 {xvp xvn} g}

test fold-1.4 {only renamed cells, so none clashes with the configuration's own} -body {
    dict keys [cells $folded]
} -result {varactor_folded vco_core_folded vco}

test fold-1.5 {the signed-off netlists are left unfolded} -body {
    llength [regexp -all -line -inline {sg13_lv_nmos .* rfmode=1$} [slurp [dict get $inputs bank]]]
} -result 90

# ---------------------------------------------------------------------
#  Small banks
# ---------------------------------------------------------------------

test fold-2.1 {four like fingers fold to m=4, a comment naming the model is no finger} -body {
    fold four bank [case bank]
    banks [file join $scratch four vco_folded.spice]
} -result {xcore.xvp {{w=8u l=0.13u ng=1 m=4 rfmode=1}} xcore.xvn {{w=8u l=0.13u ng=1 m=4 rfmode=1}}}

test fold-2.2 {a finger of m=2 counts twice} -body {
    fold copies bank [case copies]
    banks [file join $scratch copies vco_folded.spice]
} -result {xcore.xvp {{w=8u l=0.13u ng=1 m=5 rfmode=1}} xcore.xvn {{w=8u l=0.13u ng=1 m=5 rfmode=1}}}

test fold-2.3 {a wider first finger fails} -body {
    fold wide_first bank [case wide_first]
} -match glob -result {1 {fold_study: *fold_wide_first.spice: finger XM2 has w=8u, XM1 w=12u} 0}

test fold-2.4 {a wider last finger fails} -body {
    fold wide_last bank [case wide_last]
} -match glob -result {1 {fold_study: *fold_wide_last.spice: finger XM4 has w=12u, XM1 w=8u} 0}

test fold-2.5 {a longer finger fails} -body {
    fold long bank [case long]
} -match glob -result {1 {fold_study: *fold_long.spice: finger XM3 has l=0.26u, XM1 l=0.13u} 0}

test fold-2.6 {a finger of two gates fails} -body {
    fold ng bank [case ng]
} -match glob -result {1 {fold_study: *fold_ng.spice: finger XM2 has ng=2, XM1 ng=1} 0}

test fold-2.7 {a finger not in RF mode fails} -body {
    fold rfmode bank [case rfmode]
} -match glob -result {1 {fold_study: *fold_rfmode.spice: finger XM3 has rfmode=none, XM1 rfmode=1} 0}

test fold-2.8 {a finger on other nets fails} -body {
    fold nets bank [case nets]
} -match glob -result {1 {fold_study: *fold_nets.spice: finger XM2 sits on 'vtune g vtune vb', XM1 on 'vtune g vtune vss'} 0}

test fold-2.9 {a bank without fingers fails} -body {
    fold empty bank [case empty]
} -match glob -result {1 {fold_study: *fold_empty.spice: no sg13_lv_nmos finger in varactor} 0}

# ---------------------------------------------------------------------
#  Missing and garbled inputs
# ---------------------------------------------------------------------

test fold-3.1 {a missing bank fails} -body {
    fold no_bank bank [file join $scratch none.spice]
} -match glob -result {1 {fold_study: '*none.spice' not found} 0}

test fold-3.2 {a missing core fails} -body {
    fold no_core core [file join $scratch none.spice]
} -match glob -result {1 {fold_study: '*none.spice' not found} 0}

test fold-3.3 {a missing top cell fails} -body {
    fold no_top top [file join $scratch none.spice]
} -match glob -result {1 {fold_study: '*none.spice' not found} 0}

test fold-3.4 {a finger with a cut-off parameter fails} -body {
    fold garbled bank [case garbled]
} -match glob -result {1 {fold_study: *fold_garbled.spice: unparsed finger 'XM3 *'} 0}

test fold-3.5 {a bank without .ends fails} -body {
    fold truncated bank [case truncated]
} -match glob -result {1 {fold_study: *fold_truncated.spice: subcircuit varactor has no .ends} 0}

test fold-3.6 {a bank file that holds the core fails} -body {
    fold swapped bank [dict get $inputs core]
} -match glob -result {1 {fold_study: *vco_core.spice must hold exactly one subcircuit, varactor} 0}

test fold-3.7 {a core without XVN fails} -body {
    fold one_bank core [case core_one_bank]
} -match glob -result {1 {fold_study: *fold_core_one_bank.spice has no XVN instance of varactor} 0}

test fold-3.8 {a top cell without XCORE fails} -body {
    fold coreless top [file join $cases top vco_coreless.spice]
} -match glob -result {1 {fold_study: *vco_coreless.spice has no XCORE instance of vco_core} 0}

test fold-3.9 {an output in a missing folder fails and leaves no part file} -body {
    set output [file join $scratch absent vco_folded.spice]
    lassign [run tclsh $generator {*}[dict values $inputs] $output] status text
    list $status [string match "fold_study: cannot write*" $text] [glob -nocomplain [file join $scratch absent *]]
} -result {1 1 {}}

test fold-3.10 {a wrong argument count fails} -body {
    run tclsh $generator [dict get $inputs top]
} -result {1 {usage: fold_study.tcl VCO_SCHEMATIC CORE_SCHEMATIC VARACTOR_SCHEMATIC OUTPUT}}

file delete -force $scratch
cleanupTests
