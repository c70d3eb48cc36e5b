# =====================================================================
#  paper.test : inductor paper's structures, closed form and ngspice
# =====================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root thesp]
package require thesp
source [file join $root tests listed.tcl]

set fixture [file join $root tests fixtures paper_tables.txt]
set thesp [file join $root bin thesp]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] thesp-paper-[pid]]
file delete -force $scratch
file mkdir $scratch

# Cases whose closed form and ngspice part by more than the limits,
# such as paper-5.A4.parallel; none at present
::listed::names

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

# Fixture copy with one substitution on the line of a structure
proc altered {name structure from to} {
    global fixture scratch
    set lines {}
    foreach line [split [slurp $fixture] \n] {
        if {[regexp {^\S+} $line] && [regexp -inline {^\S+} $line] eq $structure} {
            set line [regsub $from $line $to]
        }
        lappend lines $line
    }
    return [save [file join $scratch $name.txt] [join $lines \n]]
}

# Message of a failing script, or "no error"
proc refusal {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

set table [::thesp::paper::read $fixture]
set a1 [dict get $table A1]

# ---------------------------------------------------------------------
#  Fixture
# ---------------------------------------------------------------------

test paper-1.1 {fixture holds the ten structures in table order} -body {
    dict keys $table
} -result {A1 A3 A4 A5 A6 B1 B2 B3 B4 B6}

test paper-1.2 {A1 read in SI units} -body {
    dict with a1 {}
    list [close_to 6.86e-9 $l 1e-12] [close_to 49.88 $r 1e-12] [close_to 67.28e-15 $c0 1e-12] \
        [close_to 59.95 $r1 1e-12] [close_to 97.2 $r2 1e-12] [close_to 236e-15 $c1 1e-12] \
        [close_to 223e-15 $c2 1e-12] [close_to 2e9 $fr 1e-12] [close_to 0.91 $q 1e-12]
} -result {1 1 1 1 1 1 1 1 1}

test paper-1.3 {B6 is the last row of table 2} -body {
    set b6 [dict get $table B6]
    list [close_to 8.61e-9 [dict get $b6 l] 1e-12] [close_to 306e-15 [dict get $b6 c2] 1e-12] \
        [close_to 1.27 [dict get $b6 q] 1e-12]
} -result {1 1 1}

test paper-1.4 {missing fixture fails} -body {
    refusal {::thesp::paper::read [file join $scratch none.txt]}
} -match glob -result {thesp: cannot read paper table *none.txt*}

test paper-1.5 {non-numeric value fails} -body {
    refusal {::thesp::paper::read [altered letters A4 {6\.78} 6.7x]}
} -match glob -result {*line * C0_fF of A4 is not a positive number: '6.7x'}

test paper-1.6 {missing value fails} -body {
    refusal {::thesp::paper::read [altered short B2 {\s+97\.45} ""]}
} -match glob -result {*line *: 9 fields, 10 expected}

test paper-1.7 {missing structure fails} -body {
    refusal {::thesp::paper::read [altered dropped A5 {^A5.*$} "# A5 removed"]}
} -result "thesp: paper table '[file join $scratch dropped.txt]' lacks structure A5"

test paper-1.8 {garbled header fails} -body {
    refusal {::thesp::paper::read [altered header structure {C0_fF} C0_pF]}
} -match glob -result {*line 9: header is not 'structure L_nH *'}

test paper-1.9 {structure given twice fails} -body {
    refusal {::thesp::paper::read [altered twice B3 {^B3} B2]}
} -match glob -result {*structure B2 given twice}

test paper-1.10 {zero value fails} -body {
    refusal {::thesp::paper::read [altered zero B1 {78\.47} 0]}
} -match glob -result {*R_ohm of B1 is not a positive number: '0'}

test paper-1.11 {unknown structure fails} -body {
    refusal {::thesp::paper::read [altered unknown A6 {^A6} A2]}
} -match glob -result {*unknown structure 'A2'}

test paper-1.12 {empty fixture fails} -body {
    refusal {::thesp::paper::read [save [file join $scratch empty.txt] ""]}
} -match glob -result {*has no header}

test paper-1.13 {not-a-number value fails} -body {
    refusal {::thesp::paper::read [altered nan A3 {4\.98} NaN]}
} -match glob -result {*L_nH of A3 is not a positive number: 'NaN'}

# ---------------------------------------------------------------------
#  Closed form against a hand calculation
# ---------------------------------------------------------------------

# A1 at 1 GHz, worked as complex impedances outside Tcl:
#   Y = 1/(R + jwL) + jwC0 + Yb
#   series reading    Yb = 1/(R1 + 1/(jwC1))
#   parallel reading  Yb = 1/R1 + jwC1
test paper-2.1 {A1 Y11 at 1 GHz, series reading} -body {
    lassign [::thesp::paper::y11 $a1 1e9 series] real imaginary
    list [close_to 0.011608392752 $real 1e-9] [close_to -0.008024172548 $imaginary 1e-9] \
        [close_to 0.691238892383 [::thesp::paper::quality $a1 1e9 series] 1e-9]
} -result {1 1 1}

test paper-2.2 {A1 Y11 at 1 GHz, parallel reading} -body {
    lassign [::thesp::paper::y11 $a1 1e9 parallel] real imaginary
    list [close_to 0.028158175948 $real 1e-9] [close_to -0.008012546410 $imaginary 1e-9] \
        [close_to 0.284554881134 [::thesp::paper::quality $a1 1e9 parallel] 1e-9]
} -result {1 1 1}

test paper-2.3 {port 2 branch takes no part with port 2 grounded} -body {
    set changed [dict merge $a1 {r2 1.0 c2 1e-12}]
    list [expr {[::thesp::paper::y11 $changed 1e9 series] eq [::thesp::paper::y11 $a1 1e9 series]}] \
        [expr {[::thesp::paper::y11 $changed 1e9 parallel] eq [::thesp::paper::y11 $a1 1e9 parallel]}]
} -result {1 1}

test paper-2.4 {LC resonance of A1 against 1/(2 pi sqrt(L (C0 + C1)))} -body {
    close_to 3.489282948e9 [::thesp::paper::lc $a1] 1e-9
} -result 1

test paper-2.5 {Im(Y11) changes sign at the zero} -body {
    set result {}
    foreach reading {series parallel} {
        set zero [::thesp::paper::zero $a1 $reading]
        lappend result [expr {[lindex [::thesp::paper::y11 $a1 [expr {$zero * 0.999}] $reading] 1] < 0}] \
            [expr {[lindex [::thesp::paper::y11 $a1 [expr {$zero * 1.001}] $reading] 1] > 0}]
    }
    set result
} -result {1 1 1 1}

test paper-2.6 {peak Q exceeds Q on either side of it} -body {
    set result {}
    foreach reading {series parallel} {
        set peak [::thesp::paper::peak $a1 $reading]
        set freq [dict get $peak freq]
        lappend result \
            [expr {[dict get $peak q] > [::thesp::paper::quality $a1 [expr {$freq * 0.99}] $reading]}] \
            [expr {[dict get $peak q] > [::thesp::paper::quality $a1 [expr {$freq * 1.01}] $reading]}]
    }
    set result
} -result {1 1 1 1}

test paper-2.7 {unknown reading fails} -body {
    refusal {::thesp::paper::y11 $a1 1e9 shunt}
} -result {thesp: unknown reading 'shunt' (series or parallel)}

# A resistor of 1 mohm in series with C1 leaves the plain LC tank of
# L and C0 + C1, whose zero is the LC resonance
test paper-2.8 {zero of a nearly lossless network at the LC resonance} -body {
    set lossless [dict merge $a1 {r 1e-3 r1 1e-3}]
    close_to [::thesp::paper::lc $lossless] [::thesp::paper::zero $lossless series] 1e-5
} -result 1

# With R1 near zero the network is R and L in series across C = C0 + C1,
# and Q = (w/R) (L - C R^2 - C w^2 L^2) peaks at w^2 = (L - C R^2) / (3 C L^2)
test paper-2.9 {peak Q of a plain RL across C against the hand formula} -body {
    set plain [dict merge $a1 {r1 1e-6}]
    dict with plain {
        set c [expr {$c0 + $c1}]
        set omega [expr {sqrt(($l - $c * $r * $r) / (3.0 * $c * $l * $l))}]
        set q [expr {$omega / $r * ($l - $c * $r * $r - $c * $omega * $omega * $l * $l)}]
    }
    set peak [::thesp::paper::peak $plain series]
    list [close_to [expr {$omega / (2.0 * acos(-1))}] [dict get $peak freq] 1e-4] \
        [close_to $q [dict get $peak q] 1e-6]
} -result {1 1}

# ---------------------------------------------------------------------
#  Nearer reading
# ---------------------------------------------------------------------

test paper-3.1 {series nearer, given first} -body {
    ::thesp::paper::nearer {series 0.5 parallel 1.2}
} -result series

test paper-3.2 {parallel nearer, given second} -body {
    ::thesp::paper::nearer {series 1.2 parallel 0.5}
} -result parallel

test paper-3.3 {series nearer, given second} -body {
    ::thesp::paper::nearer {parallel 0.9 series 0.8}
} -result series

test paper-3.4 {equal distances leave the choice undecided} -body {
    refusal {::thesp::paper::nearer {series 0.7 parallel 0.7}}
} -result {thesp: readings are equally near, the choice is undecided}

test paper-3.5 {non-numeric distance fails} -body {
    refusal {::thesp::paper::nearer {series 0.7 parallel {}}}
} -result {thesp: distance of the parallel reading is not a number: ''}

test paper-3.6 {one reading alone fails} -body {
    refusal {::thesp::paper::nearer {series 0.7}}
} -result {thesp: two readings with their distances are needed}

test paper-3.7 {distance is zero on the paper's own figures} -body {
    ::thesp::paper::distance {fr 2e9 q 0.91} {zero 2e9 peak_q 0.91}
} -result 0.0

test paper-3.8 {factor 2 on fr and on Q} -body {
    list [close_to [expr {log(2.0)}] [::thesp::paper::distance {fr 2e9 q 1} {zero 4e9 peak_q 1}] 1e-12] \
        [close_to [expr {log(2.0)}] [::thesp::paper::distance {fr 2e9 q 1} {zero 2e9 peak_q 0.5}] 1e-12] \
        [close_to [expr {sqrt(2.0) * log(2.0)}] [::thesp::paper::distance {fr 2e9 q 1} {zero 1e9 peak_q 2}] 1e-12]
} -result {1 1 1}

test paper-3.9 {negative peak Q fails} -body {
    refusal {::thesp::paper::distance {fr 2e9 q 1} {zero 2e9 peak_q -0.5}}
} -result {thesp: cannot take the distance of '-0.5' from '1'}

proc row {name series parallel} {
    dict create name $name series [dict create distance $series] parallel [dict create distance $parallel]
}

test paper-3.10 {overall reading by summed distance, both orders} -body {
    list [::thesp::paper::overall [list [row A1 0.2 0.9] [row A3 0.8 0.3]]] \
        [::thesp::paper::overall [list [row A1 0.9 0.2] [row A3 0.3 0.8]]] \
        [::thesp::paper::overall [list [row A1 0.3 0.2] [row A3 0.8 1.0]]] \
        [::thesp::paper::overall [list [row A1 0.2 0.3] [row A3 1.0 0.8]]]
} -result {series parallel series parallel}

# ---------------------------------------------------------------------
#  ngspice output
# ---------------------------------------------------------------------

set good [join {
    "No. of Data Rows : 1"
    "q_0 = 3.750233e-01"
    "q_1 = 6.912389e-01"
    "q_2 = 8.972296e-01"
    "im_start = -1.52903e-03"
    "zero                =  3.419622e+09"
} \n]

test paper-4.1 {printed figures read} -body {
    ::thesp::paper::parse $good
} -result {q_0 3.750233e-01 q_1 6.912389e-01 q_2 8.972296e-01 im_start -1.52903e-03 zero 3.419622e+09}

test paper-4.2 {missing zero fails} -body {
    refusal {::thesp::paper::parse [regsub -line {^zero.*$} $good ""]}
} -result {thesp: ngspice output lacks zero}

test paper-4.3 {garbled Q fails} -body {
    refusal {::thesp::paper::parse [string map {6.912389e-01 6.91.2e-01} $good]}
} -result {thesp: ngspice printed q_1 as '6.91.2e-01', not a number}

test paper-4.4 {figure printed twice fails} -body {
    refusal {::thesp::paper::parse "$good\nq_2 = 1.0"}
} -result {thesp: ngspice printed q_2 twice}

test paper-4.5 {empty output fails} -body {
    refusal {::thesp::paper::parse ""}
} -match glob -result {thesp: ngspice output lacks *}

test paper-4.6 {capacitive start of the sweep fails} -body {
    refusal {::thesp::paper::parse [string map {-1.52903e-03 1.52903e-03} $good]}
} -result {thesp: Im(Y11) is not inductive at the start of the ngspice sweep}

test paper-4.7 {error line fails} -body {
    refusal {::thesp::paper::parse "$good\nError: measure zero failed"}
} -result {thesp: ngspice reported 'Error: measure zero failed'}

test paper-4.8 {failed measurement fails} -body {
    refusal {::thesp::paper::parse [regsub -line {^zero.*$} $good "zero = failed"]}
} -match glob -result {thesp: ngspice reported*}

set closed {q_0 1.0 q_1 2.0 q_2 3.0 zero 4e9}

proc spice {args} {
    global closed
    return [dict merge $closed $args]
}

test paper-4.9 {Q just inside and just past 0.5 %} -body {
    list [dict get [::thesp::paper::compare $closed [spice q_1 2.0099]] pass] \
        [dict get [::thesp::paper::compare $closed [spice q_1 2.0101]] pass] \
        [dict get [::thesp::paper::compare $closed [spice q_1 1.9901]] pass] \
        [dict get [::thesp::paper::compare $closed [spice q_1 1.9899]] pass]
} -result {1 0 1 0}

test paper-4.10 {zero just inside and just past 0.2 %} -body {
    list [dict get [::thesp::paper::compare $closed [spice zero 4.0079e9]] pass] \
        [dict get [::thesp::paper::compare $closed [spice zero 4.0081e9]] pass] \
        [dict get [::thesp::paper::compare $closed [spice zero 3.9921e9]] pass] \
        [dict get [::thesp::paper::compare $closed [spice zero 3.9919e9]] pass]
} -result {1 0 1 0}

test paper-4.11 {worst Q difference, larger one first and last} -body {
    list [close_to 0.01 [dict get [::thesp::paper::compare $closed [spice q_0 1.01 q_2 3.006]] q] 1e-9] \
        [close_to 0.01 [dict get [::thesp::paper::compare $closed [spice q_0 1.002 q_2 3.03]] q] 1e-9]
} -result {1 1}

# ---------------------------------------------------------------------
#  Closed form against ngspice
# ---------------------------------------------------------------------

set decks [file join $scratch decks]

# Closed form against ngspice in percent: Q within 0.5 %, the zero
# within 0.2 %
foreach name [dict keys $table] {
    foreach reading {series parallel} {
        test paper-5.$name.$reading "$name, $reading reading: Q and zero against ngspice" -body {
            set case paper-5.$name.$reading
            set elements [dict get $table $name]
            set path [file join $decks ${name}_$reading deck.sp]
            file mkdir [file dirname $path]
            ::thesp::paper::deck $name $elements $reading $path $fixture
            set spice [::thesp::paper::parse [::thesp::spice::run $path]]
            set closed [::thesp::paper::figures $elements $reading]
            set result {}
            foreach index {0 1 2} {
                set apart [expr {100.0 * ([dict get $spice q_$index] / [dict get $closed q_$index] - 1.0)}]
                lappend result [::listed::within $case "Q $index, ngspice against closed form" $apart 0.5 %]
            }
            set apart [expr {100.0 * ([dict get $spice zero] / [dict get $closed zero] - 1.0)}]
            lappend result [::listed::within $case "Im(Y11) zero, ngspice against closed form" $apart 0.2 %]
        } -result {1 1 1 1}
    }
}

test paper-5.1 {deck has a title line, one thread and both branches} -body {
    set text [slurp [file join $decks A1_series deck.sp]]
    list [string match "paper check A1, series reading*" $text] \
        [regexp -line {^set num_threads=1$} $text] \
        [regexp -line {^Rb1\s+p1\s+b1\s+59\.95$} $text] [regexp -line {^Cb1\s+b1\s+0\s+2\.36e-13$} $text] \
        [regexp -line {^Rb2\s+p2\s+b2\s+97\.2$} $text] [regexp -line {^Vp2\s+p2\s+0\s+0$} $text]
} -result {1 1 1 1 1 1}

test paper-5.2 {parallel deck puts each resistor across its capacitor} -body {
    set text [slurp [file join $decks A1_parallel deck.sp]]
    list [regexp -line {^Rb1\s+p1\s+0\s+59\.95$} $text] [regexp -line {^Cb1\s+p1\s+0\s+2\.36e-13$} $text]
} -result {1 1}

test paper-5.3 {unknown reading writes no deck} -body {
    set path [file join $scratch nodeck deck.sp]
    list [refusal {::thesp::paper::deck A1 $a1 shunt $path $fixture}] [file exists $path]
} -result {{thesp: unknown reading 'shunt' (series or parallel)} 0}

# ---------------------------------------------------------------------
#  thesp paper and the report
# ---------------------------------------------------------------------

proc run {args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        return [list 1 $output]
    }
    return [list 0 $output]
}

