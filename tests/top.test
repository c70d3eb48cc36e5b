# =====================================================================
#  top.test : composed extracted netlist of the VCO
# =====================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] thesp-top-[pid]]
file delete -force $scratch
file mkdir $scratch

set cases     [file join $root tests cases top]
set composed  [file join $root build vco vco_extracted.spice]
set schematic [lmap name {vco vco_core varactor tank_1n0} {file join $root vco $name.spice}]
set inputs    [dict create \
    schematic vco/vco.spice \
    core      build/extracted/vco_core.spice \
    spiral    build/thesp/tank_1n0_extracted.spice \
    wiring    build/extracted/vco_wiring.spice]

# Models that are devices, every other subcircuit call is expanded
set kinds {sg13_lv_nmos npn13g2 cap_cmim rhigh inductor2}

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

# "same", or both sides when they differ
proc same {found expected} {
    if {![llength $expected]} {
        error "nothing to compare against"
    }
    if {$found eq $expected} {
        return same
    }
    return "composed {$found}, schematic {$expected}"
}

# ---------------------------------------------------------------------
#  Netlist reader
# ---------------------------------------------------------------------

# Ports and body lines of every subcircuit in the files, by lower-case
# name
proc cells {args} {
    set cells [dict create]
    foreach path $args {
        regsub -all {\n\+} [slurp $path] " " text
        set name ""
        foreach line [split $text \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} {
                continue
            }
            set words [regexp -all -inline {\S+} $line]
            switch -nocase -- [lindex $words 0] {
                .subckt {
                    if {$name ne ""} {
                        error "$path: .subckt inside $name"
                    }
                    set name [string tolower [lindex $words 1]]
                    if {[dict exists $cells $name]} {
                        error "$path: second subcircuit $name"
                    }
                    set ports [string tolower [lrange $words 2 end]]
                    set body {}
                }
                .ends {
                    if {$name eq ""} {
                        error "$path: .ends outside a subcircuit"
                    }
                    dict set cells $name [list $ports $body]
                    set name ""
                }
                default {
                    if {$name eq ""} {
                        error "$path: '$line' outside a subcircuit"
                    }
                    lappend body $line
                }
            }
        }
        if {$name ne ""} {
            error "$path: subcircuit $name has no .ends"
        }
    }
    return $cells
}

# Element name, nets, model and parameters of one lower-case line.
# Device resistors are subcircuit calls (X), so an R or C line is a
# parasitic and must carry a plain value.
proc element {line} {
    set words [regexp -all -inline {\S+} [string tolower $line]]
    switch -glob -- [lindex $words 0] {
        x* {
            set params [dict create]
            set positional {}
            foreach word [lrange $words 1 end] {
                if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                    dict set params $key $value
                } else {
                    lappend positional $word
                }
            }
            if {[llength $positional] < 2} {
                error "'$line' has no nets or no model"
            }
            return [list [lindex $words 0] [lrange $positional 0 end-1] [lindex $positional end] $params]
        }
        r* - c* {
            if {![regexp {^[rc]\S*\s+(\S+)\s+(\S+)\s+[0-9.]+(e[+-]?[0-9]+)?[a-z]*$} [join $words] -> a b]} {
                error "'$line' is not a plain R or C"
            }
            return [list [lindex $words 0] [list $a $b] {} {}]
        }
        default {
            error "'$line' is neither an instance nor a plain R or C"
        }
    }
}

# Unique nets of one subcircuit, lower case, pieces kept apart
proc nets {cells name} {
    set nets {}
    foreach line [lindex [dict get $cells $name] 1] {
        lappend nets {*}[lindex [element $line] 1]
    }
    return [lsort -unique $nets]
}

