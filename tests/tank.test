# =====================================================================
#  tank.test : tank bench post script, Q, f0 and pick
# =====================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set post_script [file join $root benches tank_post.tcl]
source $post_script

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] thesp-tank-[pid]]
file delete -force $scratch
file mkdir $scratch

set pi [expr {acos(-1.0)}]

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

proc close_to {expected actual bound} {
    expr {[string is double -strict $actual] && abs($actual - $expected) <= $bound * abs($expected)}
}

# Message of a failing script, or "no error"
proc refusal {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# ---------------------------------------------------------------------
#  Parallel RLC
# ---------------------------------------------------------------------

proc resonant_frequency {l c} {
    expr {1.0 / (2.0 * $::pi * sqrt($l * $c))}
}

proc shunt_resistance {q l c} {
    expr {$q * sqrt($l / $c)}
}

# Frequencies and exact |Z| of a parallel RLC on the deck's grid
proc rlc_sweep {r l c {start 3e9} {stop 8e9} {count 2001}} {
    set frequencies {}
    set magnitudes {}
    for {set index 0} {$index < $count} {incr index} {
        set frequency [expr {$start + ($stop - $start) * $index / ($count - 1.0)}]
        set omega [expr {2.0 * $::pi * $frequency}]
        lappend frequencies $frequency
        lappend magnitudes [expr {1.0 / sqrt(1.0 / ($r * $r) + ($omega * $c - 1.0 / ($omega * $l)) ** 2)}]
    }
    return [list $frequencies $magnitudes]
}

# Rows of tank.dat for one VTUNE point
proc rows {vtune sweep} {
    lassign $sweep frequencies magnitudes
    set lines {}
    foreach frequency $frequencies magnitude $magnitudes {
        lappend lines [format " %.10e  %.10e  %.10e " $frequency $vtune $magnitude]
    }
    return [join $lines \n]\n
}

# Parallel RLC whose lower (side -1) or upper (side 1) 3 dB frequency
# lies at edge, for a given Q and L
proc rlc_with_edge {side edge q l} {
    set ratio [expr {sqrt(1.0 + 1.0 / (4.0 * $q * $q)) + $side / (2.0 * $q)}]
    set f0 [expr {$edge / $ratio}]
    set c [expr {1.0 / ((2.0 * $::pi * $f0) ** 2 * $l)}]
    return [list [shunt_resistance $q $l $c] $l $c]
}

# ---------------------------------------------------------------------
#  Script runs
# ---------------------------------------------------------------------

# Run folder holding tank.dat with text
proc folder {name text} {
    set path [file join $::scratch $name]
    save [file join $path tank.dat] $text
    return $path
}

# Exit status, stdout and stderr of the post script, with SIGNOFF_DIR
# set to the argument or, without one, unset
proc post {args} {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    if {[llength $args]} {
        set ::env(SIGNOFF_DIR) [lindex $args 0]
    }
    set errors [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] $::post_script 2>$errors} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    return [list $status $output [slurp $errors]]
}

# Lines of the form name = number
proc figures {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            lappend found $name $value
        }
    }
    return $found
}

# Exit status, whether stderr matches pattern, and the figures printed
proc refused {run pattern} {
    lassign $run status output errors
    list $status [regexp -- $pattern $errors] [figures $output]
}

set l_tank 1e-9
set c_tank 1e-12
set f0_tank [resonant_frequency $l_tank $c_tank]

# ---------------------------------------------------------------------
#  Bandwidth of a parallel RLC
# ---------------------------------------------------------------------

test tank-1.1 {Q 8: Q within 1 % and f0 within 0.1 %} -body {
    set sweep [rlc_sweep [shunt_resistance 8 $l_tank $c_tank] $l_tank $c_tank]
    lassign [::tank::resonance {*}$sweep] f0 bandwidth q
    list [close_to 8 $q 0.01] [close_to $f0_tank $f0 1e-3]
} -result {1 1}

test tank-1.2 {Q 20 at another f0: Q within 1 % and f0 within 0.1 %} -body {
    set l 0.8e-9
    set c 1.3e-12
    set sweep [rlc_sweep [shunt_resistance 20 $l $c] $l $c]
    lassign [::tank::resonance {*}$sweep] f0 bandwidth q
    list [close_to 20 $q 0.01] [close_to [resonant_frequency $l $c] $f0 1e-3]
} -result {1 1}

