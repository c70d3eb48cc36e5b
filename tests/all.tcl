# =====================================================================
#  all.tcl : runs every Thesp test file
# =====================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
configure -testdir $here {*}$argv

# Keep the totals, which cleanupTests clears after printing them
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [array get numTests]
}

# listed misses of every file, gathered in one file
set listed [file join [file dirname $here] build listed_misses.txt]
file mkdir [file dirname $listed]
close [open $listed w]
set env(THESP_LISTED) $listed

set failing [runAllTests]

set passed [dict get $totals Passed]
set failed [dict get $totals Failed]
set skipped [dict get $totals Skipped]

puts ""
puts "Listed misses, which do not fail CI:"
set channel [open $listed r]
set lines [split [string trimright [read $channel] \n] \n]
close $channel
if {[llength $lines] == 1 && [lindex $lines 0] eq ""} {
    puts "  none"
} else {
    foreach line $lines {
        puts "  $line"
    }
}
puts ""
puts "$passed passed, $failed failed, $skipped skipped"

# A run that counted no test, or skipped one, must not pass
if {$failing || $failed > 0 || $skipped > 0 || $passed == 0} {
    exit 1
}
exit 0
