# =====================================================================
#  benchmark.test : sizer benchmark figures and its refusals
# =====================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root thesp]
package require thesp

set script [file join $root benches sizer_benchmark.tcl]
set tclsh [info nameofexecutable]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] thesp-benchmark-[pid]]
file delete -force $scratch
file mkdir $scratch

# Closed-form Q of the winner, which the script checks ngspice against
set q [dict get [::thesp::sizer::search 1e-9 5e9 250] winner q]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Runs the script with its own TMPDIR and, when given, its own PATH.
# Returns a dict of the exit code, stdout, stderr and the number of
# files that the run left in its TMPDIR.
proc bench {{path ""}} {
    global env tclsh script scratch
    set run [incr ::runs]
    set temporary [file join $scratch tmp$run]
    file mkdir $temporary
    set errors [file join $scratch stderr$run]

    set saved [array get env]
    set env(TMPDIR) $temporary
    if {$path ne ""} {
        set env(PATH) $path
    }
    set code [catch {exec $tclsh $script 2> $errors} output]
    foreach name {TMPDIR PATH} {
        unset -nocomplain env($name)
        if {[dict exists $saved $name]} {
            set env($name) [dict get $saved $name]
        }
    }

    # exec adds its own line to a failed child's output
    regsub {\n?child process exited abnormally$} $output {} output
    return [dict create code $code stdout $output stderr [slurp $errors] \
        left [llength [glob -nocomplain -directory $temporary *]]]
}

# name = value lines as a dict
proc values {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# Folder for PATH holding a link to tclsh and, when body is given, a
# stand-in ngspice shell script with that body
proc standin {name {body ""}} {
    global scratch tclsh
    set folder [file join $scratch $name]
    file mkdir $folder
    file link -symbolic [file join $folder tclsh] $tclsh
    if {$body ne ""} {
        set path [file join $folder ngspice]
        set channel [open $path w]
        puts $channel "#!/bin/sh\n$body"
        close $channel
        file attributes $path -permissions 0755
    }
    return $folder
}

# Stand-in body that prints a Q line and an analysis time as ngspice
# does. It uses only shell builtins, because PATH holds no other tool.
proc printing {q {analysis 0.0002}} {
    return "echo 'q = $q'\necho 'Total analysis time (seconds) = $analysis'"
}

# Exit code, the prefix of the message, a printed ratio, the message
# against pattern, and files left behind
proc refusal {result pattern} {
    dict with result {}
    list $code [string match "sizer_benchmark: *" $stderr] \
        [regexp -line {^ratio\s*=} $stdout] [regexp -- $pattern $stderr] $left
}

# ---------------------------------------------------------------------
#  Run with ngspice
# ---------------------------------------------------------------------

set real [bench]
set figures [values [dict get $real stdout]]

set names {
    n w_um s_um din_um inductance_evaluations network_evaluations evaluations
    combinations search_s closed_form_calls closed_form_us ngspice_runs ngspice_ms
    ngspice_analysis_ms q_closed_form q_ngspice ratio analysis_ratio search_ngspice_s
}

test benchmark-1.1 {run passes with a title line, no message and no files left} -body {
    dict with real {}
    list $code [string match "Thesp sizer benchmark*" [lindex [split $stdout \n] 0]] $stderr $left
} -result {0 1 {} 0}

test benchmark-1.2 {every figure is present, numeric and positive} -body {
    set bad {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            lappend bad "$name missing"
        } elseif {![string is double -strict [dict get $figures $name]] || [dict get $figures $name] <= 0} {
            lappend bad "$name = [dict get $figures $name]"
        }
    }
    set bad
} -result {}

test benchmark-1.3 {evaluations are the L and network evaluations} -body {
    expr {[dict get $figures evaluations] ==
          [dict get $figures inductance_evaluations] + [dict get $figures network_evaluations]}
} -result 1

test benchmark-1.4 {ngspice costs more per spiral than the closed form} -body {
    expr {[dict get $figures ratio] > 1}
} -result 1

test benchmark-1.5 {printed Q agree within 0.5 %} -body {
    expr {abs([dict get $figures q_ngspice] / [dict get $figures q_closed_form] - 1.0) < 0.005}
} -result 1

test benchmark-1.6 {closed-form Q is that of the winner} -body {
    expr {abs([dict get $figures q_closed_form] / $q - 1.0) < 1e-5}
} -result 1

# ---------------------------------------------------------------------
#  Refusals
# ---------------------------------------------------------------------

test benchmark-2.1 {ngspice missing from PATH} -body {
    set result [bench [standin none]]
    list {*}[refusal $result {ngspice not found}] [dict get $result stdout]
} -result {1 1 0 1 0 {}}

test benchmark-2.2 {output without a Q line} -body {
    refusal [bench [standin garbage {echo "garbage 12 #@!"}]] {no Q line}
} -result {1 1 0 1 0}

test benchmark-2.3 {wrong Q} -body {
    refusal [bench [standin wrong [printing 1.0]]] {differs from the closed-form Q}
} -result {1 1 0 1 0}

test benchmark-2.4 {Q 0.6 % high, just past the limit} -body {
    refusal [bench [standin high [printing [format %.10g [expr {$q * 1.006}]]]]] \
        {differs from the closed-form Q}
} -result {1 1 0 1 0}

test benchmark-2.5 {Q 0.6 % low, just past the limit} -body {
    refusal [bench [standin low [printing [format %.10g [expr {$q * 0.994}]]]]] \
        {differs from the closed-form Q}
} -result {1 1 0 1 0}

test benchmark-2.6 {Q 0.4 % high, inside the limit, passes} -body {
    set value [format %.10g [expr {$q * 1.004}]]
    set result [bench [standin inside [printing $value]]]
    set printed [values [dict get $result stdout]]
    list [dict get $result code] [dict exists $printed ratio] \
        [expr {abs([dict get $printed q_ngspice] / $value - 1.0) < 1e-5}]
} -result {0 1 1}

test benchmark-2.7 {non-numeric Q} -body {
    refusal [bench [standin nan [printing nan]]] {not a finite number}
} -result {1 1 0 1 0}

test benchmark-2.8 {ngspice exits non-zero} -body {
    refusal [bench [standin exit "[printing $q]\nexit 1"]] {ngspice failed}
} -result {1 1 0 1 0}

test benchmark-2.9 {ngspice prints an error} -body {
    refusal [bench [standin error "echo 'Error: unknown subckt: xspiral'\n[printing $q]"]] \
        {reported an error}
} -result {1 1 0 1 0}

test benchmark-2.10 {no analysis time} -body {
    refusal [bench [standin untimed "echo 'q = $q'"]] {no analysis time}
} -result {1 1 0 1 0}

test benchmark-2.11 {non-numeric analysis time} -body {
    refusal [bench [standin garbled [printing $q 0.0.2]]] {not a finite number}
} -result {1 1 0 1 0}

file delete -force $scratch
cleanupTests