# Devices below subcircuit NAME with nets resolved to the top. A
# piece of an extracted net (VSS__label2xt17) is taken as the net.
proc flatten {cells name {nets {}} {prefix ""}} {
    if {![dict exists $cells $name]} {
        error "no subcircuit $name"
    }
    lassign [dict get $cells $name] ports body
    if {$prefix eq ""} {
        set nets $ports
    }
    if {[llength $nets] != [llength $ports]} {
        error "$prefix: [llength $nets] nets on the [llength $ports] ports of $name"
    }
    set map [dict create]
    foreach port $ports net $nets {
        dict set map $port $net
    }

    set devices {}
    foreach line $body {
        lassign [element $line] instance local model params
        if {$model eq ""} {
            continue
        }
        set resolved {}
        foreach net $local {
            regsub {__.*$} $net "" net
            if {[regexp {^xcore_(.*)$} $net -> bare] && $bare in $ports} {
                set net $bare
            }
            lappend resolved [expr {[dict exists $map $net] ? [dict get $map $net] : "$prefix$net"}]
        }
        if {[dict exists $cells $model]} {
            lappend devices {*}[flatten $cells $model $resolved "$prefix$instance."]
        } elseif {$model in $::kinds} {
            lappend devices [dict create kind $model nets $resolved params $params]
        } else {
            error "no model $model for '$line'"
        }
    }
    return $devices
}

# Length in um of a SPICE value
proc microns {value} {
    if {![regexp {^([0-9.]+(?:e[+-]?[0-9]+)?)(u|n|p|m|)$} $value -> number unit]} {
        error "'$value' is not a length"
    }
    return [expr {$number * [dict get {u 1.0 n 1e-3 p 1e-6 m 1e3 "" 1e6} $unit]}]
}

proc parameter {params key default} {
    return [expr {[dict exists $params $key] ? [dict get $params $key] : $default}]
}

# Device totals by kind. MOS fingers are grouped by rfmode and length,
# an ng of N counting as N fingers of w/N. A finger with every pin on
# VSS is a layout dummy, which the schematic leaves out.
proc inventory {devices} {
    set mos [dict create]
    set npn {count 0 emitters 0}
    set mim {count 0 area 0.0}
    set rhigh {}
    set spirals {}
    foreach device $devices {
        set params [dict get $device params]
        set copies [parameter $params m 1]
        switch -- [dict get $device kind] {
            sg13_lv_nmos {
                if {[lsort -unique [dict get $device nets]] eq "vss"} {
                    continue
                }
                set key [format "rfmode=%s l=%g" [parameter $params rfmode 0] [microns [dict get $params l]]]
                set sum [expr {[dict exists $mos $key] ? [dict get $mos $key] : {fingers 0 width 0.0}}]
                dict incr sum fingers [expr {[parameter $params ng 1] * $copies}]
                dict set sum width [expr {[dict get $sum width] + [microns [dict get $params w]] * $copies}]
                dict set mos $key $sum
            }
            npn13g2 {
                dict incr npn count $copies
                dict incr npn emitters [expr {[parameter $params nx 1] * $copies}]
            }
            cap_cmim {
                dict incr mim count $copies
                dict set mim area [expr {[dict get $mim area] \
                    + $copies * [microns [dict get $params w]] * [microns [dict get $params l]]}]
            }
            rhigh {
                set size [format "%gx%g" [microns [dict get $params w]] [microns [dict get $params l]]]
                lappend rhigh {*}[lrepeat $copies $size]
            }
            inductor2 {
                set terms {}
                dict for {key value} $params {
                    lappend terms $key=[expr {$key in {w s d} ? [format %g [microns $value]] : $value}]
                }
                lappend spirals [lsort $terms]
            }
        }
    }

    set groups {}
    foreach key [lsort [dict keys $mos]] {
        lappend groups $key [list fingers [dict get $mos $key fingers] width [format %g [dict get $mos $key width]]]
    }
    dict set mim area [format %.2f [dict get $mim area]]
    return [dict create mos $groups npn $npn mim $mim rhigh [lsort $rhigh] inductor2 [lsort $spirals]]
}

