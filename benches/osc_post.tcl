# =====================================================================
#  osc_post.tcl : oscillator figures from the osc bench
# =====================================================================

namespace eval ::osc {
    # windows at the end of each transient
    variable final_window      4e-9
    variable frequency_cycles  50
    variable settle_cycles     20

    # validity of a point
    variable dead_swing        0.050
    variable seed_window       0.5e-9
    variable settle_limit      0.02
    variable lowest            3e9
    variable highest           8e9

    # The RF MOS model of the varactor fingers moves both outputs by
    # about 150 mV in common mode during the first picosecond, an
    # artefact of its initial state. Peaks are taken from here on.
    variable peak_start        10e-12

    # start-up level and band edges (MHz)
    variable startup_level     0.9
    variable band_low          4800.0
    variable band_high         5200.0

    # Printed in place of every figure when a point is invalid. Each
    # value fails its row of the specification table, and the oxide and
    # Vce peaks, which have no row, read an impossible 99 V.
    variable failing {
        cover_mhz   -9999
        core_ma     999
        swing_mvpp  0
        startup_ns  9999
        vox_peak_v  99
        vce_peak_v  99
    }

    variable columns {time VTUNE vd supply oxide_p oxide_n vce_p vce_n}

    # Early stop. A figure is judged before every point has run only on
    # the side that more points cannot undo. The least swing and the
    # cover can only fall, and the largest current can only rise.
    variable limits_file [file join [file dirname [file dirname [file normalize [info script]]]] \
        signoff vco.limits.toml]
    variable decided {
        cover_mhz   {min %.1f}
        swing_mvpp  {min %.1f}
        core_ma     {max %.4f}
    }

    # The kit's mismatch sections define these parameters, which a
    # corner run's models do not
    variable mismatch_pattern {^sg13g2_\w+_mm$}
}

# ---------------------------------------------------------------------
#  Data files
# ---------------------------------------------------------------------

source [file join [file dirname [info script]] post.tcl]
source [file join [file dirname [info script]] limits.tcl]

namespace eval ::osc {
    namespace import ::post::number ::post::slurp ::post::rows ::post::vertex
}

# VTUNE points of the run, in the deck's order
proc ::osc::read_points {path} {
    set points {}
    foreach word [regexp -all -inline {\S+} [slurp $path]] {
        set vtune [number $word VTUNE $path]
        if {$vtune in $points} {
            error "$path: VTUNE $word is listed twice"
        }
        lappend points $vtune
    }
    if {[llength $points] == 0} {
        error "$path: no VTUNE points"
    }
    return $points
}

# osc.dat holds one row per time point: time (s), VTUNE (V), V(OUTP) -
# V(OUTN), supply current (A), both banks' gate-oxide voltages and both
# transistors' Vce (V), with the rows of one VTUNE point together. The
# result is a dict of VTUNE to a list of seven column lists.
proc ::osc::read_data {path} {
    variable columns
    set width [llength $columns]
    set order {}
    set current ""
    foreach {where line} [rows $path] {
        # Only digits, signs, points and exponents reach scan, which
        # keeps out nan, inf and hex
        if {![regexp {^[-+0-9.eE \t\r]*$} $line] || [catch {llength $line} count]
                || $count != $width
                || [scan $line "%e %e %e %e %e %e %e %e %s" time vtune vd supply \
                    oxide_p oxide_n vce_p vce_n extra] != $width
                || max(abs($time), abs($vtune), abs($vd), abs($supply), abs($oxide_p),
                    abs($oxide_n), abs($vce_p), abs($vce_n)) == Inf} {
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] != $width} {
                error "$where: expected $width columns ([join $columns {, }]), got [llength $words]"
            }
            foreach word $words name $columns {
                number $word $name $where
            }
            error "$where: cannot read '[string trim $line]'"
        }

        if {$current eq "" || $vtune != $current} {
            if {$vtune in $order} {
                error "$where: VTUNE $vtune appears in two separate runs"
            }
            if {$time != 0} {
                error "$where: the run at VTUNE $vtune does not start at t = 0"
            }
            lappend order $vtune
            set current $vtune
            set last -1.0
        }
        if {$time <= $last} {
            error "$where: time does not rise within the run at VTUNE $vtune"
        }
        set last $time

        foreach name {time vd supply oxide_p oxide_n vce_p vce_n} {
            lappend data($vtune,$name) [set $name]
        }
    }

    if {[llength $order] == 0} {
        error "$path: no data rows"
    }
    set runs [dict create]
    foreach vtune $order {
        set lists {}
        foreach name {time vd supply oxide_p oxide_n vce_p vce_n} {
            lappend lists $data($vtune,$name)
        }
        dict set runs $vtune $lists
    }
    return $runs
}

