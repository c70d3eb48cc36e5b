# =====================================================================
#  model.test : pi model elements against hand calculations
# =====================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root thesp]
package require thesp

# Relative agreement within 0.5 %
proc within {expected actual} {
    expr {[string is double -strict $actual] && abs($actual / $expected - 1.0) < 0.005}
}
customMatch within within

# Relative agreement within 2 %, for hand estimates
proc near {expected actual} {
    expr {[string is double -strict $actual] && abs($actual / $expected - 1.0) < 0.02}
}
customMatch near near

set tank [::thesp::params::read [file join $root tests cases hand_1n0.par]]
set typical [::thesp::model::evaluate $tank]

# ---------------------------------------------------------------------
#  Inductance
# ---------------------------------------------------------------------

# dout 234, davg 172 um, fill 124/344 = 0.36047
# 4 pi 1e-7 * 4 * 172e-6 * 1.27/2 * (ln(2.07/0.36047) + 0.18 * 0.36047
#   + 0.13 * 0.36047^2) = 1.0045e-9
test model-1.1 {Mohan square, hand_1n0} -body {
    ::thesp::model::inductance 2 30 2 110 square
} -match within -result 1.0045e-9

# 4 pi 1e-7 * 4 * 172e-6 * 1.07/2 * (ln(2.29/0.36047) + 0.19 * 0.36047^2)
test model-1.2 {Mohan octagonal coefficients} -body {
    ::thesp::model::inductance 2 30 2 110 octagonal
} -match within -result 8.6662e-10

test model-1.3 {unknown shape} -body {
    ::thesp::model::inductance 2 30 2 110 round
} -returnCodes error -result "thesp: no Mohan coefficients for shape 'round'"

# ---------------------------------------------------------------------
#  Series resistance
# ---------------------------------------------------------------------

# TopMetal2: rho 0.011 * 3e-6 = 3.3e-8 ohm*m,
#   delta = sqrt(2 * 3.3e-8 / (2 pi 5e9 * 4 pi 1e-7)) = 1.2930 um,
#   R = 3.3e-8 * 1344e-6 / (30e-6 * 1.2930e-6 * (1 - exp(-3 / 1.2930)))
test model-2.1 {turns on TopMetal2 at 5 GHz} -body {
    dict get $typical r_turns
} -match within -result 1.26799

# TopMetal1: rho 0.018 * 2e-6 = 3.6e-8 ohm*m, delta = 1.3505 um,
#   R = 3.6e-8 * 64e-6 / (30e-6 * 1.3505e-6 * (1 - exp(-2 / 1.3505)))
test model-2.2 {underpass on TopMetal1 at 5 GHz} -body {
    dict get $typical r_underpass
} -match within -result 0.0736090

# two landings of 15 x 15 vias at 1.1 ohm: 2 * 1.1 / 225
test model-2.3 {TopVia2 landings} -body {
    dict get $typical r_vias
} -match within -result 0.00977778

test model-2.4 {whole R at 5 GHz} -body {
    ::thesp::model::resistance 2 30 2 110 5e9 0.011 0.018
} -match within -result 1.35137

# 0.011 * 1344/30 + 0.018 * 64/30 + 2.2/225 = 0.4928 + 0.0384 + 0.00978
test model-2.5 {R at 1 Hz is the DC sheet resistance} -body {
    ::thesp::model::resistance 2 30 2 110 1.0 0.011 0.018
} -match within -result 0.540978

# 0.0145 * 1344/30 + 0.021 * 64/30 + 2.2/225
test model-2.6 {R follows the sheet resistance arguments} -body {
    ::thesp::model::resistance 2 30 2 110 1.0 0.0145 0.021
} -match within -result 0.704178

test model-2.7 {landing too narrow for a TopVia2} -body {
    ::thesp::model::resistance 2 1.5 2 110 5e9 0.011 0.018
} -returnCodes error -match glob -result "thesp: w = 1.5 um is too narrow*"

