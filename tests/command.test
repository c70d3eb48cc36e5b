# =====================================================================
#  command.test : thesp pi and thesp layout from the shell
# =====================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set thesp [file join $root bin thesp]
set tank [file join $root tests cases hand_1n0.par]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] thesp-command-[pid]]
file delete -force $scratch
file mkdir $scratch

proc save {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc slurp {path} {
    set channel [open $path r]
    set text [string trim [read $channel]]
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

# Parameter file from the hand_1n0 lines with one line replaced
proc sheet {name line} {
    global scratch tank
    set channel [open $tank r]
    set text [read $channel]
    close $channel
    set key [lindex $line 0]
    regsub -line "^$key\\s.*\$" $text [string map {& \\&} $line] text
    return [save [file join $scratch $name.par] $text]
}

# ---------------------------------------------------------------------
#  thesp pi
# ---------------------------------------------------------------------

test command-1.1 {pi writes the library and the extracted netlist} -body {
    set out [folder]
    lassign [run $thesp pi $tank -o $out] status output
    list $status [lsort [lmap path [glob -directory $out *] {file tail $path}]]
} -result {0 {hand_1n0_extracted.spice hand_1n0_pi.lib}}

test command-1.2 {pi prints the figures labelled} -body {
    lassign [run $thesp pi $tank -o [folder]] status output
    set found {}
    foreach pattern {
        {L \(Mohan current sheet\)\s+1.004\d* nH}
        {R at 5 GHz, typical\s+1.351\d* ohm}
        {Q at 5 GHz, rho_sub 0.375 ohm\*m \(lowest\)\s+16.15}
        {Q at 5 GHz, rho_sub 0.5 ohm\*m\s+17.08}
        {Q at 5 GHz, rho_sub 0.625 ohm\*m\s+17.78}
        {C = C0 \+ Cox/2\s+100.39 fF}
        {resonance 1/\(2 pi sqrt\(L C\)\)\s+15.849 GHz}
        {footprint dout_x x dout_y\s+234 x 234 um}
        {IND region\s+244 x 276 um}
    } {
        lappend found [regexp $pattern $output]
    }
    set found
} -result {1 1 1 1 1 1 1 1 1}

test command-1.3 {default folder is build/thesp} -body {
    set here [pwd]
    set work [folder]
    cd $work
    lassign [run $thesp pi $tank] status output
    cd $here
    list $status [file isfile [file join $work build thesp hand_1n0_pi.lib]]
} -result {0 1}

# ---------------------------------------------------------------------
#  Bad input writes nothing
# ---------------------------------------------------------------------

set bad [dict create \
    missing      [file join $scratch absent.par] \
    non-numeric  [sheet nonnumeric {w wide}] \
    garbled      [sheet garbled {w = 30u}] \
    duplicate    [save [file join $scratch duplicate.par] "name a\nshape square\nn 2\nn 3\nw 30u\ns 2u\ndin 110u\nfreq 5G\n"] \
    unknown-key  [save [file join $scratch unknownkey.par] "[slurp $tank]\ncolour red\n"] \
    unknown-unit [sheet unknownunit {s 2um}]]
set messages {
    missing      "*parameter file '*absent.par' not found"
    non-numeric  "*w: 'wide' is not a number"
    garbled      "*cannot read line 'w = 30u'*"
    duplicate    "*key 'n' given twice"
    unknown-key  "*unknown key 'colour'*"
    unknown-unit "*unit 'um' in '2um' not understood*"
}
foreach {case path} $bad {
    test command-2.$case "pi refuses a $case parameter file" -body {
        set out [folder]
        lassign [run $thesp pi $path -o $out] status output
        list $status [string match "thesp: *" $output] \
            [string match [dict get $messages $case] $output] [glob -nocomplain -directory $out *]
    } -result {1 1 1 {}}
}

test command-2.7 {bad input makes no output folder} -body {
    set out [file join [folder] new]
    lassign [run $thesp pi [dict get $bad garbled] -o $out] status output
    list $status [file exists $out]
} -result {1 0}

test command-2.7.1 {a part turn the deck cannot measure writes nothing} -body {
    set out [file join [folder] new]
    lassign [run $thesp pi [file join $root tests cases odd_1p75.par] -o $out] status output
    list $status [string match "thesp: *odd_1p75.par: n = 1.75 ends in a part turn*" $output] [file exists $out]
} -result {1 1 0}

test command-2.7.2 {an IND region past GFil.i writes nothing} -body {
    set out [file join [folder] new]
    lassign [run $thesp pi [sheet wide {din 234.5u}] -o $out] status output
    list $status [string match "thesp: *exceeds the 400.0 um side that GFil.i allows" $output] [file exists $out]
} -result {1 1 0}

test command-2.8 {unknown command} -body {
    lassign [run $thesp grow $tank] status output
    list $status [string match "thesp: unknown command 'grow'*usage:*" $output]
} -result {1 1}

test command-2.9 {no parameter file} -body {
    lassign [run $thesp pi -o [folder]] status output
    list $status [string match "thesp: no parameter file given*" $output]
} -result {1 1}

# ---------------------------------------------------------------------
#  thesp layout with stand-in tools
# ---------------------------------------------------------------------

# A copy of the package with a stand-in tiler and marker script, and
# stand-ins for magic and Python that log their arguments into
# STAND_IN_LOG, since thesp removes the folder they work in, and fail
# or write nothing on request
set copy [file join $scratch repository]
file mkdir [file join $copy bin] [file join $copy thesp] [file join $copy layout]
file copy $thesp [file join $copy bin thesp]
foreach path [glob -directory [file join $root thesp] *.tcl] {
    file copy $path [file join $copy thesp]
}
save [file join $copy thesp tiler.tcl] "# stand-in\n"
save [file join $copy layout markers.py] "# stand-in\n"
set kit [file join $scratch pdk]
save [file join $kit ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc] "# stand-in\n"
set tools [file join $scratch tools]
save [file join $tools magic] [join {
    {#!/bin/sh}
    {echo "$@" > "$STAND_IN_LOG/magic.args"}
    {echo "$THESP_PARAMS" > "$STAND_IN_LOG/magic.params"}
    {echo "$THESP_OUT" > "$STAND_IN_LOG/magic.out"}
    {case "$STAND_IN" in}
    {  magic-fails) echo "stand-in magic failed" >&2; exit 1 ;;}
    {  no-gds) exit 0 ;;}
    {esac}
    {printf 'mag' > "$THESP_OUT/hand_1n0.mag"}
    {printf 'markers' > "$THESP_OUT/hand_1n0.markers"}
    {printf 'gds' > "$THESP_OUT/hand_1n0.gds"}
} \n]\n
save [file join $tools python] [join {
    {#!/bin/sh}
    {echo "$@" > "$STAND_IN_LOG/python.args"}
    {case "$STAND_IN" in}
    {  markers-fail) exit 1 ;;}
    {  no-markers) exit 0 ;;}
    {esac}
    {echo "markers: 5 markers added to hand_1n0 in $2"}
} \n]\n
file attributes [file join $tools magic] -permissions 0755
file attributes [file join $tools python] -permissions 0755

