# =====================================================================
#  wires.tcl : tank wiring inductance and resistance
# =====================================================================

namespace eval ::thesp::wires {
    namespace export read inductance resistance share expression

    variable keys   {width layer state segment}
    variable layers {TopMetal2}
    variable states {planned drawn}
}

# ---------------------------------------------------------------------
#  Wires file
# ---------------------------------------------------------------------

# Plain decimal number, so that 0x10, Inf and 20u are refused. It is
# read with scan, because expr takes 010 as octal.
proc ::thesp::wires::number {where key text} {
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]} {
        error "thesp: $where: $key: '$text' is not a number (lengths are plain um)"
    }
    return [scan $text %g]
}

# Wires file as a dict: file, width in um, layer, state and segments, a
# list of dicts with name, x0 y0 x1 y1 and length in um. Every error
# starts with "thesp:" and names the file, and the line where it has one.
proc ::thesp::wires::read {path} {
    variable keys
    variable layers
    variable states
    if {![file exists $path]} {
        error "thesp: wires file '$path' not found"
    }
    if {![file isfile $path]} {
        error "thesp: wires file '$path' is not a file"
    }
    if {[catch {
        set channel [open $path r]
        set text [::read $channel]
        close $channel
    } message]} {
        error "thesp: cannot read wires file '$path': $message"
    }

    # key value lines
    set result [dict create file $path segments {}]
    set lines [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$path:$number"
        set words [regexp -all -inline {\S+} [regsub {#.*$} $line ""]]
        if {![llength $words]} {
            continue
        }
        set values [lassign $words key]
        if {$key ni $keys} {
            error "thesp: $where: unknown key '$key' (keys are $keys)"
        }
        if {$key ne "segment" && [dict exists $result $key]} {
            error "thesp: $where: key '$key' given twice (first on line [dict get $lines $key])"
        }
        dict set lines $key $number

        switch -- $key {
            width {
                if {[llength $values] != 1} {
                    error "thesp: $where: expected 'width W', got '[join $words]'"
                }
                set width [number $where width [lindex $values 0]]
                if {$width <= 0} {
                    error "thesp: $where: width must be positive, got [lindex $values 0]"
                }
                set least [::thesp::process::value tm2_width]
                if {$width < $least} {
                    error "thesp: $where: width $width um is below the TopMetal2 minimum width of $least um"
                }
                dict set result width $width
            }
            layer {
                if {[llength $values] != 1} {
                    error "thesp: $where: expected 'layer TopMetal2', got '[join $words]'"
                }
                if {[lindex $values 0] ni $layers} {
                    error "thesp: $where: layer '[lindex $values 0]' is not supported (only [join $layers])"
                }
                dict set result layer [lindex $values 0]
            }
            state {
                if {[llength $values] != 1} {
                    error "thesp: $where: expected 'state planned|drawn', got '[join $words]'"
                }
                if {[lindex $values 0] ni $states} {
                    error "thesp: $where: unknown state '[lindex $values 0]' (planned or drawn)"
                }
                dict set result state [lindex $values 0]
            }
            segment {
                dict set result segments [concat [dict get $result segments] \
                    [list [segment $path $number $values [dict get $result segments]]]]
            }
        }
    }

    # whole file
    foreach key {width layer state} {
        if {![dict exists $result $key]} {
            error "thesp: $path: missing key '$key'"
        }
    }
    if {![llength [dict get $result segments]]} {
        error "thesp: $path: no segment lines"
    }
    set width [dict get $result width]
    foreach first [dict get $result segments] {
        foreach second [dict get $result segments] {
            if {[dict get $second line] <= [dict get $first line]} {
                continue
            }
            crowding $path $first $second $width
        }
    }
    return $result
}

# One axis-parallel segment, NAME x0 y0 x1 y1
proc ::thesp::wires::segment {path number values earlier} {
    set where "$path:$number"
    if {[llength $values] != 5} {
        error "thesp: $where: expected 'segment NAME x0 y0 x1 y1', got '[join [concat segment $values]]'"
    }
    set values [lassign $values name]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "thesp: $where: segment name '$name' must be a letter followed by letters, digits or _"
    }
    foreach segment $earlier {
        if {[dict get $segment name] eq $name} {
            error "thesp: $where: segment '$name' given twice (first on line [dict get $segment line])"
        }
    }
    set result [dict create name $name line $number]
    foreach key {x0 y0 x1 y1} value $values {
        dict set result $key [number $where "segment $name $key" $value]
    }
    dict with result {
        if {$x0 != $x1 && $y0 != $y1} {
            error "thesp: $where: segment '$name' is diagonal ($x0 $y0 to $x1 $y1), but only x or y may change"
        }
        if {$x0 == $x1 && $y0 == $y1} {
            error "thesp: $where: segment '$name' has zero length"
        }
        dict set result length [expr {abs($x1 - $x0) + abs($y1 - $y0)}]
    }
    return $result
}

# The Greenhouse mutual of two parallel tracks holds only while their
# centre lines are more than one width apart, or, on one line, while
# their ends are more than one width apart. A straight run split in
# two, or wires that touch, must be drawn as one segment.
proc ::thesp::wires::crowding {path first second width} {
    lassign [::thesp::greenhouse::run $first] axis1 across1 start1 end1
    lassign [::thesp::greenhouse::run $second] axis2 across2 start2 end2
    if {$axis1 != $axis2} {
        return
    }
    set apart [expr {abs($across1 - $across2)}]
    if {$apart == 0} {
        set gap [expr {max(min($start2, $end2) - max($start1, $end1),
                           min($start1, $end1) - max($start2, $end2))}]
        if {$gap <= $width} {
            error "thesp: $path:[dict get $second line]: segment '[dict get $second name]' lies on the line of\
                '[dict get $first name]' (line [dict get $first line]) with its end [format %g $gap] um away,\
                which is not more than the width of [format %g $width] um"
        }
        return
    }
    if {$apart <= $width} {
        error "thesp: $path:[dict get $second line]: segment '[dict get $second name]' runs parallel to\
            '[dict get $first name]' (line [dict get $first line]) [format %g $apart] um apart,\
            which is not more than the width of [format %g $width] um"
    }
}

# ---------------------------------------------------------------------
#  Figures
# ---------------------------------------------------------------------

# Partial inductance of the open loop, in H
proc ::thesp::wires::inductance {wires} {
    return [::thesp::greenhouse::summation [dict get $wires segments] \
        [dict get $wires width] [::thesp::process::value t_tm2]]
}

proc ::thesp::wires::length {wires} {
    set total 0.0
    foreach segment [dict get $wires segments] {
        set total [expr {$total + [dict get $segment length]}]
    }
    return $total
}

# Whole-loop R at freq and at DC, in ohm
proc ::thesp::wires::resistance {wires freq {rsh ""}} {
    if {$rsh eq ""} {
        set rsh [::thesp::process::value rsh_tm2]
    }
    set thickness [expr {[::thesp::process::value t_tm2] * 1e-6}]
    set length [expr {[length $wires] * 1e-6}]
    set width [expr {[dict get $wires width] * 1e-6}]
    set omega [expr {2.0 * $::thesp::model::pi * $freq}]
    return [dict create \
        ac  [::thesp::model::conductor $rsh $thickness $length $width $omega] \
        dc  [::thesp::model::conductor $rsh $thickness $length $width 0.0]]
}

# What each of the two spirals takes: half the loop L and half the
# loop's whole R at freq, planned or drawn. The drawn top cell's wiring
# is extracted for capacitance only, so nothing else holds its R.
proc ::thesp::wires::share {wires freq {rsh ""}} {
    set loop [inductance $wires]
    set parts [resistance $wires $freq $rsh]
    return [dict create \
        loop_l     $loop \
        loop_r     [dict get $parts ac] \
        loop_r_dc  [dict get $parts dc] \
        l          [expr {$loop / 2.0}] \
        r          [expr {[dict get $parts ac] / 2.0}]]
}

# The share's R as an expression of rsh_tm2, so corners still move it
proc ::thesp::wires::expression {wires freq} {
    set thickness [expr {[::thesp::process::value t_tm2] * 1e-6}]
    set half [expr {[length $wires] / 2.0 * 1e-6}]
    set width [expr {[dict get $wires width] * 1e-6}]
    set omega [expr {2.0 * $::thesp::model::pi * $freq}]
    return [::thesp::spice::conductor rsh_tm2 $thickness $half $width $omega]
}