# ---------------------------------------------------------------------
#  Zero crossings and envelope
# ---------------------------------------------------------------------

# Crossings of zero as {time index direction}, the time linearly
# interpolated and index the first sample after the crossing
proc ::osc::crossings {times values} {
    set result {}
    set previous [lindex $values 0]
    set count [llength $values]
    for {set index 1} {$index < $count} {incr index} {
        set value [lindex $values $index]
        if {($previous < 0) != ($value < 0)} {
            set before [lindex $times [expr {$index - 1}]]
            set after [lindex $times $index]
            set time [expr {$before + $previous / ($previous - $value) * ($after - $before)}]
            lappend result [list $time $index [expr {$value >= 0 ? 1 : -1}]]
        }
        set previous $value
    }
    return $result
}

# Peak |value| of each half cycle as {time peak}, from the start of the
# record to the last crossing. The leading part before the first
# crossing counts as a half cycle. A parabola through the largest
# sample and its neighbours places the peak between samples, so a
# coarse time step does not show as a ripple on the envelope.
proc ::osc::envelope {times values crossings} {
    set result {}
    set start 0
    foreach crossing $crossings {
        set stop [lindex $crossing 1]
        set top $start
        for {set index $start} {$index < $stop} {incr index} {
            if {abs([lindex $values $index]) > abs([lindex $values $top])} {
                set top $index
            }
        }
        if {$top > $start && $top < $stop - 1} {
            set points {}
            foreach index [list [expr {$top - 1}] $top [expr {$top + 1}]] {
                lappend points [lindex $times $index] [expr {abs([lindex $values $index])}]
            }
            lappend result [vertex {*}$points]
        } else {
            lappend result [list [lindex $times $top] [expr {abs([lindex $values $top])}]]
        }
        set start $stop
    }
    return $result
}

# ---------------------------------------------------------------------
#  One tuning point
# ---------------------------------------------------------------------

# Largest value of the given columns from a time on, or of their
# magnitudes
proc ::osc::peak {times lists from {magnitude 0}} {
    set first [lsearch -sorted -real -bisect $times $from]
    if {$first < 0 || [lindex $times $first] < $from} {
        incr first
    }
    set result -Inf
    foreach values $lists {
        foreach value [lrange $values $first end] {
            if {$magnitude} {
                set value [expr {abs($value)}]
            }
            if {$value > $result} {
                set result $value
            }
        }
    }
    return $result
}

# Value at time, linearly interpolated from the sample at index on
proc ::osc::sample {times values index time} {
    set before [lindex $times $index]
    if {$index >= [llength $times] - 1 || $time == $before} {
        return [lindex $values $index]
    }
    set after [lindex $times $index+1]
    set low [lindex $values $index]
    set high [lindex $values $index+1]
    return [expr {$low + ($high - $low) * ($time - $before) / ($after - $before)}]
}

# Time average of values from one time to another, trapezoidal
proc ::osc::average {times values from to} {
    set first [lsearch -sorted -real -bisect $times $from]
    set last [lsearch -sorted -real -bisect $times $to]
    set previous_time $from
    set previous [sample $times $values $first $from]
    set area 0.0
    for {set index [expr {$first + 1}]} {$index <= $last} {incr index} {
        set time [lindex $times $index]
        set value [lindex $values $index]
        set area [expr {$area + 0.5 * ($previous + $value) * ($time - $previous_time)}]
        set previous_time $time
        set previous $value
    }
    set value [sample $times $values $last $to]
    set area [expr {$area + 0.5 * ($previous + $value) * ($to - $previous_time)}]
    return [expr {$area / ($to - $from)}]
}

