# =====================================================================
#  osc.test : osc bench post script on synthetic waveforms
# =====================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set post_script [file join $root benches osc_post.tcl]
source $post_script

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] thesp-osc-[pid]]
file delete -force $scratch
file mkdir $scratch

source [file join $root tests waveform.tcl]

# ---------------------------------------------------------------------
#  Script runs
# ---------------------------------------------------------------------

# Parameter listings of a corner run and of a mismatch sample, as the
# deck writes them
set listings [dict create \
    corner [slurp [file join $root tests cases osc_listing_corner.txt]] \
    sample [slurp [file join $root tests cases osc_listing_sample.txt]]]

# Run folder with the deck's three files; points maps VTUNE to the
# options of rows, in the deck's order, and planned lists the deck's
# points where they are more than the points with rows
proc folder {name points {planned ""} {listing corner}} {
    set path [file join $::scratch $name]
    set text ""
    foreach {vtune options} $points {
        append text [rows $vtune {*}$options]
    }
    if {$planned eq ""} {
        set planned [dict keys $points]
    }
    save [file join $path osc_points.txt] "$planned\n"
    save [file join $path osc.dat] $text
    save [file join $path osc_listing.txt] [dict get $::listings $listing]
    return $path
}

# Run folder with the given text in osc_points.txt and osc.dat, or
# without osc.dat for none, and a corner run's listing
proc bare {name points data} {
    set path [file join $::scratch $name]
    save [file join $path osc_points.txt] $points
    save [file join $path osc_listing.txt] [dict get $::listings corner]
    if {$data ne "none"} {
        save [file join $path osc.dat] $data
    }
    return $path
}

# Figure values of an invalid run
set failing {cover_mhz -9999 core_ma 999 swing_mvpp 0 startup_ns 9999 vox_peak_v 99 vce_peak_v 99}

# Result dict of one point through the data file
proc measured {name options} {
    set path [folder $name [list 0.4 $options]]
    lindex [::osc::analyse $path] 0 1
}

# ---------------------------------------------------------------------
#  Measurements
# ---------------------------------------------------------------------

test osc-1.1 {frequency of a clean sine within 0.1 %} -body {
    set result [measured clean {frequency 5.123e9}]
    close_to 5.123e9 [dict get $result frequency] 1e-3
} -result 1

test osc-1.2 {frequency on uneven time steps within 0.1 %} -body {
    set result [measured uneven {frequency 4.4123e9 step 4e-12 uneven 0.3}]
    close_to 4.4123e9 [dict get $result frequency] 1e-3
} -result 1

test osc-1.3 {swing, current, oxide and Vce peaks of known values} -body {
    set result [measured known {amplitude 0.23 current 1.37e-3 oxide 0.95 vce 0.85}]
    list [close_to 0.46 [dict get $result swing] 1e-9] [close_to 1.37e-3 [dict get $result current] 1e-6] \
        [close_to [expr {0.95 + 0.6 * 0.23}] [dict get $result oxide] 1e-9] \
        [close_to [expr {0.85 + 0.55 * 0.23}] [dict get $result vce] 1e-9]
} -result {1 1 1 1}

test osc-1.4 {start-up of an exponential envelope within 2 % of the analytic 90 % time} -body {
    set result [measured startup {shape startup amplitude 0.23 tau 0.25e-9}]
    list [close_to [startup_time 0.23 60e-6 0.25e-9] [dict get $result startup] 0.02] [dict get $result faults]
} -result {1 {}}

test osc-1.5 {slower start-up, another frequency} -body {
    set result [measured slow_startup {shape startup amplitude 0.3 tau 0.6e-9 frequency 4.4e9 length 25e-9}]
    close_to [startup_time 0.3 60e-6 0.6e-9] [dict get $result startup] 0.02
} -result 1

