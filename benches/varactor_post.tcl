# =====================================================================
#  varactor_post.tcl : varactor table and lowest-Q point
# =====================================================================

# Reads the candidate, point and oxide lines that benches/varactor.sp
# prints into run.log, prints one table row per candidate and the
# figures of the chosen bank. Run from the project root with
# SIGNOFF_DIR naming the run folder.

namespace eval ::varactor {
    variable points {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1 1.1 1.2}
    variable swings {0 1.2}
    variable chosen bank
}

proc ::varactor::number {text where} {
    if {![string is double -strict $text] || $text != $text} {
        error "varactor_post: $where: '$text' is not a number"
    }
    return [expr {double($text)}]
}

# ---------------------------------------------------------------------
#  Log
# ---------------------------------------------------------------------

# Dict of candidates, each with about, points (vtune -> {c q}) and
# oxide (vtune -> peak volts). Lines of other kinds are ngspice's own.
proc ::varactor::parse {text} {
    set result [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "log line $number"
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            candidate {
                if {[llength $words] < 3} {
                    error "varactor_post: $where: cannot read '$line'"
                }
                set name [lindex $words 1]
                if {[dict exists $result $name]} {
                    error "varactor_post: $where: candidate $name named twice"
                }
                dict set result $name [dict create about [join [lrange $words 2 end]] \
                    points [dict create] oxide [dict create]]
            }
            point {
                if {[llength $words] != 5} {
                    error "varactor_post: $where: cannot read '$line'"
                }
                lassign $words - name vtune farad quality
                if {![dict exists $result $name]} {
                    error "varactor_post: $where: point of unnamed candidate $name"
                }
                set key [format %g [number $vtune $where]]
                if {[dict exists $result $name points $key]} {
                    error "varactor_post: $where: $name at VTUNE $key given twice"
                }
                dict set result $name points $key [list [number $farad $where] [number $quality $where]]
            }
            oxide {
                if {[llength $words] != 4} {
                    error "varactor_post: $where: cannot read '$line'"
                }
                lassign $words - name vtune volts
                if {![dict exists $result $name]} {
                    error "varactor_post: $where: oxide of unnamed candidate $name"
                }
                dict set result $name oxide [format %g [number $vtune $where]] [number $volts $where]
            }
        }
    }
    if {![dict size $result]} {
        error "varactor_post: no candidate lines in the log"
    }
    return $result
}

# ---------------------------------------------------------------------
#  Figures
# ---------------------------------------------------------------------

# VTUNE of the lowest Q in a dict vtune -> {c q}; of equal Q values the
# lowest VTUNE is taken
proc ::varactor::lowest_q {points} {
    set best ""
    foreach vtune [lsort -real [dict keys $points]] {
        set quality [lindex [dict get $points $vtune] 1]
        if {$best eq "" || $quality < $least} {
            set best $vtune
            set least $quality
        }
    }
    if {$best eq ""} {
        error "varactor_post: no points to choose from"
    }
    return [list $best $least]
}

# Figures of one candidate: cmax, cmin (F), qmin and its vtune, and
# the peak oxide voltage over the transients
proc ::varactor::figures {name candidate} {
    variable points
    variable swings
    set measured [dict get $candidate points]
    foreach vtune $points {
        if {![dict exists $measured [format %g $vtune]]} {
            error "varactor_post: $name has no point at VTUNE $vtune"
        }
    }
    if {[dict size $measured] != [llength $points]} {
        error "varactor_post: $name has [dict size $measured] points, expected [llength $points]"
    }
    set farads [lmap {vtune pair} $measured {lindex $pair 0}]
    lassign [lowest_q $measured] vq qmin
    set result [dict create cmax [tcl::mathfunc::max {*}$farads] cmin [tcl::mathfunc::min {*}$farads] \
        qmin $qmin vq $vq]
    set oxide [dict get $candidate oxide]
    if {[dict size $oxide]} {
        foreach vtune $swings {
            if {![dict exists $oxide [format %g $vtune]]} {
                error "varactor_post: $name has no transient at VTUNE $vtune"
            }
        }
        dict set result vox [tcl::mathfunc::max {*}[dict values $oxide]]
    }
    return $result
}

# ---------------------------------------------------------------------
#  Report
# ---------------------------------------------------------------------

proc ::varactor::report {text} {
    variable chosen
    set candidates [parse $text]
    if {![dict exists $candidates $chosen]} {
        error "varactor_post: the log holds no $chosen candidate"
    }
    set lines [list [format "%-5s %9s %9s %6s %7s %8s %8s  %s" \
        name "Cmax fF" "Cmin fF" ratio "Q min" "at VTUNE" "Vox peak" device]]
    dict for {name candidate} $candidates {
        set row [figures $name $candidate]
        dict with row {}
        lappend lines [format "%-5s %9.2f %9.2f %6.3f %7.2f %8.1f %8s  %s" $name \
            [expr {$cmax * 1e15}] [expr {$cmin * 1e15}] [expr {$cmax / $cmin}] $qmin $vq \
            [expr {[info exists vox] ? [format %.3f $vox] : "-"}] [dict get $candidate about]]
        if {$name eq $chosen} {
            set bank $row
        }
        unset -nocomplain vox
    }

    # figures of the chosen bank, in fF and V
    dict with bank {
        lappend lines [format "bank_cmax_ff = %.2f" [expr {$cmax * 1e15}]] \
            [format "bank_cmin_ff = %.2f" [expr {$cmin * 1e15}]] \
            [format "bank_qmin = %.2f" $qmin] \
            [format "bank_vtune_qmin = %.1f" $vq]
        if {[info exists vox]} {
            lappend lines [format "bank_vox_peak = %.3f" $vox]
        } else {
            error "varactor_post: the log holds no transient of the $chosen candidate"
        }
    }
    return [join $lines \n]
}

# ---------------------------------------------------------------------
#  Run
# ---------------------------------------------------------------------

if {[info exists argv0] && [file tail $argv0] eq "varactor_post.tcl"} {
    if {[catch {
        if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
            error "varactor_post: SIGNOFF_DIR is not set"
        }
        set path [file join $env(SIGNOFF_DIR) run.log]
        if {![file isfile $path]} {
            error "varactor_post: $path not found"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        puts [::varactor::report $text]
    } message]} {
        puts stderr $message
        exit 1
    }
}
