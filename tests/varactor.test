# =====================================================================
#  varactor.test : varactor table, lowest Q and channel loss
# =====================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set post [file join $root benches varactor_post.tcl]
source $post

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] thesp-varactor-[pid]]
file delete -force $scratch
file mkdir $scratch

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

# Log of one candidate with Q from a list over the 13 VTUNE points
proc log {name qualities {oxide {0 1.1 1.2 0.3}}} {
    set lines [list "candidate $name test finger"]
    set vtune 0.0
    foreach quality $qualities {
        lappend lines [format "point %s %g %g %g" $name $vtune [expr {(5.0 - 2.0 * $vtune) * 1e-15}] $quality]
        set vtune [expr {$vtune + 0.1}]
    }
    foreach {volts peak} $oxide {
        lappend lines "oxide $name $volts $peak"
    }
    return [join $lines \n]
}

set flat {40 40 40 40 40 40 40 40 40 40 40 40 40}

# ---------------------------------------------------------------------
#  Lowest Q
# ---------------------------------------------------------------------

test varactor-1.1 {lowest Q in the middle, points in rising order} -body {
    ::varactor::lowest_q {0 {1 30} 0.5 {1 20} 1.2 {1 40}}
} -result {0.5 20}

test varactor-1.2 {lowest Q in the middle, points in falling order} -body {
    ::varactor::lowest_q {1.2 {1 40} 0.5 {1 20} 0 {1 30}}
} -result {0.5 20}

test varactor-1.3 {lowest Q at the first point and at the last} -body {
    list [::varactor::lowest_q {0 {1 10} 0.6 {1 20} 1.2 {1 30}}] \
        [::varactor::lowest_q {0 {1 30} 0.6 {1 20} 1.2 {1 10}}]
} -result {{0 10} {1.2 10}}

test varactor-1.4 {equal Q takes the lower VTUNE in both orders} -body {
    list [::varactor::lowest_q {0.3 {1 15} 0.9 {1 15}}] [::varactor::lowest_q {0.9 {1 15} 0.3 {1 15}}]
} -result {{0.3 15} {0.3 15}}

test varactor-1.5 {no points fails} -body {
    ::varactor::lowest_q {}
} -returnCodes error -result {varactor_post: no points to choose from}

# ---------------------------------------------------------------------
#  Figures and report
# ---------------------------------------------------------------------

test varactor-2.1 {bank figures from a log} -body {
    set text [log bank {40 39 38 37 36 35 34.5 35 36 37 38 39 40}]
    lrange [split [::varactor::report $text] \n] 2 end
} -result {{bank_cmax_ff = 5.00} {bank_cmin_ff = 2.60} {bank_qmin = 34.50} {bank_vtune_qmin = 0.6} {bank_vox_peak = 1.100}}

test varactor-2.2 {a candidate with a missing point fails} -body {
    set text [log bank [lrange $flat 0 end-1]]
    ::varactor::report $text
} -returnCodes error -result {varactor_post: bank has no point at VTUNE 1.2}

test varactor-2.3 {a point given twice fails} -body {
    ::varactor::parse "candidate bank x\npoint bank 0 1e-15 40\npoint bank 0 1e-15 41"
} -returnCodes error -result {varactor_post: log line 3: bank at VTUNE 0 given twice}

test varactor-2.4 {a point line of four words fails} -body {
    ::varactor::parse "candidate bank x\npoint bank 0 1e-15"
} -returnCodes error -result {varactor_post: log line 2: cannot read 'point bank 0 1e-15'}

test varactor-2.5 {a point that is no number fails} -body {
    ::varactor::parse "candidate bank x\npoint bank 0 1e-15 nan"
} -returnCodes error -result {varactor_post: log line 2: 'nan' is not a number}

test varactor-2.6 {a point of an unnamed candidate fails} -body {
    ::varactor::parse "candidate bank x\npoint lv9 0 1e-15 40"
} -returnCodes error -result {varactor_post: log line 2: point of unnamed candidate lv9}

test varactor-2.7 {a log without candidates fails} -body {
    ::varactor::parse "Circuit: varactor\nNo. of Data Rows : 1\n"
} -returnCodes error -result {varactor_post: no candidate lines in the log}

test varactor-2.8 {a log without the bank fails} -body {
    ::varactor::report [log lv1 $flat]
} -returnCodes error -result {varactor_post: the log holds no bank candidate}

test varactor-2.9 {a bank without its transient at VTUNE 1.2 fails} -body {
    ::varactor::report [log bank $flat {0 1.1}]
} -returnCodes error -result {varactor_post: bank has no transient at VTUNE 1.2}