test osc-1.6 {script prints each figure exactly once, with its table} -body {
    set run [post [folder single {1.2 {shape startup amplitude 0.23 current 1.5e-3}}]]
    set found [passed $run]
    list [dict keys $found] [llength $found] \
        [close_to 460 [dict get $found swing_mvpp] 1e-3] \
        [close_to 1.5 [dict get $found core_ma] 1e-3] \
        [close_to [expr {[startup_time 0.23 60e-6 0.25e-9] * 1e9}] [dict get $found startup_ns] 0.02] \
        [close_to -200 [dict get $found cover_mhz] 1e-3] \
        [regexp {\n\s+1\.200\s+5\.0000\s+460\.0} [lindex $run 1]]
} -result {{cover_mhz core_ma swing_mvpp startup_ns vox_peak_v vce_peak_v} 12 1 1 1 1 1}

test osc-1.7 {a common-mode kick in the first 10 ps is left out of the peaks} -body {
    set lines [split [rows 0.4 amplitude 0.23 oxide 0.95 vce 0.85] \n]
    set kick " 5.0e-12 0.4 1.0e-9 -0.09 1.1 1.1 1.1 1.1"
    set result [lindex [::osc::analyse [bare kick "0.4\n" [join [linsert $lines 1 $kick] \n]]] 0 1]
    list [close_to [expr {0.95 + 0.6 * 0.23}] [dict get $result oxide] 1e-9] \
        [close_to [expr {0.85 + 0.55 * 0.23}] [dict get $result vce] 1e-9]
} -result {1 1}

# ---------------------------------------------------------------------
#  Validity bounds
# ---------------------------------------------------------------------

test osc-2.1 {swing 49.9 mVpp is a dead point} -body {
    passed [post [folder swing_low {0.4 {amplitude 0.02495}}]]
} -result $failing

test osc-2.2 {swing 50.1 mVpp is a live point} -body {
    dict get [passed [post [folder swing_high {0.4 {amplitude 0.02505}}]]] swing_mvpp
} -result 50.1

test osc-2.3 {dead point names itself} -body {
    regexp {VTUNE 0\.400 V is invalid: dead, swing 49\.9 mVpp under 50 mVpp} \
        [lindex [post [folder swing_named {0.4 {amplitude 0.02495}}]] 1]
} -result 1

test osc-2.4 {frequency just below 3 GHz is out of range} -body {
    set run [post [folder f_2g99 {0.4 {frequency 2.99e9}}]]
    list [passed $run] [regexp {frequency 2\.99.. GHz outside 3 to 8 GHz} [lindex $run 1]]
} -result [list $failing 1]

test osc-2.5 {frequency just above 3 GHz is in range} -body {
    close_to -2190 [dict get [passed [post [folder f_3g01 {0.4 {frequency 3.01e9}}]]] cover_mhz] 1e-4
} -result 1

test osc-2.6 {frequency just below 8 GHz is in range} -body {
    close_to -3190 [dict get [passed [post [folder f_7g99 {0.4 {frequency 7.99e9}}]]] cover_mhz] 1e-4
} -result 1

test osc-2.7 {frequency just above 8 GHz is out of range} -body {
    passed [post [folder f_8g01 {0.4 {frequency 8.01e9}}]]
} -result $failing

# The envelope changes at a zero crossing 12 cycles before the end of
# a 100-cycle record, so 8 of the last 20 cycles are off the final value

test osc-2.8 {envelope 2.1 % above its final value is not settled} -body {
    set run [post [folder shrink_2p1 {0.4 {shape step ratio 1.021 change 17.6e-9}}]]
    list [passed $run] [regexp {not settled, envelope 2\.10 % from its final value over the last 20 cycles} [lindex $run 1]]
} -result [list $failing 1]

test osc-2.9 {envelope 1.9 % above its final value is settled} -body {
    dict get [passed [post [folder shrink_1p9 {0.4 {shape step ratio 1.019 change 17.6e-9}}]]] swing_mvpp
} -result 407.6

test osc-2.10 {envelope 2.1 % below its final value is not settled} -body {
    passed [post [folder grow_2p1 {0.4 {shape step ratio 0.979 change 17.6e-9}}]]
} -result $failing

test osc-2.11 {envelope 1.9 % below its final value is settled} -body {
    dict get [passed [post [folder grow_1p9 {0.4 {shape step ratio 0.981 change 17.6e-9}}]]] swing_mvpp
} -result 400.0