test paper-6.1 {committed report equals a fresh run} -body {
    set out [file join $scratch command]
    set here [pwd]
    cd $root
    lassign [run tclsh $thesp paper tests/fixtures/paper_tables.txt -o $out \
        -report [file join $out report.rst]] code output
    cd $here
    list $code [expr {[slurp [file join $out report.rst]] eq [slurp [file join $root doc paper_check.rst]]}]
} -result {0 1}

test paper-6.2 {report names the series reading and holds every structure} -body {
    set text [slurp [file join $root doc paper_check.rst]]
    list [regexp {The series reading is nearer the paper at 10 of 10 structures} $text] \
        [llength [regexp -all -inline -line {^[AB][0-9] .*series$} $text]] \
        [string match "*Generated by thesp paper*" $text]
} -result {1 10 1}

test paper-6.3 {missing table fails} -body {
    run tclsh $thesp paper [file join $scratch none.txt] -o [file join $scratch missing]
} -match glob -result {1 {thesp: cannot read paper table *}}

test paper-6.4 {-report without a file fails} -body {
    lindex [run tclsh $thesp paper $fixture -report] 0
} -result 1

test paper-6.5 {ngspice missing from PATH fails and writes no report} -body {
    set out [file join $scratch nospice]
    set path $env(PATH)
    set env(PATH) [file join $scratch emptybin]
    file mkdir $env(PATH)
    set result [run [info nameofexecutable] $thesp paper $fixture -o $out]
    set env(PATH) $path
    list {*}$result [file exists [file join $out paper_check.rst]]
} -match glob -result {1 {thesp: ngspice not found on PATH*} 0}

# A comparison that misses is listed in the report and does not stop it
test paper-6.6 {report lists a missed comparison} -body {
    set results [::thesp::paper::check $fixture [file join $scratch listed]]
    set row [lindex $results 2]
    dict set row parallel comparison {q 0.02 zero 0.0 pass 0}
    lset results 2 $row
    set text [::thesp::paper::report $results $fixture]
    list [regexp {Listed misses, which do not fail CI: A4 \(parallel\)\.} $text] \
        [regexp -line {^A4 .*listed miss$} $text]
} -result {1 1}

test paper-7.1 {every listed miss ran} -body {
    ::listed::unmeasured
} -result {}

file delete -force $scratch
cleanupTests
