# =====================================================================
#  limits.tcl : tables of the locked limits file, for the tests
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
