# =====================================================================
#  listed.tcl : listed misses, run and printed without failing
# =====================================================================

# A test file names its listed misses with ::listed::names and judges
# each figure with ::listed::within. A listed case still runs and does
# not fail. Its figure goes to the file named by THESP_LISTED, which
# tests/all.tcl prints at the end, or to stdout when that is unset.
# A figure that is no number fails every case, listed or not.

namespace eval ::listed {
    variable names {}
    variable measured {}
}

proc ::listed::names {args} {
    variable names
    set names $args
}

# 1 when the magnitude of figure lies below limit
proc ::listed::within {name label figure limit unit} {
    variable names
    variable measured
    if {![string is double -strict $figure] || $figure != $figure} {
        error "thesp: $name: $label is not a number: '$figure'"
    }
    if {![string is double -strict $limit] || $limit <= 0} {
        error "thesp: $name: limit of $label is not a positive number: '$limit'"
    }
    set holds [expr {abs($figure) < $limit}]
    if {$name ni $names} {
        return $holds
    }

    lappend measured $name
    set verdict [expr {$holds ? "passes now, take it off the list" : "listed miss"}]
    set line [format "%-22s %s %.4g %s, limit %g %s, %s" $name $label $figure $unit $limit $unit $verdict]
    if {[info exists ::env(THESP_LISTED)] && $::env(THESP_LISTED) ne ""} {
        set channel [open $::env(THESP_LISTED) a]
        puts $channel $line
        close $channel
    } else {
        puts "listed: $line"
    }
    return 1
}

# Listed names that no case measured, which a stale list leaves
proc ::listed::unmeasured {} {
    variable names
    variable measured
    return [lmap name $names {expr {$name in $measured ? [continue] : $name}}]
}
