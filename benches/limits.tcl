# =====================================================================
#  limits.tcl : rows and corners of the locked limits file
# =====================================================================

namespace eval ::limits {}

# Every [[KIND]] table of a limits file, in file order, each a dict of
# its fields. Values stay as written; quoted strings lose their quotes.
# A missing file or a line that is no key = value fails.
proc ::limits::tables {path kind} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    foreach block [lrange [split [string map [list "\[\[$kind\]\]" \x01] $text] \x01] 1 end] {
        set block [lindex [split [string map [list "\[" \x02] $block] \x02] 0]
        set fields [dict create]
        foreach line [split $block \n] {
            set line [string trim [lindex [split $line #] 0]]
            if {$line eq ""} {
                continue
            }
            if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
                error "$path: garbled line '$line' in a $kind table"
            }
            dict set fields $key [string trim $value \"]
        }
        lappend result $fields
    }
    return $result
}

# The [[KIND]] table of a limits file whose name is NAME
proc ::limits::table {path kind name} {
    foreach fields [tables $path $kind] {
        if {[dict exists $fields name] && [dict get $fields name] eq $name} {
            return $fields
        }
    }
    error "$path: no $kind named $name"
}

# Bounds of one bench's figures as a dict of figure to {min value} or
# {max value}, from every [[spec]] row whose figure is BENCH.NAME. Where
# two rows hold one figure the stricter bound is kept. A row with both
# bounds gives both. Stretch rows gate nothing and are left out.
proc ::limits::bounds {path bench} {
    set result [dict create]
    foreach fields [tables $path spec] {
        if {![dict exists $fields figure]} {
            error "$path: a spec row has no figure"
        }
        if {![regexp {^(\w+)\.(\w+)$} [dict get $fields figure] -> owner name] || $owner ne $bench} {
            continue
        }
        if {[dict exists $fields stretch] && [dict get $fields stretch] eq "true"} {
            continue
        }
        set found 0
        foreach side {min max} {
            if {![dict exists $fields $side]} {
                continue
            }
            set value [dict get $fields $side]
            if {![string is double -strict $value]} {
                error "$path: $side of [dict get $fields figure] is not a number: '$value'"
            }
            set found 1
            if {[dict exists $result $name $side]} {
                set held [dict get $result $name $side]
                set value [expr {$side eq "min" ? max($held, $value) : min($held, $value)}]
            }
            dict set result $name $side $value
        }
        if {!$found} {
            error "$path: [dict get $fields figure] has neither min nor max"
        }
    }
    return $result
}
