# =====================================================================
#  process.test : SG13G2 table against its sources
# =====================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root thesp]
package require thesp
source [file join $root benches limits.tcl]

# Corner parameters of the locked limits file as a dict of corner
# name to a dict of parameter values
proc corners {} {
    global root
    set result [dict create]
    foreach fields [::limits::tables [file join $root signoff vco.limits.toml] corner] {
        if {![dict exists $fields name] || ![dict exists $fields params]} {
            continue
        }
        foreach {- key value} [regexp -all -inline {(\w+)\s*=\s*([-+0-9.eE]+)} [dict get $fields params]] {
            dict set result [dict get $fields name] $key $value
        }
    }
    return $result
}

# ---------------------------------------------------------------------
#  Stack
# ---------------------------------------------------------------------

# 0.64 + 0.42 + 4 * (0.54 + 0.49) + 0.85 + 2.0 + 2.8
test process-1.1 {TopMetal2 height over the substrate} -body {
    format %.6f [::thesp::process::value h_tm2]
} -result 10.830000

test process-1.2 {metal and isolator thicknesses} -body {
    lmap name {t_tm2 t_tm1 t_iltm2} {::thesp::process::value $name}
} -result {3.0 2.0 2.8}

test process-1.3 {permittivities and TopVia2 resistance} -body {
    lmap name {eps_ox eps_si rtv2} {::thesp::process::value $name}
} -result {3.9 11.9 1.1}

test process-1.4 {inter-metal dielectric stated as SiO2} -body {
    dict get [::thesp::process::entry eps_ox] note
} -match glob -result "*SiO2*"

# ---------------------------------------------------------------------
#  Corner ranges
# ---------------------------------------------------------------------

test process-2.1 {limits file has three corners} -body {
    lsort [dict keys [corners]]
} -result {fast_cold slow_hot tt}

foreach name {rsh_tm2 rsh_tm1 rho_sub} {
    test process-2.2.$name "$name range and typical agree with the limits file" -body {
        set values {}
        dict for {corner parameters} [corners] {
            lappend values [dict get $parameters $name]
        }
        set locked [list [::tcl::mathfunc::min {*}$values] [::tcl::mathfunc::max {*}$values] \
            [dict get [corners] tt $name]]
        set table [concat [::thesp::process::range $name] [::thesp::process::value $name]]
        lmap a $locked b $table {expr {$a == $b}}
    } -result {1 1 1}
}

test process-2.3 {figure without a range} -body {
    ::thesp::process::range t_tm2
} -returnCodes error -result "thesp: process figure 't_tm2' has no range"

test process-2.4 {unknown figure} -body {
    ::thesp::process::value rsh_tm3
} -returnCodes error -result "thesp: no process figure named 'rsh_tm3'"

# ---------------------------------------------------------------------
#  Sources
# ---------------------------------------------------------------------

test process-3.1 {every figure has a unit and a source} -body {
    set missing {}
    dict for {name entry} $::thesp::process::table {
        if {[dict get $entry unit] eq "" || [dict get $entry source] eq ""} {
            lappend missing $name
        }
    }
    set missing
} -result {}

test process-3.2 {document citations carry a section} -body {
    set missing {}
    dict for {name entry} $::thesp::process::table {
        set source [dict get $entry source]
        if {[string match SG13G2* $source] && ![string match "*, section *" $source]} {
            lappend missing $name
        }
    }
    set missing
} -result {}

# ---------------------------------------------------------------------
#  Substrate depth
# ---------------------------------------------------------------------

foreach {label path} [list 4.1 [file join $root tests cases hand_1n0.par] \
                           4.2 [file join $root build thesp tank_1n0.par]] {
    test process-$label "h_sub is the depth of lowest Q for [file tail $path]" -body {
        set params [::thesp::params::read $path]
        set pairs {}
        for {set depth 10} {$depth <= 300} {incr depth 10} {
            lappend pairs $depth [dict get [::thesp::model::evaluate $params \
                -h_sub $depth -rho_sub 0.5 -freq 5e9] q]
        }
        expr {[::thesp::model::least $pairs] == [::thesp::process::value h_sub]}
    } -result 1
}

cleanupTests
