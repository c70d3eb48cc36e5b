# =====================================================================
#  wires.test : tank wiring share in the pi model
# =====================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root thesp]
package require thesp

set thesp [file join $root bin thesp]
set tank [file join $root tests cases hand_1n0.par]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] thesp-wires-[pid]]
file delete -force $scratch
file mkdir $scratch

# Relative agreement within 1e-5, about the six digits that the library
# prints
proc tight {expected actual} {
    expr {[string is double -strict $actual] && abs($actual / $expected - 1.0) < 1e-5}
}
customMatch tight tight

proc within {expected actual} {
    expr {[string is double -strict $actual] && abs($actual / $expected - 1.0) < 0.005}
}
customMatch within within

# ---------------------------------------------------------------------
#  Helpers
# ---------------------------------------------------------------------

proc save {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc folder {} {
    global scratch
    set path [file join $scratch out[incr ::folders]]
    file mkdir $path
    return $path
}

# Exit status and merged output of a command
proc run {args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            regsub {\n?child process exited abnormally$} $output "" output
            return [list [lindex $code 2] $output]
        }
        return [list -1 $output]
    }
    return [list 0 $output]
}

# Wires file with the given head lines and segments
proc wires {name head segments} {
    set text "# test wires\n$head\n"
    foreach segment $segments {
        append text "segment $segment\n"
    }
    return [save $name.txt $text]
}

set head "width 20\nlayer TopMetal2\nstate planned"
set floorplan {
    {lead_p   70 -50   70   0}
    {drop_p  134   0  134 -25}
    {link    134 -25 -134 -25}
    {drop_n -134 -25 -134   0}
    {lead_n  -70   0  -70 -50}
}
set planned [wires planned $head $floorplan]
set drawn [wires drawn [string map {planned drawn} $head] $floorplan]

# R1's expression at a corner, as ngspice reads it
proc series {library rsh_tm2 rsh_tm1} {
    if {![regexp -line {^R1\s+mid\s+LB\s+r=\{(.*)\}$} [slurp $library] -> text]} {
        error "no R1 line in $library"
    }
    return [expr [string map [list rsh_tm2 $rsh_tm2 rsh_tm1 $rsh_tm1] $text]]
}

proc inductor {library} {
    if {![regexp -line {^L1\s+LA\s+mid\s+(\S+)$} [slurp $library] -> value]} {
        error "no L1 line in $library"
    }
    return $value
}

