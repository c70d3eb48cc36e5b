# =====================================================================
#  params.tcl : spiral parameter file reader
# =====================================================================

namespace eval ::thesp::params {
    namespace export read signable ind_fits

    variable keys {name shape n w s din freq}
}

# Parameter file as a dict: name, shape, n, w s din in um, freq in Hz,
# and file, the path it was read from. Every error starts with "thesp:"
# and names the file.
proc ::thesp::params::read {path} {
    variable keys
    if {![file exists $path]} {
        error "thesp: parameter file '$path' not found"
    }
    if {![file isfile $path]} {
        error "thesp: parameter file '$path' is not a file"
    }
    if {[catch {
        set channel [open $path r]
        set text [::read $channel]
        close $channel
    } message]} {
        error "thesp: cannot read parameter file '$path': $message"
    }

    # key value lines
    set found [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$path:$number"
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^([[:graph:]]+)[ \t]+([[:graph:]]+)$} $line -> key value]} {
            error "thesp: $where: cannot read line '$line' (expected 'key value')"
        }
        if {$key ni $keys} {
            error "thesp: $where: unknown key '$key' (keys are $keys)"
        }
        if {[dict exists $found $key]} {
            error "thesp: $where: key '$key' given twice"
        }
        dict set found $key $value
    }
    foreach key $keys {
        if {![dict exists $found $key]} {
            error "thesp: $path: missing key '$key'"
        }
    }

    # values
    set result [dict create file $path]
    set name [dict get $found name]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "thesp: $path: name '$name' must be a letter followed by letters, digits or _"
    }
    dict set result name $name

    set shape [dict get $found shape]
    switch -- $shape {
        square {}
        octagonal {
            error "thesp: $path: shape octagonal is not built yet (only square)"
        }
        default {
            error "thesp: $path: unknown shape '$shape' (only square)"
        }
    }
    dict set result shape $shape

    foreach key {n w s din freq} {
        if {[catch {::thesp::units::number [dict get $found $key]} value]} {
            error "thesp: $path: $key: [regsub {^thesp: } $value {}]"
        }
        if {$key in {w s din}} {
            # SPICE metres to um, rounded to 1 pm to drop conversion noise
            set value [expr {round($value * 1e12) / 1e6}]
        }
        dict set result $key $value
    }

    # limits
    dict with result {
        if {[catch {::thesp::geometry::check $n $w $s $din} message]} {
            error "thesp: $path: [regsub {^thesp: } $message {}]"
        }
        set width [::thesp::process::value tm2_width]
        if {$w < $width} {
            error "thesp: $path: w = $w um is below the TopMetal2 minimum width of $width um"
        }
        set space [::thesp::process::value tm2_space]
        if {$s < $space} {
            error "thesp: $path: s = $s um is below the TopMetal2 minimum space of $space um"
        }
        if {$s > 3.0 * $w} {
            error "thesp: $path: s = $s um exceeds 3w = [expr {3.0 * $w}] um, outside the range of the Mohan expression"
        }
        if {$freq <= 0} {
            error "thesp: $path: freq must be positive, got $freq"
        }
        if {$freq < 1e7} {
            set written [dict get $found freq]
            set reason "thesp: $path: freq $written reads as [format %g $freq] Hz, below 10 MHz"
            if {[::thesp::units::suffix $written] eq "m"} {
                append reason "; M is milli in SPICE notation, so write [string range $written 0 end-1]meg for MHz"
            }
            error $reason
        }
    }
    return $result
}

# ---------------------------------------------------------------------
#  Edges of sign-off
# ---------------------------------------------------------------------

# Refuses a readable spiral that the kit's decks cannot sign off. A
# part turn brings LA out through a second side of the core, where the
# LVS deck reads d = 0. Magic writes the GatPoly no-fill layer over
# IND, and GFil.i bounds that layer's larger side.
proc ::thesp::params::signable {params} {
    set where "thesp: "
    if {[dict exists $params file]} {
        append where "[dict get $params file]: "
    }
    dict with params {
        if {abs($n - round($n)) > 1e-9} {
            error "${where}n = $n ends in a part turn, and the kit's LVS deck reads d = 0\
                for a spiral whose LA lead leaves through a second side; lay out whole turns"
        }
        set box [::thesp::geometry::ind_box $n $w $s $din]
    }
    ind_fits $box $where
    return $params
}

# Larger side of an IND box {x1 y1 x2 y2}, refused past the side that
# GFil.i allows
proc ::thesp::params::ind_fits {box {where "thesp: "}} {
    set numbers [lmap value $box {string is double -strict $value}]
    if {$numbers ne {1 1 1 1}} {
        error "${where}IND box '$box' is not four coordinates x1 y1 x2 y2"
    }
    lassign $box x1 y1 x2 y2
    set side [expr {max($x2 - $x1, $y2 - $y1)}]
    set limit [::thesp::process::value ind_side]
    if {$side > $limit + 1e-9} {
        error "${where}IND region [format %g [expr {$x2 - $x1}]] x [format %g [expr {$y2 - $y1}]] um\
            exceeds the $limit um side that GFil.i allows"
    }
    return $side
}

# ---------------------------------------------------------------------
#  Writer
# ---------------------------------------------------------------------

# Parameter file of a sized spiral, through a temporary file so that a
# failure leaves none. note lines go into the header as comments.
proc ::thesp::params::write {params path {note {}}} {
    set rule "# [string repeat = 69]"
    set lines [list $rule "#  [file tail $path] : spiral sized by thesp size" $rule]
    foreach line $note {
        lappend lines "# $line"
    }
    lappend lines ""
    foreach {scale suffix} {1e9 G 1e6 meg 1e3 k 1.0 ""} {
        if {[dict get $params freq] >= $scale} {
            break
        }
    }
    set hertz [format %.10g%s [expr {[dict get $params freq] / $scale}] $suffix]
    dict with params {
        lappend lines [format "%-7s %s" name $name] [format "%-7s %s" shape $shape] \
            [format "%-7s %g" n $n] [format "%-7s %gu" w $w] [format "%-7s %gu" s $s] \
            [format "%-7s %gu" din $din] [format "%-7s %s" freq $hertz]
    }
    ::thesp::spice::write_file $path "[join $lines \n]\n"
}
