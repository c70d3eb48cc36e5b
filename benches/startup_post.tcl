# =====================================================================
#  startup_post.tcl : start-up figures from the startup bench
# =====================================================================

source [file join [file dirname [info script]] osc_post.tcl]

namespace eval ::startup {
    variable startup_level 0.9

    # Printed in place of every figure when a point is invalid. Each
    # fails the startup row, and the oxide peak, which has no row,
    # reads an impossible 99 V.
    variable failing {
        startup_ns  9999
        vox_peak_v  99
    }
}

# ---------------------------------------------------------------------
#  One tuning point
# ---------------------------------------------------------------------

# Time after which the envelope stays at or above level, interpolated
# between the last peak below it and the next, or "" when the last
# peak is still below. A step run can overshoot the level and fall
# back while the gate bias moves, so the first crossing is not enough.
proc ::startup::reached {envelope level} {
    set count [llength $envelope]
    if {$count == 0 || [lindex $envelope end 1] < $level} {
        return ""
    }
    for {set index [expr {$count - 1}]} {$index > 0} {incr index -1} {
        if {[lindex $envelope $index-1 1] < $level} {
            lassign [lindex $envelope $index-1] before low
            lassign [lindex $envelope $index] after high
            return [expr {$before + ($level - $low) / ($high - $low) * ($after - $before)}]
        }
    }
    return [lindex $envelope 0 0]
}

# Result dict of one point from the osc measures of its settled and
# step runs: settled and stepped (the final amplitudes, V), ratio,
# oxide (the step run's peak, V), startup (s) and faults
proc ::startup::measure {settled stepped} {
    variable startup_level

    set result [dict create oxide [dict get $stepped oxide] faults {}]
    foreach {run name} [list $settled settled $stepped step] {
        foreach fault [dict get $run faults] {
            dict lappend result faults "$name run $fault"
        }
    }
    if {[llength [dict get $result faults]]} {
        return $result
    }

    set final [dict get $settled final]
    dict set result settled $final
    dict set result stepped [dict get $stepped final]
    dict set result ratio [expr {[dict get $stepped final] / $final}]
    set time [reached [dict get $stepped envelope] [expr {$startup_level * $final}]]
    if {$time eq ""} {
        dict lappend result faults [format "step run ends at %.1f %% of the settled amplitude, under %.0f %%" \
            [expr {[dict get $result ratio] * 100}] [expr {$startup_level * 100}]]
    } else {
        dict set result startup $time
    }
    return $result
}

# List of {vtune result} for the points of a run folder
proc ::startup::analyse {folder} {
    set settled [::osc::analyse $folder settled]
    set stepped [::osc::analyse $folder startup]
    if {[lmap point $settled {lindex $point 0}] ne [lmap point $stepped {lindex $point 0}]} {
        error "$folder: the settled and step runs hold different VTUNE points"
    }
    set result {}
    foreach one $settled other $stepped {
        lappend result [list [lindex $one 0] [measure [lindex $one 1] [lindex $other 1]]]
    }
    return $result
}

# ---------------------------------------------------------------------
#  Figures over the points
# ---------------------------------------------------------------------

# Figures as name value pairs from a list of {vtune result} entries, or
# the failing values when a point is invalid. Start-up counts from the
# start of the supply step at t = 0.
proc ::startup::figures {points} {
    variable failing

    if {[::osc::invalid $points]} {
        return $failing
    }
    set startups [::osc::column $points startup]
    set oxides [::osc::column $points oxide]
    return [list \
        startup_ns [format %.3f [expr {[tcl::mathfunc::max {*}$startups] * 1e9}]] \
        vox_peak_v [format %.4f [tcl::mathfunc::max {*}$oxides]]]
}

# ---------------------------------------------------------------------
#  Early stop
# ---------------------------------------------------------------------

# Figures that the points measured so far already put past a bound, as
# a list of messages. The latest start-up can only grow as points are
# added, so only its upper bound is judged before the run ends.
proc ::startup::past {points bounds} {
    set result {}
    foreach point $points {
        lassign $point vtune measured
        if {[llength [dict get $measured faults]]} {
            lappend result [format "VTUNE %.3f V is invalid" $vtune]
        }
    }
    if {[llength $result] || ![dict exists $bounds startup_ns max]} {
        return $result
    }
    set latest [tcl::mathfunc::max {*}[::osc::column $points startup 1e9]]
    set bound [dict get $bounds startup_ns max]
    if {$latest > $bound} {
        lappend result [format "startup_ns %.3f over its limit %g" $latest $bound]
    }
    return $result
}

# State of a run folder as a dict: points, planned, past and stop,
# which is limit when a bound is past before every point has run
proc ::startup::state {folder} {
    set planned [::osc::read_points [file join $folder startup_points.txt]]
    set points [analyse $folder]
    set past [past $points [::limits::bounds $::osc::limits_file startup]]
    set stop ""
    if {[llength $points] < [llength $planned] && [llength $past]} {
        set stop limit
    }
    dict create points $points planned $planned past $past stop $stop
}

# Reason for the deck to stop after its last point, or empty to go on
proc ::startup::next {folder} {
    set state [state $folder]
    if {[dict get $state stop] eq "limit"} {
        return "stop: [join [dict get $state past] {; }]"
    }
    return ""
}

# ---------------------------------------------------------------------
#  Report
# ---------------------------------------------------------------------

proc ::startup::line {vtune result status} {
    format "  %7.3f %12s %11s %8s %10s %8.4f  %s" $vtune \
        [::osc::optional $result settled %.1f 2e3] \
        [::osc::optional $result stepped %.1f 2e3] \
        [::osc::optional $result ratio %.1f 100] \
        [::osc::optional $result startup %.3f 1e9] \
        [dict get $result oxide] $status
}

# Failing values in place of the figures of the points
proc ::startup::failed {points} {
    variable failing
    return $failing
}

# Table and figures of one run folder; nothing is printed until every
# point is measured, so a failure never leaves a figure behind. A run
# that stopped early for a bound prints the failing values, and a
# point missing without a stop is an error.
proc ::startup::report {folder} {
    set state [state $folder]
    set points [dict get $state points]
    set missing [lrange [dict get $state planned] [llength $points] end]
    set figures ::startup::figures
    set notes {}
    if {[dict get $state stop] eq "limit"} {
        lappend notes [format "stopped after VTUNE %.3f V: %s" [lindex $points end 0] [join [dict get $state past] {; }]]
        set figures ::startup::failed
    } elseif {[llength $missing]} {
        error "$folder: no rows for VTUNE [lindex $missing 0], and no bound stops the run there"
    }
    ::osc::tabulate "startup over VTUNE, from a supply step at t = 0" \
        [format "  %7s %12s %11s %8s %10s %8s  %s" \
            VTUNE/V settled/mVpp step/mVpp ratio/% startup/ns vox/V status] \
        $points ::startup::line $figures $notes
}

# ---------------------------------------------------------------------
#  Main
# ---------------------------------------------------------------------

::post::main [info script] startup_post ::startup::report ::startup::next startup
