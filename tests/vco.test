# =====================================================================
#  vco.test : VCO figures at one point against hand calculations
# =====================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches osc_post.tcl]
source [file join $root benches limits.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] thesp-vco-[pid]]
file delete -force $scratch
file mkdir $scratch

set pi [expr {acos(-1.0)}]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc save {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Exit status and merged output of a command
proc run {folder args} {
    if {[catch {exec sh -c "cd '$folder' && exec \"\$@\"" sh {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return [list [lindex $code 2] $output]
        }
        return [list -1 $output]
    }
    return [list 0 $output]
}

# ---------------------------------------------------------------------
#  Decks at tt
# ---------------------------------------------------------------------

# Fields of one [[corner]] or [[spec]] table of the locked limits, as a
# dict (benches/limits.tcl)
proc locked {kind name {path ""}} {
    if {$path eq ""} {
        set path [file join $::root signoff vco.limits.toml]
    }
    ::limits::table $path $kind $name
}

# Model and corner lines of a locked corner, with the spiral's process
# parameters from the same table. The kit's OSDI models are loaded in
# the control section, as the kit's spinit does.
proc corner_lines {{corner tt} {cells ""}} {
    if {$cells eq ""} {
        set cells [lmap cell {vco vco_core varactor tank_1n0} {file join $::root vco $cell.spice}]
    }
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set fields [locked corner $corner]
    foreach key {process vdd temp params} {
        if {![dict exists $fields $key]} {
            error "signoff/vco.limits.toml: corner $corner has no $key"
        }
    }
    set sections [dict create mos mos_[dict get $fields process]]
    foreach kind {res cap hbt} {
        dict set sections $kind ${kind}_[expr {[dict exists $fields $kind] ? [dict get $fields $kind] : "typ"}]
    }
    set lines [list \
        ".lib [file join $models cornerMOSlv.lib] [dict get $sections mos]" \
        ".lib [file join $models cornerRES.lib] [dict get $sections res]" \
        ".lib [file join $models cornerCAP.lib] [dict get $sections cap]" \
        ".lib [file join $models cornerHBT.lib] [dict get $sections hbt]" \
        ".temp [dict get $fields temp]" ".param vdd=[dict get $fields vdd]"]
    set params [string trim [dict get $fields params] "{} "]
    foreach pair [split $params ,] {
        if {![regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $pair -> name value]} {
            error "signoff/vco.limits.toml: garbled parameter '$pair'"
        }
        lappend lines ".param $name=$value"
    }
    lappend lines ".include [file join $::root build thesp tank_1n0_pi.lib]"
    foreach cell $cells {
        if {![file isfile $cell]} {
            error "$cell not found"
        }
        lappend lines ".include $cell"
    }
    return $lines
}

proc osdi_lines {} {
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set lines {}
    foreach name {psp103 psp103_nqs r3_cmc mosvar} {
        lappend lines "pre_osdi [file join $osdi $name.osdi]"
    }
    return $lines
}

# Lines of a bench after its title, with the corner lines in front and
# the OSDI models loaded first thing in its control section
proc bench_deck {bench title edits {corner tt}} {
    set lines [lrange [split [slurp [file join $::root benches $bench]] \n] 1 end]
    set text [string map $edits [join $lines \n]]
    if {![regsub {\nset num_threads=1\n} $text "\nset num_threads=1\n[join [osdi_lines] \n]\n" text]} {
        error "$bench: no 'set num_threads=1' line in its control section"
    }
    return [join [list $title {*}[corner_lines $corner] $text] \n]
}

# ---------------------------------------------------------------------
#  Runs at tt and VTUNE 0
# ---------------------------------------------------------------------

# The osc bench at VTUNE 0 alone, measured by its own post script. The
# start-up case needs the startup bench's thermal seed, 30 aC, which
# takes the 22 ns record that the osc bench had with it.
proc oscillate {{corner tt} {vtune 0}} {
    set folder [file join $::scratch osc-$corner-$vtune]
    set edits [list "set points = ( 0 1.2 0.4 )" "set points = ( $vtune )" \
        ".param seed_charge = 60f" ".param seed_charge = 30a" \
        "tran 4p 16.001n 0 4p" "tran 4p 22.001n 0 4p" \
        "\$ROOT" $::root]
    set deck [bench_deck osc.sp "osc bench at $corner, VTUNE $vtune" $edits $corner]
    foreach {from to} $edits {
        if {[string first $to $deck] < 0} {
            error "osc.sp: it has no '$from' for this test to edit"
        }
    }
    save [file join $folder run.sp] $deck
    lassign [run $folder ngspice -b run.sp] status output
    if {$status != 0} {
        error "osc run failed: $output"
    }
    set points [::osc::analyse $folder]
    set result [lindex $points 0 1]
    if {[llength [dict get $result faults]]} {
        error "osc at $corner, VTUNE $vtune is invalid: [join [dict get $result faults] {; }]"
    }
    return $result
}

# Differential tank admittance at its resonance with the tail off: the
# conductance G, the slope of the susceptance dB/domega (twice the
# differential capacitance) and the frequency where B crosses zero
proc admittance {} {
    set folder [file join $::scratch tank]
    set deck [bench_deck tank.sp "tank admittance at VTUNE 0" {}]
    set first [string first "\n.control\n" $deck]
    set last [string first "\n.endc\n" $deck]
    if {$first < 0 || $last < $first} {
        error "tank.sp: no control section to replace"
    }
    set deck [join [list [string range $deck 0 $first] \
        ".control" \
        "set num_threads=1" {*}[osdi_lines] \
        "alter vtune dc = 0" \
        "ac lin 3001 3g 8g" \
        "let y = 1 / (v(outp) - v(outn))" \
        "let b = imag(y)" \
        "let g = real(y)" \
        "let slope = deriv(b) / (2 * pi)" \
        "meas ac f0 when b = 0 cross = 1" \
        "meas ac conductance find g at = f0" \
        "meas ac dbdw find slope at = f0" \
        "echo \"tank \$&f0 \$&conductance \$&dbdw\"" \
        ".endc" \
        [string range $deck [expr {$last + 6}] end]] \n]
    save [file join $folder run.sp] $deck
    lassign [run $folder ngspice -b run.sp] status output
    if {$status != 0 || ![regexp -line {^tank (\S+) (\S+) (\S+)\s*$} $output -> f0 g dbdw]} {
        error "tank run failed: $output"
    }
    foreach value [list $f0 $g $dbdw] {
        if {![string is double -strict $value] || $value <= 0} {
            error "tank run gave no positive figure: $f0 $g $dbdw"
        }
    }
    return [dict create f0 $f0 g $g dbdw $dbdw]
}

# The loop bench at VTUNE 0 alone: the tank conductance with the tail
# off, the net conductance with it on, and the loop gain
proc loop {{points 0}} {
    set folder [file join $::scratch loop-[join $points -]]
    set deck [bench_deck loop.sp "loop bench at VTUNE $points" \
        [list "foreach vtune_volts 0 0.4 1.2" "foreach vtune_volts $points"]]
    if {![string match "*foreach vtune_volts $points\n*" $deck]} {
        error "loop.sp: its tuning points are not the ones this test edits"
    }
    save [file join $folder run.sp] $deck
    lassign [run $folder ngspice -b run.sp] status output
    set lines [regexp -all -inline -line {^\s*g_tank (\S+) S, g_net (\S+) S, gm/2 seen (\S+) S, loop gain (\S+)\s*$} $output]
    if {$status != 0 || [llength $lines] != 5 * [llength $points]
            || ![regexp -line {^loop_gain = (\S+)\s*$} $output -> least]} {
        error "loop run failed: $output"
    }
    set result [dict create least $least gains {}]
    foreach {line g net seen gain} $lines {
        foreach value [list $g $net $seen $gain] {
            if {![string is double -strict $value]} {
                error "loop run gave a figure that is not a number: $line"
            }
        }
        if {[dict size $result] == 2} {
            dict set result g $g
            dict set result net $net
            dict set result seen $seen
            dict set result gain $gain
        }
        dict lappend result gains $gain
    }
    if {![string is double -strict $least]} {
        error "loop run gave a least gain that is not a number: $least"
    }
    return $result
}

# ---------------------------------------------------------------------
#  Hand calculation
# ---------------------------------------------------------------------

# Tail: 16 copies of the reference device carrying IBIAS = 50 uA.
# Divider: rhigh at 1360 ohm/sq, drawn 0.5 um wide and 0.46 um wide in
# the model, 7.5 and 17.5 um long.
# Pair: npn13G2 Nx=1, whose model card gives NF 1.018 and RE 7.13 (4/Nx)
# ohm; each device carries half the tail, degenerated by RE.
# Seed: the bench's triangle of 60 uA over 1 ps moves 30 aC.
set hand [dict create \
    ibias      50e-6 \
    copies     16 \
    divider    [expr {1360.0 * (7.5 + 17.5) / 0.46}] \
    vdd        1.2 \
    vt         [expr {1.380649e-23 * 300.15 / 1.602176634e-19}] \
    nf         1.018 \
    re         [expr {7.13 * 4.0}] \
    seed       30e-18]

# Start-up of a current-limited pair: the envelope grows at
# sigma = (gm/2 - G)/(dB/domega) until the pair limits at the amplitude
# where gm/2 A reaches the fundamental (2/pi) I of the switched tail
# current, then closes on the settled amplitude (2/pi) I/G at the
# tank's own rate G/(dB/domega). 90 % is reached at t1 + t2.
proc startup_hand {tank tail} {
    dict with ::hand {}
    set gm [expr {$tail / 2.0 / ($nf * $vt)}]
    set gm [expr {$gm / (1.0 + $gm * $re)}]
    set g [dict get $tank g]
    set dbdw [dict get $tank dbdw]
    set sigma [expr {($gm / 2.0 - $g) / $dbdw}]
    set a0 [expr {$seed / ($dbdw / 2.0)}]
    set knee [expr {2.0 / $::pi * $tail / ($gm / 2.0)}]
    set t1 [expr {log($knee / $a0) / $sigma}]
    set t2 [expr {$dbdw / $g * log(10.0 * (1.0 - $g / ($gm / 2.0)))}]
    return [dict create sigma $sigma t [expr {$t1 + $t2}] gm $gm]
}

# ---------------------------------------------------------------------
#  Figures against the hand calculation
# ---------------------------------------------------------------------

# Both runs once, on first use; a failed run fails every case.
proc figures {} {
    if {![info exists ::figures]} {
        set ::figures [dict create tank [admittance] osc [oscillate] loop [loop]]
    }
    return $::figures
}

# Prints the comparison, so that CI's output holds the figures, and
# returns the verdict with it
proc report {name verdict text} {
    puts "  $name: $text"
    return [list $verdict $text]
}

# ratio of simulation to hand within bound (0.05 is 5 %)
proc near {simulated hand bound} {
    expr {abs($simulated / $hand - 1.0) <= $bound}
}

# The oscillation runs at the tank's resonance; the large swing moves
# the varactors off their small-signal capacitance by a little. A factor
# of 2 in L or C moves f by 41 %, the other band edge by 24 %.
test vco-1.1 {oscillation frequency within 5 % of the tank's 1/(2 pi sqrt(L C))} -body {
    set tank [dict get [figures] tank]
    set osc [dict get [figures] osc]
    set f [dict get $osc frequency]
    set f0 [dict get $tank f0]
    report vco-1.1 [near $f $f0 0.05] [format "osc %.4f GHz, tank %.4f GHz" [expr {$f * 1e-9}] [expr {$f0 * 1e-9}]]
} -match glob -result {1 *}

# Supply current: the tail, the reference and the bias divider.
test vco-1.2 {supply current within 10 % of 17 IBIAS and the divider} -body {
    set tank [dict get [figures] tank]
    set osc [dict get [figures] osc]
    dict with hand {}
    set expected [expr {($copies + 1) * $ibias + $vdd / $divider}]
    set current [dict get $osc current]
    report vco-1.2 [near $current $expected 0.10] [format "osc %.4f mA, hand %.4f mA" [expr {$current * 1e3}] [expr {$expected * 1e3}]]
} -match glob -result {1 *}

# Current-limited swing (4/pi) I R, with I the tail current of the run
# (supply current less the reference and the divider) and R = 1/G the
# tank's parallel resistance. The pulses that the tail's capacitance
# lets through raise the fundamental above the square wave's.
test vco-1.3 {swing within 30 % of (4/pi) I_tail R_tank} -body {
    set tank [dict get [figures] tank]
    set osc [dict get [figures] osc]
    dict with hand {}
    set tail [expr {[dict get $osc current] - $ibias - $vdd / $divider}]
    set expected [expr {4.0 / $::pi * $tail / [dict get $tank g]}]
    set swing [dict get $osc swing]
    report vco-1.3 [near $swing $expected 0.30] [format "osc %.1f mVpp, hand %.1f mVpp with %.4f mA into %.1f ohm" \
        [expr {$swing * 1e3}] [expr {$expected * 1e3}] [expr {$tail * 1e3}] [expr {1.0 / [dict get $tank g]}]]
} -match glob -result {1 *}

# Start-up from the small-signal loop's growth rate, with the hand tail
# current and gm degenerated by the emitter resistance.
test vco-1.4 {start-up within 30 % of the growth and limiting estimate} -body {
    set tank [dict get [figures] tank]
    set osc [dict get [figures] osc]
    dict with hand {}
    set estimate [startup_hand $tank [expr {$copies * $ibias}]]
    set startup [dict get $osc startup]
    report vco-1.4 [near $startup [dict get $estimate t] 0.30] [format "osc %.3f ns, hand %.3f ns, growth %.3g /s, gm %.2f mS" \
        [expr {$startup * 1e9}] [expr {[dict get $estimate t] * 1e9}] \
        [dict get $estimate sigma] [expr {[dict get $estimate gm] * 1e3}]]
} -match glob -result {1 *}

# The negative conductance that the pair adds at the tank's resonance
# against half the degenerated gm at half the nominal tail current. A
# factor of 2 in gm, or a gain taken as G over gm/2, falls far outside.
test vco-1.5 {loop bench's gm/2 within 20 % of the degenerated pair} -body {
    set loop [dict get [figures] loop]
    dict with hand {}
    set gm [expr {$copies * $ibias / 2.0 / ($nf * $vt)}]
    set gm [expr {$gm / (1.0 + $gm * $re)}]
    set seen [dict get $loop seen]
    set gain [dict get $loop gain]
    set expected [expr {$gm / 2.0 / [dict get $loop g]}]
    set verdict [expr {[near $seen [expr {$gm / 2.0}] 0.20] && [near $gain $expected 0.20]
        && [dict get $loop least] == $gain}]
    report vco-1.5 $verdict [format "gm/2 %.3f mS, hand %.3f mS, loop gain %.3f, hand %.3f" \
        [expr {$seen * 1e3}] [expr {$gm / 2.0 * 1e3}] $gain $expected]
} -match glob -result {1 *}

# The least gain over the points, with the least point first and last
test vco-1.6 {loop bench's least gain in both orders of the points} -body {
    set rising [loop {0 1.2}]
    set falling [loop {1.2 0}]
    lassign [dict get $rising gains] low high
    set verdict [expr {$low < $high
        && [dict get $rising least] == $low
        && [dict get $falling least] == $low
        && [lindex [dict get $falling gains] 1] == $low}]
    report vco-1.6 $verdict [format "least %s with VTUNE 0 first, %s with it last; gain %s at 0 V, %s at 1.2 V" \
        [dict get $rising least] [dict get $falling least] $low $high]
} -match glob -result {1 *}

# ---------------------------------------------------------------------
#  Core on its extraction
# ---------------------------------------------------------------------

# Operating point of the VCO at tt and VTUNE 0.4 V on the given cell
# files: supply current, tail node and gate bias
proc operating {name cells} {
    set folder [file join $::scratch op-$name]
    set lines [list "operating point, $name" {*}[corner_lines tt $cells] \
        "XDUT  vdd 0 ibias vtune outp outn vco" \
        "VDD   vdd 0 {vdd}" "IBIAS vdd ibias dc 50u" "VTUNE vtune 0 dc 0.4" \
        ".control" "set num_threads=1" {*}[osdi_lines] "op" \
        "echo \"op \$&i(vdd) \$&v(xdut.xcore.tail) \$&v(xdut.xcore.vb)\"" \
        ".endc" ".end"]
    save [file join $folder run.sp] [join $lines \n]
    lassign [run $folder ngspice -b run.sp] status output
    if {$status != 0 || ![regexp -line {^op (\S+) (\S+) (\S+)\s*$} $output -> supply tail vb]} {
        error "operating point on $name failed: $output"
    }
    foreach value [list $supply $tail $vb] {
        if {![string is double -strict $value]} {
            error "operating point on $name gave '$value'"
        }
    }
    return [dict create supply_ma [expr {-$supply * 1e3}] tail_v $tail vb_v $vb]
}

set schematic_cells {}
set extracted_cells [list [file join $root build vco vco_study.spice] \
    [file join $root vco varactor.spice] [file join $root vco tank_1n0.spice]]

# The extraction adds wiring only, so the bias must not move: within
# 1 % of current and 5 mV, where a mirror off by one copy moves the
# current by 6 %.
test vco-3.1 {core current on the extracted core within 1 % of the schematic} -body {
    set schematic [operating schematic $schematic_cells]
    set extracted [operating extracted $extracted_cells]
    set ratio [expr {[dict get $extracted supply_ma] / [dict get $schematic supply_ma]}]
    set moved [expr {abs([dict get $extracted tail_v] - [dict get $schematic tail_v])}]
    report vco-3.1 [expr {abs($ratio - 1.0) < 0.01 && $moved < 0.005 ? "ok" : "off"}] \
        [format "supply %.4f mA extracted, %.4f mA schematic, tail node %.4f V and %.4f V" \
            [dict get $extracted supply_ma] [dict get $schematic supply_ma] \
            [dict get $extracted tail_v] [dict get $schematic tail_v]]
    list [expr {abs($ratio - 1.0) < 0.01}] [expr {$moved < 0.005}]
} -result {1 1}

# ---------------------------------------------------------------------
#  Locked limits file
# ---------------------------------------------------------------------

# The decks above take their corners from the locked file, so a file
# that cannot be read must stop them.

test vco-2.1 {a row that is not in the limits fails} -body {
    locked spec nosuchrow
} -returnCodes error -match glob -result {*no spec named nosuchrow}

test vco-2.2 {a limits file that is missing fails} -body {
    locked spec swing [file join $scratch none.toml]
} -returnCodes error -match glob -result {*none.toml: no such file}

test vco-2.3 {a garbled line in the row fails} -body {
    locked spec swing [save [file join $scratch garbled.toml] \
        "\[\[spec\]\]\nname = \"swing\"\nmin 400\n"]
} -returnCodes error -match glob -result {*garbled line 'min 400' in a spec table}

file delete -force $scratch
cleanupTests
