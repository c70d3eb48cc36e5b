# =====================================================================
#  output.test : what thesp writes, refuses and leaves behind
# =====================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root thesp]
package require thesp

set thesp [file join $root bin thesp]
set tank [file join $root tests cases hand_1n0.par]
set paper [file join $root tests fixtures paper_tables.txt]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] thesp-output-[pid]]
file delete -force $scratch
file mkdir $scratch

# ---------------------------------------------------------------------
#  Helpers
# ---------------------------------------------------------------------

proc save {path text} {
    file mkdir [file dirname $path]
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

# Text of a file that a run must leave, or gone
proc kept {path} {
    if {![file isfile $path]} {
        return gone
    }
    return [slurp $path]
}

# Every entry under a folder, relative, with the size, time and CRC of
# each file, so that a rewrite, a removal or a stray file shows
proc tree {path {prefix ""}} {
    set result {}
    foreach entry [lsort [glob -nocomplain -directory $path * .*]] {
        set name [file tail $entry]
        if {$name in {. ..}} {
            continue
        }
        if {[file isdirectory $entry]} {
            lappend result $prefix$name/
            lappend result {*}[tree $entry $prefix$name/]
        } else {
            set channel [open $entry rb]
            set crc [zlib crc32 [read $channel]]
            close $channel
            lappend result [list $prefix$name [file size $entry] [file mtime $entry] $crc]
        }
    }
    return $result
}

# A fresh working folder with a neighbour file that no run may touch
proc workspace {name} {
    global scratch
    set path [file join $scratch $name]
    file mkdir $path
    save [file join $path neighbour.txt] "left alone\n"
    return $path
}

# Exit status and merged output of bin/thesp run from a folder, with
# environment variables set for the run alone
proc thesp_in {folder changes args} {
    global env thesp
    set saved [dict create]
    dict for {name value} $changes {
        if {[info exists env($name)]} {
            dict set saved $name $env($name)
        }
        set env($name) $value
    }
    set here [pwd]
    cd $folder
    if {[catch {exec $thesp {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            regsub {\n?child process exited abnormally$} $output "" output
            set result [list [lindex $code 2] $output]
        } else {
            set result [list -1 $output]
        }
    } else {
        set result [list 0 $output]
    }
    cd $here
    dict for {name value} $changes {
        if {[dict exists $saved $name]} {
            set env($name) [dict get $saved $name]
        } else {
            unset env($name)
        }
    }
    return $result
}

# ---------------------------------------------------------------------
#  Output path that is a folder
# ---------------------------------------------------------------------

# Each case puts a folder with a file inside where thesp would write,
# and the whole working folder must be the same after the run
set folders {
    size        {out/tank.par}
    pi-library  {out/hand_1n0_pi.lib}
    pi-netlist  {out/hand_1n0_extracted.spice}
    sweep       {out/hand_1n0_q.dat}
    paper       {report.rst}
    paper-plain {out/paper_check.rst}
}
set commands [dict create \
    size        {size -name tank -o out} \
    pi-library  [list pi $tank -o out] \
    pi-netlist  [list pi $tank -o out] \
    sweep       [list sweep $tank -o out] \
    paper       [list paper $paper -o out -report report.rst] \
    paper-plain [list paper $paper -o out]]
foreach {case target} $folders {
    test output-1.$case "[lindex [dict get $commands $case] 0] refuses a folder at $target and leaves it" -body {
        set work [workspace folder-$case]
        save [file join $work $target inside.txt] "kept\n"
        set before [tree $work]
        lassign [thesp_in $work {} {*}[dict get $commands $case]] status output
        list [expr {$status != 0}] \
            [expr {$output eq "thesp: cannot write '$target': it is a folder"}] \
            [expr {[tree $work] eq $before}] [kept [file join $work $target inside.txt]]
    } -result [list 1 1 1 "kept\n"]
}

test output-1.writer {the writer refuses a folder at its path and moves nothing into it} -body {
    set work [workspace writer]
    file mkdir [file join $work model.lib]
    set before [tree $work]
    set code [catch {::thesp::spice::write_file [file join $work model.lib] "* model\n"} message]
    list $code $message [expr {[tree $work] eq $before}]
} -result [list 1 "thesp: cannot write '$scratch/writer/model.lib': it is a folder" 1]

# The temporary name is taken by something the writer did not make
test output-1.temporary {the writer leaves a temporary path it did not make} -body {
    set work [workspace temporary]
    set path [file join $work model.lib]
    save [file join $path.tmp[pid] inside.txt] "kept\n"
    set before [tree $work]
    set code [catch {::thesp::spice::write_file $path "* model\n"} message]
    list $code [string match "thesp: cannot write '$path': *" $message] [expr {[tree $work] eq $before}]
} -result {1 1 1}

test output-1.file {a plain output path is still written and replaced} -body {
    set work [workspace replaced]
    set path [save [file join $work model.lib] "* old\n"]
    ::thesp::spice::write_file $path "* new\n"
    list [slurp $path] [lsort [glob -tails -directory $work *]]
} -result [list "* new\n" {model.lib neighbour.txt}]

# ---------------------------------------------------------------------
#  Layout with the kit's tools
# ---------------------------------------------------------------------

# A missing tool fails here and in every test that needs it, never skips
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : ""}]
set rcfile [expr {[info exists env(PDK_ROOT)]
    ? [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc] : ""}]

test output-2.0 {magic, Python with klayout and the kit's rc file are present} -body {
    list [expr {[auto_execok magic] ne ""}] [expr {$python ne "" && [file executable $python]}] \
        [file isfile $rcfile]
} -result {1 1 1}

# Refused before Magic runs, so these cases cost no Magic run
foreach {case suffix} {gds gds mag mag markers markers} {
    test output-2.$case "layout refuses a folder at NAME.$suffix and leaves it as it was" -body {
        set work [workspace layout-$case]
        save [file join $work out hand_1n0.$suffix inner deep.txt] "kept\n"
        set before [tree $work]
        lassign [thesp_in $work {} layout $tank -o out] status output
        list [expr {$status != 0}] \
            [expr {$output eq "thesp: cannot write '[file join $work out hand_1n0.$suffix]': it is a folder"}] \
            [expr {[tree $work] eq $before}] [kept [file join $work out hand_1n0.$suffix inner deep.txt]]
    } -result [list 1 1 1 "kept\n"]
}

# One good layout, whose files later cases take as the earlier run
set good [workspace layout-good]
set good_before [tree $good]
lassign [thesp_in $good {} layout $tank -o out] good_status good_output

test output-3.1 {layout writes the GDS with its markers and leaves no work folder} -body {
    set added {}
    foreach entry [tree $good] {
        if {$entry ni $good_before} {
            lappend added [lindex $entry 0]
        }
    }
    list $good_status [string match "*\nmarkers: 5 markers added to hand_1n0 in *\nwrote [file join $good out hand_1n0.gds]" $good_output] \
        $added
} -result {0 1 {out/ out/hand_1n0.gds out/hand_1n0.mag out/hand_1n0.markers}}

test output-3.2 {a wrong PYTHON_EXE fails and leaves the earlier layout as it was} -body {
    set work [workspace layout-python]
    file mkdir [file join $work out]
    foreach suffix {gds mag markers} {
        file copy [file join $good out hand_1n0.$suffix] [file join $work out]
    }
    set before [tree $work]
    lassign [thesp_in $work [list PYTHON_EXE [file join $work nopython]] layout $tank -o out] status output
    list [expr {$status != 0}] \
        [string match "*\nthesp: markers.py failed on '[file join $work out hand_1n0.gds]': couldn't execute *nopython*" $output] \
        [expr {[tree $work] eq $before}]
} -result {1 1 1}

# A program that exits 0 without a word adds no markers either; the
# folder it was to make must not be left behind
test output-3.3 {a PYTHON_EXE that adds no markers fails and makes no folder} -body {
    set work [workspace layout-silent]
    set before [tree $work]
    lassign [thesp_in $work [list PYTHON_EXE [auto_execok true]] layout $tank -o out/spiral] status output
    list [expr {$status != 0}] \
        [string match "*\nthesp: markers.py with PYTHON_EXE '*true' reported no markers added to '[file join $work out spiral hand_1n0.gds]'" $output] \
        [expr {[tree $work] eq $before}]
} -result {1 1 1}

# ---------------------------------------------------------------------
#  Frequency and footprint as read
# ---------------------------------------------------------------------

# M and m are milli in SPICE notation; each message gives the value as
# read and why it is refused
set readings {
    milli-f          {-f 2400M}      "thesp: -f 2400M reads as 2.4 Hz, below 10 MHz, the least frequency that size takes; M is milli in SPICE notation, so write 2400meg for 2.4 GHz"
    milli-lower-f    {-f 2400m}      "thesp: -f 2400m reads as 2.4 Hz, below 10 MHz, the least frequency that size takes; m is milli in SPICE notation, so write 2400meg for 2.4 GHz"
    mega-f           {-f 5meg}       "thesp: -f 5meg reads as 5e+06 Hz (5 MHz), below 10 MHz, the least frequency that size takes"
    past-f           {-f 9.99meg}    "thesp: -f 9.99meg reads as 9.99e+06 Hz (9.99 MHz), below 10 MHz, the least frequency that size takes"
    bare-f           {-f 5}          "thesp: -f 5 reads as 5 Hz, below 10 MHz, the least frequency that size takes; give it with a unit (5G)"
    milli-footprint  {-footprint 250M}   "thesp: -footprint 250M reads as 0.25 m (250 mm), above 10 mm, the largest footprint that size takes; M is milli in SPICE notation, so give it in um with u (250u)"
    past-footprint   {-footprint 10.01m} "thesp: -footprint 10.01m reads as 0.01001 m (10.01 mm), above 10 mm, the largest footprint that size takes; m is milli in SPICE notation, so give it in um with u (250u)"
    bare-footprint   {-footprint 250}    "thesp: -footprint 250 reads as 250 m, above 10 mm, the largest footprint that size takes; give it with a unit (250u)"
}
foreach {case flags message} $readings {
    test output-4.$case "size refuses $flags and says how it read it" -body {
        set work [workspace reading-$case]
        set before [tree $work]
        lassign [thesp_in $work {} size {*}$flags -o out] status output
        list [expr {$status != 0}] $output [expr {[tree $work] eq $before}]
    } -result [list 1 $message 1]
}

# Each limit itself is taken
foreach {case flags heading} {
    least-f         {-f 10meg}        "thesp size: 1 nH at 0.01 GHz within a 250 um footprint, highest Q"
    mega-f          {-f 2400meg}      "thesp size: 1 nH at 2.4 GHz within a 250 um footprint, highest Q"
    largest-footprint {-footprint 10m} "thesp size: 1 nH at 5 GHz within a 10000 um footprint, highest Q"
} {
    test output-4.$case "size takes $flags" -body {
        lassign [thesp_in [workspace taken-$case] {} size {*}$flags] status output
        list $status [lindex [split $output \n] 0]
    } -result [list 0 $heading]
}

set suffixes {
    2400M   m
    2400m   m
    5meg    meg
    5MEG    meg
    5G      g
    2.4e3M  m
    1e3u    u
    5       {}
    1.5e-6  {}
}
foreach {text suffix} $suffixes {
    test output-4.suffix-$text "suffix of $text as written" -body {
        ::thesp::units::suffix $text
    } -result $suffix
}

test output-4.suffix-garbled {suffix of a garbled number fails} -body {
    ::thesp::units::suffix 30um
} -returnCodes error -match glob -result "thesp: unit 'um' in '30um' not understood*"

test output-4.suffix-empty {suffix of an empty value fails} -body {
    ::thesp::units::suffix ""
} -returnCodes error -result "thesp: empty value where a number was expected"

# ---------------------------------------------------------------------
#  Footprint and IND region in the help and the size report
# ---------------------------------------------------------------------

test output-5.1 {help says what -footprint bounds and how large IND is} -body {
    lassign [thesp_in $scratch {} help] status output
    set text [regsub -all {\s+} $output " "]
    list $status [string match "usage: thesp size *" $output] \
        [string match "*-footprint bounds the outer diameter of the metal, its larger drawn outer axis.*" $text] \
        [string match "*IND region is 10 um wider and w + s + 10 um taller*286 x 318 um*" $text]
} -result {0 1 1 1}

# n 3, w 30 um, s 2 um, din 88 um: dout = 88 + 6 * 30 + 4 * 2 = 276 um,
# IND 276 + 10 = 286 um wide and 276 + 32 + 10 = 318 um tall
test output-5.2 {size prints the winner's IND region} -body {
    set work [workspace region]
    lassign [thesp_in $work {} size -L 2n -f 3G -footprint 300u -name wide -o out] status output
    set params [::thesp::params::read [file join $work out wide.par]]
    dict with params {
        lassign [::thesp::geometry::ind_box $n $w $s $din] x1 y1 x2 y2
    }
    list $status [regexp -line {^  winner's IND region 286 x 318 um, around metal of 276 um outer diameter$} $output] \
        [lmap key {n w s din} {format %g [dict get $params $key]}] [expr {$x2 - $x1}] [expr {$y2 - $y1}]
} -result {0 1 {3 30 2 88} 286.0 318.0}

test output-5.3 {the default size names its winner's IND region} -body {
    lassign [thesp_in [workspace default] {} size] status output
    list $status [regexp -line {^  winner's IND region 242.5 x 274.5 um, around metal of 232.5 um outer diameter$} $output]
} -result {0 1}

file delete -force $scratch
cleanupTests