test tank-1.3 {Q 12 from ngspice through the script, nearest point below 5 GHz} -body {
    set run_folder [file join $scratch ngspice]
    file mkdir $run_folder
    set r [shunt_resistance 12 $l_tank 1.02e-12]
    save [file join $run_folder rlc.sp] [join [list \
        "Parallel RLC tuned by a parameter" \
        ".param vtune=0" \
        "R1 a 0 $r" \
        "L1 a 0 1n" \
        "C1 a 0 {1.1p - 0.4p * vtune}" \
        "IDRV 0 a dc 0 ac 1" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "foreach vtune_volts 0.2 0.4" \
        "  alterparam vtune = \$vtune_volts" \
        "  reset" \
        "  ac lin 2001 3g 8g" \
        "  let zdiff = mag(v(a))" \
        "  let vtune_column = zdiff * 0 + \$vtune_volts" \
        "  wrdata tank.dat vtune_column zdiff" \
        "  set appendwrite" \
        "  destroy" \
        "end" \
        ".endc" \
        ".end"] \n]\n
    set here [pwd]
    cd $run_folder
    try {
        exec ngspice -b rlc.sp >& ngspice.log
    } finally {
        cd $here
    }
    lassign [post $run_folder] status output
    set found [figures $output]
    list $status [dict keys $found] [close_to 12 [dict get $found q] 0.01] \
        [close_to [expr {[resonant_frequency $l_tank 1.02e-12] / 1e9}] [dict get $found f0] 1e-3] \
        [regexp {picked VTUNE 0.200 V} $output]
} -result {0 {q f0} 1 1 1}

# ---------------------------------------------------------------------
#  Pick nearest 5 GHz
# ---------------------------------------------------------------------

test tank-2.1 {nearer point first, below 5 GHz} -body {
    lindex [::tank::nearest {{0.3 4.97e9 10} {0.4 5.10e9 11}}] 0
} -result 0.3

test tank-2.2 {nearer point last, below 5 GHz} -body {
    lindex [::tank::nearest {{0.3 4.80e9 10} {0.4 4.97e9 11}}] 0
} -result 0.4

test tank-2.3 {nearer point first, above 5 GHz} -body {
    lindex [::tank::nearest {{0.3 5.02e9 10} {0.4 5.20e9 11}}] 0
} -result 0.3

test tank-2.4 {nearer point last, above 5 GHz} -body {
    lindex [::tank::nearest {{0.3 4.90e9 10} {0.4 5.02e9 11}}] 0
} -result 0.4

test tank-2.5 {a tie goes to the lower VTUNE in both orders} -body {
    list [lindex [::tank::nearest {{0.3 4.75e9 10} {0.4 5.25e9 11}}] 0] \
        [lindex [::tank::nearest {{0.4 5.25e9 11} {0.3 4.75e9 10}}] 0]
} -result {0.3 0.3}

test tank-2.6 {just past a tie the nearer point wins} -body {
    lindex [::tank::nearest {{0.3 4.75e9 10} {0.4 5.2499e9 11}}] 0
} -result 0.4

test tank-2.7 {no point to pick from} -body {
    refusal {::tank::nearest {}}
} -result {no VTUNE point to pick from}

test tank-2.8 {script prints exactly q and f0 of the point nearest 5 GHz, above it} -body {
    set text ""
    foreach {vtune c} {0.0 1.2e-12 0.5 0.99e-12 1.0 0.8e-12} {
        append text [rows $vtune [rlc_sweep [shunt_resistance 10 $l_tank $c] $l_tank $c]]
    }
    lassign [post [folder pick $text]] status output errors
    set found [figures $output]
    list $status $errors [dict keys $found] [close_to 10 [dict get $found q] 0.01] \
        [close_to [expr {[resonant_frequency $l_tank 0.99e-12] / 1e9}] [dict get $found f0] 1e-3] \
        [regexp {picked VTUNE 0.500 V} $output]
} -result {0 {} {q f0} 1 1 1}

# ---------------------------------------------------------------------
#  Failures
# ---------------------------------------------------------------------

set good [rows 0.6 [rlc_sweep [shunt_resistance 10 $l_tank $c_tank] $l_tank $c_tank]]

test tank-3.1 {SIGNOFF_DIR unset} -body {
    refused [post] {SIGNOFF_DIR is not set}
} -result {1 1 {}}

test tank-3.2 {SIGNOFF_DIR empty} -body {
    refused [post ""] {SIGNOFF_DIR is not set}
} -result {1 1 {}}

test tank-3.3 {run folder without tank.dat} -body {
    set run_folder [file join $scratch bare]
    file mkdir $run_folder
    refused [post $run_folder] {tank.dat: no such file}
} -result {1 1 {}}

test tank-3.4 {empty tank.dat} -body {
    refused [post [folder empty ""]] {tank.dat: no data rows}
} -result {1 1 {}}

test tank-3.5 {|Z| that is no number} -body {
    refused [post [folder word "$good 5.0e9 0.6 abc\n"]] {\|Z\| is not a finite number: 'abc'}
} -result {1 1 {}}

test tank-3.6 {|Z| that is nan} -body {
    refused [post [folder nan "$good 8.1e9 0.6 nan\n"]] {tank.dat:\d+: \|Z\| is not a finite number: 'nan'}
} -result {1 1 {}}

test tank-3.7 {row with two fields} -body {
    refused [post [folder short "$good 8.1e9 0.6\n"]] {expected frequency, VTUNE and \|Z\|}
} -result {1 1 {}}

test tank-3.8 {sweep cut short} -body {
    set cut [join [lrange [split [string trim $good \n] \n] 0 end-5] \n]\n
    refused [post [folder cut "$good[string map {" 6.0000000000e-01 " " 7.0000000000e-01 "} $cut]"]] \
        {sweeps differ in length}
} -result {1 1 {}}

