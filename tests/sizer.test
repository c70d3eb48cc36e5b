# =====================================================================
#  sizer.test : grid search, ranking and the sized tank spiral
# =====================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root thesp]
package require thesp

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] thesp-sizer-[pid]]
file delete -force $scratch
file mkdir $scratch

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Relative agreement within a bound
proc close_to {expected actual bound} {
    expr {abs($actual - $expected) <= $bound * abs($expected)}
}
customMatch within {apply {{expected actual} {close_to $expected $actual 1e-12}}}

# Default search, run once for the file
set default [::thesp::sizer::search 1e-9 5e9 250]
set winner [dict get $default winner]

# ---------------------------------------------------------------------
#  Closed forms against the segment list
# ---------------------------------------------------------------------

set spirals {
    {2 30 2 109.5} {3 2 2 60} {8 2 6 33} {5 17 40.5 100} {2 2 2 4} {4 11 2.5 57.5}
}

test sizer-1.1 {whole-turn shape equals the sums over the segment list} -body {
    set wrong {}
    foreach spiral $spirals {
        lassign $spiral n w s din
        set shape [::thesp::sizer::shape $n $w $s $din]
        set drawn [::thesp::geometry::extents $n $w $s $din]
        lassign [::thesp::geometry::ind_box $n $w $s $din] x1 y1 x2 y2
        set expected [list [::thesp::geometry::length $n $w $s $din] \
            [dict get $drawn dout_x] [dict get $drawn dout_y] \
            [::thesp::geometry::outline $n $w $s $din] \
            [::thesp::geometry::underpass_length $n $w $s $din] \
            [::thesp::geometry::crossings $n $w $s $din] \
            [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
        set actual [list [dict get $shape length] [dict get $shape dout] [dict get $shape dout] \
            [dict get $shape outline] [dict get $shape underpass] [dict get $shape crossings] \
            [dict get $shape ind_x] [dict get $shape ind_y]]
        foreach a $actual e $expected {
            if {$a != $e} {
                lappend wrong "$spiral: $actual, expected $expected"
                break
            }
        }
    }
    set wrong
} -result {}

test sizer-1.2 {closed-form shape refuses a part turn} -body {
    ::thesp::sizer::shape 2.25 10 2 60
} -returnCodes error -match glob -result {thesp: the closed-form shape holds for whole turns only*}

test sizer-1.3 {figures equal the model's evaluation} -body {
    set wrong {}
    foreach spiral $spirals {
        lassign $spiral n w s din
        set fast [::thesp::sizer::figures $n $w $s $din 5e9]
        set model [::thesp::model::evaluate [dict create n $n w $w s $s din $din freq 5e9 shape square]]
        foreach key {l r c0 cox rsi csi c q resonance} {
            if {![close_to [dict get $model $key] [dict get $fast $key] 1e-12]} {
                lappend wrong "$spiral $key"
            }
        }
    }
    set wrong
} -result {}

test sizer-1.4 {figures follow rho_sub} -body {
    set fast [::thesp::sizer::figures 2 30 2 110 5e9 0.375]
    set model [::thesp::model::evaluate [dict create n 2 w 30 s 2 din 110 freq 5e9 shape square] -rho_sub 0.375]
    list [close_to [dict get $model rsi] [dict get $fast rsi] 1e-12] \
        [close_to [dict get $model q] [dict get $fast q] 1e-12] [dict get $fast rho_sub]
} -result {1 1 0.375}

# ---------------------------------------------------------------------
#  Grid and window
# ---------------------------------------------------------------------

test sizer-2.1 {spacings of w 2 run from 2 um to 3w} -body {
    ::thesp::sizer::spacings 2.0
} -result {2.0 2.5 3.0 3.5 4.0 4.5 5.0 5.5 6.0}

test sizer-2.2 {s at 3w is on the grid, one step above is not} -body {
    set spacings [::thesp::sizer::spacings 7.0]
    list [lindex $spacings end] [expr {21.5 in $spacings}]
} -result {21.0 0}

test sizer-2.3 {L at 1.0 % from the target is kept, both sides} -body {
    list [::thesp::sizer::near 1.01e-9 1e-9] [::thesp::sizer::near 0.99e-9 1e-9]
} -result {1 1}

test sizer-2.4 {L at 1.01 % from the target is refused, both sides} -body {
    list [::thesp::sizer::near 1.0101e-9 1e-9] [::thesp::sizer::near 0.9899e-9 1e-9]
} -result {0 0}

test sizer-2.5 {no kept spiral has s above 3w} -body {
    set wrong 0
    foreach candidate [dict get $default ranked] {
        if {[dict get $candidate s] > 3.0 * [dict get $candidate w]} {
            incr wrong
        }
    }
    set wrong
} -result 0

# ---------------------------------------------------------------------
#  Ranking
# ---------------------------------------------------------------------

proc candidate {q area n} {
    dict create q $q area $area n $n
}

test sizer-3.1 {higher Q ranks first, both orders} -body {
    set high [candidate 17.0 60000 2]
    set low [candidate 16.0 50000 2]
    list [::thesp::sizer::better_q $high $low] [::thesp::sizer::better_q $low $high]
} -result {1 0}

test sizer-3.2 {equal Q, smaller area ranks first, both orders} -body {
    set small [candidate 17.0 50000 3]
    set large [candidate 17.0 60000 2]
    list [::thesp::sizer::better_q $small $large] [::thesp::sizer::better_q $large $small]
} -result {1 0}

test sizer-3.3 {equal Q and area, fewer turns ranks first, both orders} -body {
    set few [candidate 17.0 50000 2]
    set many [candidate 17.0 50000 3]
    list [::thesp::sizer::better_q $few $many] [::thesp::sizer::better_q $many $few]
} -result {1 0}

test sizer-3.4 {Q apart by more than the tie is not a tie} -body {
    set high [candidate [expr {17.0 * (1.0 + 1e-8)}] 60000 2]
    set low [candidate 17.0 50000 2]
    list [::thesp::sizer::better_q $high $low] [::thesp::sizer::better_q $low $high]
} -result {1 0}

test sizer-3.5 {rank gives one order whatever the input order} -body {
    set a [candidate 16.0 40000 2]
    set b [candidate 17.0 60000 2]
    set c [candidate 17.0 50000 3]
    set forward [lmap x [::thesp::sizer::rank [list $a $b $c] q] {dict get $x area}]
    set backward [lmap x [::thesp::sizer::rank [list $c $b $a] q] {dict get $x area}]
    list $forward $backward
} -result {{50000 60000 40000} {50000 60000 40000}}

test sizer-3.6 {smallest area ranks first for the area objective, both orders} -body {
    set small [candidate 15.0 40000 2]
    set large [candidate 17.0 60000 2]
    list [::thesp::sizer::better_area $small $large] [::thesp::sizer::better_area $large $small]
} -result {1 0}

test sizer-3.7 {equal area, higher Q ranks first for the area objective, both orders} -body {
    set high [candidate 16.0 40000 3]
    set low [candidate 15.0 40000 2]
    list [::thesp::sizer::better_area $high $low] [::thesp::sizer::better_area $low $high]
} -result {1 0}

# ---------------------------------------------------------------------
#  Default search
# ---------------------------------------------------------------------

test sizer-4.1 {default winner: 1 nH at 5 GHz in 250 um} -body {
    dict with winner {
        list $n $w $s $din $dout
    }
} -result {2.0 30.0 2.0 108.5 232.5}

test sizer-4.2 {winner meets the window and the resonance headroom} -body {
    list [::thesp::sizer::near [dict get $winner l] 1e-9] \
        [expr {[dict get $winner resonance] >= 10e9}] [expr {[dict get $winner dout] <= 250}]
} -result {1 1 1}

test sizer-4.3 {no kept spiral beats the winner} -body {
    set beaten 0
    foreach candidate [lrange [dict get $default ranked] 1 end] {
        if {[::thesp::sizer::better_q $candidate $winner]} {
            incr beaten
        }
    }
    set beaten
} -result 0

test sizer-4.4 {every kept spiral fits the footprint on both drawn axes} -body {
    set wrong {}
    foreach candidate [dict get $default ranked] {
        dict with candidate {
            set drawn [::thesp::geometry::extents $n $w $s $din]
        }
        if {[dict get $drawn dout_max] > 250} {
            lappend wrong [dict filter $candidate key n w s din]
        }
    }
    set wrong
} -result {}

test sizer-4.5 {every kept spiral can be signed off} -body {
    set refused {}
    foreach candidate [lrange [dict get $default ranked] 0 49] {
        set params [dict create shape square freq 5e9]
        foreach key {n w s din} {
            dict set params $key [dict get $candidate $key]
        }
        if {[catch {::thesp::params::signable $params} message]} {
            lappend refused $message
        }
    }
    set refused
} -result {}

test sizer-4.6 {part turns are never kept} -body {
    set part 0
    foreach candidate [dict get $default ranked] {
        if {[dict get $candidate n] != round([dict get $candidate n])} {
            incr part
        }
    }
    list $part [dict get $default counts part_turns]
} -result {0 20}

test sizer-4.7 {footprint at the winner's dout keeps it} -body {
    set kept [dict get [::thesp::sizer::search 1e-9 5e9 232.5] winner]
    lmap key {n w s din} {dict get $kept $key}
} -result {2.0 30.0 2.0 108.5}

test sizer-4.8 {footprint one grid step too small drops the winner} -body {
    set result [::thesp::sizer::search 1e-9 5e9 232.0]
    set found 0
    foreach candidate [dict get $result ranked] {
        if {[dict get $candidate w] == 30 && [dict get $candidate s] == 2 && [dict get $candidate n] == 2
                && [dict get $candidate din] == 108.5} {
            incr found
        }
    }
    list $found [expr {[dict get $result winner dout] <= 232.0}] \
        [expr {[dict get $result winner q] < [dict get $winner q]}]
} -result {0 1 1}

# The plan budgets about a million closed-form evaluations for 5 s on
# one core. Secant steps need a few per combination; bisecting din
# would need about 40 and break this bound.
test sizer-4.9 {evaluation count of the default search} -body {
    set counts [dict get $default counts]
    set total [expr {[dict get $counts inductance] + [dict get $counts network]}]
    list [dict get $counts combinations] [expr {$total > [dict get $counts combinations]}] \
        [expr {$total <= 100000}]
} -result {18879 1 1}

test sizer-4.11 {every grid din inside the 1 % window is searched} -body {
    set searched {}
    foreach candidate [dict get $default ranked] {
        if {[dict get $candidate n] == 2 && [dict get $candidate w] == 30 && [dict get $candidate s] == 2} {
            lappend searched [dict get $candidate din]
        }
    }
    set inside {}
    for {set din 100.0} {$din <= 120.0} {set din [expr {$din + 0.5}]} {
        if {[::thesp::sizer::near [::thesp::model::inductance 2 30 2 $din] 1e-9]} {
            lappend inside $din
        }
    }
    list [lsort -real $searched] $inside
} -result {{108.5 109.0 109.5 110.0 110.5} {108.5 109.0 109.5 110.0 110.5}}

test sizer-4.12 {IND at the 400 um of GFil.i kept, one grid step past not} -body {
    set result [::thesp::sizer::search 2.205e-9 3e9 450]
    set dins {}
    set tallest 0.0
    foreach candidate [dict get $result ranked] {
        set tallest [expr {max($tallest, [dict get $candidate ind_y])}]
        if {[dict get $candidate n] == 2 && [dict get $candidate w] == 30 && [dict get $candidate s] == 2} {
            lappend dins [dict get $candidate din]
        }
    }
    set above [expr {[::thesp::sizer::near [::thesp::model::inductance 2 30 2 234.5] 2.205e-9]}]
    list [tcl::mathfunc::max {*}$dins] $tallest $above
} -result {234.0 400.0 1}

test sizer-4.10 {reach of the grid brackets the target} -body {
    lassign [dict get $default reach] low high
    list [expr {$low < 0.1e-9}] [expr {$high > 30e-9}]
} -result {1 1}

# ---------------------------------------------------------------------
#  Area objective
# ---------------------------------------------------------------------

set floor [::thesp::sizer::search 1e-9 5e9 250 area 15]
set small [dict get $floor winner]

test sizer-5.1 {smallest area at Q 15} -body {
    list [expr {[dict get $small q_floor] >= 15}] [expr {[dict get $small area] < [dict get $winner area]}]
} -result {1 1}

test sizer-5.2 {no kept spiral of the area search is smaller or under the floor} -body {
    set smaller 0
    foreach candidate [dict get $floor ranked] {
        if {[dict get $candidate area] < [dict get $small area] || [dict get $candidate q_floor] < 15} {
            incr smaller
        }
    }
    set smaller
} -result 0

# The floor is Q at the resistivity of lowest Q, here the low end of
# the process range, and the typical Q stands beside it
test sizer-5.4 {floor held at the resistivity of lowest Q} -body {
    lassign [::thesp::process::range rho_sub] low high
    set rhos [lmap rho [list $low [::thesp::process::value rho_sub] $high] {
        dict get [::thesp::sizer::figures {*}[dict values [dict filter $small key n w s din]] 5e9 $rho] q
    }]
    list [dict get $small rho_floor] [close_to [tcl::mathfunc::min {*}$rhos] [dict get $small q_floor] 1e-12] \
        [close_to [lindex $rhos 1] [dict get $small q] 1e-12] [expr {[dict get $small q] > [dict get $small q_floor]}]
} -result {0.375 1 1 1}

# n 3, w 22, s 2, din 35.5 has Q 15.11 at 50 ohm*cm and 14.63 at 37.5
test sizer-5.5 {a spiral that reaches the floor only at typical resistivity is not kept} -body {
    set typical [::thesp::sizer::figures 3 22 2 35.5 5e9]
    set kept [lmap candidate [dict get $floor ranked] {
        expr {[dict values [dict filter $candidate key n w s din]] eq {3.0 22.0 2.0 35.5} ? 1 : [continue]}
    }]
    list [expr {[dict get $typical q] >= 15}] [llength $kept]
} -result {1 0}

test sizer-5.6 {floor just at the winner's lowest Q keeps it} -body {
    set need [dict get $small q_floor]
    set result [::thesp::sizer::search 1e-9 5e9 250 area $need]
    dict values [dict filter [dict get $result winner] key n w s din]
} -result [dict values [dict filter $small key n w s din]]

test sizer-5.7 {floor just past the winner's lowest Q drops it} -body {
    set need [expr {[dict get $small q_floor] * (1.0 + 1e-9)}]
    set result [::thesp::sizer::search 1e-9 5e9 250 area $need]
    set same 0
    foreach candidate [dict get $result ranked] {
        if {[dict values [dict filter $candidate key n w s din]] eq [dict values [dict filter $small key n w s din]]} {
            incr same
        }
    }
    list $same [expr {[dict get [dict get $result winner] area] >= [dict get $small area]}]
} -result {0 1}

test sizer-5.3 {Q above every spiral refused} -body {
    ::thesp::sizer::search 1e-9 5e9 250 area 18
} -returnCodes error -match glob -result {thesp: no spiral of 1 nH within a 250 um footprint reaches Q 18*}

# ---------------------------------------------------------------------
#  Bad input
# ---------------------------------------------------------------------

test sizer-6.1 {zero target} -body {
    ::thesp::sizer::search 0 5e9 250
} -returnCodes error -result {thesp: target must be a positive number, got '0'}

test sizer-6.2 {negative frequency} -body {
    ::thesp::sizer::search 1e-9 -5e9 250
} -returnCodes error -result {thesp: freq must be a positive number, got '-5e9'}

test sizer-6.3 {non-numeric footprint} -body {
    ::thesp::sizer::search 1e-9 5e9 wide
} -returnCodes error -result {thesp: footprint must be a positive number, got 'wide'}

test sizer-6.4 {footprint that no spiral fits} -body {
    ::thesp::sizer::search 1e-9 5e9 40
} -returnCodes error -match glob -result {thesp: no spiral of 1 nH fits a 40 um footprint*}

test sizer-6.4.1 {spirals that fit but resonate too low} -body {
    ::thesp::sizer::search 20e-9 10e9 250
} -returnCodes error -result {thesp: every spiral of 20 nH that fits a 250 um footprint resonates below 2 x 10 GHz}

test sizer-6.5 {target above the grid's reach} -body {
    ::thesp::sizer::search 1e-6 5e9 250
} -returnCodes error -match glob -result {thesp: L = 1000 nH is outside the range of the expression*}

test sizer-6.6 {target below the grid's reach} -body {
    ::thesp::sizer::search 1e-12 5e9 250
} -returnCodes error -match glob -result {thesp: L = 0.001 nH is outside the range of the expression*}

test sizer-6.7 {unknown objective} -body {
    ::thesp::sizer::search 1e-9 5e9 250 volume
} -returnCodes error -result {thesp: unknown objective 'volume' (q or area)}

# ---------------------------------------------------------------------
#  Sized tank spiral as make writes it
# ---------------------------------------------------------------------

set built [file join $root build thesp tank_1n0.par]
set tank [::thesp::params::read $built]
set model [::thesp::model::evaluate $tank]

test sizer-7.1 {make writes the default winner as tank_1n0} -body {
    dict with tank {
        list $name $n $w $s $din $freq
    }
} -result {tank_1n0 2.0 30.0 2.0 108.5 5000000000.0}

# Finding 4 of the design review: the extracted shunt branch must carry
# the corner resistivity of lowest Q
test sizer-7.2 {Q at the three locked resistivities, lowest at 37.5 ohm-cm} -body {
    set pairs {}
    foreach rho {0.375 0.5 0.625} {
        lappend pairs $rho [dict get [::thesp::model::evaluate $tank -rho_sub $rho] q]
    }
    lassign $pairs - low - typical - high
    list [expr {$low < $typical && $typical < $high}] [::thesp::model::least $pairs]
} -result {1 0.375}

test sizer-7.3 {extracted netlist carries Rsi and Csi at 37.5 ohm-cm} -body {
    set text [slurp [file join $root build thesp tank_1n0_extracted.spice]]
    set low [::thesp::model::evaluate $tank -rho_sub 0.375]
    regexp -line {^Rsi_LA ox_la VSS (\S+)$} $text -> rsi
    regexp -line {^Csi_LA ox_la VSS (\S+)$} $text -> csi
    list [close_to [dict get $low rsi] $rsi 1e-5] [close_to [dict get $low csi] $csi 1e-5] \
        [close_to [dict get $model rsi] $rsi 1e-5]
} -result {1 1 0}

# ---------------------------------------------------------------------
#  Sized tank spiral in ngspice
# ---------------------------------------------------------------------

# Port 1 admittance of the written subcircuit with LB and SUB grounded
# at the typical corner, printed as "name = value" lines
proc ngspice {control} {
    global scratch root
    set folder [file join $scratch run[incr ::runs]]
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join [list "thesp sizer test" \
        ".param rsh_tm2=0.011 rsh_tm1=0.018 rho_sub=0.5" \
        ".include [file join $root build thesp tank_1n0_pi.lib]" \
        "Vla la 0 dc 0 ac 1" "Xspiral la 0 0 inductor2" \
        ".control" "set num_threads=1" $control ".endc" ".end"] \n]
    close $channel
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    if {$failed || [regexp -nocase {error} $output]} {
        error "ngspice failed: $output"
    }
    return $output
}

proc values {output} {
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# The built library carries half of the tank wiring in L1 and R1 as
# well, so the closed form takes the same share
set share [::thesp::wires::share [::thesp::wires::read [file join $root vco wires.txt]] [dict get $tank freq]]
set wired [dict merge $model [dict create \
    l [expr {[dict get $model l] + [dict get $share l]}] \
    r [expr {[dict get $model r] + [dict get $share r]}]]]

# The subcircuit holds R at the design frequency, so the closed form
# is taken on the same elements at each frequency
foreach {label freq} {1 1e9 5 5e9 10 10e9} {
    test sizer-8.$label "closed-form Q against ngspice AC at $label GHz" -body {
        set printed [values [ngspice [join [list "ac lin 1 $freq $freq" \
            "let q = -imag(i(vla))/real(i(vla))" "print q"] \n]]]
        set q [::thesp::model::quality $wired $freq]
        list [expr {$q > 0}] [close_to [dict get $printed q] $q 0.005]
    } -result {1 1}
}

# Linear interpolation of the sign change of Im(Y11) on a fine sweep
# around the closed form's zero
test sizer-8.4 {first zero of Im(Y11) against ngspice AC} -body {
    set zero [::thesp::model::self_resonance $wired]
    set low [expr {0.97 * $zero}]
    set high [expr {1.03 * $zero}]
    set output [ngspice [join [list "ac lin 601 $low $high" \
        "let im = imag(i(vla))" "print frequency im"] \n]]
    set rows {}
    foreach line [split $output \n] {
        if {[regexp {^\s*\d+\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s*$} $line -> f im]} {
            lappend rows $f $im
        }
    }
    set found ""
    set previous ""
    foreach {f im} $rows {
        if {$previous ne ""} {
            lassign $previous f0 i0
            # current into the source: Im(Y11) = -Im(i(vla))
            if {(-$i0 < 0) && (-$im >= 0)} {
                set found [expr {$f0 + (0 - (-$i0)) * ($f - $f0) / ((-$im) - (-$i0))}]
                break
            }
        }
        set previous [list $f $im]
    }
    list [expr {[llength $rows] == 1202}] [expr {$found ne ""}] \
        [expr {$found ne "" && [close_to $zero $found 0.002]}]
} -result {1 1 1}

test sizer-8.5 {LC resonance lies below the Im(Y11) zero} -body {
    expr {[dict get $model resonance] < [::thesp::model::self_resonance $model]}
} -result 1

# ---------------------------------------------------------------------
#  Q against frequency
# ---------------------------------------------------------------------

proc table {path} {
    set rows {}
    foreach line [split [slurp $path] \n] {
        if {$line eq "" || [string match "#*" $line]} {
            continue
        }
        if {[llength $line] != 5 || ![string is double -strict [lindex $line 4]]} {
            error "$path: cannot read row '$line'"
        }
        lappend rows $line
    }
    return $rows
}

test sizer-10.1 {sweep from make: 250 rows, the design point on the model} -body {
    set rows [table [file join $root build thesp tank_1n0_q.dat]]
    set point [lsearch -inline -index 0 -real $rows 5.0]
    lassign $point f low typical high written
    list [llength $rows] [close_to [dict get $model q] $typical 1e-4] \
        [close_to [dict get $model q] $written 1e-4] [expr {$low < $typical && $typical < $high}]
} -result {250 1 1 1}

test sizer-10.2 {sweep at 1 GHz: R at the frequency against R held at 5 GHz} -body {
    set rows [table [file join $root build thesp tank_1n0_q.dat]]
    lassign [lsearch -inline -index 0 -real $rows 1.0] f low typical high written
    set own [dict get [::thesp::sizer::figures 2 30 2 [dict get $tank din] 1e9] q]
    list [close_to $own $typical 1e-4] [close_to [::thesp::model::quality $model 1e9] $written 1e-4] \
        [expr {$typical > $written}]
} -result {1 1 1}

test sizer-10.3 {plot written by make is a PNG} -body {
    set channel [open [file join $root build thesp tank_1n0_q.png] rb]
    set head [read $channel 8]
    close $channel
    expr {$head eq "\x89PNG\r\n\x1a\n"}
} -result 1

test sizer-10.4 {sweep refuses a garbled parameter file and writes nothing} -body {
    set folder [file join $scratch sweep]
    set path [file join $scratch garbled.par]
    set channel [open $path w]
    puts $channel "name garbled\nshape square\nn two\nw 30u\ns 2u\ndin 110u\nfreq 5G"
    close $channel
    set code [catch {exec [file join $root bin thesp] sweep $path -o $folder 2>@1} output]
    list $code [string match "thesp: *n: 'two' is not a number*" $output] [file exists $folder]
} -result {1 1 0}

# ---------------------------------------------------------------------
#  Exact resonance
# ---------------------------------------------------------------------

# A lossless LC with the shunt branch opened: the zero must be
# 1/(2 pi sqrt(L C0)) exactly
test sizer-9.1 {Im(Y11) zero of a plain LC} -body {
    set elements [dict create l 1e-9 r 1e-6 c0 1e-12 cox 1e-15 rsi 1.0 csi 1e-15]
    close_to [expr {1.0 / (2.0 * acos(-1) * sqrt(1e-21))}] [::thesp::model::self_resonance $elements 0] 1e-9
} -result 1

test sizer-9.2 {a network with no inductive start is refused} -body {
    ::thesp::model::self_resonance [dict create l 1e-9 r 1e-6 c0 1e-3 cox 1e-15 rsi 1.0 csi 1e-15] 0
} -returnCodes error -result {thesp: Im(Y11) is not inductive at 1 MHz}

file delete -force $scratch
cleanupTests