set log [file join $scratch log]

proc layout {mode args} {
    global env copy kit tools log
    file delete -force $log
    file mkdir $log
    set changes [dict create PATH $tools:$env(PATH) PDK_ROOT $kit \
        PYTHON_EXE [file join $tools python] STAND_IN $mode STAND_IN_LOG $log]
    set saved [dict create]
    dict for {name value} $changes {
        if {[info exists env($name)]} {
            dict set saved $name $env($name)
        }
        set env($name) $value
    }
    set result [run [file join $copy bin thesp] layout {*}$args]
    dict for {name value} $changes {
        if {[dict exists $saved $name]} {
            set env($name) [dict get $saved $name]
        } else {
            unset env($name)
        }
    }
    return $result
}


# Magic and the marker script work in a folder of their own inside
# the output folder, from which the three files are moved
test command-3.1 {layout runs magic on the tiler, then the marker script} -body {
    set out [folder]
    lassign [layout ok $tank -o $out] status output
    set stage [slurp [file join $log magic.out]]
    list $status [slurp [file join $log magic.args]] [string match "$out/hand_1n0.tmp*" $stage] \
        [expr {[slurp [file join $log python.args]] eq "$copy/layout/markers.py $stage/hand_1n0.gds"}] \
        [lsort [glob -nocomplain -tails -directory $out *]] [file exists $stage]
} -result [list 0 "-dnull -noconsole -rcfile $kit/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $copy/thesp/tiler.tcl" \
    1 1 {hand_1n0.gds hand_1n0.mag hand_1n0.markers} 0]

test command-3.2 {layout passes the parameter file} -body {
    set out [folder]
    layout ok $tank -o $out
    slurp [file join $log magic.params]
} -result $tank

test command-3.3 {layout fails when magic fails} -body {
    set out [folder]
    lassign [layout magic-fails $tank -o $out] status output
    list $status [string match "*thesp: magic failed*" $output] [glob -nocomplain -directory $out *]
} -result {1 1 {}}

test command-3.4 {layout fails when magic writes no GDS} -body {
    set out [folder]
    lassign [layout no-gds $tank -o $out] status output
    list $status [string match "*thesp: magic wrote no '$out/hand_1n0.gds'*" $output] [glob -nocomplain -directory $out *]
} -result {1 1 {}}