test varactor-2.10 {a bank with no transient at all fails} -body {
    ::varactor::report [log bank $flat {}]
} -returnCodes error -result {varactor_post: the log holds no transient of the bank candidate}

test varactor-2.11 {peak oxide voltage is the larger of the two transients, both orders} -body {
    list [lindex [split [::varactor::report [log bank $flat {0 1.15 1.2 0.4}]] \n] end] \
        [lindex [split [::varactor::report [log bank $flat {0 0.4 1.2 1.15}]] \n] end]
} -result {{bank_vox_peak = 1.150} {bank_vox_peak = 1.150}}

# ---------------------------------------------------------------------
#  Script
# ---------------------------------------------------------------------

test varactor-3.1 {script without SIGNOFF_DIR fails and prints no figure} -body {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
    set result [run [info nameofexecutable] $post]
    array set env $saved
    list [lindex $result 0] [lindex $result 1]
} -result {1 {varactor_post: SIGNOFF_DIR is not set}}

test varactor-3.2 {script on a folder without run.log fails} -body {
    set folder [file join $scratch empty]
    file mkdir $folder
    set env(SIGNOFF_DIR) $folder
    set result [run [info nameofexecutable] $post]
    unset env(SIGNOFF_DIR)
    list [lindex $result 0] [string match "*run.log not found" [lindex $result 1]]
} -result {1 1}

test varactor-3.3 {script on a garbled log fails and prints no figure} -body {
    set folder [file join $scratch garbled]
    save [file join $folder run.log] "[log bank $flat]\npoint bank 0.4 3e-15\n"
    set env(SIGNOFF_DIR) $folder
    set result [run [info nameofexecutable] $post]
    unset env(SIGNOFF_DIR)
    list [lindex $result 0] [regexp {=} [lindex $result 1]]
} -result {1 0}

test varactor-3.4 {script on a whole log prints the bank figures} -body {
    set folder [file join $scratch whole]
    save [file join $folder run.log] [log bank $flat]
    set env(SIGNOFF_DIR) $folder
    set result [run [info nameofexecutable] $post]
    unset env(SIGNOFF_DIR)
    list [lindex $result 0] [regexp -all -line {^bank_\w+ = [0-9.]+$} [lindex $result 1]]
} -result {0 5}

# ---------------------------------------------------------------------
#  Channel loss against a hand calculation
# ---------------------------------------------------------------------

# A 2 by 1 um finger in strong inversion, where the channel dominates.
# The channel is an RC line contacted at both ends, so its loss is that
# of R/12 in series with the gate capacitance, Q = 12/(omega R C), with
# R taken from the DC channel resistance of the same finger. The gate
# resistance of the RF form adds in parallel, from the model card:
# RSHG (W/3/NGCON + XGW)/(NGCON L) + RINT/(W L) + RGO with RSHG 3 ohm/sq,
# XGW 0.1 um, NGCON 2, RINT 1.3025e-11 ohm m2 and RGO 40 ohm.
test varactor-4.1 {RF-form Q of a long finger within 25 % of the channel and gate loss} -body {
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set deck [save [file join $scratch channel channel.sp] [join [list \
        "channel loss of one finger" \
        ".lib [file join $models models cornerMOSlv.lib] mos_tt" \
        ".temp 27" \
        "Vgd gd 0 dc 1.2" \
        "Vs  s  0 dc 0" \
        "Vd  d  0 dc 0" \
        "XM1 d gd s 0 sg13_lv_nmos w=2u l=1u ng=1 m=1 rfmode=1" \
        "Vga ga 0 dc 1.2 ac 1" \
        "Vt  t  0 dc 0" \
        "XM2 t ga t 0 sg13_lv_nmos w=2u l=1u ng=1 m=1 rfmode=1" \
        ".control" \
        "set num_threads=1" \
        "pre_osdi [file join $models osdi psp103_nqs.osdi]" \
        "dc vd -1m 1m 1m" \
        "let ohm = 2m/(i(vd)\[0\]-i(vd)\[2\])" \
        "echo \"channel \$&ohm\"" \
        "ac lin 1 5e9 5e9" \
        "let admittance = -i(vga)" \
        "let farad = imag(admittance)/(2*pi*5e9)" \
        "let quality = imag(admittance)/real(admittance)" \
        "echo \"gate \$&farad \$&quality\"" \
        ".endc" ".end"] \n]\n]
    lassign [run ngspice -b $deck] status output
    if {$status != 0 || ![regexp -line {^channel (\S+)} $output -> ohm]
            || ![regexp -line {^gate (\S+) (\S+)} $output -> farad quality]} {
        error "ngspice run failed: $output"
    }
    set omega [expr {2.0 * acos(-1.0) * 5e9}]
    set gate [expr {3.0 * (2.0 / 6.0 + 0.1) / (2.0 * 1.0) + 1.3025e-11 / (2e-6 * 1e-6) + 40.0}]
    set hand [expr {1.0 / ($omega * $ohm * $farad / 12.0 + $omega * $gate * $farad)}]
    list [expr {abs($quality / $hand - 1.0) < 0.25}] [format "model %.2f, hand %.2f" $quality $hand]
} -match glob -result {1 *}