# Inventories of both netlists, read once
proc composed {} {
    if {![info exists ::composed_inventory]} {
        set ::composed_inventory [inventory [flatten [cells $::composed] vco]]
    }
    return $::composed_inventory
}

proc schematic {} {
    if {![info exists ::schematic_inventory]} {
        set ::schematic_inventory [inventory [flatten [cells {*}$::schematic] vco]]
    }
    return $::schematic_inventory
}

# Composer run on the real inputs with some replaced, giving exit
# status, output and whether the output file was written
proc compose {name args} {
    set paths $::inputs
    set limit ""
    foreach {key path} $args {
        if {$key eq "limit"} {
            set limit "trap '' XFSZ; ulimit -f $path; "
            continue
        }
        if {![dict exists $paths $key]} {
            error "no input $key"
        }
        dict set paths $key $path
    }
    set output [file join $::scratch $name vco_extracted.spice]
    lassign [run sh -c "${limit}cd '$::root' && exec tclsh tools/vco_extracted.tcl [join [dict values $paths]] '$output'"] status text
    return [list $status $text [file exists $output]]
}

# Real input with one edit, which must apply
proc derived {name input pattern replacement} {
    set text [slurp [file join $::root [dict get $::inputs $input]]]
    if {![regsub -all -line $pattern $text $replacement text]} {
        error "'$pattern' matches nothing in the $input input"
    }
    return [save [file join $::scratch inputs $name] $text]
}

# ---------------------------------------------------------------------
#  Devices against the schematic
# ---------------------------------------------------------------------

test top-1.1 {RF bank fingers, count and width per length} -body {
    same [dict filter [dict get [composed] mos] key rfmode=1*] [dict filter [dict get [schematic] mos] key rfmode=1*]
} -result same

test top-1.2 {mirror fingers, count and width per length} -body {
    same [dict filter [dict get [composed] mos] key rfmode=0*] [dict filter [dict get [schematic] mos] key rfmode=0*]
} -result same

test top-1.3 {npn13G2 count and emitters} -body {
    same [dict get [composed] npn] [dict get [schematic] npn]
} -result same

test top-1.4 {MIM count and area} -body {
    same [dict get [composed] mim] [dict get [schematic] mim]
} -result same

test top-1.5 {rhigh count and sizes} -body {
    same [dict get [composed] rhigh] [dict get [schematic] rhigh]
} -result same

test top-1.6 {two inductor2 with the schematic's sizes and shunt=0} -body {
    set expected [lmap terms [dict get [schematic] inductor2] {lsort [concat $terms shunt=0]}]
    list [llength [dict get [composed] inductor2]] [same [dict get [composed] inductor2] $expected]
} -result {2 same}

# Reader on a hand-written cell
test top-1.7 {plain R and C are parasitics, an rhigh call is a device} -body {
    set path [save [file join $scratch parasitics.spice] [join {
        ".subckt vco A B VSS"
        "X1 A B__n3 VSS rhigh w=0.5u l=7.5u b=0"
        "R1 B__n3 B 12.5"
        "C1 A VSS 2.1e-15"
        ".ends vco" ""} \n]]
    inventory [flatten [cells $path] vco]
} -result {mos {} npn {count 0 emitters 0} mim {count 0 area 0.00} rhigh 0.5x7.5 inductor2 {}}

test top-1.8 {a dummy is left out and ng=2 gives two fingers of w/2} -body {
    set path [save [file join $scratch fingers.spice] [join {
        ".subckt vco D G VSS"
        "X1 D G VSS VSS sg13_lv_nmos w=14u l=0.5u ng=2 m=1"
        "X2 VSS__a1 VSS__a2 VSS VSS__a3 sg13_lv_nmos w=7u l=0.5u"
        ".ends vco" ""} \n]]
    inventory [flatten [cells $path] vco]
} -result {mos {{rfmode=0 l=0.5} {fingers 2 width 14}} npn {count 0 emitters 0} mim {count 0 area 0.00} rhigh {} inductor2 {}}