# Figures of one transient as a dict: swing (Vpp), current (A), oxide
# and vce (V), and for a live point frequency (Hz), deviation (ratio),
# final (V), startup (s) and the envelope as {time peak} pairs. faults
# lists why the point is invalid.
proc ::osc::measure {data {label point}} {
    variable final_window
    variable frequency_cycles
    variable settle_cycles
    variable dead_swing
    variable settle_limit
    variable lowest
    variable highest
    variable startup_level
    variable peak_start
    variable seed_window

    lassign $data times vd supply oxide_p oxide_n vce_p vce_n
    set stop [lindex $times end]
    set start [expr {$stop - $final_window}]
    if {$start <= 0} {
        error [format "%s: the record ends at %.3f ns, inside the %.1f ns final window" \
            $label [expr {$stop * 1e9}] [expr {$final_window * 1e9}]]
    }

    # Final window
    set high -Inf
    set low Inf
    foreach time $times value $vd {
        if {$time >= $start} {
            if {$value > $high} {
                set high $value
            }
            if {$value < $low} {
                set low $value
            }
        }
    }
    set result [dict create \
        swing [expr {$high - $low}] \
        current [average $times $supply $start $stop] \
        oxide [peak $times [list $oxide_p $oxide_n] $peak_start 1] \
        vce [peak $times [list $vce_p $vce_n] $peak_start] \
        faults {}]

    if {[dict get $result swing] < $dead_swing} {
        dict lappend result faults [format "dead, swing %.1f mVpp under %.0f mVpp" \
            [expr {[dict get $result swing] * 1e3}] [expr {$dead_swing * 1e3}]]
        return $result
    }

    # Frequency over the last cycles
    set crossings [crossings $times $vd]
    set rising [lsearch -all -inline -index 2 $crossings 1]
    set cycles [expr {[llength $rising] - 1}]
    if {$cycles < $frequency_cycles || [llength $crossings] < 2 * $settle_cycles + 1} {
        error "$label: only [expr {max($cycles, 0)}] cycles in the record, and the windows need $frequency_cycles"
    }
    set span [expr {[lindex $rising end 0] - [lindex $rising end-$frequency_cycles 0]}]
    dict set result frequency [expr {$frequency_cycles / $span}]

    # The supply current carries a large ripple at twice the frequency,
    # so it is averaged over the whole cycles of the final window
    set first [expr {[lsearch -sorted -real -index 0 -bisect $rising $start] + 1}]
    if {$first < [llength $rising] - 1} {
        dict set result current [average $times $supply [lindex $rising $first 0] [lindex $rising end 0]]
    }

    # Settled when every half-cycle peak of the last cycles lies within
    # the limit of the final value, the mean of the last two peaks
    set envelope [envelope $times $vd $crossings]
    set final [expr {0.5 * ([lindex $envelope end 1] + [lindex $envelope end-1 1])}]
    set deviation 0.0
    foreach point [lrange $envelope end-[expr {2 * $settle_cycles - 1}] end] {
        set deviation [expr {max($deviation, abs([lindex $point 1] / $final - 1.0))}]
    }
    dict set result final $final
    dict set result deviation $deviation
    dict set result envelope $envelope

    # Start-up to the first envelope point at 90 % of final
    set level [expr {$startup_level * $final}]
    set previous ""
    foreach point $envelope {
        lassign $point time peak
        if {$peak >= $level} {
            if {$previous ne ""} {
                lassign $previous before low
                set time [expr {$before + ($level - $low) / ($peak - $low) * ($time - $before)}]
            }
            dict set result startup $time
            break
        }
        set previous $point
    }

    if {$deviation > $settle_limit} {
        dict lappend result faults [format "not settled, envelope %.2f %% from its final value over the last %d cycles" \
            [expr {$deviation * 100}] $settle_cycles]
    }

    # The osc bench seeds the tank below its settled amplitude, so a
    # live point grows from its seed. One that ends lower than its
    # largest peak in the seed window is a loop gain under one, however
    # slowly it decays. The window skips the crossings of numerical
    # residue before the seed.
    set first 0.0
    foreach point $envelope {
        lassign $point time peak
        if {$time > $seed_window} {
            break
        }
        set first [expr {max($first, $peak)}]
    }
    if {$final < (1.0 - $settle_limit) * $first} {
        dict lappend result faults [format "decaying, final peak %.1f mV under the seed's %.1f mV" \
            [expr {$final * 1e3}] [expr {$first * 1e3}]]
    }

    # A frequency window that reaches into start-up is read off a growing
    # oscillation
    set window_start [lindex $rising end-$frequency_cycles 0]
    if {$window_start < [dict get $result startup]} {
        dict lappend result faults [format "start-up ends at %.3f ns, after the last %d cycles begin at %.3f ns" \
            [expr {[dict get $result startup] * 1e9}] $frequency_cycles [expr {$window_start * 1e9}]]
    }
    set frequency [dict get $result frequency]
    if {$frequency < $lowest || $frequency > $highest} {
        dict lappend result faults [format "frequency %.4f GHz outside %g to %g GHz" \
            [expr {$frequency / 1e9}] [expr {$lowest / 1e9}] [expr {$highest / 1e9}]]
    }
    return $result
}

