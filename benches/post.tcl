# =====================================================================
#  post.tcl : shared helpers of the osc and tank scripts
# =====================================================================

namespace eval ::post {
    namespace export number slurp rows vertex
}

proc ::post::number {text what where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
            || [catch {expr {double($text)}} value] || abs($value) == Inf} {
        error "$where: $what is not a finite number: '$text'"
    }
    return $value
}

proc ::post::slurp {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Non-blank lines of a file as a flat list of where and line, where
# being the path and line number for messages
proc ::post::rows {path} {
    set result {}
    set row 0
    foreach line [split [slurp $path] \n] {
        incr row
        if {[string trim $line] ne ""} {
            lappend result "$path:$row" $line
        }
    }
    return $result
}

# Vertex {x y} of the parabola through three points, with x taken about
# the middle one to keep the squares of GHz frequencies well
# conditioned. A parabola that opens upward, or whose vertex lies
# outside the three points, gives the middle point.
proc ::post::vertex {x1 y1 x2 y2 x3 y3} {
    set u1 [expr {$x1 - $x2}]
    set u3 [expr {$x3 - $x2}]
    set d1 [expr {$y1 - $y2}]
    set d3 [expr {$y3 - $y2}]
    set det [expr {$u1 * $u3 * ($u1 - $u3)}]
    set a [expr {($d1 * $u3 - $d3 * $u1) / $det}]
    set b [expr {($u1 * $u1 * $d3 - $u3 * $u3 * $d1) / $det}]
    if {$a >= 0} {
        return [list $x2 $y2]
    }
    set offset [expr {-$b / (2.0 * $a)}]
    if {$offset < $u1 || $offset > $u3} {
        return [list $x2 $y2]
    }
    return [list [expr {$x2 + $offset}] [expr {$y2 - $b * $b / (4.0 * $a)}]]
}

# Entry of a post script: when script is the one that tclsh runs, the
# command gets the run folder from SIGNOFF_DIR and its result is
# printed. Any error goes to stderr under the script's name and exits 1,
# so a failure never leaves a figure behind. A test that sources the
# script gets its procedures only.
#
# With the word next, the deck runs the script in its run folder after
# each point, and the next command gives the reason to stop or an
# empty string. The answer goes to STEM_stop.raw, a one-point rawfile,
# because ngspice's control language reads no other file.
proc ::post::main {script name command {next ""} {stem ""}} {
    if {![info exists ::argv0] || [file normalize $::argv0] ne [file normalize $script]} {
        return
    }
    if {[catch {
        if {$::argv eq "next" && $next ne ""} {
            set reason [{*}$next [pwd]]
            stop_file [file join [pwd] ${stem}_stop.raw] $reason
            expr {$reason eq "" ? "$stem: go on" : "$stem: $reason"}
        } elseif {[llength $::argv]} {
            error "unknown arguments '$::argv'"
        } else {
            if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
                error "SIGNOFF_DIR is not set"
            }
            {*}$command $::env(SIGNOFF_DIR)
        }
    } result]} {
        puts stderr "$name: $result"
        exit 1
    }
    puts $result
}

# Rawfile of one vector, stop, 1 when reason is not empty
proc ::post::stop_file {path reason} {
    set channel [open $path.part w]
    puts $channel "Title: early stop"
    puts $channel "Date: [clock format [clock seconds] -gmt 1]"
    puts $channel "Plotname: stop"
    puts $channel "Flags: real"
    puts $channel "No. Variables: 1"
    puts $channel "No. Points: 1"
    puts $channel "Variables:"
    puts $channel "\t0\tstop\tvoltage"
    puts $channel "Values:"
    puts $channel " 0\t[expr {$reason eq "" ? 0 : 1}]"
    close $channel
    file rename -force $path.part $path
}
