# =====================================================================
#  model.tcl : lumped pi model of a square spiral
# =====================================================================

namespace eval ::thesp::model {
    namespace export inductance resistance tc1 evaluate worst_rho

    variable mu0  [expr {4e-7 * acos(-1)}]
    variable eps0 8.8541878128e-12
    variable pi   [expr {acos(-1)}]

    # Mohan current-sheet coefficients c1 c2 c3 c4
    variable shapes {
        square    {1.27 2.07 0.18 0.13}
        octagonal {1.07 2.29 0.0  0.19}
    }

    # Sign-off temperature span for the tc1 fit, in C
    variable coldest -40.0
    variable hottest 125.0
}

# ---------------------------------------------------------------------
#  Complex arithmetic on {re im} pairs
# ---------------------------------------------------------------------

proc ::thesp::model::cadd {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc ::thesp::model::cinv {a} {
    lassign $a ar ai
    set magnitude [expr {$ar * $ar + $ai * $ai}]
    return [list [expr {$ar / $magnitude}] [expr {-$ai / $magnitude}]]
}

# ---------------------------------------------------------------------
#  Inductance
# ---------------------------------------------------------------------

# Mohan current sheet, in H
proc ::thesp::model::inductance {n w s din {shape square}} {
    variable mu0
    variable shapes
    if {![dict exists $shapes $shape]} {
        error "thesp: no Mohan coefficients for shape '$shape'"
    }
    lassign [dict get $shapes $shape] c1 c2 c3 c4
    set dout [::thesp::geometry::dout_mohan $n $w $s $din]
    set davg [expr {($dout + $din) / 2.0 * 1e-6}]
    set fill [expr {($dout - $din) / double($dout + $din)}]
    return [expr {$mu0 * $n * $n * $davg * $c1 / 2.0
                  * (log($c2 / $fill) + $c3 * $fill + $c4 * $fill * $fill)}]
}

# ---------------------------------------------------------------------
#  Series resistance
# ---------------------------------------------------------------------

# Skin depth in m
proc ::thesp::model::skin_depth {rho omega} {
    variable mu0
    return [expr {sqrt(2.0 * $rho / ($omega * $mu0))}]
}

# One conductor by equations 3 and 4 of the inductor paper, lengths in m
proc ::thesp::model::conductor {rsh thickness length width omega} {
    set rho [expr {$rsh * $thickness}]
    if {$omega <= 0} {
        return [expr {$rho * $length / ($width * $thickness)}]
    }
    set delta [skin_depth $rho $omega]
    return [expr {$rho * $length / ($width * $delta * (1.0 - exp(-$thickness / $delta)))}]
}

# ---------------------------------------------------------------------
#  Drawn quantities
# ---------------------------------------------------------------------

# Lengths and counts of the drawn spiral that the elements take, in um,
# from the segment list. The sizer passes the same dict in closed form.
proc ::thesp::model::drawn {n w s din} {
    return [dict create \
        length    [::thesp::geometry::length $n $w $s $din] \
        outline   [::thesp::geometry::outline $n $w $s $din] \
        underpass [::thesp::geometry::underpass_length $n $w $s $din] \
        crossings [::thesp::geometry::crossings $n $w $s $din] \
        vias      [::thesp::geometry::vias $w]]
}

proc ::thesp::model::ensure {drawn n w s din} {
    if {$drawn eq ""} {
        return [drawn $n $w $s $din]
    }
    return $drawn
}

# Turns, underpass and via parts of R
proc ::thesp::model::resistance_parts {n w s din freq rsh_tm2 rsh_tm1 {rtv2 ""} {drawn ""}} {
    variable pi
    if {$rtv2 eq ""} {
        set rtv2 [::thesp::process::value rtv2]
    }
    set drawn [ensure $drawn $n $w $s $din]
    set omega [expr {2.0 * $pi * $freq}]
    set width [expr {$w * 1e-6}]
    set turns [conductor $rsh_tm2 [expr {[::thesp::process::value t_tm2] * 1e-6}] \
        [expr {[dict get $drawn length] * 1e-6}] $width $omega]
    set underpass [conductor $rsh_tm1 [expr {[::thesp::process::value t_tm1] * 1e-6}] \
        [expr {[dict get $drawn underpass] * 1e-6}] $width $omega]
    set count [dict get $drawn vias]
    if {$count < 1} {
        error "thesp: w = $w um is too narrow for a TopVia2 landing"
    }
    set vias [expr {2.0 * $rtv2 / $count}]
    return [dict create turns $turns underpass $underpass vias $vias \
        total [expr {$turns + $underpass + $vias}]]
}

proc ::thesp::model::resistance {n w s din freq rsh_tm2 rsh_tm1} {
    return [dict get [resistance_parts $n $w $s $din $freq $rsh_tm2 $rsh_tm1] total]
}

# R at temperature T (C). The vias have no TC1 of their own in the
# process specification, so they take TopMetal1's.
proc ::thesp::model::resistance_at {n w s din freq rsh_tm2 rsh_tm1 temperature {drawn ""}} {
    set rise [expr {$temperature - 27.0}]
    set tm2 [expr {1.0 + [::thesp::process::value tc1_tm2] * $rise}]
    set tm1 [expr {1.0 + [::thesp::process::value tc1_tm1] * $rise}]
    set rtv2 [expr {[::thesp::process::value rtv2] * $tm1}]
    return [dict get [resistance_parts $n $w $s $din $freq \
        [expr {$rsh_tm2 * $tm2}] [expr {$rsh_tm1 * $tm1}] $rtv2 $drawn] total]
}

# Effective tc1 of the whole R, a line through R(27 C) fitted by least
# squares over the sign-off span. The skin effect makes R grow more
# slowly than the metal's own resistivity, so tc1 lies below TC1.
# ngspice applies tc1 about tnom, which must stay at its default 27 C.
proc ::thesp::model::tc1 {n w s din freq rsh_tm2 rsh_tm1 {drawn ""}} {
    variable coldest
    variable hottest
    set drawn [ensure $drawn $n $w $s $din]
    set reference [resistance_at $n $w $s $din $freq $rsh_tm2 $rsh_tm1 27.0 $drawn]
    set moment 0.0
    set spread 0.0
    for {set temperature $coldest} {$temperature <= $hottest} {set temperature [expr {$temperature + 1.0}]} {
        set rise [expr {$temperature - 27.0}]
        set ratio [expr {[resistance_at $n $w $s $din $freq $rsh_tm2 $rsh_tm1 $temperature $drawn] / $reference - 1.0}]
        set moment [expr {$moment + $rise * $ratio}]
        set spread [expr {$spread + $rise * $rise}]
    }
    return [expr {$moment / $spread}]
}

# ---------------------------------------------------------------------
#  Capacitances and substrate
# ---------------------------------------------------------------------

# Area that couples the turns to the substrate, in m2: the tracks
# themselves and a fringe strip along the coil's outer and inner
# outline, since the plates alone miss most of a narrow track's
# capacitance 10.8 um up. The strip width is the edge term of Sakurai
# and Tamaru, "Simple formulas for two- and three-dimensional
# capacitances", 2.80 (t/h)^0.222 h for both edges of a line. Edges
# between turns face a neighbour s away and are left out.
proc ::thesp::model::fringe_width {} {
    set height [::thesp::process::value h_tm2]
    set thickness [::thesp::process::value t_tm2]
    return [expr {1.40 * pow($thickness / $height, 0.222) * $height}]
}

proc ::thesp::model::coupling_area {n w s din {drawn ""}} {
    set drawn [ensure $drawn $n $w $s $din]
    set tracks [expr {[dict get $drawn length] * $w}]
    set fringe [expr {[fringe_width] * [dict get $drawn outline]}]
    return [expr {($tracks + $fringe) * 1e-12}]
}

# Cox of the turns, total
proc ::thesp::model::oxide {n w s din {drawn ""}} {
    variable eps0
    set height [expr {[::thesp::process::value h_tm2] * 1e-6}]
    return [expr {$eps0 * [::thesp::process::value eps_ox] * [coupling_area $n $w $s $din $drawn] / $height}]
}

# C0 of the underpass crossings
proc ::thesp::model::feedthrough {n w s din {drawn ""}} {
    variable eps0
    set crossings [dict get [ensure $drawn $n $w $s $din] crossings]
    set area [expr {$crossings * $w * $w * 1e-12}]
    set gap [expr {[::thesp::process::value t_iltm2] * 1e-6}]
    return [expr {$eps0 * [::thesp::process::value eps_ox] * $area / $gap}]
}

# Rsi and Csi of one port
proc ::thesp::model::substrate {n w s din rho_sub {h_sub ""} {drawn ""}} {
    variable eps0
    if {$h_sub eq ""} {
        set h_sub [::thesp::process::value h_sub]
    }
    set area [coupling_area $n $w $s $din $drawn]
    set depth [expr {$h_sub * 1e-6}]
    return [dict create \
        rsi [expr {2.0 * $rho_sub * $depth / $area}] \
        csi [expr {$eps0 * [::thesp::process::value eps_si] * $area / (2.0 * $depth)}]]
}

# ---------------------------------------------------------------------
#  Network
# ---------------------------------------------------------------------

# Y11 {re im} with port 2 grounded
proc ::thesp::model::y11 {elements freq {shunt 1}} {
    variable pi
    set omega [expr {2.0 * $pi * $freq}]
    dict with elements {}

    # series branch
    set series [cinv [list $r [expr {$omega * $l}]]]
    set series [cadd $series [list 0.0 [expr {$omega * $c0}]]]
    if {!$shunt} {
        return $series
    }

    # port 1 shunt branch
    set substrate [cinv [list [expr {1.0 / $rsi}] [expr {$omega * $csi}]]]
    set branch [cadd [list 0.0 [expr {-1.0 / ($omega * $cox / 2.0)}]] $substrate]
    return [cadd $series [cinv $branch]]
}

proc ::thesp::model::quality {elements freq {shunt 1}} {
    lassign [y11 $elements $freq $shunt] real imaginary
    return [expr {-$imaginary / $real}]
}

# Resonance 1/(2 pi sqrt(L C)), C = C0 + Cox/2
proc ::thesp::model::resonance {l c0 cox} {
    variable pi
    return [expr {1.0 / (2.0 * $pi * sqrt($l * ($c0 + $cox / 2.0)))}]
}

# First zero of the imaginary part of an admittance, where the network
# stops being inductive. The admittance is a command prefix called with
# the frequency that returns {re im}. Steps of 1 % from 1 MHz bracket
# the zero, so two zeros closer than that would be taken as none;
# bisection then closes the bracket to 1e-10.
proc ::thesp::model::first_zero {admittance} {
    set low 1e6
    if {[lindex [{*}$admittance $low] 1] >= 0} {
        error "thesp: Im(Y11) is not inductive at 1 MHz"
    }
    set high $low
    while {[lindex [{*}$admittance $high] 1] < 0} {
        set low $high
        set high [expr {$high * 1.01}]
        if {$high > 1e13} {
            error "thesp: Im(Y11) has no zero below 10 THz"
        }
    }
    while {$high - $low > 1e-10 * $high} {
        set middle [expr {($low + $high) / 2.0}]
        if {[lindex [{*}$admittance $middle] 1] < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

proc ::thesp::model::self_resonance {elements {shunt 1}} {
    return [first_zero [list apply {{elements shunt freq} {
        ::thesp::model::y11 $elements $freq $shunt
    }} $elements $shunt]]
}

# ---------------------------------------------------------------------
#  Whole spiral
# ---------------------------------------------------------------------

# Elements and figures of one spiral. The options replace the typical
# process values and the design frequency.
proc ::thesp::model::evaluate {params args} {
    set options [dict create \
        -rsh_tm2 [::thesp::process::value rsh_tm2] \
        -rsh_tm1 [::thesp::process::value rsh_tm1] \
        -rho_sub [::thesp::process::value rho_sub] \
        -h_sub   [::thesp::process::value h_sub] \
        -freq    [dict get $params freq]]
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "thesp: unknown option '$option' (known: [dict keys $options])"
        }
        dict set options $option $value
    }
    set n   [dict get $params n]
    set w   [dict get $params w]
    set s   [dict get $params s]
    set din [dict get $params din]
    set freq [dict get $options -freq]
    set rsh_tm2 [dict get $options -rsh_tm2]
    set rsh_tm1 [dict get $options -rsh_tm1]

    set drawn [drawn $n $w $s $din]
    set result [dict create \
        freq      $freq \
        rsh_tm2   $rsh_tm2 \
        rsh_tm1   $rsh_tm1 \
        rho_sub   [dict get $options -rho_sub] \
        h_sub     [dict get $options -h_sub] \
        length    [dict get $drawn length] \
        crossings [dict get $drawn crossings] \
        vias      [dict get $drawn vias] \
        tc1       [tc1 $n $w $s $din $freq $rsh_tm2 $rsh_tm1 $drawn]]
    return [dict merge $result [network $n $w $s $din [dict get $params shape] $drawn $freq \
        $rsh_tm2 $rsh_tm1 [dict get $options -rho_sub] [dict get $options -h_sub]]]
}

# Elements, Q at freq and the LC resonance of one drawn spiral
proc ::thesp::model::network {n w s din shape drawn freq rsh_tm2 rsh_tm1 rho_sub h_sub} {
    set parts [resistance_parts $n $w $s $din $freq $rsh_tm2 $rsh_tm1 "" $drawn]
    set result [dict create \
        l           [inductance $n $w $s $din $shape] \
        r           [dict get $parts total] \
        r_turns     [dict get $parts turns] \
        r_underpass [dict get $parts underpass] \
        r_vias      [dict get $parts vias] \
        cox         [oxide $n $w $s $din $drawn] \
        c0          [feedthrough $n $w $s $din $drawn]]
    set result [dict merge $result [substrate $n $w $s $din $rho_sub $h_sub $drawn]]
    dict set result q [quality $result $freq]
    dict set result c [expr {[dict get $result c0] + [dict get $result cox] / 2.0}]
    dict set result resonance [resonance [dict get $result l] [dict get $result c0] [dict get $result cox]]
    return $result
}

# ---------------------------------------------------------------------
#  Worst substrate
# ---------------------------------------------------------------------

# Key of the least value in a list of key value pairs; the first of
# equal values wins
proc ::thesp::model::least {pairs} {
    set best ""
    foreach {key value} $pairs {
        if {$best eq "" || $value < $lowest} {
            set best $key
            set lowest $value
        }
    }
    if {$best eq ""} {
        error "thesp: nothing to choose from"
    }
    return $best
}

# Q at the low, typical and high rho_sub
proc ::thesp::model::rho_sweep {params} {
    lassign [::thesp::process::range rho_sub] low high
    set pairs {}
    foreach rho [list $low [::thesp::process::value rho_sub] $high] {
        lappend pairs $rho [dict get [evaluate $params -rho_sub $rho] q]
    }
    return $pairs
}

# rho_sub of lowest Q
proc ::thesp::model::worst_rho {params} {
    return [least [rho_sweep $params]]
}
