# =====================================================================
#  waveform.tcl : synthetic oscillator records for the post scripts
# =====================================================================

# The test file sets scratch, its run folder, and post_script, the
# script that post runs.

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

proc close_to {expected actual bound} {
    expr {[string is double -strict $actual] && abs($actual - $expected) <= $bound * abs($expected)}
}

# ---------------------------------------------------------------------
#  Synthetic oscillator
# ---------------------------------------------------------------------

# Rows of osc.dat for one VTUNE point. The differential output is
# A(t) sin(2 pi f t), the supply current carries a ripple at 2 f, and
# the oxide and Vce columns follow the output around fixed levels.
# Envelope shapes:
#   constant  A
#   startup   A0 e^(t/tau) limited smoothly at A, with A0 = seed
#   step      A * ratio before the time change, A after
#   dip       startup, times ratio from the time from to change
#   decay     A e^(-t/tau), a tank left ringing with a loop gain under one
# The 10 ps step puts every peak of a 5 GHz sine on a sample. Rows
# are kept by their arguments, since many cases share a point.
proc rows {vtune args} {
    if {[info exists ::made([list $vtune {*}$args])]} {
        return $::made([list $vtune {*}$args])
    }
    set options [dict merge {
        frequency 5e9  amplitude 0.2  current 1.2e-3  length 20e-9  step 10e-12
        shape constant  seed 60e-6  tau 0.25e-9  ratio 1.0  change 0  from 0
        oxide 0.9  vce 0.8  uneven 0
    } $args]
    dict with options {}

    set omega [expr {2.0 * $::pi * $frequency}]
    set growth [expr {($amplitude / $seed) ** 2 - 1.0}]
    set count [expr {int(round($length / $step))}]
    set lines {}
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$step * ($index + $uneven * sin(0.7 * $index))}]
        switch -- $shape {
            constant {
                set envelope $amplitude
            }
            startup {
                set envelope [expr {$amplitude / sqrt(1.0 + $growth * exp(-2.0 * $time / $tau))}]
            }
            step {
                set envelope [expr {$time < $change ? $amplitude * $ratio : $amplitude}]
            }
            decay {
                set envelope [expr {$amplitude * exp(-$time / $tau)}]
            }
            dip {
                set envelope [expr {$amplitude / sqrt(1.0 + $growth * exp(-2.0 * $time / $tau))}]
                if {$time >= $from && $time < $change} {
                    set envelope [expr {$envelope * $ratio}]
                }
            }
        }
        set vd [expr {$envelope * sin($omega * $time)}]
        lappend lines [format " %.10e  %.10e  %.10e  %.10e  %.10e  %.10e  %.10e  %.10e " \
            $time $vtune $vd \
            [expr {$current * (1.0 + 0.2 * sin(2.0 * $omega * $time))}] \
            [expr {$oxide + 0.5 * $vd}] [expr {$oxide - 0.6 * $vd}] \
            [expr {$vce + 0.5 * $vd}] [expr {$vce - 0.55 * $vd}]]
    }
    return [set ::made([list $vtune {*}$args]) [join $lines \n]\n]
}

# Analytic time at which the startup envelope reaches a fraction of A
proc startup_time {amplitude seed tau {fraction 0.9}} {
    set growth [expr {($amplitude / $seed) ** 2 - 1.0}]
    set square [expr {$fraction * $fraction}]
    expr {0.5 * $tau * log($growth * $square / (1.0 - $square))}
}


# ---------------------------------------------------------------------
#  Script runs
# ---------------------------------------------------------------------

# Exit status, stdout and stderr of the post script named by
# post_script, with SIGNOFF_DIR set to the argument or, without one,
# unset
proc post {args} {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    if {[llength $args]} {
        set ::env(SIGNOFF_DIR) [lindex $args 0]
    }
    set errors [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] $::post_script 2>$errors} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    return [list $status $output [slurp $errors]]
}

# Lines of the form name = number
proc figures {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            lappend found $name $value
        }
    }
    return $found
}

# Figures of a run that must pass, or the failure
proc passed {run} {
    lassign $run status output errors
    if {$status != 0 || $errors ne ""} {
        return "exit $status: $errors"
    }
    return [figures $output]
}

# Exit status, whether stderr matches pattern, and the figures printed
proc refused {run pattern} {
    lassign $run status output errors
    list $status [regexp -- $pattern $errors] [figures $output]
}

