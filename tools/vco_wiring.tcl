# =====================================================================
#  vco_wiring.tcl : capacitance of the VCO's top-level wiring, Magic
# =====================================================================
#
# Usage: magic -dnull -noconsole -rcfile MAGICRC tools/vco_wiring.tcl
#            WIRING_GDS OUT_SPICE
#
# Extracts the cell vco_wiring (tools/vco_wiring.py) for capacitance
# alone: no resistance, every coupling kept.

proc fail {message} {
    puts stderr "vco_wiring: $message"
    exit 1
}

set args [lrange $argv [expr {[llength $argv] - 2}] end]
lassign $args gds spice
if {![file isfile $gds]} {
    fail "'$gds' not found"
}
set gds [file normalize $gds]
set folder [file normalize [file dirname $spice]]
file mkdir $folder
set work [file join $folder vco_wiring.work]
file delete -force $work
file mkdir $work
cd $work

gds readonly true
gds read $gds
if {[lsearch [cellname list allcells] vco_wiring] < 0} {
    fail "'$gds' holds no cell vco_wiring"
}
load vco_wiring
select top cell
extract no resistance
extract do capacitance
extract do coupling
extract all
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice format ngspice
ext2spice -o [file join $folder [file tail $spice]]
quit -noprompt
