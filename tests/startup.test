# =====================================================================
#  startup.test : startup bench post script on synthetic waveforms
# =====================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set post_script [file join $root benches startup_post.tcl]
source $post_script

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] thesp-startup-[pid]]
file delete -force $scratch
file mkdir $scratch

source [file join $root tests waveform.tcl]

# ---------------------------------------------------------------------
#  Run folders
# ---------------------------------------------------------------------

# Run folder with the deck's four files; points maps VTUNE to a pair of
# rows options, the settled run's and the step run's, in deck order
proc folder {name points} {
    set path [file join $::scratch $name]
    set settled ""
    set stepped ""
    foreach {vtune pair} $points {
        lassign $pair one other
        append settled [rows $vtune {*}$one]
        append stepped [rows $vtune {*}$other]
    }
    foreach stem {settled startup} text [list $settled $stepped] {
        save [file join $path ${stem}_points.txt] "[dict keys $points]\n"
        save [file join $path $stem.dat] $text
    }
    return $path
}

# Folder of one good point at 0.4 V, with one file then replaced by
# text, or removed for none
proc spoilt {name file text} {
    set path [folder $name [list 0.4 [list {} {shape startup}]]]
    file delete [file join $path $file]
    if {$text ne "none"} {
        save [file join $path $file] $text
    }
    return $path
}

# Result dict of one point at 0.4 V
proc measured {name settled stepped} {
    lindex [::startup::analyse [folder $name [list 0.4 [list $settled $stepped]]]] 0 1
}

set failing {startup_ns 9999 vox_peak_v 99}

# ---------------------------------------------------------------------
#  Start-up against the settled amplitude
# ---------------------------------------------------------------------

test startup-1.1 {step run at the settled amplitude, 90 % time within 2 %} -body {
    set result [measured equal {} {shape startup tau 0.4e-9}]
    list [close_to [startup_time 0.2 60e-6 0.4e-9] [dict get $result startup] 0.005] \
        [close_to 1.0 [dict get $result ratio] 1e-6] [dict get $result faults]
} -result {1 1 {}}

# The level is 0.18 V, 97.3 % of the step run's own 0.185 V, which it
# reaches 8 % later than its own 90 %
test startup-1.2 {step run 7.5 % low, counted to 90 % of the settled amplitude} -body {
    set result [measured low {} {shape startup amplitude 0.185 tau 0.4e-9}]
    set own [startup_time 0.185 60e-6 0.4e-9]
    set expected [startup_time 0.185 60e-6 0.4e-9 [expr {0.18 / 0.185}]]
    list [close_to $expected [dict get $result startup] 0.005] \
        [expr {[dict get $result startup] > 1.05 * $own}] \
        [close_to 0.925 [dict get $result ratio] 1e-6]
} -result {1 1 1}

test startup-1.3 {step run 10 % high reaches the level before its own 90 %} -body {
    set result [measured high {} {shape startup amplitude 0.22 tau 0.4e-9}]
    set expected [startup_time 0.22 60e-6 0.4e-9 [expr {0.18 / 0.22}]]
    list [close_to $expected [dict get $result startup] 0.005] \
        [expr {[dict get $result startup] < [startup_time 0.22 60e-6 0.4e-9]}]
} -result {1 1}

# The envelope passes 0.18 V near 2.3 ns, falls to 0.16 V from 8 to
# 10 ns and comes back, so start-up is the return at 10 ns
test startup-1.4 {a dip under the level after the first crossing counts} -body {
    set result [measured dip {} {shape dip tau 0.4e-9 ratio 0.8 from 8e-9 change 10e-9}]
    close_to 10e-9 [dict get $result startup] 0.01
} -result 1

test startup-1.5 {oxide peak from the step run, not the settled one} -body {
    dict get [passed [post [folder oxide [list 0.4 {{oxide 0.9} {shape startup oxide 1.3}}]]]] vox_peak_v
} -result 1.4200

test startup-1.6 {script prints each figure once, with its table} -body {
    set run [post [folder single [list 1.2 {{} {shape startup amplitude 0.185 tau 0.4e-9}}]]]
    set found [passed $run]
    list [dict keys $found] [llength $found] \
        [close_to [expr {[startup_time 0.185 60e-6 0.4e-9 [expr {0.18 / 0.185}]] * 1e9}] \
            [dict get $found startup_ns] 0.02] \
        [regexp {\n\s+1\.200\s+400\.0\s+370\.0\s+92\.5\s} [lindex $run 1]]
} -result {{startup_ns vox_peak_v} 4 1 1}