test command-3.5 {layout fails when the marker script fails} -body {
    set out [folder]
    lassign [layout markers-fail $tank -o $out] status output
    list $status [string match "*thesp: markers.py failed*" $output] [glob -nocomplain -directory $out *]
} -result {1 1 {}}

test command-3.5.1 {layout fails when the marker script reports no markers} -body {
    set out [folder]
    lassign [layout no-markers $tank -o $out] status output
    list $status [string match "*thesp: markers.py with PYTHON_EXE '*' reported no markers added to '$out/hand_1n0.gds'" $output] \
        [glob -nocomplain -directory $out *]
} -result {1 1 {}}

test command-3.6 {layout refuses bad input before magic runs} -body {
    set out [folder]
    lassign [layout ok [dict get $bad unknown-unit] -o $out] status output
    list $status [glob -nocomplain -directory $out *]
} -result {1 {}}

test command-3.7 {layout refuses a part turn before magic runs} -body {
    set out [folder]
    lassign [layout ok [file join $root tests cases odd_1p75.par] -o $out] status output
    list $status [string match "*ends in a part turn*" $output] [glob -nocomplain -directory $out *]
} -result {1 1 {}}

test command-3.8 {layout refuses an IND region past GFil.i before magic runs} -body {
    set out [folder]
    lassign [layout ok [sheet wide {din 234.5u}] -o $out] status output
    list $status [string match "*GFil.i*" $output] [glob -nocomplain -directory $out *]
} -result {1 1 {}}

# ---------------------------------------------------------------------
#  thesp size
# ---------------------------------------------------------------------

# The reader and the model, to check the file that size writes
lappend auto_path [file join $root thesp]
package require thesp

# Rows of the size table, each a list: n w s din dout L R Q LC Im(Y11)
proc rows {output} {
    set result {}
    set inside 0
    foreach line [split $output \n] {
        if {[regexp {^\s*n\s+w um} $line]} {
            set inside 1
        } elseif {$inside && [string trim $line] eq ""} {
            break
        } elseif {$inside} {
            lappend result [regexp -all -inline {\S+} $line]
        }
    }
    return $result
}

# Names in a folder, hidden ones too
proc contents {path} {
    set names {}
    foreach entry [glob -nocomplain -directory $path * .*] {
        if {[file tail $entry] ni {. ..}} {
            lappend names [file tail $entry]
        }
    }
    return [lsort $names]
}

test command-4.1 {size with no flags prints the table and writes nothing} -setup {
    set here [pwd]
    set work [folder]
    cd $work
} -body {
    lassign [run $thesp size] status output
    set first [lindex [rows $output] 0]
    list $status \
        [regexp {\n\s*n\s+w um\s+s um\s+din um\s+dout um\s+L nH\s+R ohm\s+Q\s+LC GHz\s+Im\(Y11\) GHz\n} $output] \
        [lrange $first 0 4] [expr {abs([lindex $first 5] - 0.9914) < 1e-4}] \
        [expr {abs([lindex $first 7] - 17.12) < 0.01}] [contents $work]
} -cleanup {
    cd $here
} -result {0 1 {2 30 2 108.5 232.5} 1 1 {}}

test command-4.2 {size -name -o writes a parameter file that pi takes} -body {
    set out [folder]
    lassign [run $thesp size -name tank -o $out] status output
    set path [file join $out tank.par]
    set params [::thesp::params::read $path]
    set header [string match "*\n# Written by thesp size -L 1n -f 5G -footprint 250u -shape square -objective q.\n*" \
        [slurp $path]]
    lassign [run $thesp pi $path -o [file join $out pi]] pi_status pi_output
    list $status [contents $out] [string match "*\nwrote $path" $output] \
        [lmap key {n w s din freq} {format %g [dict get $params $key]}] $header \
        $pi_status [contents [file join $out pi]]
} -result {0 {pi tank.par} 1 {2 30 2 108.5 5e+09} 1 0 {tank_extracted.spice tank_pi.lib}}

test command-4.3 {size reads SPICE suffixes on -L, -f and -footprint} -body {
    set out [folder]
    lassign [run $thesp size -L 2n -f 3G -footprint 300u -o $out] status output
    set params [::thesp::params::read [file join $out spiral.par]]
    set l [::thesp::model::inductance [dict get $params n] [dict get $params w] \
        [dict get $params s] [dict get $params din]]
    list $status [string match "thesp size: 2 nH at 3 GHz within a 300 um footprint, highest Q\n*" $output] \
        [expr {abs($l - 2e-9) <= 0.01 * 2e-9 * (1.0 + 1e-9)}] [format %g [dict get $params freq]] \
        [expr {[lindex [rows $output] 0 4] <= 300}]
} -result {0 1 1 3e+09 1}

