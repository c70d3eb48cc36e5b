# =====================================================================
#  thesp.tcl : loads the Thesp spiral inductor package
# =====================================================================

namespace eval ::thesp {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {units process params geometry greenhouse model spice wires sizer paper} {
    source [file join $::thesp::home $part.tcl]
}

package provide thesp 0.1
