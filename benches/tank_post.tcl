# =====================================================================
#  tank_post.tcl : tank Q and f0 from the tank bench
# =====================================================================

namespace eval ::tank {
    variable target 5e9
}

# ---------------------------------------------------------------------
#  Data file
# ---------------------------------------------------------------------

source [file join [file dirname [info script]] post.tcl]

namespace eval ::tank {
    namespace import ::post::number ::post::rows ::post::vertex
}

# tank.dat holds one row per frequency: frequency (Hz), VTUNE (V) and
# |Z| (ohm), with the rows of one VTUNE point together. The result is a
# dict of VTUNE to {frequencies magnitudes}, in file order.
proc ::tank::read_data {path} {
    set sweeps [dict create]
    set current ""
    foreach {where line} [rows $path] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "$where: expected frequency, VTUNE and |Z|, got '[string trim $line]'"
        }
        lassign $fields frequency vtune magnitude
        set frequency [number $frequency frequency $where]
        set vtune [number $vtune VTUNE $where]
        set magnitude [number $magnitude |Z| $where]
        if {$frequency <= 0 || $magnitude < 0} {
            error "$where: frequency must be positive and |Z| not negative"
        }

        if {$current eq "" || $vtune != $current} {
            if {[dict exists $sweeps $vtune]} {
                error "$where: VTUNE $vtune appears in two separate sweeps"
            }
            dict set sweeps $vtune {{} {}}
            set current $vtune
        }
        lassign [dict get $sweeps $vtune] frequencies magnitudes
        if {[llength $frequencies] && $frequency <= [lindex $frequencies end]} {
            error "$where: frequency does not rise within the sweep at VTUNE $vtune"
        }
        lappend frequencies $frequency
        lappend magnitudes $magnitude
        dict set sweeps $vtune [list $frequencies $magnitudes]
    }

    if {[dict size $sweeps] == 0} {
        error "$path: no data rows"
    }

    # A sweep cut short leaves its point with fewer rows than the rest
    set lengths [lsort -unique -integer [lmap {vtune sweep} $sweeps {llength [lindex $sweep 0]}]]
    if {[llength $lengths] != 1} {
        error "$path: sweeps differ in length ([join $lengths {, }] rows)"
    }
    return $sweeps
}

# ---------------------------------------------------------------------
#  Resonance
# ---------------------------------------------------------------------

# Frequency at which |Z| crosses level, walking from the peak at index
# top in direction step (-1 or +1)
proc ::tank::crossing {frequencies magnitudes top step level} {
    set last [expr {[llength $frequencies] - 1}]
    set index $top
    while {[lindex $magnitudes $index] > $level} {
        incr index $step
        if {$index < 0 || $index > $last} {
            return ""
        }
    }
    set outer [lindex $frequencies $index]
    set inner [lindex $frequencies [expr {$index - $step}]]
    set low [lindex $magnitudes $index]
    set high [lindex $magnitudes [expr {$index - $step}]]
    return [expr {$outer + ($level - $low) / ($high - $low) * ($inner - $outer)}]
}

# f0 (Hz), 3 dB bandwidth (Hz), Q and peak |Z| (ohm) of one sweep
proc ::tank::resonance {frequencies magnitudes {label sweep}} {
    set count [llength $frequencies]
    set top 0
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $magnitudes $index] > [lindex $magnitudes $top]} {
            set top $index
        }
    }
    set at [format %.6g [expr {[lindex $frequencies $top] / 1e9}]]
    if {$top == 0 || $top == $count - 1} {
        error "$label: peak of |Z| at the sweep's edge ($at GHz), so f0 lies outside the sweep"
    }

    set neighbours {}
    foreach index [list [expr {$top - 1}] $top [expr {$top + 1}]] {
        lappend neighbours [lindex $frequencies $index] [lindex $magnitudes $index]
    }
    lassign [vertex {*}$neighbours] f0 peak
    if {$peak >= sqrt(2.0) * [lindex $magnitudes $top]} {
        error "$label: peak at $at GHz is too sharp for the sweep's step"
    }

    # Half power
    set level [expr {$peak / sqrt(2.0)}]
    set lower [crossing $frequencies $magnitudes $top -1 $level]
    set upper [crossing $frequencies $magnitudes $top 1 $level]
    if {$lower eq ""} {
        error "$label: |Z| never falls 3 dB below its peak at $at GHz on the low side"
    }
    if {$upper eq ""} {
        error "$label: |Z| never falls 3 dB below its peak at $at GHz on the high side"
    }

    set bandwidth [expr {$upper - $lower}]
    return [list $f0 $bandwidth [expr {$f0 / $bandwidth}] $peak]
}

# ---------------------------------------------------------------------
#  Pick
# ---------------------------------------------------------------------

# Entry of points, a list of {vtune f0 ...}, whose f0 lies nearest the
# target. A tie goes to the lower VTUNE, whatever the order of points.
proc ::tank::nearest {points {target ""}} {
    if {$target eq ""} {
        set target $::tank::target
    }
    if {[llength $points] == 0} {
        error "no VTUNE point to pick from"
    }
    set best ""
    foreach point $points {
        lassign $point vtune f0
        set distance [expr {abs($f0 - $target)}]
        if {$best eq "" || $distance < $best_distance
                || ($distance == $best_distance && $vtune < [lindex $best 0])} {
            set best $point
            set best_distance $distance
        }
    }
    return $best
}

# ---------------------------------------------------------------------
#  Report
# ---------------------------------------------------------------------

# Table and figures of one run folder; nothing is printed until every
# point has its resonance, so a failure never leaves a figure behind
proc ::tank::report {folder} {
    set sweeps [read_data [file join $folder tank.dat]]

    set points {}
    dict for {vtune sweep} $sweeps {
        lassign $sweep frequencies magnitudes
        lappend points [list $vtune {*}[resonance $frequencies $magnitudes "VTUNE $vtune V"]]
    }
    lassign [nearest $points] picked f0 bandwidth q

    set lines [list "tank resonance over VTUNE" \
        [format "  %8s %9s %9s %8s %9s" VTUNE/V f0/GHz BW/MHz Q |Z|/ohm]]
    foreach point $points {
        lassign $point vtune f0_point bandwidth_point q_point peak_point
        lappend lines [format "  %8.3f %9.4f %9.2f %8.3f %9.2f" $vtune \
            [expr {$f0_point / 1e9}] [expr {$bandwidth_point / 1e6}] $q_point $peak_point]
    }
    lappend lines "picked VTUNE [format %.3f $picked] V, f0 nearest 5 GHz"

    # f0 in GHz
    lappend lines [format "q = %.4f" $q] [format "f0 = %.5f" [expr {$f0 / 1e9}]]
    return [join $lines \n]
}

# ---------------------------------------------------------------------
#  Main
# ---------------------------------------------------------------------

::post::main [info script] tank_post ::tank::report
