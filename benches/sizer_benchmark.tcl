#!/usr/bin/env tclsh
# =====================================================================
#  sizer_benchmark.tcl : sizer search cost against ngspice per spiral
# =====================================================================

set root [file dirname [file dirname [file normalize [info script]]]]

# search and timing settings
set target      1e-9
set freq        5e9
set footprint   250
set objective   q
set calls       2000
set runs        5
set tolerance   0.005

set scratch ""

proc fail {message} {
    global scratch
    if {$scratch ne ""} {
        file delete -force $scratch
    }
    puts stderr "sizer_benchmark: $message"
    exit 1
}

proc number {name value} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        fail "$name is not a finite number: '$value'"
    }
    return $value
}

# One batch run of the deck in the scratch folder. Returns the output,
# and fails on a non-zero exit or any error line.
proc ngspice {deck} {
    global scratch
    set here [pwd]
    cd $scratch
    set failed [catch {exec ngspice -b $deck 2>@1} output]
    cd $here
    if {$failed} {
        fail "ngspice failed on [file tail $deck]: $output"
    }
    if {[regexp -nocase -line {^.*error.*$} $output line]} {
        fail "ngspice reported an error on [file tail $deck]: $line"
    }
    return $output
}

# package and ngspice
if {[catch {
    lappend auto_path [file join $root thesp]
    package require thesp
} message]} {
    fail "cannot load thesp: $message"
}

if {[auto_execok ngspice] eq ""} {
    fail "ngspice not found on PATH"
}

# scratch folder of this process
set base [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $base thesp-bench-[pid]]
file delete -force $scratch
if {[catch {file mkdir $scratch} message]} {
    set scratch ""
    fail "cannot make a scratch folder: $message"
}

# ---------------------------------------------------------------------
#  Search
# ---------------------------------------------------------------------

set start [clock microseconds]
if {[catch {::thesp::sizer::search $target $freq $footprint $objective} result]} {
    fail "search failed: $result"
}
set search_s [expr {([clock microseconds] - $start) * 1e-6}]

set counts [dict get $result counts]
set winner [dict get $result winner]
set inductance [dict get $counts inductance]
set network [dict get $counts network]
dict with winner {}

# ---------------------------------------------------------------------
#  Closed form per spiral
# ---------------------------------------------------------------------

if {[catch {
    set closed_form_us [lindex [time {
        set figures [::thesp::sizer::figures $n $w $s $din $freq]
    } $calls] 0]
} message]} {
    fail "closed form failed: $message"
}
set q_closed_form [number "closed-form Q" [dict get $figures q]]

# ---------------------------------------------------------------------
#  ngspice per spiral
# ---------------------------------------------------------------------

# winner written and read back as thesp size and thesp pi do
set parameters [file join $scratch winner.par]
set library [file join $scratch winner_pi.lib]
if {[catch {
    ::thesp::params::write [dict create name winner shape square n $n w $w s $s din $din \
        freq $freq] $parameters [list "Winner of the sizer benchmark search"]
    ::thesp::spice::pi [::thesp::params::read $parameters] $library
} message]} {
    fail "cannot write the pi subcircuit: $message"
}

# Q of port 1 with port 2 and SUB grounded, at the typical process
set deck [file join $scratch winner.sp]
set text [join [list \
    "sizer benchmark, winner pi subcircuit at [format %g [expr {$freq / 1e9}]] GHz" \
    [format ".param rsh_tm2=%s rsh_tm1=%s rho_sub=%s" [::thesp::process::value rsh_tm2] \
        [::thesp::process::value rsh_tm1] [::thesp::process::value rho_sub]] \
    ".include $library" \
    "Vla la 0 dc 0 ac 1" \
    "Xspiral la 0 0 inductor2" \
    ".control" \
    "set num_threads=1" \
    "ac lin 1 $freq $freq" \
    "let y = -i(vla)" \
    "let q = -imag(y)/real(y)" \
    "print q" \
    "rusage time" \
    ".endc" \
    ".end"] \n]
if {[catch {
    set channel [open $deck w]
    puts $channel $text
    close $channel
} message]} {
    fail "cannot write the deck: $message"
}

set wall 0.0
set analysis 0.0
for {set run 0} {$run < $runs} {incr run} {
    set start [clock microseconds]
    set output [ngspice $deck]
    set wall [expr {$wall + ([clock microseconds] - $start) * 1e-3}]

    if {![regexp -line {^\s*q\s*=\s*(\S+)\s*$} $output -> value]} {
        fail "no Q line in the ngspice output: $output"
    }
    set q_ngspice [number "ngspice Q" $value]
    set difference [expr {abs($q_ngspice / $q_closed_form - 1.0)}]
    if {$difference > $tolerance} {
        fail [format "ngspice Q %.6g differs from the closed-form Q %.6g by %.3g %%, over %g %%" \
            $q_ngspice $q_closed_form [expr {100.0 * $difference}] [expr {100.0 * $tolerance}]]
    }

    if {![regexp -line {^\s*Total analysis time \(seconds\)\s*=\s*(\S+)\s*$} $output -> value]} {
        fail "no analysis time in the ngspice output: $output"
    }
    set analysis [expr {$analysis + [number "ngspice analysis time" $value] * 1e3}]
}
set ngspice_ms [expr {$wall / $runs}]
set analysis_ms [expr {$analysis / $runs}]

# ---------------------------------------------------------------------
#  Report
# ---------------------------------------------------------------------

# Every network evaluation is a figures call, so the estimate swaps
# its closed-form time for the ngspice wall time.
set closed_form_ms [expr {$closed_form_us * 1e-3}]
set report [list \
    n                       [format %g $n] \
    w_um                    [format %g $w] \
    s_um                    [format %g $s] \
    din_um                  [format %g $din] \
    inductance_evaluations  $inductance \
    network_evaluations     $network \
    evaluations             [expr {$inductance + $network}] \
    combinations            [dict get $counts combinations] \
    search_s                [format %.4g $search_s] \
    closed_form_calls       $calls \
    closed_form_us          [format %.4g $closed_form_us] \
    ngspice_runs            $runs \
    ngspice_ms              [format %.4g $ngspice_ms] \
    ngspice_analysis_ms     [format %.4g $analysis_ms] \
    q_closed_form           [format %.6g $q_closed_form] \
    q_ngspice               [format %.6g $q_ngspice] \
    ratio                   [format %.4g [expr {$ngspice_ms / $closed_form_ms}]] \
    analysis_ratio          [format %.4g [expr {$analysis_ms / $closed_form_ms}]] \
    search_ngspice_s        [format %.4g [expr {$search_s + $network * ($ngspice_ms - $closed_form_ms) * 1e-3}]]]

foreach {name value} $report {
    if {[number $name $value] <= 0} {
        fail "$name is not positive: $value"
    }
}

file delete -force $scratch
puts [format "Thesp sizer benchmark, %g nH at %g GHz in a %g um footprint, objective %s" \
    [expr {$target * 1e9}] [expr {$freq / 1e9}] $footprint $objective]
foreach {name value} $report {
    puts "$name = $value"
}