# ---------------------------------------------------------------------
#  Bounds
# ---------------------------------------------------------------------

test startup-2.1 {step run at 89.9 % of the settled amplitude fails} -body {
    set run [post [folder under [list 0.4 {{} {shape startup amplitude 0.1798}}]]]
    list [passed $run] \
        [regexp {VTUNE 0\.400 V is invalid: step run ends at 89\.9 % of the settled amplitude, under 90 %} [lindex $run 1]]
} -result [list $failing 1]

test startup-2.2 {step run at 90.1 % of the settled amplitude holds} -body {
    set found [passed [post [folder over [list 0.4 {{} {shape startup amplitude 0.1802}}]]]]
    expr {[dict get $found startup_ns] < 20}
} -result 1

test startup-2.3 {dead settled run fails every figure} -body {
    set run [post [folder settled_dead [list 0.4 {{amplitude 0.02} {shape startup}}]]]
    list [passed $run] [regexp {VTUNE 0\.400 V is invalid: settled run dead, swing 40\.0 mVpp} [lindex $run 1]]
} -result [list $failing 1]

test startup-2.4 {dead step run fails every figure} -body {
    set run [post [folder step_dead [list 0.4 {{} {amplitude 0.02}}]]]
    list [passed $run] [regexp {VTUNE 0\.400 V is invalid: step run dead} [lindex $run 1]]
} -result [list $failing 1]

test startup-2.5 {settled run still growing fails} -body {
    set run [post [folder settled_growing [list 0.4 {{shape step ratio 0.97 change 17.6e-9} {shape startup}}]]]
    list [passed $run] [regexp {settled run not settled} [lindex $run 1]]
} -result [list $failing 1]

test startup-2.6 {step run out of the frequency range fails} -body {
    set run [post [folder step_fast [list 0.4 {{} {shape startup frequency 8.01e9}}]]]
    list [passed $run] [regexp {step run frequency 8\.01.. GHz outside 3 to 8 GHz} [lindex $run 1]]
} -result [list $failing 1]

# ---------------------------------------------------------------------
#  Worst over the points
# ---------------------------------------------------------------------

# Point 0 has the slower start-up, point 1.2 the higher oxide peak
set slow {{} {shape startup tau 0.6e-9 oxide 0.8 length 22e-9}}
set fast {{} {shape startup tau 0.25e-9 oxide 1.1}}

proc picks {found} {
    list [close_to [expr {[startup_time 0.2 60e-6 0.6e-9] * 1e9}] [dict get $found startup_ns] 0.02] \
        [dict get $found vox_peak_v]
}

test startup-3.1 {worst of each figure, slow point first} -body {
    picks [passed [post [folder order_slow [list 0 $slow 1.2 $fast]]]]
} -result {1 1.2200}

test startup-3.2 {worst of each figure, slow point last} -body {
    picks [passed [post [folder order_fast [list 1.2 $fast 0 $slow]]]]
} -result {1 1.2200}

test startup-3.3 {one invalid point among good ones fails every figure} -body {
    set run [post [folder one_bad [list 0 $slow 0.4 {{} {shape startup amplitude 0.15}} 1.2 $fast]]]
    list [passed $run] [regexp {VTUNE 0\.400 V is invalid} [lindex $run 1]] \
        [regexp {VTUNE 0\.000 V is invalid} [lindex $run 1]]
} -result [list $failing 1 0]

# ---------------------------------------------------------------------
#  Early stop
# ---------------------------------------------------------------------

# The deck runs VTUNE 0.4, 0 and 1.2 V in that order, and the locked
# limit is 50 ns. tau puts the analytic 90 % time of a 0.2 V envelope
# from 60 uV at the given start-up; the record is the step run's 63 ns.
proc slow_start {startup} {
    set tau [expr {$startup / [startup_time 0.2 60e-6 1.0]}]
    list {} [list shape startup tau $tau length 63e-9]
}

proc planned {path order} {
    foreach stem {settled startup} {
        save [file join $path ${stem}_points.txt] "$order\n"
    }
    return $path
}

