# =====================================================================
#  sizer.tcl : search of the drawable grid for a target inductance
# =====================================================================

namespace eval ::thesp::sizer {
    namespace export search spacings figures

    # grid of the leaf cells, in um and quarter turns
    variable grid       0.5
    variable widths     {2 30 1}
    variable least_s    2.0
    variable quarters   {6 32}

    # L window and the least resonance over the design frequency
    variable tolerance  0.01
    variable headroom   2.0

    # relative Q difference that counts as a tie
    variable tie        1e-9

    # closed-form evaluations of the last search
    variable counts [dict create inductance 0 network 0]
}

# ---------------------------------------------------------------------
#  Grid
# ---------------------------------------------------------------------

# Spacings on the grid for one width, up to the 3w of the Mohan
# expression
proc ::thesp::sizer::spacings {w} {
    variable grid
    variable least_s
    set result {}
    for {set step 0} {1} {incr step} {
        set s [expr {$least_s + $step * $grid}]
        if {$s > 3.0 * $w + 1e-9} {
            break
        }
        lappend result $s
    }
    return $result
}

proc ::thesp::sizer::floor_grid {value} {
    variable grid
    return [expr {floor($value / $grid + 1e-9) * $grid}]
}

proc ::thesp::sizer::round_grid {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

# L within the window of the target
proc ::thesp::sizer::near {l target} {
    variable tolerance
    return [expr {abs($l - $target) <= $tolerance * $target * (1.0 + 1e-12)}]
}

# ---------------------------------------------------------------------
#  Whole-turn spiral in closed form
# ---------------------------------------------------------------------

# The sums below are those of ::thesp::geometry over the segment list
# for whole turns, which tests hold equal. They keep the search free of
# the segment dicts, which cost 100 times more.
proc ::thesp::sizer::shape {n w s din} {
    if {$n != round($n)} {
        error "thesp: the closed-form shape holds for whole turns only, got n = $n"
    }
    set pitch [expr {$w + $s}]
    set dout [expr {$din + 2.0 * $n * $w + 2.0 * ($n - 1) * $s}]
    return [dict create \
        length    [expr {4.0 * $n * ($din + $w) + 4.0 * $pitch * $n * ($n - 1) - $pitch}] \
        dout      $dout \
        outline   [expr {4.0 * ($dout + $din)}] \
        underpass [expr {$n * $pitch}] \
        crossings [expr {int($n) - 1}] \
        vias      [::thesp::geometry::vias $w] \
        ind_x     [expr {$dout + 10.0}] \
        ind_y     [expr {$dout + $pitch + 10.0}]]
}

# Elements and figures at the typical process, as the pi subcircuit
# holds them at freq. area is the drawn outer square.
proc ::thesp::sizer::figures {n w s din freq {rho_sub ""}} {
    if {$rho_sub eq ""} {
        set rho_sub [::thesp::process::value rho_sub]
    }
    set drawn [shape $n $w $s $din]
    set dout [dict get $drawn dout]
    set result [::thesp::model::network $n $w $s $din square $drawn $freq \
        [::thesp::process::value rsh_tm2] [::thesp::process::value rsh_tm1] \
        $rho_sub [::thesp::process::value h_sub]]
    return [dict merge $result [dict create n $n w $w s $s din $din freq $freq rho_sub $rho_sub \
        dout $dout area [expr {$dout * $dout}] \
        ind_x [dict get $drawn ind_x] ind_y [dict get $drawn ind_y]]]
}

# Q at the resistivity of lowest Q over the process table's range, as
# {rho_sub q}. The tank Q row holds at every corner, so a Q floor is
# held there.
proc ::thesp::sizer::lowest_q {n w s din freq} {
    variable counts
    lassign [::thesp::process::range rho_sub] low high
    set pairs {}
    foreach rho [list $low [::thesp::process::value rho_sub] $high] {
        dict incr counts network
        lappend pairs $rho [dict get [figures $n $w $s $din $freq $rho] q]
    }
    set rho [::thesp::model::least $pairs]
    return [list $rho [dict get $pairs $rho]]
}

# ---------------------------------------------------------------------
#  Ranking
# ---------------------------------------------------------------------

# 1 when candidate a ranks above b: higher Q, then smaller area, then
# fewer turns
proc ::thesp::sizer::better_q {a b} {
    variable tie
    set qa [dict get $a q]
    set qb [dict get $b q]
    if {abs($qa - $qb) > $tie * max(abs($qa), abs($qb))} {
        return [expr {$qa > $qb}]
    }
    if {[dict get $a area] != [dict get $b area]} {
        return [expr {[dict get $a area] < [dict get $b area]}]
    }
    return [expr {[dict get $a n] < [dict get $b n]}]
}

# 1 when a ranks above b: smaller area, then higher Q, then fewer turns
proc ::thesp::sizer::better_area {a b} {
    variable tie
    if {[dict get $a area] != [dict get $b area]} {
        return [expr {[dict get $a area] < [dict get $b area]}]
    }
    set qa [dict get $a q]
    set qb [dict get $b q]
    if {abs($qa - $qb) > $tie * max(abs($qa), abs($qb))} {
        return [expr {$qa > $qb}]
    }
    return [expr {[dict get $a n] < [dict get $b n]}]
}

# Candidates best first; equal ones keep their order
proc ::thesp::sizer::rank {candidates objective} {
    set command [list ::thesp::sizer::order better_$objective]
    return [lsort -command $command $candidates]
}

proc ::thesp::sizer::order {better a b} {
    if {[$better $a $b]} {
        return -1
    }
    if {[$better $b $a]} {
        return 1
    }
    return 0
}

# ---------------------------------------------------------------------
#  din for the target
# ---------------------------------------------------------------------

proc ::thesp::sizer::inductance {n w s din} {
    variable counts
    dict incr counts inductance
    return [::thesp::model::inductance $n $w $s $din]
}

# din in [low, high] where L meets the target, by secant steps kept
# inside the bracket (Illinois). L rises with din at fixed n, w, s.
proc ::thesp::sizer::solve {n w s target low high l_low l_high} {
    set f_low [expr {$l_low - $target}]
    set f_high [expr {$l_high - $target}]
    set side 0
    for {set step 0} {$step < 60} {incr step} {
        set din [expr {$high - $f_high * ($high - $low) / ($f_high - $f_low)}]
        set f [expr {[inductance $n $w $s $din] - $target}]
        if {abs($f) < 1e-6 * $target || $high - $low < 1e-3} {
            return $din
        }
        if {($f < 0) == ($f_low < 0)} {
            set low $din
            set f_low $f
            if {$side == -1} {
                set f_high [expr {$f_high / 2.0}]
            }
            set side -1
        } else {
            set high $din
            set f_high $f
            if {$side == 1} {
                set f_low [expr {$f_low / 2.0}]
            }
            set side 1
        }
    }
    error "thesp: din search did not settle for n $n, w $w, s $s"
}

# ---------------------------------------------------------------------
#  Search
# ---------------------------------------------------------------------

# Every drawable spiral for L = target at freq with the larger drawn
# outer axis within footprint (all in SI units but the footprint, in
# um). objective is q (highest Q) or area (smallest area with Q >= need
# at the resistivity of lowest Q, kept as q_floor and rho_floor).
# Returns a dict: winner, ranked (kept candidates best first), counts,
# and reach, the least and greatest L that the grid draws within the
# IND side of GFil.i.
proc ::thesp::sizer::search {target freq footprint {objective q} {need 0.0}} {
    variable widths
    variable quarters
    variable counts
    variable headroom
    variable grid

    foreach {name value} [list target $target freq $freq footprint $footprint] {
        if {![string is double -strict $value] || $value <= 0} {
            error "thesp: $name must be a positive number, got '$value'"
        }
    }
    if {$objective ni {q area}} {
        error "thesp: unknown objective '$objective' (q or area)"
    }
    set counts [dict create inductance 0 network 0 combinations 0 part_turns 0 low_resonance 0]
    set side [expr {[::thesp::process::value ind_side] - 10.0}]
    set reach_low Inf
    set reach_high 0.0
    set kept {}

    lassign $quarters first last
    lassign $widths w_first w_last w_step
    for {set quarter $first} {$quarter <= $last} {incr quarter} {
        set n [expr {$quarter / 4.0}]
        if {$quarter % 4} {
            # the kit's deck reads d = 0 for a part turn
            dict incr counts part_turns
            continue
        }
        for {set width $w_first} {$width <= $w_last} {incr width $w_step} {
            set w [expr {double($width)}]
            foreach s [spacings $w] {
                dict incr counts combinations
                set pitch [expr {$w + $s}]
                set turns [expr {2.0 * $n * $w + 2.0 * ($n - 1) * $s}]
                set din_low $pitch
                set din_ind [floor_grid [expr {$side - $pitch - $turns}]]
                if {$din_ind < $din_low} {
                    continue
                }

                # reach of the grid
                set l_low [inductance $n $w $s $din_low]
                set l_ind [inductance $n $w $s $din_ind]
                set reach_low [expr {min($reach_low, $l_low)}]
                set reach_high [expr {max($reach_high, $l_ind)}]

                # footprint, then the target
                set din_high [expr {min($din_ind, [floor_grid [expr {$footprint - $turns}]])}]
                if {$din_high < $din_low} {
                    continue
                }
                set l_high [expr {$din_high == $din_ind ? $l_ind : [inductance $n $w $s $din_high]}]
                if {![near $l_low $target] && $l_low > $target} {
                    continue
                }
                if {![near $l_high $target] && $l_high < $target} {
                    continue
                }
                if {$l_low >= $target} {
                    set din $din_low
                } elseif {$l_high <= $target} {
                    set din $din_high
                } else {
                    set din [round_grid [solve $n $w $s $target $din_low $din_high $l_low $l_high]]
                }

                # every grid din inside the window, since Q is not
                # highest where L meets the target exactly
                set window {}
                for {set step $din} {$step >= $din_low} {set step [expr {$step - $grid}]} {
                    if {![near [inductance $n $w $s $step] $target]} {
                        break
                    }
                    lappend window $step
                }
                for {set step [expr {$din + $grid}]} {$step <= $din_high} {set step [expr {$step + $grid}]} {
                    if {![near [inductance $n $w $s $step] $target]} {
                        break
                    }
                    lappend window $step
                }

                foreach step $window {
                    dict incr counts network
                    set candidate [figures $n $w $s $step $freq]
                    if {[dict get $candidate resonance] < $headroom * $freq} {
                        dict incr counts low_resonance
                        continue
                    }
                    if {$objective eq "area"} {
                        lassign [lowest_q $n $w $s $step $freq] rho q
                        if {$q < $need} {
                            continue
                        }
                        dict set candidate rho_floor $rho
                        dict set candidate q_floor $q
                    }
                    lappend kept $candidate
                }
            }
        }
    }

    if {$target < $reach_low * (1.0 - 0.01) || $target > $reach_high * (1.0 + 0.01)} {
        error [format "thesp: L = %.4g nH is outside the range of the expression on the drawable grid,\
            %.4g to %.4g nH within the %g um IND side" [expr {$target * 1e9}] \
            [expr {$reach_low * 1e9}] [expr {$reach_high * 1e9}] [::thesp::process::value ind_side]]
    }
    if {![llength $kept]} {
        if {$objective eq "area"} {
            error [format "thesp: no spiral of %.4g nH within a %g um footprint reaches Q %g at %.4g GHz" \
                [expr {$target * 1e9}] $footprint $need [expr {$freq / 1e9}]]
        }
        if {[dict get $counts low_resonance]} {
            error [format "thesp: every spiral of %.4g nH that fits a %g um footprint resonates below %g x %.4g GHz" \
                [expr {$target * 1e9}] $footprint $headroom [expr {$freq / 1e9}]]
        }
        error [format "thesp: no spiral of %.4g nH fits a %g um footprint" [expr {$target * 1e9}] $footprint]
    }
    set ranked [rank $kept $objective]
    return [dict create winner [lindex $ranked 0] ranked $ranked counts $counts \
        reach [list $reach_low $reach_high]]
}