test tank-3.9 {VTUNE point in two separate sweeps} -body {
    set other [rows 0.7 [rlc_sweep [shunt_resistance 10 $l_tank $c_tank] $l_tank $c_tank]]
    refused [post [folder twice $good$other$good]] {VTUNE 0.6 appears in two separate sweeps}
} -result {1 1 {}}

test tank-3.10 {frequency that does not rise} -body {
    refused [post [folder falling "$good 7.0e9 0.6 1.0\n"]] {frequency does not rise}
} -result {1 1 {}}

test tank-3.11 {peak on the first point, beside a good sweep} -body {
    set c [expr {1.0 / ((2.0 * $pi * 2.5e9) ** 2 * $l_tank)}]
    set low [rows 0.0 [rlc_sweep [shunt_resistance 10 $l_tank $c] $l_tank $c]]
    refused [post [folder first $low$good]] {VTUNE 0.0 V: peak of \|Z\| at the sweep's edge \(3 GHz\)}
} -result {1 1 {}}

test tank-3.12 {peak on the last point} -body {
    set c [expr {1.0 / ((2.0 * $pi * 9e9) ** 2 * $l_tank)}]
    set high [rows 1.2 [rlc_sweep [shunt_resistance 10 $l_tank $c] $l_tank $c]]
    refused [post [folder last $good$high]] {VTUNE 1.2 V: peak of \|Z\| at the sweep's edge \(8 GHz\)}
} -result {1 1 {}}

test tank-3.13 {|Z| never falls 3 dB on the low side} -body {
    set c [expr {1.0 / ((2.0 * $pi * 3.3e9) ** 2 * $l_tank)}]
    set wide [rows 0.0 [rlc_sweep [shunt_resistance 3 $l_tank $c] $l_tank $c]]
    refused [post [folder low_side $wide]] {never falls 3 dB below its peak at [0-9.]+ GHz on the low side}
} -result {1 1 {}}

test tank-3.14 {|Z| never falls 3 dB on the high side} -body {
    set c [expr {1.0 / ((2.0 * $pi * 7.5e9) ** 2 * $l_tank)}]
    set wide [rows 1.2 [rlc_sweep [shunt_resistance 3 $l_tank $c] $l_tank $c]]
    refused [post [folder high_side $wide]] {never falls 3 dB below its peak at [0-9.]+ GHz on the high side}
} -result {1 1 {}}

# ---------------------------------------------------------------------
#  Limits
# ---------------------------------------------------------------------

# The deck's grid has a 2.5 MHz step, so 1 MHz inside or outside
# either end of the sweep is within the first or last interval.

test tank-4.1 {lower 3 dB frequency just inside the sweep} -body {
    set sweep [rlc_sweep {*}[rlc_with_edge -1 3.001e9 10 $l_tank]]
    lassign [::tank::resonance {*}$sweep] f0 bandwidth q
    close_to 10 $q 0.01
} -result 1

test tank-4.2 {lower 3 dB frequency just outside the sweep} -body {
    set sweep [rlc_sweep {*}[rlc_with_edge -1 2.999e9 10 $l_tank]]
    refusal {::tank::resonance {*}$sweep}
} -match regexp -result {never falls 3 dB below its peak at [0-9.]+ GHz on the low side}

test tank-4.3 {upper 3 dB frequency just inside the sweep} -body {
    set sweep [rlc_sweep {*}[rlc_with_edge 1 7.999e9 10 $l_tank]]
    lassign [::tank::resonance {*}$sweep] f0 bandwidth q
    close_to 10 $q 0.01
} -result 1

test tank-4.4 {upper 3 dB frequency just outside the sweep} -body {
    set sweep [rlc_sweep {*}[rlc_with_edge 1 8.001e9 10 $l_tank]]
    refusal {::tank::resonance {*}$sweep}
} -match regexp -result {never falls 3 dB below its peak at [0-9.]+ GHz on the high side}

test tank-4.5 {peak one point inside either edge} -body {
    list [llength [::tank::resonance {1e9 2e9 3e9 4e9 5e9} {0.2 1.0 0.6 0.3 0.1}]] \
        [llength [::tank::resonance {1e9 2e9 3e9 4e9 5e9} {0.1 0.3 0.6 1.0 0.2}]]
} -result {4 4}

test tank-4.6 {peak on either edge} -body {
    list [refusal {::tank::resonance {1e9 2e9 3e9 4e9 5e9} {1.0 0.9 0.6 0.3 0.1}}] \
        [refusal {::tank::resonance {1e9 2e9 3e9 4e9 5e9} {0.1 0.3 0.6 0.9 1.0}}]
} -result {{sweep: peak of |Z| at the sweep's edge (1 GHz), so f0 lies outside the sweep} {sweep: peak of |Z| at the sweep's edge (5 GHz), so f0 lies outside the sweep}}

test tank-4.7 {peak too sharp for an uneven step} -body {
    refusal {::tank::resonance {1e9 2e9 2.001e9 3e9} {0.99 1.0 0.9 0.0}}
} -result {sweep: peak at 2 GHz is too sharp for the sweep's step}

file delete -force $scratch
cleanupTests
