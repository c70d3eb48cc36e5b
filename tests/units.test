# =====================================================================
#  units.test : SPICE numbers and their suffixes
# =====================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root thesp]
package require thesp

# ---------------------------------------------------------------------
#  Accepted
# ---------------------------------------------------------------------

set cases {
    30u      3e-5
    5G       5e9
    5g       5e9
    1.5e-6   1.5e-6
    2meg     2e6
    2MEG     2e6
    2m       2e-3
    2M       2e-3
    10f      1e-14
    3p       3e-12
    4n       4e-9
    7k       7e3
    1t       1e12
    .5k      500.0
    -3n      -3e-9
    110u     1.1e-4
    2        2.0
    1e3u     1e-3
}
set index 0
foreach {text value} $cases {
    test units-1.[incr index] "number $text" -body {
        ::thesp::units::number $text
    } -result [expr {double($value)}]
}

# ---------------------------------------------------------------------
#  Refused
# ---------------------------------------------------------------------

test units-2.1 {empty text} -body {
    ::thesp::units::number ""
} -returnCodes error -result "thesp: empty value where a number was expected"

test units-2.2 {letters only} -body {
    ::thesp::units::number abc
} -returnCodes error -result "thesp: 'abc' is not a number"

test units-2.3 {suffix with a trailing unit} -body {
    ::thesp::units::number 30um
} -returnCodes error -match glob -result "thesp: unit 'um' in '30um' not understood*"

test units-2.4 {unknown suffix} -body {
    ::thesp::units::number 3x
} -returnCodes error -match glob -result "thesp: unit 'x' in '3x' not understood*"

test units-2.5 {space before the suffix} -body {
    ::thesp::units::number "5 G"
} -returnCodes error -match glob -result "thesp: unit ' G' in '5 G' not understood*"

test units-2.6 {two decimal points} -body {
    ::thesp::units::number 1.2.3
} -returnCodes error -match glob -result "thesp: unit '.3' in '1.2.3' not understood*"

cleanupTests