# ---------------------------------------------------------------------
#  Temperature coefficient
# ---------------------------------------------------------------------

# (0.4928 * 3800 + (0.0384 + 0.00978) * 3700) / 0.540978 ppm/K
test model-3.1 {tc1 at DC is the weighted TC1} -body {
    ::thesp::model::tc1 2 30 2 110 1.0 0.011 0.018
} -match within -result 3791.09e-6

# d ln R / d ln rho = 0.5 + 0.5 x exp(-x) / (1 - exp(-x)) with x = t/delta:
# 0.6264 on TopMetal2 (x = 2.320), 0.7180 on TopMetal1 (x = 1.481), so
# (1.26799 * 0.6264 * 3800 + 0.07361 * 0.7180 * 3700 + 0.00978 * 3700)
# / 1.35137 = 2405 ppm/K at 27 C
test model-3.2 {tc1 at 5 GHz, skin effect} -body {
    dict get $typical tc1
} -match near -result 2405e-6

test model-3.3 {fitted tc1 holds at 125 C} -body {
    set exact [::thesp::model::resistance_at 2 30 2 110 5e9 0.011 0.018 125.0]
    set fitted [expr {[dict get $typical r] * (1.0 + [dict get $typical tc1] * 98.0)}]
    expr {$fitted / $exact}
} -match within -result 1.0

# ---------------------------------------------------------------------
#  Capacitances and substrate
# ---------------------------------------------------------------------

set eps0 8.8541878128e-12

# 1.40 * (3 / 10.83)^0.222 * 10.83 um
test model-4.0 {fringe strip width, Sakurai and Tamaru edge term} -body {
    ::thesp::model::fringe_width
} -match within -result 11.4026

# tracks 1344 * 30 = 40320 um2, outline 4 * 234 + 4 * 110 = 1376 um,
# fringe 1376 * 11.4026 = 15690 um2, so 56010 um2 in all:
# 3.9 * 8.8542e-12 * 56010e-12 / 10.83e-6
test model-4.1 {Cox, total, with the outline fringe} -body {
    dict get $typical cox
} -match within -result 178.587e-15

# tracks 524 * 2 = 1048 um2, outline 4 * 72 + 4 * 60 = 528 um, fringe
# 6020.6 um2: 3.9 * 8.8542e-12 * 7068.6e-12 / 10.83e-6. Magic, run on
# the drawn cell with the TopMetal2 no-fill layer taken off, finds
# 22.8 fF on it, and the plates alone give 3.34 fF.
test model-4.1.1 {Cox of a 2 um track is mostly fringe} -body {
    ::thesp::model::oxide 2 2 2 60
} -match within -result 22.5379e-15

test model-4.1.2 {outline of the turns, outer and inner} -body {
    list [::thesp::geometry::outline 2 30 2 110] [::thesp::geometry::outline 2 2 2 60]
} -result {1376.0 528.0}

# 1 * 30e-6 * 30e-6 * 3.9 * 8.8542e-12 / 2.8e-6
test model-4.2 {C0, one crossing} -body {
    dict get $typical c0
} -match within -result 11.0994e-15

# 2 * 10e-6 * 10e-6 * 3.9 * 8.8542e-12 / 2.8e-6
test model-4.3 {C0, two crossings} -body {
    ::thesp::model::feedthrough 3 10 2 60
} -match within -result 2.46652e-15

# 2 * 0.5 * 30e-6 / 56010e-12, the same area as Cox
test model-4.4 {Rsi per port at 50 ohm*cm} -body {
    dict get $typical rsi
} -match within -result 535.619

# 11.9 * 8.8542e-12 * 56010e-12 / (2 * 30e-6)
test model-4.5 {Csi per port} -body {
    dict get $typical csi
} -match within -result 98.3571e-15

test model-4.6 {Rsi Csi is the relaxation time rho eps_si} -body {
    set branch [::thesp::model::substrate 2 30 2 110 0.5 170.0]
    expr {[dict get $branch rsi] * [dict get $branch csi]}
} -match within -result [expr {0.5 * 11.9 * $eps0}]