# ---------------------------------------------------------------------
#  Bank netlist
# ---------------------------------------------------------------------

set generator [file join $root tools vco_netlist.tcl]
set sizes [file join $root vco sizes.txt]
set bank [file join $root vco varactor.spice]
set core [file join $root vco vco_core.spice]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Sizes file with one line replaced, written to the scratch folder
proc edited {name pattern replacement} {
    global scratch sizes
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel [regsub -line $pattern [slurp $sizes] $replacement]
    close $channel
    return $path
}

proc generate {path} {
    global scratch generator
    set folder [file join $scratch gen[incr ::generated]]
    file mkdir $folder
    lassign [run [info nameofexecutable] $generator $path $folder] status output
    return [list $status $output $folder]
}

test varactor-5.1 {committed bank and core netlists equal the generator's output} -body {
    lassign [generate $sizes] status output folder
    list $status [expr {[slurp [file join $folder varactor.spice]] eq [slurp $bank]}] \
        [expr {[slurp [file join $folder vco_core.spice]] eq [slurp $core]}]
} -result {0 1 1}

# rfmode reaches the simulation only from the schematic, and neither LVS
# path compares it
test varactor-5.2 {every MOS finger of the bank is the RF form} -body {
    set fingers [regexp -all -line -inline {^XM\S*\s.*sg13_lv_nmos.*$} [slurp $bank]]
    list [llength $fingers] [llength [lsearch -all -not -regexp $fingers {rfmode=1( |$)}]]
} -result [list [lindex [regexp -inline -line {^fingers +([0-9]+)$} [slurp $sizes]] 1] 0]

test varactor-5.3 {generator refuses a part finger count} -body {
    lindex [generate [edited part.txt {^fingers +[0-9]+$} "fingers 60.5"]] 1
} -match glob -result {vco_netlist: *part.txt:*: fingers must be a whole number above 0, got '60.5'}

test varactor-5.4 {generator refuses a garbled width} -body {
    lindex [generate [edited garbled.txt {^finger_w +8$} "finger_w wide"]] 1
} -match glob -result {vco_netlist: *garbled.txt:*: finger_w must be a positive length in um, got 'wide'}

test varactor-5.5 {generator refuses a missing size} -body {
    lindex [generate [edited missing.txt {^cf_side .*$} ""]] 1
} -match glob -result {vco_netlist: *missing.txt: missing key 'cf_side'}

test varactor-5.6 {generator refuses a missing sizes file} -body {
    lrange [generate [file join $scratch none.txt]] 0 1
} -match glob -result {1 {vco_netlist: sizes file '*none.txt' not found}}

test varactor-5.7 {generator refuses fingers that do not fill whole PCells} -body {
    lindex [generate [edited uneven.txt {^fingers +[0-9]+$} "fingers 62"]] 1
} -match glob -result {vco_netlist: *uneven.txt: fingers (62) is not a multiple of fingers_per_cell (15)}

# One edit of the sizes file moves the schematic: finger width and tail
# copy count
test varactor-5.8 {a wider finger and fewer tail copies reach the netlists} -body {
    set path [edited wide.txt {^finger_w +8$} "finger_w 12"]
    set text [regsub -line {^tail_copies +16$} [slurp $path] "tail_copies 8"]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    lassign [generate $path] status output folder
    set bank [slurp [file join $folder varactor.spice]]
    set core [slurp [file join $folder vco_core.spice]]
    list $status [llength [regexp -all -line -inline {^XM.* w=12u l=0.13u .*rfmode=1$} $bank]] \
        [llength [regexp -all -line -inline {^XMT[0-9]+ +TAIL } $core]]
} -result [list 0 [lindex [regexp -inline -line {^fingers +([0-9]+)$} [slurp $sizes]] 1] 8]

file delete -force $scratch
cleanupTests