# ---------------------------------------------------------------------
#  Figures over the points
# ---------------------------------------------------------------------

# 1 when a point of a list of {vtune result} entries is invalid; an
# empty list is an error
proc ::osc::invalid {points} {
    if {[llength $points] == 0} {
        error "no VTUNE point"
    }
    foreach point $points {
        if {[llength [dict get [lindex $point 1] faults]]} {
            return 1
        }
    }
    return 0
}

# One entry of every point's result, scaled
proc ::osc::column {points name {scale 1.0}} {
    lmap point $points {expr {[dict get [lindex $point 1] $name] * $scale}}
}

# Figures as name value pairs from a list of {vtune result} entries, or
# the failing values when a point is invalid
proc ::osc::figures {points} {
    variable failing
    variable band_low
    variable band_high

    if {[invalid $points]} {
        return $failing
    }
    set frequencies [column $points frequency 1e-6]
    set currents [column $points current]
    set swings [column $points swing]
    set startups [column $points startup]
    set oxides [column $points oxide]
    set vces [column $points vce]
    set fmin [tcl::mathfunc::min {*}$frequencies]
    set fmax [tcl::mathfunc::max {*}$frequencies]
    return [list \
        cover_mhz  [format %.1f [expr {min($band_low - $fmin, $fmax - $band_high)}]] \
        core_ma    [format %.4f [expr {[tcl::mathfunc::max {*}$currents] * 1e3}]] \
        swing_mvpp [format %.1f [expr {[tcl::mathfunc::min {*}$swings] * 1e3}]] \
        startup_ns [format %.3f [expr {[tcl::mathfunc::max {*}$startups] * 1e9}]] \
        vox_peak_v [format %.4f [tcl::mathfunc::max {*}$oxides]] \
        vce_peak_v [format %.4f [tcl::mathfunc::max {*}$vces]]]
}

# ---------------------------------------------------------------------
#  Report
# ---------------------------------------------------------------------

# List of {vtune result} for the points of a run folder that have
# rows, read from STEM_points.txt and STEM.dat (the startup bench writes
# the same files under its own name). A bench that stops early leaves
# the points after the last one it ran without rows, so the points with
# rows must be the first ones of the run.
proc ::osc::analyse {folder {stem osc}} {
    set points [read_points [file join $folder ${stem}_points.txt]]
    set path [file join $folder $stem.dat]
    set runs [read_data $path]

    dict for {vtune data} $runs {
        if {$vtune ni $points} {
            error "$path: VTUNE $vtune is not a point of the run"
        }
    }
    set count [dict size $runs]
    if {[dict keys $runs] ne [lrange $points 0 $count-1]} {
        error "$path: the rows hold VTUNE [join [dict keys $runs] {, }], not the first points of the run ([join $points {, }])"
    }
    set result {}
    foreach vtune [lrange $points 0 $count-1] {
        lappend result [list $vtune [measure [dict get $runs $vtune] "VTUNE $vtune V"]]
    }
    return $result
}