# ---------------------------------------------------------------------
#  Network
# ---------------------------------------------------------------------

set simple {l 1e-9 r 1.0 c0 0.0 cox 1e-13 rsi 1e3 csi 1e-13}

# omega L / R = 2 pi 5e9 * 1e-9 / 1
test model-5.1 {Q of L and R alone} -body {
    ::thesp::model::quality $simple 5e9 0
} -match within -result 31.4159

# (omega L - omega C0 (R^2 + omega^2 L^2)) / R with C0 = 10 fF:
# 31.4159 - 3.14159e-4 * 987.96
test model-5.2 {Q with C0 across} -body {
    ::thesp::model::quality [dict replace $simple c0 10e-15] 5e9 0
} -match within -result 31.1055

# (1 - j 31.4159) / (1 + 31.4159^2) = (1 - j 31.4159) / 987.960
test model-5.3 {Y11 series branch} -body {
    lassign [::thesp::model::y11 $simple 5e9 0] real imaginary
    list [format %.4f [expr {$real / 1.012186e-3}]] [format %.4f [expr {$imaginary / -3.179882e-2}]]
} -result {1.0000 1.0000}

test model-5.4 {shunt branch lowers Q} -body {
    expr {[::thesp::model::quality $typical 5e9 1] < 0.9 * [::thesp::model::quality $typical 5e9 0]}
} -result 1

test model-5.5 {hand_1n0 Q at 5 GHz, typical} -body {
    dict get $typical q
} -match within -result 17.0756

# 1 / (2 pi sqrt(1.0045e-9 * (11.099e-15 + 178.587e-15 / 2)))
test model-5.6 {resonance with C = C0 + Cox/2} -body {
    dict get $typical resonance
} -match within -result 15.8490e9

test model-5.7 {C = C0 + Cox/2} -body {
    dict get $typical c
} -match within -result 100.393e-15

test model-5.8 {unknown option} -body {
    ::thesp::model::evaluate $tank -temp 27
} -returnCodes error -match glob -result "thesp: unknown option '-temp'*"

# ---------------------------------------------------------------------
#  Worst substrate
# ---------------------------------------------------------------------

test model-6.1 {least of unequal values} -body {
    ::thesp::model::least {a 3.0 b 2.0}
} -result b

test model-6.2 {least of unequal values, other order} -body {
    ::thesp::model::least {b 2.0 a 3.0}
} -result b

test model-6.3 {least in the middle, both orders} -body {
    list [::thesp::model::least {x 5 y 1 z 7}] [::thesp::model::least {z 7 y 1 x 5}]
} -result {y y}

test model-6.4 {first of equal values} -body {
    list [::thesp::model::least {p 2 q 2}] [::thesp::model::least {q 2 p 2}]
} -result {p q}

test model-6.5 {nothing to choose from} -body {
    ::thesp::model::least {}
} -returnCodes error -result "thesp: nothing to choose from"

test model-6.6 {Q at the three resistivities are unequal and ordered} -body {
    set sweep [::thesp::model::rho_sweep $tank]
    list [dict keys $sweep] [expr {[dict get $sweep 0.375] < [dict get $sweep 0.50]}] \
        [expr {[dict get $sweep 0.50] < [dict get $sweep 0.625]}]
} -result {{0.375 0.50 0.625} 1 1}

test model-6.7 {worst_rho picks the lowest Q} -body {
    ::thesp::model::worst_rho $tank
} -result 0.375

test model-6.8 {worst_rho agrees with Q evaluated at each corner} -body {
    set lowest ""
    foreach rho {0.625 0.50 0.375} {
        set q [dict get [::thesp::model::evaluate $tank -rho_sub $rho] q]
        if {$lowest eq "" || $q < $lowest} {
            set lowest $q
            set chosen $rho
        }
    }
    expr {$chosen == [::thesp::model::worst_rho $tank]}
} -result 1

cleanupTests
