# =====================================================================
#  all.tcl : runs every Thesp test file
# =====================================================================

package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] {*}$argv

# Keep the totals, which cleanupTests clears after printing them
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [array get numTests]
}

set failing [runAllTests]

set passed [dict get $totals Passed]
set failed [dict get $totals Failed]
set skipped [dict get $totals Skipped]
puts "$passed passed, $failed failed, $skipped skipped"

# A run that counted no test must not pass
if {$failing || $failed > 0 || $passed == 0} {
    exit 1
}
exit 0
