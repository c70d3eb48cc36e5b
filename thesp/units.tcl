# =====================================================================
#  units.tcl : SPICE numbers with scale suffixes
# =====================================================================

namespace eval ::thesp::units {
    namespace export number suffix

    # SPICE scale suffixes as powers of ten, matched without case
    variable exponent {
        f   -15
        p   -12
        n   -9
        u   -6
        m   -3
        k   3
        meg 6
        g   9
        t   12
    }

    # mantissa, decimal exponent and suffix
    variable pattern {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+))(?:e([+-]?[0-9]+))?(.*)$}
}

# A SPICE number as a double. Unlike SPICE itself, trailing letters
# after the suffix are refused, so "30um" cannot pass as 30u. The
# suffix is folded into the decimal exponent before conversion, so
# 30u reads as exactly the double nearest 3e-5.
proc ::thesp::units::number {text} {
    variable exponent
    variable pattern
    set text [string trim $text]
    if {$text eq ""} {
        error "thesp: empty value where a number was expected"
    }
    if {![regexp -nocase $pattern $text -> mantissa power suffix]} {
        error "thesp: '$text' is not a number"
    }
    if {$power eq ""} {
        set power 0
    }
    set power [scan $power %d]
    if {$suffix ne ""} {
        set key [string tolower $suffix]
        if {![dict exists $exponent $key]} {
            error "thesp: unit '$suffix' in '$text' not understood (suffixes are f p n u m k meg g t)"
        }
        incr power [dict get $exponent $key]
    }
    return [expr {double("${mantissa}e$power")}]
}

# Scale suffix of a SPICE number as written, in lower case, or "" for a
# bare number. Callers use it to say how a value was read, since M and
# m are both milli.
proc ::thesp::units::suffix {text} {
    variable pattern
    number $text
    regexp -nocase $pattern [string trim $text] -> mantissa power written
    return [string tolower $written]
}