test osc-2.12 {a 5 % step 21 cycles before the end is outside the settling window} -body {
    expr {[dict get [measured before_window {shape step ratio 1.05 change 15.8e-9}] deviation] < 1e-9}
} -result 1

test osc-2.13 {a 5 % step 19 cycles before the end is inside it} -body {
    close_to 0.05 [dict get [measured inside_window {shape step ratio 1.05 change 16.2e-9}] deviation] 1e-6
} -result 1

test osc-2.14 {start-up that ends after the frequency window begins} -body {
    set run [post [folder late_startup {0.4 {shape startup tau 1.25e-9}}]]
    list [passed $run] [regexp {VTUNE 0\.400 V is invalid: start-up ends at 11\.0.. ns, after the last 50 cycles begin at 10\.000 ns} [lindex $run 1]]
} -result [list $failing 1]

test osc-2.15 {start-up that ends before the frequency window begins} -body {
    set result [measured early_startup {shape startup tau 1.0e-9}]
    list [close_to [startup_time 0.2 60e-6 1.0e-9] [dict get $result startup] 0.02] [dict get $result faults]
} -result {1 {}}

# ---------------------------------------------------------------------
#  Worst over the points
# ---------------------------------------------------------------------

# Point 0 has the highest current, the smallest swing, the slowest
# start-up and the lowest frequency, point 1.2 the highest oxide and Vce
# peaks and the highest frequency.
set worst_low {shape startup frequency 4.65e9 amplitude 0.19 current 2.0e-3 tau 0.4e-9 oxide 0.8 vce 0.7 length 22e-9}
set worst_high {shape startup frequency 5.42e9 amplitude 0.24 current 1.5e-3 tau 0.25e-9 oxide 1.0 vce 0.9}

proc picks {found} {
    list [close_to 2.0 [dict get $found core_ma] 1e-3] [close_to 380 [dict get $found swing_mvpp] 3e-3] \
        [close_to [expr {[startup_time 0.19 60e-6 0.4e-9] * 1e9}] [dict get $found startup_ns] 0.02] \
        [close_to 1.144 [dict get $found vox_peak_v] 1e-3] [close_to 1.032 [dict get $found vce_peak_v] 1e-3] \
        [close_to 150 [dict get $found cover_mhz] 1e-3]
}

test osc-3.1 {worst of each figure, point 0 first} -body {
    picks [passed [post [folder order_low [list 0 $worst_low 1.2 $worst_high]]]]
} -result {1 1 1 1 1 1}

test osc-3.2 {worst of each figure, point 0 last} -body {
    picks [passed [post [folder order_high [list 1.2 $worst_high 0 $worst_low]]]]
} -result {1 1 1 1 1 1}

test osc-3.3 {cover set by the lowest frequency, which comes last} -body {
    set found [passed [post [folder cover_fmin {0.4 {frequency 5.0e9} 1.2 {frequency 5.5e9} 0 {frequency 4.75e9}}]]]
    close_to 50 [dict get $found cover_mhz] 2e-3
} -result 1

test osc-3.4 {cover set by the highest frequency, which comes first} -body {
    set found [passed [post [folder cover_fmax {1.2 {frequency 5.28e9} 0.4 {frequency 5.0e9} 0 {frequency 4.5e9}}]]]
    close_to 80 [dict get $found cover_mhz] 2e-3
} -result 1

test osc-3.5 {a dead point among good ones fails every figure} -body {
    set run [post [folder dead_middle {0 {frequency 4.6e9} 0.4 {amplitude 0.01} 1.2 {frequency 5.4e9}}]]
    list [passed $run] [regexp {VTUNE 0\.400 V is invalid: dead} [lindex $run 1]] \
        [regexp {VTUNE 0\.000 V is invalid} [lindex $run 1]]
} -result [list $failing 1 0]

# ---------------------------------------------------------------------
#  Decay and tuning
# ---------------------------------------------------------------------