test top-1.9 {a call of an unknown model fails} -body {
    set path [save [file join $scratch unknown.spice] ".subckt vco A VSS\nX1 A VSS sg13_hv_nmos w=1u l=1u\n.ends vco\n"]
    flatten [cells $path] vco
} -returnCodes error -result {no model sg13_hv_nmos for 'X1 A VSS sg13_hv_nmos w=1u l=1u'}

test top-1.10 {a resistor with a parameter value fails} -body {
    set path [save [file join $scratch valued.spice] ".subckt vco A VSS\nR1 A VSS {rsh}\n.ends vco\n"]
    flatten [cells $path] vco
} -returnCodes error -result {'R1 A VSS {rsh}' is not a plain R or C}

# ---------------------------------------------------------------------
#  Nets
# ---------------------------------------------------------------------

test top-2.1 {no net keeps a spiral pin's label LA or LB} -body {
    set cells [cells $composed]
    set labels {}
    foreach name [dict keys $cells] {
        foreach net [concat [lindex [dict get $cells $name] 0] [nets $cells $name]] {
            if {[regsub {__.*$} $net ""] in {la lb}} {
                lappend labels $name:$net
            }
        }
    }
    set labels
} -result {}

# Outside the core's part, the six ports, the oxide node of each shunt
# branch of both spirals, and ground
test top-2.2 {top-level nets are the ports and the shunt branch nodes} -body {
    lsearch -all -inline -not -glob [nets [cells $composed] vco] xcore_*
} -result {0 ibias ln_ox_la ln_ox_lb lp_ox_la lp_ox_lb outn outp vdd vss vtune}

# signoff ties each floating piece of the core to ground through 1e15
# ohm. Renamed into the core, such a piece would float, and the
# operating point fails on a singular matrix.
test top-2.4 {floating pieces of the core stay tied to ground} -body {
    set core [lindex [dict get [cells [file join $root build extracted vco_core.spice]] vco_core] 1]
    set ties [lsearch -all -inline -regexp $core {\s0(\s|$)}]
    set kept [lsearch -all -inline -regexp [lindex [dict get [cells $composed] vco] 1] {^[Rr]xcore_\S+\s.*\s0(\s|$)}]
    list [expr {[llength $ties] > 0}] [expr {[llength $ties] == [llength $kept]}]
} -result {1 1}

# Every element of the core's extraction once, under the instance name
test top-2.3 {the core's elements come in whole under XCORE} -body {
    set core [lindex [dict get [cells [file join $root build extracted vco_core.spice]] vco_core] 1]
    set placed [lsearch -all -inline -regexp [lindex [dict get [cells $composed] vco] 1] {^[XxRrCc]xcore_}]
    set names [lsort [lmap line $placed {string tolower [regsub {^(.)xcore_} [lindex $line 0] {\1}]}]]
    same $names [lsort [lmap line $core {string tolower [lindex $line 0]}]]
} -result same

# ---------------------------------------------------------------------
#  Top-level tank nets and wiring
# ---------------------------------------------------------------------

test top-3.1 {no resistor of the top cell on OUTP, OUTN or VDD} -body {
    set touching {}
    foreach line [lindex [dict get [cells $composed] vco] 1] {
        lassign [element $line] instance nets
        if {[string match r* $instance] && ![string match rxcore_* $instance] && [llength [lsearch -all -inline -regexp $nets {^(outp|outn|vdd)$}]]} {
            lappend touching $line
        }
    }
    set touching
} -result {}