# Runs a deck body in its own folder with one thread and returns the
# printed "name = value" lines as a dict. A missing ngspice or any
# error fails the calling test.
proc ngspice {body control} {
    global scratch
    set folder [file join $scratch run[incr ::runs]]
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel "thesp wires test\n$body\n.control\nset num_threads=1\n$control\n.endc\n.end"
    close $channel
    set output [::thesp::spice::run [file join $folder deck.sp]]
    if {[regexp -nocase {error} $output]} {
        error "ngspice failed: $output"
    }
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# ---------------------------------------------------------------------
#  Loop inductance against the rectangle formula
# ---------------------------------------------------------------------

# Rosa and Grover for a rectangle of round wire of radius r, sides a b:
#   L = mu0/pi [a ln(2a/r) + b ln(2b/r) + 2 sqrt(a^2 + b^2)
#               - a asinh(a/b) - b asinh(b/a) - 7/4 (a + b)]
# The 10 x 3 um bar stands in as the round wire of equal geometric mean
# distance, r = 0.2235 (w + t) e^(1/4) = 3.7307 um. For a = 1000 and
# b = 100 um this gives 6284.4 + 398.2 + 2010.0 - 2998.2 - 10.0 - 1925
# = 3759.4 um, and L = 4e-7 * 3759.4e-6 = 1.5037 nH.
proc asinh {x} {
    expr {log($x + sqrt($x * $x + 1.0))}
}
proc rectangle {a b w t} {
    set r [expr {0.2235 * ($w + $t) * exp(0.25)}]
    return [expr {4e-7 * 1e-6 * ($a * log(2.0 * $a / $r) + $b * log(2.0 * $b / $r)
        + 2.0 * sqrt($a * $a + $b * $b) - $a * [asinh [expr {$a / $b}]]
        - $b * [asinh [expr {$b / $a}]] - 1.75 * ($a + $b))}]
}

set loop {
    {bottom    0    0 1000    0}
    {right  1000    0 1000  100}
    {top    1000  100    0  100}
    {left      0  100    0    0}
}
set rectangle [::thesp::wires::read [wires rectangle "width 10\nlayer TopMetal2\nstate planned" $loop]]

test wires-1.1 {hand formula, 1000 x 100 um loop of 10 um TopMetal2} -body {
    rectangle 1000.0 100.0 10.0 3.0
} -match within -result 1.5037e-9

test wires-1.2 {Greenhouse sum within 2 % of the rectangle formula} -body {
    set ratio [expr {[::thesp::wires::inductance $rectangle] / [rectangle 1000.0 100.0 10.0 3.0]}]
    expr {abs($ratio - 1.0) < 0.02 ? "agrees" : "ratio $ratio"}
} -result agrees

test wires-1.3 {one side reversed adds its opposite's mutual instead} -body {
    set reversed [::thesp::wires::read [wires reversed "width 10\nlayer TopMetal2\nstate planned" \
        [lreplace $loop 2 2 {top 0 100 1000 100}]]]
    expr {[::thesp::wires::inductance $reversed] / [::thesp::wires::inductance $rectangle] > 1.8}
} -result 1

# Longer and thinner, with the width and thickness nearer each other
test wires-1.4 {Greenhouse sum within 2 % on a longer loop of 20 um wire} -body {
    set long [::thesp::wires::read [wires long "width 20\nlayer TopMetal2\nstate planned" {
        {bottom    0    0 2000    0}
        {right  2000    0 2000  100}
        {top    2000  100    0  100}
        {left      0  100    0    0}
    }]]
    set ratio [expr {[::thesp::wires::inductance $long] / [rectangle 2000.0 100.0 20.0 3.0]}]
    expr {abs($ratio - 1.0) < 0.02 ? "agrees" : "ratio $ratio"}
} -result agrees

# ---------------------------------------------------------------------
#  Share of each spiral
# ---------------------------------------------------------------------

# One 1000 x 20 um TopMetal2 wire at rsh 0.011 ohm/sq and t = 3 um:
#   DC      0.011 * 1000 / 20 = 0.55 ohm
#   5 GHz   rho = 3.3e-8 ohm*m, delta = sqrt(2 rho / (omega mu0))
#           = 1.29298 um, t/delta = 2.32022,
#           R = rho l / (w delta (1 - exp(-t/delta))) = 1.41518 ohm
set omega [expr {2.0 * acos(-1) * 5e9}]
set delta [expr {sqrt(2.0 * 3.3e-8 / ($omega * 4e-7 * acos(-1)))}]
set hand_ac [expr {3.3e-8 * 1e-3 / (20e-6 * $delta * (1.0 - exp(-3e-6 / $delta)))}]
set hand_dc 0.55
set wire {{run 0 0 1000 0}}

test wires-2.1 {hand R of the wire at 5 GHz} -body {
    set hand_ac
} -match within -result 1.41518

test wires-2.2 {loop R at 5 GHz and at DC} -body {
    set parts [::thesp::wires::resistance [::thesp::wires::read [wires one $head $wire]] 5e9]
    list [tight $hand_ac [dict get $parts ac]] [tight $hand_dc [dict get $parts dc]]
} -result {1 1}

test wires-2.3 {planned: each spiral adds half the whole 5 GHz R} -body {
    dict get [::thesp::wires::share [::thesp::wires::read [wires one $head $wire]] 5e9] r
} -match tight -result [expr {$hand_ac / 2.0}]

# The drawn top cell's wiring is extracted for capacitance only (design
# review finding 16), so the model keeps the whole R once drawn too
test wires-2.4 {drawn: each spiral adds half the whole 5 GHz R} -body {
    set drawn_one [wires drawn_one [string map {planned drawn} $head] $wire]
    dict get [::thesp::wires::share [::thesp::wires::read $drawn_one] 5e9] r
} -match tight -result [expr {$hand_ac / 2.0}]

# Two spirals in the model, and no wiring R in the extraction
test wires-2.5 {the model holds the 5 GHz R once in either state} -body {
    set total {}
    foreach {state extraction} [list planned 0.0 drawn 0.0] {
        set path [wires sum_$state [string map [list planned $state] $head] $wire]
        set share [dict get [::thesp::wires::share [::thesp::wires::read $path] 5e9] r]
        lappend total [tight $hand_ac [expr {2.0 * $share + $extraction}]]
    }
    set total
} -result {1 1}

test wires-2.6 {half the loop L in either state} -body {
    set planned_share [::thesp::wires::share [::thesp::wires::read $planned] 5e9]
    set drawn_share [::thesp::wires::share [::thesp::wires::read $drawn] 5e9]
    list [tight [expr {[dict get $planned_share loop_l] / 2.0}] [dict get $planned_share l]] \
        [expr {[dict get $planned_share l] == [dict get $drawn_share l]}]
} -result {1 1}

test wires-2.7 {the committed wires file reads} -body {
    set committed [::thesp::wires::read [file join $root vco wires.txt]]
    list [dict get $committed layer] [expr {[llength [dict get $committed segments]] > 0}] \
        [expr {[::thesp::wires::inductance $committed] > 0}]
} -result {TopMetal2 1 1}

# ---------------------------------------------------------------------
#  Written library
# ---------------------------------------------------------------------

set params [::thesp::params::read $tank]
set model [::thesp::model::evaluate $params]
set plain [folder]
set with [folder]
set with_drawn [folder]
lassign [run $thesp pi $tank -o $plain] plain_status plain_output
lassign [run $thesp pi $tank -o $with -wires $planned] with_status with_output
lassign [run $thesp pi $tank -wires $drawn -o $with_drawn] drawn_status drawn_output
set planned_share [::thesp::wires::share [::thesp::wires::read $planned] 5e9]
set drawn_share [::thesp::wires::share [::thesp::wires::read $drawn] 5e9]

test wires-3.1 {pi with -wires writes both files} -body {
    list $with_status $drawn_status [lsort [lmap path [glob -directory $with *] {file tail $path}]]
} -result {0 0 {hand_1n0_extracted.spice hand_1n0_pi.lib}}

test wires-3.2 {L1 holds the spiral and half the loop} -body {
    inductor [file join $with hand_1n0_pi.lib]
} -match tight -result [expr {[dict get $model l] + [dict get $planned_share l]}]

test wires-3.3 {planned: R1 at the typical corner is the old R plus the share} -body {
    series [file join $with hand_1n0_pi.lib] 0.011 0.018
} -match tight -result [expr {[dict get $model r] + [dict get $planned_share r]}]

test wires-3.4 {drawn: R1 at the typical corner is the planned one} -body {
    series [file join $with_drawn hand_1n0_pi.lib] 0.011 0.018
} -match tight -result [series [file join $with hand_1n0_pi.lib] 0.011 0.018]

# The share at each locked corner's rsh_tm2 against the skin-depth hand
# figure of the same wires: rsh * L / (w delta (1 - exp(-t/delta))) with
# delta = sqrt(2 rsh t / (omega mu0)), half of it per spiral
proc hand_share {rsh length width} {
    set omega [expr {2.0 * acos(-1) * 5e9}]
    set resistivity [expr {$rsh * 3e-6}]
    set delta [expr {sqrt(2.0 * $resistivity / ($omega * 4e-7 * acos(-1)))}]
    expr {$resistivity * $length * 1e-6 / ($width * 1e-6 * $delta * (1.0 - exp(-3e-6 / $delta))) / 2.0}
}

foreach {corner rsh} {tt 0.011 slow_hot 0.0145 fast_cold 0.0075} {
    test wires-3.8.$corner "drawn: the share in R1 at $corner's rsh_tm2 against the hand figure" -body {
        expr {[series [file join $with_drawn hand_1n0_pi.lib] $rsh 0.018]
              - [series [file join $plain hand_1n0_pi.lib] $rsh 0.018]}
    } -match within -result [hand_share $rsh [::thesp::wires::length [::thesp::wires::read $drawn]] 20]
}

test wires-3.5 {the share in R1 follows rsh_tm2} -body {
    expr {[series [file join $with hand_1n0_pi.lib] 0.0145 0.021]
          - [series [file join $plain hand_1n0_pi.lib] 0.0145 0.021]}
} -match tight -result [dict get [::thesp::wires::share [::thesp::wires::read $planned] 5e9 0.0145] r]

test wires-3.6 {header names the wires file, its state and the figures} -body {
    set text [slurp [file join $with hand_1n0_pi.lib]]
    list [expr {[string first "*   wires file             $planned\n*   state                  planned\n" $text] >= 0}] \
        [regexp {\*\s+loop L\s+246\.3 pH} $text] \
        [regexp {\*\s+L added per spiral\s+123\.2 pH} $text] \
        [regexp {\*\s+R added per spiral\s+0\.2958 ohm} $text] \
        [regexp -line {^\*\s+state\s+drawn$} [slurp [file join $with_drawn hand_1n0_pi.lib]]]
} -result {1 1 1 1 1}

test wires-3.7 {pi prints the wiring figures} -body {
    list [regexp {wiring loop L, planned\s+246\.\d+ pH} $with_output] \
        [regexp {wiring L added per spiral\s+123\.\d+ pH} $with_output] \
        [regexp {wiring R added per spiral, typical\s+295\.\d+ mohm} $with_output]
} -result {1 1 1}

# L from Im(1/Y) at 5 GHz with the shunt branches off, so only C0 is
# left across the series branch, and the closed form takes it too
set reading {
ac lin 1 5e9 5e9
let y = -i(vla)
let inductance = imag(1/y)/(2*pi*5e9)
print inductance
}
set typical ".param rsh_tm2=0.011 rsh_tm1=0.018 rho_sub=0.5"

test wires-3.8 {ngspice reads the larger L at 5 GHz} -body {
    set library [file join $with hand_1n0_pi.lib]
    set result [ngspice "$typical\n.include $library\nVla la 0 dc 0 ac 1\nXspiral la 0 0 inductor2 shunt=0" $reading]
    set elements [dict merge $model [dict create \
        l [expr {[dict get $model l] + [dict get $planned_share l]}] \
        r [expr {[dict get $model r] + [dict get $planned_share r]}]]]
    lassign [::thesp::model::y11 $elements 5e9 0] real imaginary
    set expected [expr {-$imaginary / ($real * $real + $imaginary * $imaginary) / $omega}]
    within $expected [dict get $result inductance]
} -result 1

test wires-3.9 {and more than without the wiring by its share} -body {
    set without [dict get [ngspice "$typical\n.include [file join $plain hand_1n0_pi.lib]\nVla la 0 dc 0 ac 1\nXspiral la 0 0 inductor2 shunt=0" $reading] inductance]
    set with_l [dict get [ngspice "$typical\n.include [file join $with hand_1n0_pi.lib]\nVla la 0 dc 0 ac 1\nXspiral la 0 0 inductor2 shunt=0" $reading] inductance]
    set ratio [expr {($with_l - $without) / [dict get $planned_share l]}]
    expr {$ratio > 1.0 && $ratio < 1.05 ? "share" : "ratio $ratio"}
} -result share

# ---------------------------------------------------------------------
#  Without -wires, and the extracted netlist
# ---------------------------------------------------------------------

test wires-4.1 {extracted netlist unchanged by -wires} -body {
    set netlist [slurp [file join $plain hand_1n0_extracted.spice]]
    list [regexp {\.subckt hand_1n0 } $netlist] \
        [expr {[slurp [file join $with hand_1n0_extracted.spice]] eq $netlist}] \
        [expr {[slurp [file join $with_drawn hand_1n0_extracted.spice]] eq $netlist}]
} -result {1 1 1}

test wires-4.2 {-wires changes only the header and the series branch} -body {
    set before [split [slurp [file join $plain hand_1n0_pi.lib]] \n]
    set after {}
    foreach line [split [slurp [file join $with hand_1n0_pi.lib]] \n] {
        if {[regexp {^\* (L1 and R1 also|R1 takes|it before|R figures|  )} $line]} {
            continue
        }
        lappend after $line
    }
    set changed {}
    foreach old $before new $after {
        if {$old ne $new} {
            lappend changed [lindex $old 0]
        }
    }
    set changed
} -result {L1 R1}

# The library as thesp pi wrote it before the wiring, from the parameter
# file's path relative to the repository
set unwired {* =====================================================================
*  hand_1n0_pi.lib : pi model of spiral hand_1n0
* =====================================================================
* Generated by thesp pi from tests/cases/hand_1n0.par.
* rsh_tm2 and rsh_tm1 (ohm/sq) and rho_sub (ohm*m) are global
* parameters that the sign-off corner sets before this file is
* included, so they are not defined here.
* R holds at 5 GHz only.
* shunt=0 opens both shunt branches (their Cox/2 becomes 0 F).

.subckt inductor2 LA LB SUB w=30u s=2u d=110u nr_r=2 shunt=1

* series branch
L1    LA    mid   1.0045e-09
R1    mid   LB    r={rsh_tm2*0.0001344/(sqrt(rsh_tm2*1.519817755e-10)*(1-exp(-3e-06/sqrt(rsh_tm2*1.519817755e-10)))) + rsh_tm1*4.266666667e-06/(sqrt(rsh_tm1*1.013211836e-10)*(1-exp(-2e-06/sqrt(rsh_tm1*1.013211836e-10)))) + 0.009777777778}
+ tc1=0.00237249
C0    LA    LB    1.10994e-14

* shunt branch at LA
Cox_LA LA ox_la c={8.92928e-14*shunt}
Rsi_LA ox_la SUB r={rho_sub*1071.247378}
Csi_LA ox_la SUB 9.83571e-14

* shunt branch at LB
Cox_LB LB ox_lb c={8.92928e-14*shunt}
Rsi_LB ox_lb SUB r={rho_sub*1071.247378}
Csi_LB ox_lb SUB 9.83571e-14

.ends inductor2
}

test wires-4.3 {library without -wires unchanged, byte for byte} -body {
    set out [folder]
    set here [pwd]
    cd $root
    lassign [run $thesp pi tests/cases/hand_1n0.par -o $out] status output
    cd $here
    list $status [expr {[slurp [file join $out hand_1n0_pi.lib]] eq $unwired}]
} -result {0 1}

# ---------------------------------------------------------------------
#  Bad wires files write nothing
# ---------------------------------------------------------------------

set bad [dict create \
    missing         [list [file join $scratch absent.txt] \
                          "thesp: wires file '*absent.txt' not found"] \
    unknown-key     [list [save unknown.txt "$head\ncolour red\nsegment a 0 0 100 0\n"] \
                          "thesp: *unknown.txt:4: unknown key 'colour'*"] \
    garbled-number  [list [wires garbled $head {{a 0 0 1OO 0}}] \
                          "thesp: *garbled.txt:5: segment a x1: '1OO' is not a number*"] \
    unit-suffix     [list [wires suffix $head {{a 0 0 100u 0}}] \
                          "thesp: *suffix.txt:5: segment a x1: '100u' is not a number*"] \
    width-text      [list [wires width_text [string map {20 wide} $head] {{a 0 0 100 0}}] \
                          "thesp: *width_text.txt:2: width: 'wide' is not a number*"] \
    width-zero      [list [wires width_zero [string map {20 0} $head] {{a 0 0 100 0}}] \
                          "thesp: *width_zero.txt:2: width must be positive, got 0"] \
    width-negative  [list [wires width_negative [string map {20 -20} $head] {{a 0 0 100 0}}] \
                          "thesp: *width_negative.txt:2: width must be positive, got -20"] \
    width-narrow    [list [wires width_narrow [string map {20 1.99} $head] {{a 0 0 100 0}}] \
                          "thesp: *width_narrow.txt:2: width 1.99 um is below the TopMetal2 minimum width of 2.0 um"] \
    diagonal        [list [wires diagonal $head {{a 0 0 100 0} {b 100 0 150 50}}] \
                          "thesp: *diagonal.txt:6: segment 'b' is diagonal*"] \
    zero-length     [list [wires zero $head {{a 0 0 100 0} {b 100 0 100 0}}] \
                          "thesp: *zero.txt:6: segment 'b' has zero length"] \
    other-layer     [list [wires layer [string map {TopMetal2 TopMetal1} $head] {{a 0 0 100 0}}] \
                          "thesp: *layer.txt:3: layer 'TopMetal1' is not supported (only TopMetal2)"] \
    unknown-state   [list [wires state [string map {planned final} $head] {{a 0 0 100 0}}] \
                          "thesp: *state.txt:4: unknown state 'final' (planned or drawn)"] \
    no-segments     [list [wires empty $head {}] \
                          "thesp: *empty.txt: no segment lines"] \
    repeated-width  [list [wires twice "$head\nwidth 20" {{a 0 0 100 0}}] \
                          "thesp: *twice.txt:5: key 'width' given twice (first on line 2)"] \
    repeated-state  [list [wires twice_state "$head\nstate drawn" {{a 0 0 100 0}}] \
                          "thesp: *twice_state.txt:5: key 'state' given twice (first on line 4)"] \
    missing-state   [list [wires no_state "width 20\nlayer TopMetal2" {{a 0 0 100 0}}] \
                          "thesp: *no_state.txt: missing key 'state'"] \
    repeated-name   [list [wires name $head {{a 0 0 100 0} {a 100 0 100 100}}] \
                          "thesp: *name.txt:6: segment 'a' given twice (first on line 5)"] \
    short-segment   [list [wires short $head {{a 0 0 100}}] \
                          "thesp: *short.txt:5: expected 'segment NAME x0 y0 x1 y1'*"] \
    touching        [list [wires touching $head {{a 0 0 100 0} {b 100 0 100 50} {c 100 20 0 20}}] \
                          "thesp: *touching.txt:7: segment 'c' runs parallel to 'a' (line 5) 20 um apart*"] \
    collinear       [list [wires collinear $head {{a 0 0 100 0} {b 100 0 200 0}}] \
                          "thesp: *collinear.txt:6: segment 'b' lies on the line of 'a' (line 5) with its end 0 um away*"] \
    collinear-gap   [list [wires collinear_gap $head {{a 0 0 100 0} {b 120 0 200 0}}] \
                          "thesp: *collinear_gap.txt:6: segment 'b' lies on the line of 'a' (line 5) with its end 20 um away*"] \
    collinear-over  [list [wires collinear_over $head {{a 0 0 100 0} {b 200 0 50 0}}] \
                          "thesp: *collinear_over.txt:6: segment 'b' lies on the line of 'a' (line 5) with its end -50 um away*"]]

foreach {case entry} $bad {
    lassign $entry path message
    test wires-5.$case "pi refuses a wires file: $case" -body {
        set out [file join [folder] new]
        lassign [run $thesp pi $tank -o $out -wires $path] status output
        list $status [string match $message $output] [file exists $out]
    } -result {1 1 0}
}

# Just inside the limits of the refusals above
test wires-5.limits {minimum width, and parallel wires just over a width apart} -body {
    set path [wires limits [string map {20 2} $head] {{a 0 0 100 0} {b 100 0 100 50} {c 100 2.01 0 2.01} {d 102.01 0 150 0}}]
    set out [file join [folder] new]
    lassign [run $thesp pi $tank -o $out -wires $path] status output
    list $status [file isfile [file join $out hand_1n0_pi.lib]]
} -result {0 1}

test wires-5.no-file {-wires without a file} -body {
    set out [file join [folder] new]
    lassign [run $thesp pi $tank -o $out -wires] status output
    list $status [string match "thesp: -wires needs a file*usage:*" $output] [file exists $out]
} -result {1 1 0}

test wires-5.twice {-wires given twice} -body {
    set out [file join [folder] new]
    lassign [run $thesp pi $tank -o $out -wires $planned -wires $drawn] status output
    list $status [string match "thesp: -wires given twice" $output] [file exists $out]
} -result {1 1 0}

test wires-5.usage {usage names -wires} -body {
    lassign [run $thesp pi] status output
    list $status [regexp {thesp pi FILE \[-o DIR\] \[-wires WIRES\]} $output]
} -result {1 1}

# ---------------------------------------------------------------------
#  Floorplan's wires file
# ---------------------------------------------------------------------

# The right lead of vco/wires.txt, 84.8 um of 20 um TopMetal2, 3 um
# thick, by hand: 2e-7 * 84.8e-6 * (ln(169.6/23) + 0.50049 + 23/254.4)
#   = 2e-7 * 84.8e-6 * (1.99795 + 0.50049 + 0.09041) = 4.3907e-11 H
# Grover's straight bar of rectangular section, in nH with lengths in
# cm: 2 l (ln(2 l / (w + t)) + 0.50049 + (w + t) / (3 l))
proc grover {length width thickness} {
    set l [expr {$length * 1e-4}]
    set sum [expr {($width + $thickness) * 1e-4}]
    expr {2.0 * $l * (log(2.0 * $l / $sum) + 0.50049 + $sum / (3.0 * $l)) * 1e-9}
}

# The drawn loop of vco/wires.txt, one segment by name
proc drawn_segment {name} {
    set floor [::thesp::wires::read [file join $::root vco wires.txt]]
    foreach segment [dict get $floor segments] {
        if {[dict get $segment name] eq $name} {
            return [list $floor $segment]
        }
    }
    error "vco/wires.txt has no segment $name"
}

test wires-6.1 {one drawn lead against Grover's straight bar} -body {
    lassign [drawn_segment lead_p] floor segment
    ::thesp::greenhouse::self [dict get $segment length] [dict get $floor width] [::thesp::process::value t_tm2]
} -match within -result [grover [dict get [lindex [drawn_segment lead_p] 1] length] 20 \
    [::thesp::process::value t_tm2]]

# Every segment inside the core is listed, and the loop closes on
# itself from the right bank back to the right bank
test wires-6.2 {the floorplan's loop is closed and reaches into the core} -body {
    set floor [::thesp::wires::read [file join $root vco wires.txt]]
    set segments [dict get $floor segments]
    set gaps 0
    foreach first $segments second [concat [lrange $segments 1 end] [lrange $segments 0 0]] {
        if {[dict get $first x1] != [dict get $second x0] || [dict get $first y1] != [dict get $second y0]} {
            if {abs([dict get $first x1]) != 114 && abs([dict get $second x0]) != 114} {
                incr gaps
            }
        }
    }
    list $gaps [lsort [lmap segment $segments {dict get $segment name}]]
} -result {0 {lead_n lead_p link plate_n plate_p vtune}}

# The first plan ran 50 um leads down to a core below the spirals and a
# 268 um link across them. The drawn core sits between the spirals, so
# the leads and the link are shorter, and the loop's two long sides
# (leads and link, and the VTUNE run) lie 64 and 25 um apart with
# opposite currents, which takes mutual inductance off.
test wires-6.3 {drawn loop against the first plan's 246 pH} -body {
    set first [::thesp::wires::inductance [::thesp::wires::read [file join $root tests cases wires_first_plan.txt]]]
    set drawn [::thesp::wires::inductance [::thesp::wires::read [file join $root vco wires.txt]]]
    list [format %.1f [expr {$first * 1e12}]] [format %.1f [expr {$drawn * 1e12}]] \
        [format %.1f [expr {($drawn / $first - 1.0) * 100.0}]]
} -result {246.3 206.9 -16.0}

# The model that the VCO simulates carries half the drawn loop's 5 GHz
# R in each R1, at every corner's rsh_tm2
set tank_pi [file join $root build thesp tank_1n0_pi.lib]
set tank_plain [folder]
lassign [run $thesp pi [file join $root build thesp tank_1n0.par] -o $tank_plain] plain_status plain_output
foreach {corner rsh} {tt 0.011 slow_hot 0.0145 fast_cold 0.0075} {
    test wires-6.4.$corner "drawn loop's share in the VCO's R1 at $corner" -body {
        expr {[series $tank_pi $rsh 0.018] - [series [file join $tank_plain tank_1n0_pi.lib] $rsh 0.018]}
    } -match within -result [hand_share $rsh [::thesp::wires::length [::thesp::wires::read [file join $root vco wires.txt]]] 20]
}

file delete -force $scratch
cleanupTests