# A loop gain under one, seeded at 0.3 V: the envelope falls 4.9 % over
# 20 ns and 1.0 % over the last 20 cycles, inside the settling bound
test osc-5.1 {a slowly decaying oscillation prints failing values} -body {
    set run [post [folder decaying {0.4 {shape decay amplitude 0.3 tau 400e-9}}]]
    list [passed $run] [regexp {VTUNE 0\.400 V is invalid: decaying, final peak 28.\.. mV under the seed's 300\.0 mV} \
        [lindex $run 1]] [regexp {not settled} [lindex $run 1]]
} -result [list $failing 1 0]

# The first 79 cycles sit at ratio times the final amplitude, so the
# change lies outside the settling window and only the decay rule sees it
test osc-5.2 {final amplitude 2.1 % under the seed window's peak is a decay} -body {
    set run [post [folder decay_2p1 {0.4 {shape step ratio 1.0215 change 15.8e-9}}]]
    list [passed $run] [regexp {decaying} [lindex $run 1]]
} -result [list $failing 1]

test osc-5.3 {final amplitude 1.9 % under the seed window's peak is live} -body {
    dict get [passed [post [folder decay_1p9 {0.4 {shape step ratio 1.0194 change 15.8e-9}}]]] swing_mvpp
} -result 400.0

test osc-5.4 {frequency that falls from VTUNE 0 to 1.2 V fails every figure} -body {
    set run [post [folder falling {0 {frequency 5.0e9} 1.2 {frequency 4.9e9}}]]
    list [passed $run] [regexp {VTUNE 1\.200 V is invalid: frequency 4\.9000 GHz not above 5\.0000 GHz at VTUNE 0\.000 V} \
        [lindex $run 1]]
} -result [list $failing 1]

test osc-5.5 {frequency that falls, the lower VTUNE last} -body {
    set run [post [folder falling_last {1.2 {frequency 4.9e9} 0 {frequency 5.0e9}}]]
    list [passed $run] [regexp {VTUNE 1\.200 V is invalid: frequency 4\.9000 GHz not above} [lindex $run 1]]
} -result [list $failing 1]

# ---------------------------------------------------------------------
#  Early stop
# ---------------------------------------------------------------------

# The deck runs VTUNE 0, 1.2 and 0.4 V in that order. Bounds are those
# of the locked limits file: swing at least 400 mVpp, current at most
# 3 mA, cover at least 0 MHz.
set order {0 1.2 0.4}

proc stopped {name points {listing corner}} {
    ::osc::next [folder $name $points $::order $listing]
}

test osc-6.1 {swing 399.9 mVpp at the first point stops the run} -body {
    set run [post [folder swing_stop {0 {amplitude 0.19995 frequency 4.6e9}} $order]]
    list [passed $run] [regexp {stopped after VTUNE 0\.000 V: swing_mvpp 399\.9 under its limit 400} [lindex $run 1]]
} -result [list $failing 1]

test osc-6.2 {swing 400.1 mVpp at the first point goes on} -body {
    list [stopped swing_on {0 {amplitude 0.20005 frequency 4.6e9}}] \
        [lindex [post [folder swing_on_post {0 {amplitude 0.20005 frequency 4.6e9}} $order]] 0]
} -result {{} 1}

test osc-6.3 {current 3.001 mA stops the run} -body {
    stopped current_stop {0 {current 3.001e-3 frequency 4.6e9}}
} -result {stop: core_ma 3.0010 over its limit 3}

test osc-6.4 {current 2.999 mA goes on} -body {
    stopped current_on {0 {current 2.999e-3 frequency 4.6e9}}
} -result {}

test osc-6.5 {fmin 4800.1 MHz at the lowest VTUNE stops the run} -body {
    stopped fmin_stop {0 {frequency 4.8001e9 amplitude 0.21}}
} -result {stop: cover_mhz -0.1 under its limit 0}

test osc-6.6 {fmin 4799.9 MHz at the lowest VTUNE goes on} -body {
    stopped fmin_on {0 {frequency 4.7999e9 amplitude 0.21}}
} -result {}

test osc-6.7 {fmax 5199.9 MHz at the highest VTUNE stops the run} -body {
    stopped fmax_stop {0 {frequency 4.6e9 amplitude 0.21} 1.2 {frequency 5.1999e9 amplitude 0.21}}
} -result {stop: cover_mhz -0.1 under its limit 0}

test osc-6.8 {fmax 5200.1 MHz at the highest VTUNE goes on} -body {
    stopped fmax_on {0 {frequency 4.6e9 amplitude 0.21} 1.2 {frequency 5.2001e9 amplitude 0.21}}
} -result {}

test osc-6.9 {a middle point at 4.81 GHz does not set fmin} -body {
    ::osc::next [folder middle {0.4 {frequency 4.81e9 amplitude 0.21}} {0.4 0 1.2}]
} -result {}

test osc-6.10 {least swing of two points, the lower one second} -body {
    stopped swing_second {0 {amplitude 0.23 frequency 4.6e9} 1.2 {amplitude 0.195 frequency 5.4e9}}
} -result {stop: swing_mvpp 390.0 under its limit 400}

test osc-6.11 {least swing of two points, the lower one first} -body {
    ::osc::next [folder swing_first {1.2 {amplitude 0.195 frequency 5.4e9} 0 {amplitude 0.23 frequency 4.6e9}} {1.2 0 0.4}]
} -result {stop: swing_mvpp 390.0 under its limit 400}

test osc-6.12 {largest current of two points, in both orders} -body {
    list [stopped current_second {0 {current 1.0e-3 frequency 4.6e9} 1.2 {current 3.2e-3 frequency 5.4e9}}] \
        [::osc::next [folder current_first {1.2 {current 3.2e-3 frequency 5.4e9} 0 {current 1.0e-3 frequency 4.6e9}} {1.2 0 0.4}]]
} -result {{stop: core_ma 3.2000 over its limit 3} {stop: core_ma 3.2000 over its limit 3}}

test osc-6.13 {a dead first point stops the run} -body {
    set run [post [folder dead_stop {0 {amplitude 0.01}} $order]]
    list [passed $run] [regexp {stopped after VTUNE 0\.000 V: VTUNE 0\.000 V is invalid} [lindex $run 1]]
} -result [list $failing 1]

test osc-6.14 {every point run prints the figures, even past a bound} -body {
    dict get [passed [post [folder all_run {0 {amplitude 0.19 frequency 4.6e9} 1.2 {frequency 5.4e9} 0.4 {frequency 5.0e9}}]]] swing_mvpp
} -result 380.0

test osc-6.15 {the deck's call writes stop 1 and the reason} -body {
    set path [folder raw_stop {0 {amplitude 0.19995 frequency 4.6e9}} $order]
    set output [exec sh -c "cd '$path' && exec '[info nameofexecutable]' '$::post_script' next"]
    list $output [regexp {Values:\n 0\t1\n$} [slurp [file join $path osc_stop.raw]]]
} -result {{osc: stop: swing_mvpp 399.9 under its limit 400} 1}

test osc-6.16 {the deck's call writes stop 0 to go on} -body {
    set path [folder raw_on {0 {frequency 4.6e9}} $order]
    set output [exec sh -c "cd '$path' && exec '[info nameofexecutable]' '$::post_script' next"]
    list $output [regexp {Values:\n 0\t0\n$} [slurp [file join $path osc_stop.raw]]]
} -result {{osc: go on} 1}

test osc-6.17 {the deck's call fails on a garbled row and writes no answer} -body {
    set path [bare raw_garbled "0 1.2 0.4\n" "[rows 0 frequency 4.6e9] 2.1e-8 0 abc 1e-3 1 1 1 1\n"]
    list [catch {exec sh -c "cd '$path' && exec '[info nameofexecutable]' '$::post_script' next"}] \
        [file exists [file join $path osc_stop.raw]]
} -result {1 0}

# Bounds read from other limits files
proc limits_case {name text} {
    save [file join $::scratch $name.toml] $text
}

proc with_limits {path body} {
    set saved $::osc::limits_file
    set ::osc::limits_file $path
    set code [catch {uplevel 1 $body} result]
    set ::osc::limits_file $saved
    return -code $code $result
}

test osc-6.18 {a missing limits file fails} -body {
    with_limits [file join $scratch nowhere.toml] {
        catch {::osc::next [folder nolimits {0 {frequency 4.6e9}} $::order]} message
        set message
    }
} -match glob -result {*nowhere.toml: no such file}

test osc-6.19 {a garbled limits row fails} -body {
    with_limits [limits_case garbled "\[\[spec\]\]\nname = \"swing\"\nfigure = \"osc.swing_mvpp\"\nmin 400\n"] {
        catch {::osc::next [folder garbled_limits {0 {frequency 4.6e9}} $::order]} message
        set message
    }
} -match glob -result {*garbled line 'min 400'*}

test osc-6.20 {stricter of two rows on one figure, in both orders} -body {
    set rows {"\[\[spec\]\]\nname = \"a\"\nfigure = \"osc.swing_mvpp\"\nmin = 400\n" "\[\[spec\]\]\nname = \"b\"\nfigure = \"osc.swing_mvpp\"\nmin = 450\n"}
    list [::limits::bounds [limits_case first [join $rows \n]] osc] \
        [::limits::bounds [limits_case second [join [lreverse $rows] \n]] osc]
} -result {{swing_mvpp {min 450}} {swing_mvpp {min 450}}}

test osc-6.21 {a stretch row and another bench's row are left out} -body {
    ::limits::bounds [limits_case stretch "\[\[spec\]\]\nname = \"a\"\nfigure = \"osc.core_ma\"\nmax = 2\nstretch = true\n\[\[spec\]\]\nname = \"b\"\nfigure = \"tank.q\"\nmin = 8\n"] osc
} -result {}

test osc-6.22 {a bound that is no number fails} -body {
    catch {::limits::bounds [limits_case word "\[\[spec\]\]\nname = \"a\"\nfigure = \"osc.core_ma\"\nmax = \"three\"\n"] osc} message
    set message
} -match glob -result {*max of osc.core_ma is not a number: 'three'}

test osc-6.23 {a row with neither bound fails} -body {
    catch {::limits::bounds [limits_case unbound "\[\[spec\]\]\nname = \"a\"\nfigure = \"osc.core_ma\"\n"] osc} message
    set message
} -match glob -result {*osc.core_ma has neither min nor max}

# ---------------------------------------------------------------------
#  Mismatch samples
# ---------------------------------------------------------------------

test osc-7.1 {a sample stops after the two ends and prints their figures} -body {
    set path [folder sample_ends {0 {amplitude 0.21 frequency 4.6e9 current 1.1e-3} 1.2 {amplitude 0.3 frequency 5.4e9 current 1.3e-3}} $order sample]
    set run [post $path]
    list [::osc::next $path] [dict get [passed $run] swing_mvpp] [dict get [passed $run] core_ma] \
        [regexp {mismatch sample: VTUNE 0\.400 V not run} [lindex $run 1]]
} -result {{stop: a mismatch sample needs only the ends of the tuning range} 420.0 1.3000 1}

test osc-7.2 {a sample with one end run goes on, and its report fails} -body {
    set path [folder sample_one {0 {frequency 4.6e9}} $order sample]
    list [::osc::next $path] [refused [post $path] {no rows for VTUNE 1.2}]
} -result {{} {1 1 {}}}

test osc-7.3 {a corner run needs the middle point too} -body {
    set path [folder corner_ends {0 {frequency 4.6e9} 1.2 {frequency 5.4e9}} $order]
    list [::osc::next $path] [refused [post $path] {no rows for VTUNE 0.4}]
} -result {{} {1 1 {}}}

test osc-7.4 {a missing parameter listing fails} -body {
    set path [folder nolisting {0 {frequency 4.6e9}} $order]
    file delete [file join $path osc_listing.txt]
    refused [post $path] {osc_listing.txt: no such file}
} -result {1 1 {}}

test osc-7.5 {a listing without parameters fails} -body {
    set path [folder badlisting {0 {frequency 4.6e9}} $order]
    save [file join $path osc_listing.txt] "\n global symbol definitions:\n"
    refused [post $path] {osc_listing.txt: no parameter in the listing}
} -result {1 1 {}}

# ---------------------------------------------------------------------
#  Failures
# ---------------------------------------------------------------------

set good [rows 0.4]

test osc-4.1 {SIGNOFF_DIR unset} -body {
    refused [post] {SIGNOFF_DIR is not set}
} -result {1 1 {}}

test osc-4.2 {SIGNOFF_DIR empty} -body {
    refused [post ""] {SIGNOFF_DIR is not set}
} -result {1 1 {}}

test osc-4.3 {missing osc.dat} -body {
    refused [post [bare missing "0.4\n" none]] {osc.dat: no such file}
} -result {1 1 {}}

test osc-4.4 {empty osc.dat} -body {
    refused [post [bare empty "0.4\n" ""]] {osc.dat: no data rows}
} -result {1 1 {}}

test osc-4.5 {a word in a row} -body {
    refused [post [bare word "0.4\n" "$good 2.1e-8 0.4 abc 1e-3 1 1 1 1\n"]] \
        {osc.dat:\d+: vd is not a finite number: 'abc'}
} -result {1 1 {}}

test osc-4.6 {nan in a row} -body {
    refused [post [bare nan "0.4\n" "$good 2.1e-8 0.4 0.1 nan 1 1 1 1\n"]] \
        {osc.dat:\d+: supply is not a finite number: 'nan'}
} -result {1 1 {}}

test osc-4.7 {row cut short} -body {
    refused [post [bare short "0.4\n" "$good 2.1e-8 0.4 0.1 1e-3\n"]] {expected 8 columns .*, got 4}
} -result {1 1 {}}

test osc-4.8 {two numbers run together} -body {
    refused [post [bare joined "0.4\n" "$good 2.1e-8 0.4 0.1 1e-3 1 1 1 1-2\n"]] \
        {vce_n is not a finite number: '1-2'}
} -result {1 1 {}}

test osc-4.9 {a point of the run without rows} -body {
    refused [post [bare lost "0 0.4 1.2\n" "[rows 0 frequency 4.6e9]$good"]] \
        {no rows for VTUNE 1.2, and no bound stops the run there}
} -result {1 1 {}}

test osc-4.10 {rows of a point that is not in the run} -body {
    refused [post [bare stray "0.4\n" "$good[rows 0.6]"]] {VTUNE 0.6 is not a point of the run}
} -result {1 1 {}}

test osc-4.11 {missing osc_points.txt} -body {
    set path [bare nolist "" $good]
    file delete [file join $path osc_points.txt]
    refused [post $path] {osc_points.txt: no such file}
} -result {1 1 {}}

test osc-4.12 {empty osc_points.txt} -body {
    refused [post [bare nopoints "\n" $good]] {osc_points.txt: no VTUNE points}
} -result {1 1 {}}

test osc-4.13 {garbled osc_points.txt} -body {
    refused [post [bare badlist "0 0.4 x1.2\n" $good]] {VTUNE is not a finite number: 'x1.2'}
} -result {1 1 {}}

test osc-4.14 {too few cycles for the windows} -body {
    refused [post [bare short_run "0.4\n" [rows 0.4 length 9.9e-9]]] \
        {VTUNE 0.4 V: only 48 cycles in the record, and the windows need 50}
} -result {1 1 {}}

test osc-4.15 {record shorter than the final window} -body {
    refused [post [bare tiny "0.4\n" [rows 0.4 length 3e-9]]] {inside the 4.0 ns final window}
} -result {1 1 {}}

test osc-4.16 {time that does not rise} -body {
    refused [post [bare backwards "0.4\n" "$good 1.9e-8 0.4 0.1 1e-3 1 1 1 1\n"]] {time does not rise}
} -result {1 1 {}}

test osc-4.17 {point in two separate runs} -body {
    refused [post [bare twice "0.4 1.2\n" "$good[rows 1.2]$good"]] {VTUNE 0.4 appears in two separate runs}
} -result {1 1 {}}

test osc-4.18 {run that does not start at t = 0} -body {
    set late [join [lrange [split $good \n] 1 end] \n]
    refused [post [bare late "0.4\n" $late]] {does not start at t = 0}
} -result {1 1 {}}

test osc-4.19 {a dead point needs no cycles, a live one cannot do without} -body {
    list [dict get [measured dead_short {amplitude 0.01 length 6e-9}] faults] \
        [catch {measured live_short {length 6e-9}}]
} -result {{{dead, swing 20.0 mVpp under 50 mVpp}} 1}

file delete -force $scratch
cleanupTests