# Columns 7 and 8 are Q at typical and at the lowest-Q resistivity
test command-4.4 {size -objective area -q 15 takes a smaller spiral of Q 15 or more at the lowest-Q resistivity} -body {
    lassign [run $thesp size] status output
    set default [lindex [rows $output] 0]
    lassign [run $thesp size -objective area -q 15] status output
    set table [rows $output]
    list $status [string match "*smallest area at Q >= 15\n*" $output] \
        [expr {[lindex $table 0 4] < [lindex $default 4]}] [expr {[lindex $table 0 8] >= 15}] \
        [lsort -unique [lmap row $table {expr {[lindex $row 8] >= 15 && [lindex $row 7] >= [lindex $row 8]}}]] \
        [string match "*Qlow is Q at the substrate resistivity of lowest Q*" $output]
} -result {0 1 1 1 1 1}

# Flags refused: each case gives -o a folder that must not appear
set refusals {
    missing-value     {-L}
    non-numeric       {-L abc}
    unknown-unit      {-L 1x}
    unknown-flag      {-colour red}
    zero              {-L 0}
    negative          {-L -1n}
    tight-footprint   {-footprint 20u}
    above-reach       {-L 1u}
    below-reach       {-L 1p}
    unknown-shape     {-shape round}
    octagonal         {-shape octagonal}
    twice             {-L 1n -L 2n}
    q-without-area    {-q 15}
    area-without-q    {-objective area}
    unknown-objective {-objective speed}
    bare-footprint    {-footprint 250}
    bad-name          {-name 9tank}
    unreachable-q     {-objective area -q 40}
    bare-frequency    {-f 5}
    low-resonance     {-L 20n -f 10G}
}
set complaints {
    missing-value     "thesp: -L needs a value\nusage: thesp size*"
    non-numeric       "thesp: -L: 'abc' is not a number"
    unknown-unit      "thesp: -L: unit 'x' in '1x' not understood*"
    unknown-flag      "thesp: unknown option '-colour' for size\nusage: thesp size*"
    zero              "thesp: -L must be positive, got 0"
    negative          "thesp: -L must be positive, got -1n"
    tight-footprint   "thesp: no spiral of 1 nH fits a 20 um footprint*"
    above-reach       "thesp: L = 1000 nH is outside the range of the expression*"
    below-reach       "thesp: L = 0.001 nH is outside the range of the expression*"
    unknown-shape     "thesp: unknown shape 'round' (only square)"
    octagonal         "thesp: -shape octagonal is not built yet (only square)"
    twice             "thesp: -L given twice"
    q-without-area    "thesp: -q applies to -objective area only"
    area-without-q    "thesp: -objective area needs -q*"
    unknown-objective "thesp: unknown objective 'speed' (q or area)"
    bare-footprint    "thesp: -footprint 250 reads as 250 m, above 10 mm, the largest footprint that size takes; give it with a unit (250u)"
    bad-name          "thesp: -name '9tank' must be a letter followed by letters, digits or _"
    unreachable-q     "thesp: no spiral of 1 nH within a 250 um footprint reaches Q 40 at 5 GHz"
    bare-frequency    "thesp: -f 5 reads as 5 Hz, below 10 MHz, the least frequency that size takes; give it with a unit (5G)"
    low-resonance     "thesp: every spiral of 20 nH that fits a 250 um footprint resonates below 2 x 10 GHz"
}
foreach {case flags} $refusals {
    test command-4.$case "size refuses $flags and writes nothing" -body {
        set out [file join [folder] new]
        lassign [run $thesp size -o $out {*}[dict get $refusals $case]] status output
        list [expr {$status != 0}] [string match "thesp: *" $output] \
            [string match [dict get $complaints $case] $output] [file exists $out]
    } -result {1 1 1 0}
}

test command-4.5 {size refuses an output folder it cannot make} -body {
    set work [folder]
    set blocker [save [file join $work blocker] "a file\n"]
    set out [file join $blocker tank]
    lassign [run $thesp size -name tank -o $out] status output
    list [expr {$status != 0}] [string match "thesp: cannot write '$out/tank.par': *" $output] \
        [contents $work] [file isfile $blocker] [slurp $blocker]
} -result {1 1 blocker 1 {a file}}

# A garbled line is command-2.garbled; a non-numeric w is command-2.non-numeric
test command-4.6 {pi refuses a non-numeric n and writes nothing} -body {
    set out [file join [folder] new]
    lassign [run $thesp pi [sheet nonnumeric_n {n two}] -o $out] status output
    list [expr {$status != 0}] [string match "thesp: *nonnumeric_n.par: n: 'two' is not a number" $output] \
        [file exists $out]
} -result {1 1 0}

file delete -force $scratch
cleanupTests