test top-3.2 {wiring capacitors add up to the header's figure} -body {
    if {![regexp -line {^\* Top-level wiring capacitance (\S+) fF} [slurp $composed] -> header]} {
        error "no wiring capacitance in the header"
    }
    set total 0.0
    set count 0
    foreach line [lindex [dict get [cells $composed] vco] 1] {
        if {[string match -nocase cw* $line]} {
            set total [expr {$total + [lindex $line 3]}]
            incr count
        }
    }
    if {!$count} {
        error "no Cw capacitor in the top cell"
    }
    same [format %.4g [expr {$total * 1e15}]] $header
} -result same

# ---------------------------------------------------------------------
#  Probe nets of the core
# ---------------------------------------------------------------------

# signoff probes xdut.xcore.tail as xdut.xcore_tail in a flat netlist
test top-4.1 {the P bank gate is net xcore_xvp_g} -body {
    expr {"xcore_xvp_g" in [nets [cells $composed] vco]}
} -result 1

test top-4.2 {the N bank gate is net xcore_xvn_g} -body {
    expr {"xcore_xvn_g" in [nets [cells $composed] vco]}
} -result 1

test top-4.3 {the tail node is net xcore_tail} -body {
    expr {"xcore_tail" in [nets [cells $composed] vco]}
} -result 1

# ---------------------------------------------------------------------
#  Composer errors
# ---------------------------------------------------------------------

test top-5.1 {the real inputs compose the built netlist} -body {
    lassign [compose real] status output written
    list $status $written [expr {[slurp [file join $scratch real vco_extracted.spice]] eq [slurp $composed]}]
} -result {0 1 1}

test top-5.2 {a missing input file} -body {
    compose missing spiral [file join $scratch none.spice]
} -match glob -result {1 {vco_extracted: '*none.spice' not found} 0}

test top-5.3 {a wiring capacitor on a net that is no port} -body {
    compose stray wiring [file join $cases wiring_stray.spice]
} -match glob -result {1 {vco_extracted: *wiring_stray.spice: net 'tail' is not a port of the top cell *} 0}

test top-5.4 {a garbled wiring line} -body {
    compose garbled wiring [file join $cases wiring_garbled.spice]
} -match glob -result {1 {vco_extracted: *wiring_garbled.spice: 'C1 OUTN VSS5.84245f' is not a capacitor} 0}

test top-5.5 {a wiring file without a capacitor} -body {
    compose empty wiring [file join $cases wiring_empty.spice]
} -match glob -result {1 {vco_extracted: *wiring_empty.spice holds no capacitor} 0}

test top-5.6 {a spiral without shunt=0} -body {
    compose shunted spiral [derived shunted.spice spiral { shunt=0$} ""]
} -match glob -result {1 {vco_extracted: *shunted.spice: the inductor2 instance has no shunt=0} 0}

test top-5.7 {a spiral with two inductor2 lines} -body {
    compose doubled spiral [derived doubled.spice spiral {^X1 (.* inductor2 .*)$} "&\nX2 \\1"]
} -match glob -result {1 {vco_extracted: *doubled.spice holds 2 inductor2 instances, not 1} 0}

test top-5.8 {a core without the net xvp_g} -body {
    compose ungated core [derived ungated.spice core {(\s)xvp_g(\s|$)} {\1xvp_gate\2}]
} -match glob -result {1 {vco_extracted: *ungated.spice has no net 'xvp_g' to probe} 0}

test top-5.9 {a schematic with a third spiral} -body {
    compose three schematic [file join $cases vco_three_spirals.spice]
} -match glob -result {1 {vco_extracted: *vco_three_spirals.spice has 3 spirals, not 2} 0}

test top-5.10 {a schematic without the core} -body {
    compose coreless schematic [file join $cases vco_coreless.spice]
} -match glob -result {1 {vco_extracted: *vco_coreless.spice has no vco_core instance} 0}

test top-5.11 {a schematic with a second core} -body {
    compose cores schematic [file join $cases vco_two_cores.spice]
} -match glob -result {1 {vco_extracted: *vco_two_cores.spice has more than one vco_core instance} 0}