# ---------------------------------------------------------------------
#  Early stop and sample runs
# ---------------------------------------------------------------------

# 1 when the run's models are the kit's mismatch sections, from the
# parameter listing that the deck writes
proc ::osc::sample_run {path} {
    variable mismatch_pattern
    set names {}
    foreach {where line} [rows $path] {
        if {[regexp {^\s*--->\s*(\S+)\s*=} $line -> name]} {
            lappend names $name
        }
    }
    if {[llength $names] == 0} {
        error "$path: no parameter in the listing"
    }
    expr {[llength [lsearch -all -regexp $names $mismatch_pattern]] > 0}
}

# The frequency must rise with VTUNE, because the band is read from
# the ends of the tuning range and a run may stop before its middle
# point. A point whose frequency is not above that of every lower
# VTUNE is marked invalid.
proc ::osc::tuning {points} {
    set result {}
    foreach point $points {
        lassign $point vtune measured
        if {![dict exists $measured frequency]} {
            lappend result $point
            continue
        }
        foreach other $points {
            lassign $other below result_below
            if {$below < $vtune && [dict exists $result_below frequency]
                    && [dict get $measured frequency] <= [dict get $result_below frequency]} {
                dict lappend measured faults [format "frequency %.4f GHz not above %.4f GHz at VTUNE %.3f V" \
                    [expr {[dict get $measured frequency] * 1e-9}] \
                    [expr {[dict get $result_below frequency] * 1e-9}] $below]
            }
        }
        lappend result [list $vtune $measured]
    }
    return $result
}

# Figures that the points measured so far already put past a bound, as
# a list of messages. The cover takes fmin from the lowest VTUNE of the
# run and fmax from the highest, once each has run. An invalid point
# is past every bound.
proc ::osc::past {points planned bounds} {
    variable decided
    variable band_low
    variable band_high

    set result {}
    foreach point $points {
        lassign $point vtune measured
        if {[llength [dict get $measured faults]]} {
            lappend result [format "VTUNE %.3f V is invalid" $vtune]
        }
    }
    if {[llength $result]} {
        return $result
    }

    set values [dict create \
        swing_mvpp [expr {[tcl::mathfunc::min {*}[column $points swing 1e3]]}] \
        core_ma [expr {[tcl::mathfunc::max {*}[column $points current 1e3]]}]]
    set ends [dict create]
    foreach point $points {
        lassign $point vtune measured
        if {$vtune == [tcl::mathfunc::min {*}$planned]} {
            dict lappend ends cover [expr {$band_low - [dict get $measured frequency] * 1e-6}]
        }
        if {$vtune == [tcl::mathfunc::max {*}$planned]} {
            dict lappend ends cover [expr {[dict get $measured frequency] * 1e-6 - $band_high}]
        }
    }
    if {[dict exists $ends cover]} {
        dict set values cover_mhz [tcl::mathfunc::min {*}[dict get $ends cover]]
    }

    dict for {name rule} $decided {
        lassign $rule side form
        if {![dict exists $values $name] || ![dict exists $bounds $name $side]} {
            continue
        }
        set value [dict get $values $name]
        set bound [dict get $bounds $name $side]
        if {($side eq "min" && $value < $bound) || ($side eq "max" && $value > $bound)} {
            lappend result [format "%s $form %s its limit %g" $name $value \
                [expr {$side eq "min" ? "under" : "over"}] $bound]
        }
    }
    return $result
}

# The points a run needs: every point, or for a mismatch sample the
# lowest and highest VTUNE, where the corners put the least swing and
# the largest current
proc ::osc::needed {planned sample} {
    if {!$sample} {
        return $planned
    }
    set ends [list [tcl::mathfunc::min {*}$planned] [tcl::mathfunc::max {*}$planned]]
    set result {}
    foreach vtune $planned {
        if {$vtune in $ends} {
            lappend result $vtune
        }
    }
    return $result
}