test startup-5.1 {start-up 50.1 ns at the first point stops the run} -body {
    set path [planned [folder stop_50p1 [list 0.4 [slow_start 50.1e-9]]] {0.4 0 1.2}]
    set run [post $path]
    list [::startup::next $path] [passed $run] \
        [regexp {stopped after VTUNE 0\.400 V: startup_ns 50\.1.. over its limit 50} [lindex $run 1]]
} -match glob -result [list {stop: startup_ns 50.1* over its limit 50} $failing 1]

test startup-5.2 {start-up 49.9 ns at the first point goes on} -body {
    set path [planned [folder on_49p9 [list 0.4 [slow_start 49.9e-9]]] {0.4 0 1.2}]
    list [::startup::next $path] [refused [post $path] {no rows for VTUNE 0.0, and no bound stops the run there}]
} -result {{} {1 1 {}}}

test startup-5.3 {latest start-up of two points, the late one second} -body {
    set path [planned [folder late_second [list 0.4 [slow_start 20e-9] 0 [slow_start 51e-9]]] {0.4 0 1.2}]
    ::startup::next $path
} -match glob -result {stop: startup_ns 51.0* over its limit 50}

test startup-5.4 {latest start-up of two points, the late one first} -body {
    set path [planned [folder late_first [list 0 [slow_start 51e-9] 0.4 [slow_start 20e-9]]] {0 0.4 1.2}]
    ::startup::next $path
} -match glob -result {stop: startup_ns 51.0* over its limit 50}

test startup-5.5 {a step run under 90 % of the settled amplitude stops the run} -body {
    set path [planned [folder under_stop [list 0.4 {{} {shape startup amplitude 0.16}}]] {0.4 0 1.2}]
    list [::startup::next $path] [passed [post $path]]
} -result [list {stop: VTUNE 0.400 V is invalid} $failing]

test startup-5.6 {every point run prints the figures, even past the bound} -body {
    dict get [passed [post [folder all_run [list 0.4 [slow_start 51e-9]]]]] startup_ns
} -match glob -result {51.0*}

test startup-5.7 {the deck's call writes stop 1 and the reason} -body {
    set path [planned [folder raw_stop [list 0.4 [slow_start 50.1e-9]]] {0.4 0 1.2}]
    set output [exec sh -c "cd '$path' && exec '[info nameofexecutable]' '$::post_script' next"]
    list [string match {startup: stop: startup_ns 50.1* over its limit 50} $output] \
        [regexp {Values:\n 0\t1\n$} [slurp [file join $path startup_stop.raw]]]
} -result {1 1}

# ---------------------------------------------------------------------
#  Failures
# ---------------------------------------------------------------------

test startup-4.1 {SIGNOFF_DIR unset} -body {
    refused [post] {SIGNOFF_DIR is not set}
} -result {1 1 {}}

test startup-4.2 {missing settled.dat} -body {
    refused [post [spoilt no_settled settled.dat none]] {settled\.dat: no such file}
} -result {1 1 {}}

test startup-4.3 {missing startup.dat} -body {
    refused [post [spoilt no_step startup.dat none]] {startup\.dat: no such file}
} -result {1 1 {}}

test startup-4.4 {empty startup.dat} -body {
    refused [post [spoilt empty_step startup.dat ""]] {startup\.dat: no data rows}
} -result {1 1 {}}

test startup-4.5 {garbled row in settled.dat} -body {
    refused [post [spoilt garbled settled.dat "[rows 0.4] 2.1e-8 0.4 abc 1e-3 1 1 1 1\n"]] \
        {settled\.dat:\d+: vd is not a finite number: 'abc'}
} -result {1 1 {}}

test startup-4.6 {missing startup_points.txt} -body {
    refused [post [spoilt no_points startup_points.txt none]] {startup_points\.txt: no such file}
} -result {1 1 {}}

test startup-4.7 {settled and step runs at different points} -body {
    set path [folder apart [list 0 {{} {shape startup}} 1.2 {{} {shape startup}}]]
    save [file join $path startup_points.txt] "0\n"
    save [file join $path startup.dat] [rows 0 shape startup]
    refused [post $path] {settled and step runs hold different VTUNE points}
} -result {1 1 {}}

test startup-4.8 {step run cut short of the frequency window} -body {
    refused [post [spoilt short_step startup.dat [rows 0.4 shape startup length 9.9e-9]]] \
        {only 48 cycles in the record}
} -result {1 1 {}}

file delete -force $scratch
cleanupTests
