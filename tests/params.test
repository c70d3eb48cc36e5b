# =====================================================================
#  params.test : parameter file reading and its limits
# =====================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root thesp]
package require thesp

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] thesp-params-[pid]]
file delete -force $scratch
file mkdir $scratch

proc save {text} {
    global scratch
    set path [file join $scratch sheet[incr ::sheets].par]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Parameter file from the hand_1n0 keys with some lines replaced
# (value given), dropped (value -) or added
proc sheet {changes {extra {}}} {
    set base {name hand_1n0 shape square n 2 w 30u s 2u din 110u freq 5G}
    set text ""
    foreach {key value} $base {
        if {[dict exists $changes $key]} {
            set value [dict get $changes $key]
        }
        if {$value ne "-"} {
            append text "$key $value\n"
        }
    }
    return [save $text$extra]
}

# ---------------------------------------------------------------------
#  Accepted
# ---------------------------------------------------------------------

test params-1.1 {hand_1n0} -body {
    set params [::thesp::params::read [file join $root tests cases hand_1n0.par]]
    dict remove $params file
} -result {name hand_1n0 shape square n 2.0 w 30.0 s 2.0 din 110.0 freq 5000000000.0}

test params-1.2 {file path kept} -body {
    set path [file join $root tests cases hand_1n0.par]
    expr {[dict get [::thesp::params::read $path] file] eq $path}
} -result 1

test params-1.3 {tabs, comments and blank lines} -body {
    set path [save "# spiral\nname\thand_1n0   # tank\nshape square\n\nn 2\nw 30u\ns 2u\n  din 110u\r\nfreq 5G"]
    dict get [::thesp::params::read $path] din
} -result 110.0

test params-1.4 {s at exactly 3w} -body {
    dict get [::thesp::params::read [sheet {w 2u s 6u}]] s
} -result 6.0

test params-1.5 {part turn on the quarter grid} -body {
    dict get [::thesp::params::read [sheet {n 1.75 w 20u s 2u din 157u}]] n
} -result 1.75

test params-1.6 {w at the TopMetal2 minimum} -body {
    dict get [::thesp::params::read [sheet {w 2u}]] w
} -result 2.0

# ---------------------------------------------------------------------
#  File and lines
# ---------------------------------------------------------------------

test params-2.1 {missing file} -body {
    ::thesp::params::read [file join $scratch absent.par]
} -returnCodes error -match glob -result "thesp: parameter file '*absent.par' not found"

test params-2.2 {directory in place of a file} -body {
    ::thesp::params::read $scratch
} -returnCodes error -match glob -result "thesp: parameter file '*' is not a file"

test params-2.3 {garbled line} -body {
    ::thesp::params::read [sheet {w "= 30u"}]
} -returnCodes error -match glob -result "thesp: *:4: cannot read line 'w = 30u' (expected 'key value')"

test params-2.4 {key without value} -body {
    ::thesp::params::read [sheet {} "n\n"]
} -returnCodes error -match glob -result "thesp: *:8: cannot read line 'n'*"

test params-2.5 {missing key} -body {
    ::thesp::params::read [sheet {freq -}]
} -returnCodes error -match glob -result "thesp: *: missing key 'freq'"

test params-2.6 {unknown key} -body {
    ::thesp::params::read [sheet {} "dout 234u\n"]
} -returnCodes error -match glob -result "thesp: *:8: unknown key 'dout'*"

test params-2.7 {key twice} -body {
    ::thesp::params::read [sheet {} "w 20u\n"]
} -returnCodes error -match glob -result "thesp: *:8: key 'w' given twice"

test params-2.8 {binary junk} -body {
    ::thesp::params::read [sheet {} "\x01\x02 \x03\n"]
} -returnCodes error -match glob -result "thesp: *:8: cannot read line*"

# ---------------------------------------------------------------------
#  Values
# ---------------------------------------------------------------------

test params-3.1 {non-numeric value} -body {
    ::thesp::params::read [sheet {w wide}]
} -returnCodes error -match glob -result "thesp: *: w: 'wide' is not a number"

test params-3.2 {unit not understood} -body {
    ::thesp::params::read [sheet {din 110um}]
} -returnCodes error -match glob -result "thesp: *: din: unit 'um' in '110um' not understood*"

test params-3.3 {unknown shape} -body {
    ::thesp::params::read [sheet {shape round}]
} -returnCodes error -match glob -result "thesp: *: unknown shape 'round' (only square)"

test params-3.4 {octagonal not built yet} -body {
    ::thesp::params::read [sheet {shape octagonal}]
} -returnCodes error -match glob -result "thesp: *: shape octagonal is not built yet*"

test params-3.5 {name that cannot be a cell name} -body {
    ::thesp::params::read [sheet {name 1n0-tank}]
} -returnCodes error -match glob -result "thesp: *: name '1n0-tank' must be*"

test params-3.6 {frequency of zero} -body {
    ::thesp::params::read [sheet {freq 0}]
} -returnCodes error -match glob -result "thesp: *: freq must be positive*"

test params-3.7 {frequency 2400M is milli, 2.4 Hz} -body {
    ::thesp::params::read [sheet {freq 2400M}]
} -returnCodes error -match glob -result "thesp: *: freq 2400M reads as 2.4 Hz, below 10 MHz; M is milli in SPICE notation, so write 2400meg for MHz"

test params-3.8 {frequency just under 10 MHz} -body {
    ::thesp::params::read [sheet {freq 9.99meg}]
} -returnCodes error -match glob -result "thesp: *: freq 9.99meg reads as 9.99e+06 Hz, below 10 MHz"

test params-3.9 {frequency of 10 MHz is read} -body {
    dict get [::thesp::params::read [sheet {freq 10meg}]] freq
} -result 10000000.0

# ---------------------------------------------------------------------
#  Limits and grid
# ---------------------------------------------------------------------

test params-4.1 {s one grid step past 3w} -body {
    ::thesp::params::read [sheet {w 2u s 6.5u}]
} -returnCodes error -match glob -result "thesp: *: s = 6.5 um exceeds 3w = 6.0 um, outside the range of the Mohan expression"

test params-4.2 {n off the quarter-turn grid} -body {
    ::thesp::params::read [sheet {n 2.1}]
} -returnCodes error -match glob -result "thesp: *: n must be a whole number of quarter turns*"

test params-4.3 {w off the 0.5 um grid} -body {
    ::thesp::params::read [sheet {w 30.2u}]
} -returnCodes error -match glob -result "thesp: *: w = 30.2 is off the 0.5 um grid"

test params-4.4 {s off the 0.5 um grid} -body {
    ::thesp::params::read [sheet {s 2.25u}]
} -returnCodes error -match glob -result "thesp: *: s = 2.25 is off the 0.5 um grid"

test params-4.5 {din off the 0.5 um grid} -body {
    ::thesp::params::read [sheet {din 110.3u}]
} -returnCodes error -match glob -result "thesp: *: din = 110.3 is off the 0.5 um grid"

test params-4.6 {n one quarter past the largest} -body {
    ::thesp::params::read [sheet {n 8.25}]
} -returnCodes error -match glob -result "thesp: *: n must lie in 1.5 to 8 turns*"

test params-4.7 {n one quarter below the smallest} -body {
    ::thesp::params::read [sheet {n 1.25}]
} -returnCodes error -match glob -result "thesp: *: n must lie in 1.5 to 8 turns*"

test params-4.8 {w one grid step below TM2.a} -body {
    ::thesp::params::read [sheet {w 1.5u}]
} -returnCodes error -match glob -result "thesp: *: w = 1.5 um is below the TopMetal2 minimum width of 2.0 um"

test params-4.9 {s one grid step below TM2.b} -body {
    ::thesp::params::read [sheet {s 1.5u}]
} -returnCodes error -match glob -result "thesp: *: s = 1.5 um is below the TopMetal2 minimum space of 2.0 um"

# ---------------------------------------------------------------------
#  Edges of sign-off
# ---------------------------------------------------------------------

proc signable {changes} {
    ::thesp::params::signable [::thesp::params::read [sheet $changes]]
}

test params-5.1 {whole turns are signable} -body {
    dict get [signable {n 2}] n
} -result 2.0

test params-5.2 {a quarter turn past two turns is refused} -body {
    signable {n 2.25}
} -returnCodes error -match glob -result "thesp: *: n = 2.25 ends in a part turn, and the kit's LVS deck reads d = 0*"

test params-5.3 {three quarters past seven turns is refused} -body {
    signable {n 7.75 w 2u din 60u}
} -returnCodes error -match glob -result "thesp: *: n = 7.75 ends in a part turn*"

# w 30, s 2, two turns: the metal runs from the LB landing at
# -(2 * 32 + 30) = -94 um to din + 62 um, and IND adds 5 um each side,
# so the IND side is din + 166 um high and din + 134 um across
test params-5.4 {IND region at the GFil.i side of 400 um} -body {
    dict get [signable {din 234u}] din
} -result 234.0

test params-5.5 {IND region one grid step past 400 um is refused} -body {
    signable {din 234.5u}
} -returnCodes error -result "thesp: [file join $scratch sheet[expr {$::sheets + 1}].par]: IND region 368.5 x 400.5 um exceeds the 400.0 um side that GFil.i allows"

test params-5.6 {a dict without a file is refused without one} -body {
    ::thesp::params::signable {n 1.75 w 20 s 2 din 157}
} -returnCodes error -match glob -result "thesp: n = 1.75 ends in a part turn*"

test params-5.7 {a dict that lacks a size fails} -body {
    ::thesp::params::signable {n 2 w 30 s 2}
} -returnCodes error -match glob -result "*din*"

# The larger side of the box, whichever axis it lies on
test params-5.8 {wider side first, just inside 400 um} -body {
    ::thesp::params::ind_fits {-10 -20 390 300}
} -result 400

test params-5.9 {wider side first, just past 400 um} -body {
    ::thesp::params::ind_fits {-10 -20 390.5 300}
} -returnCodes error -result "thesp: IND region 400.5 x 320 um exceeds the 400.0 um side that GFil.i allows"

test params-5.10 {taller side first, just inside 400 um} -body {
    ::thesp::params::ind_fits {-20 -10 300 390}
} -result 400

test params-5.11 {taller side first, just past 400 um} -body {
    ::thesp::params::ind_fits {-20 -10 300 390.5}
} -returnCodes error -result "thesp: IND region 320 x 400.5 um exceeds the 400.0 um side that GFil.i allows"

test params-5.12 {a box of three numbers fails} -body {
    ::thesp::params::ind_fits {-20 -10 300}
} -returnCodes error -result "thesp: IND box '-20 -10 300' is not four coordinates x1 y1 x2 y2"

test params-5.13 {a box with a word fails} -body {
    ::thesp::params::ind_fits {-20 -10 300 high}
} -returnCodes error -result "thesp: IND box '-20 -10 300 high' is not four coordinates x1 y1 x2 y2"

file delete -force $scratch
cleanupTests