# State of a run folder as a dict: points (measured, in deck order),
# planned, sample, past (messages) and stop, which is limit when a
# bound is past, sample when a sample run has all it needs, and empty
# while the run must go on or when every point has run
proc ::osc::state {folder} {
    variable limits_file

    set planned [read_points [file join $folder osc_points.txt]]
    set points [tuning [analyse $folder]]
    set sample [sample_run [file join $folder osc_listing.txt]]
    set past [past $points $planned [::limits::bounds $limits_file osc]]
    set measured [lmap point $points {lindex $point 0}]
    set stop ""
    if {[llength $measured] < [llength $planned]} {
        if {[llength $past]} {
            set stop limit
        } elseif {$sample} {
            set stop sample
            foreach vtune [needed $planned $sample] {
                if {$vtune ni $measured} {
                    set stop ""
                }
            }
        }
    }
    dict create points $points planned $planned sample $sample past $past stop $stop
}

# Reason for the deck to stop after its last point, or empty to go on
proc ::osc::next {folder} {
    set state [state $folder]
    switch -- [dict get $state stop] {
        limit   {return "stop: [join [dict get $state past] {; }]"}
        sample  {return "stop: a mismatch sample needs only the ends of the tuning range"}
        default {return ""}
    }
}

proc ::osc::optional {result name format scale} {
    if {![dict exists $result $name]} {
        return -
    }
    return [format $format [expr {[dict get $result $name] * $scale}]]
}

# Report lines of measured points: the title and header, one table
# line per point from the command line (called with vtune, result and
# status), why any point is invalid, the notes, and the figures that
# the command figures gives for the points
proc ::osc::tabulate {title header points line figures {notes {}}} {
    set lines [list $title $header]
    set faults {}
    foreach point $points {
        lassign $point vtune result
        set status ok
        if {[llength [dict get $result faults]]} {
            set status invalid
            foreach fault [dict get $result faults] {
                lappend faults "VTUNE [format %.3f $vtune] V is invalid: $fault"
            }
        }
        lappend lines [{*}$line $vtune $result $status]
    }
    if {[llength $faults]} {
        lappend lines {*}$faults "every figure carries its failing value"
    }
    lappend lines {*}$notes

    foreach {name value} [{*}$figures $points] {
        lappend lines "$name = $value"
    }
    return [join $lines \n]
}

proc ::osc::line {vtune result status} {
    format "  %7.3f %8s %10.1f %8s %10s %8.4f %8.4f %8.4f  %s" $vtune \
        [optional $result frequency %.4f 1e-9] \
        [expr {[dict get $result swing] * 1e3}] \
        [optional $result deviation %.3f 100] \
        [optional $result startup %.3f 1e9] \
        [expr {[dict get $result current] * 1e3}] \
        [dict get $result oxide] [dict get $result vce] $status
}

# Failing values in place of the figures of the points
proc ::osc::failed {points} {
    variable failing
    return $failing
}

# Table and figures of one run folder; nothing is printed until every
# point is measured, so a failure never leaves a figure behind. A run
# that stopped early for a bound prints the failing values, and a
# point missing without a stop is an error.
proc ::osc::report {folder} {
    set state [state $folder]
    set points [dict get $state points]
    set planned [dict get $state planned]
    set missing [lrange $planned [llength $points] end]
    set notes {}
    switch -- [dict get $state stop] {
        limit {
            lappend notes [format "stopped after VTUNE %.3f V: %s" [lindex $points end 0] [join [dict get $state past] {; }]]
            set figures ::osc::failed
        }
        sample {
            lappend notes "mismatch sample: VTUNE [join [lmap vtune $missing {format %.3f $vtune}] {, }] V not run, the ends set the least swing and the largest current"
            set figures ::osc::figures
        }
        default {
            if {[llength $missing]} {
                error "$folder: no rows for VTUNE [lindex $missing 0], and no bound stops the run there"
            }
            set figures ::osc::figures
        }
    }
    tabulate "osc over VTUNE" \
        [format "  %7s %8s %10s %8s %10s %8s %8s %8s  %s" \
            VTUNE/V f/GHz swing/mVpp settle/% startup/ns core/mA vox/V vce/V status] \
        $points ::osc::line $figures $notes
}

# ---------------------------------------------------------------------
#  Main
# ---------------------------------------------------------------------

::post::main [info script] osc_post ::osc::report ::osc::next osc
