# =====================================================================
#  listed.test : listed misses run, print and do not fail
# =====================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests listed.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] thesp-listed-[pid]]
file delete -force $scratch
file mkdir $scratch

# Runs script with its own list and record file, and returns the
# script's result with what was recorded
proc aside {names script} {
    global env scratch
    set saved_names $::listed::names
    set saved_measured $::listed::measured
    set saved_file [expr {[info exists env(THESP_LISTED)] ? $env(THESP_LISTED) : ""}]
    set record [file join $scratch record.txt]
    close [open $record w]
    set env(THESP_LISTED) $record
    ::listed::names {*}$names
    set ::listed::measured {}
    set code [catch {uplevel 1 $script} result]
    set env(THESP_LISTED) $saved_file
    set ::listed::names $saved_names
    set ::listed::measured $saved_measured
    if {$code} {
        return -code error $result
    }
    set channel [open $record r]
    set text [string trim [read $channel]]
    close $channel
    return [list $result $text]
}

# ---------------------------------------------------------------------
#  Cases off the list
# ---------------------------------------------------------------------

test listed-1.1 {unlisted figure just inside and just past the limit} -body {
    aside {} {
        list [::listed::within case-a "figure" 9.999 10 %] [::listed::within case-a "figure" 10.001 10 %] \
            [::listed::within case-a "figure" -10.001 10 %]
    }
} -result {{1 0 0} {}}

test listed-1.2 {a figure that is no number fails} -body {
    aside {} {::listed::within case-a "figure" abc 10 %}
} -returnCodes error -result {thesp: case-a: figure is not a number: 'abc'}

test listed-1.3 {an empty figure fails} -body {
    aside {} {::listed::within case-a "figure" {} 10 %}
} -returnCodes error -result {thesp: case-a: figure is not a number: ''}

test listed-1.4 {a NaN figure fails} -body {
    aside {} {::listed::within case-a "figure" NaN 10 %}
} -returnCodes error -result {thesp: case-a: figure is not a number: 'NaN'}

test listed-1.5 {a garbled limit fails} -body {
    aside {} {::listed::within case-a "figure" 1.0 ten %}
} -returnCodes error -result {thesp: case-a: limit of figure is not a positive number: 'ten'}

# ---------------------------------------------------------------------
#  Cases on the list
# ---------------------------------------------------------------------

test listed-2.1 {a listed miss passes and is recorded with figure and limit} -body {
    aside {case-b} {::listed::within case-b "figure" -14.33 10 %}
} -match glob -result {1 {case-b * figure -14.33 %, limit 10 %, listed miss}}

test listed-2.2 {a listed case that holds is recorded as passing now} -body {
    aside {case-b} {::listed::within case-b "figure" 4.5 10 %}
} -match glob -result {1 {case-b * figure 4.5 %, limit 10 %, passes now, take it off the list}}

test listed-2.3 {a listed case with no number still fails} -body {
    aside {case-b} {::listed::within case-b "figure" {} 10 %}
} -returnCodes error -result {thesp: case-b: figure is not a number: ''}

test listed-2.4 {only the listed name is exempt} -body {
    aside {case-b} {::listed::within case-c "figure" 14.33 10 %}
} -result {0 {}}

test listed-2.5 {a listed name that no case measured is reported} -body {
    aside {case-b case-c} {
        ::listed::within case-b "figure" 1.0 10 %
        ::listed::unmeasured
    }
} -match glob -result {case-c *}

file delete -force $scratch
cleanupTests