# The shell ignores SIGXFSZ, so the size limit reaches the composer as
# a write error instead of killing it
test top-5.12 {a write that fails part way leaves no file} -body {
    lassign [compose partial limit 64] status output written
    list $status [string match "vco_extracted: thesp: cannot write *" $output] \
        [glob -nocomplain -tails -directory [file join $scratch partial] *]
} -result {1 1 {}}

# ---------------------------------------------------------------------
#  Top-level wiring
# ---------------------------------------------------------------------

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set vco_gds [file join $root build layout vco.gds]
set wiring_gds [file join $root build layout vco_wiring.gds]
set magicrc [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] \
    ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# TopMetal2 pieces of the wiring cell: area in um2 and perimeter in um
proc pieces {gds} {
    set script [join [list \
        "import sys" "import klayout.db as db" \
        "layout = db.Layout()" "layout.read(sys.argv\[1\])" \
        "metal = db.Region(layout.top_cell().shapes(layout.layer(134, 0))).merged()" \
        "for piece in metal.each():" \
        "    box = piece.bbox().to_dtype(layout.dbu)" \
        "    print(f'piece {box.center().x:g} {box.center().y:g} {piece.area() * layout.dbu ** 2:.4f} {piece.perimeter() * layout.dbu:.4f}')"] \n]
    lassign [run $::python -c $script $gds] status output
    if {$status != 0} {
        error "pieces of $gds: $output"
    }
    return [lmap line [split [string trim $output] \n] {lrange $line 1 end}]
}

# Magic's TopMetal2 values of the kit: 3.233 aF/um2 to substrate and
# 31.175 aF/um of fringe. OUTP's piece is the right lead at y = 20.
test top-6.1 {OUTP wiring capacitance against area and fringe by hand} -body {
    set found {}
    foreach piece [pieces $wiring_gds] {
        lassign $piece x y area perimeter
        if {$x > 0 && $y < 50} {
            lappend found [expr {($area * 3.233 + $perimeter * 31.175) * 1e-18}]
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] TopMetal2 pieces where the OUTP lead lies"
    }
    set extracted {}
    foreach line [lindex [dict get [cells $composed] vco] 1] {
        if {[string match -nocase cw* $line] && [string tolower [lrange $line 1 2]] eq "outp vss"} {
            lappend extracted [lindex $line 3]
        }
    }
    format %.3f [expr {[lindex $extracted 0] / [lindex $found 0]}]
} -result 1.000

test top-6.2 {the wiring cell holds four TopMetal2 pieces and no spiral turn} -body {
    lsort -real -index 1 [lmap piece [pieces $wiring_gds] {lrange $piece 0 1}]
} -result {{-99 20} {99 20} {-99 84} {99 84}}

test top-6.3 {the wiring cell needs the top cell vco} -body {
    set path [save [file join $scratch empty.gds] ""]
    lassign [run $python [file join $root tools vco_wiring.py] $path [file join $scratch out.gds]] status output
    list $status [string match "vco_wiring: cannot read*" $output] [file exists [file join $scratch out.gds]]
} -result {1 1 0}

test top-6.4 {the wiring cell refuses a layout without two spirals} -body {
    lassign [run $python [file join $root tools vco_wiring.py] [file join $root build layout vco_core.gds] \
        [file join $scratch out.gds]] status output
    list $status [string match "vco_wiring: *holds no cell vco" $output] [file exists [file join $scratch out.gds]]
} -result {1 1 0}

test top-6.5 {Magic's wiring run refuses a missing layout} -body {
    lassign [run magic -dnull -noconsole -rcfile $magicrc [file join $root tools vco_wiring.tcl] \
        [file join $scratch missing.gds] [file join $scratch missing.spice] < /dev/null] status output
    list $status [string match "*vco_wiring: '*missing.gds' not found*" $output] [file exists [file join $scratch missing.spice]]
} -result {1 1 0}

file delete -force $scratch
cleanupTests
