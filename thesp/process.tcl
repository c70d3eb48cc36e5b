# =====================================================================
#  process.tcl : SG13G2 figures used by the spiral model
# =====================================================================

namespace eval ::thesp::process {
    namespace export value range entry

    # name -> dict of value, min, max, unit, source, note
    variable table [dict create]
    variable specification "SG13G2 Process Specification Rev. 1.2"
    variable rules "SG13G2 Layout Rules Rev. 0.4"
}

proc ::thesp::process::add {name value min max unit source {note ""}} {
    variable table
    dict set table $name [dict create value $value min $min max $max \
        unit $unit source $source note $note]
}

# ---------------------------------------------------------------------
#  Sheet resistance, resistivity and temperature coefficients
# ---------------------------------------------------------------------

namespace eval ::thesp::process {
    set spec2_13 "$specification, section 2.13"
    set spec2_14 "$specification, section 2.14"

    #    name     typical  min     max     unit     source
    add  rsh_tm2  0.011    0.0075  0.0145  ohm/sq   "$spec2_13 (RSTM2)"
    add  rsh_tm1  0.018    0.015   0.021   ohm/sq   "$spec2_13 (RSTM1)"
    add  rho_sub  0.50     0.375   0.625   ohm*m    "$spec2_13 (RSBLK, 37.5 to 62.5 ohm*cm)"
    add  tc1_tm2  3800e-6  {}      {}      1/K      "$spec2_13 (TC1RSTM2)"
    add  tc1_tm1  3700e-6  {}      {}      1/K      "$spec2_13 (TC1RSTM1)"
    add  rtv2     1.1      0.5     2.2     ohm/via  "$spec2_14 (RTV2, per TopVia2)"
}

# ---------------------------------------------------------------------
#  Layer thicknesses
# ---------------------------------------------------------------------

namespace eval ::thesp::process {
    set spec2_16 "$specification, section 2.16"

    #    name       typical  min  max  unit  source
    add  t_ild0     0.64     {}   {}   um    "$spec2_16 (TILD0)"
    add  t_met1     0.42     {}   {}   um    "$spec2_16 (TMET1)"
    add  t_ild1     0.54     {}   {}   um    "$spec2_16 (TILD1)"
    add  t_met2     0.49     {}   {}   um    "$spec2_16 (TMET2)"
    add  t_ild2     0.54     {}   {}   um    "$spec2_16 (TILD2)"
    add  t_met3     0.49     {}   {}   um    "$spec2_16 (TMET3)"
    add  t_ild3     0.54     {}   {}   um    "$spec2_16 (TILD3)"
    add  t_met4     0.49     {}   {}   um    "$spec2_16 (TMET4)"
    add  t_ild4     0.54     {}   {}   um    "$spec2_16 (TILD4)"
    add  t_met5     0.49     {}   {}   um    "$spec2_16 (TMET5)"
    add  t_ildtm1   0.85     {}   {}   um    "$spec2_16 (TILDTM1)"
    add  t_tm1      2.0      {}   {}   um    "$spec2_16 (TTM1)"
    add  t_iltm2    2.8      {}   {}   um    "$spec2_16 (TILTM2)"
    add  t_tm2      3.0      {}   {}   um    "$spec2_16 (TTM2)"

    # TopMetal2 height over the substrate
    set height 0.0
    foreach layer {t_ild0 t_met1 t_ild1 t_met2 t_ild2 t_met3 t_ild3 t_met4
                   t_ild4 t_met5 t_ildtm1 t_tm1 t_iltm2} {
        set height [expr {$height + [dict get $table $layer value]}]
    }
    add  h_tm2  $height  {}  {}  um  "$spec2_16 (sum of TILD0 to TILTM2)"
    unset height layer
}

# ---------------------------------------------------------------------
#  Dielectrics and substrate depth
# ---------------------------------------------------------------------

namespace eval ::thesp::process {
    add  eps_ox  3.9   {}  {}  1  "relative permittivity of SiO2" \
        "The inter-metal dielectric is taken as SiO2 throughout the stack."
    add  eps_si  11.9  {}  {}  1  "relative permittivity of silicon"

    # One effective depth serves Rsi and Csi alike. Of the depths from
    # 10 to 300 um in 10 um steps, 30 um gives the 1 nH spirals (the
    # sized tank_1n0 and hand_1n0) their lowest Q at 5 GHz and
    # 50 ohm*cm, so the model errs on the low side of Q. The depth is a
    # choice of the model and has no corner range.
    add  h_sub   30.0  {}  {}  um  "effective substrate depth of the model" \
        "depth of lowest Q for the 1 nH spirals at 5 GHz and 50 ohm*cm, 10 to 300 um in 10 um steps"
}

# ---------------------------------------------------------------------
#  Layout rules
# ---------------------------------------------------------------------

namespace eval ::thesp::process {
    set rules5_9  "$rules, section 5.9"
    set rules5_22 "$rules, section 5.22"
    set rules5_24 "$rules, section 5.24"
    set rules5_25 "$rules, section 5.25"
    set rules6_12 "$rules, section 6.12"

    #    name              typical  min  max  unit  source
    add  tm1_width         1.64     {}   {}   um    "$rules5_22 (TM1.a)"
    add  tm1_space         1.64     {}   {}   um    "$rules5_22 (TM1.b)"
    add  tv2_size          0.90     {}   {}   um    "$rules5_24 (TV2.a)"
    add  tv2_space         1.06     {}   {}   um    "$rules5_24 (TV2.b)"
    add  tv2_enclosure_tm1 0.50     {}   {}   um    "$rules5_24 (TV2.c)"
    add  tv2_enclosure_tm2 0.50     {}   {}   um    "$rules5_24 (TV2.d)"
    add  tm2_width         2.0      {}   {}   um    "$rules5_25 (TM2.a)"
    add  tm2_space         2.0      {}   {}   um    "$rules5_25 (TM2.b)"
    add  ind_side          400.0    {}   {}   um    "$rules5_9 (GFil.i)" \
        "Largest side of the GatPoly no-fill layer, which Magic writes over IND."
    add  tm2_space_wide    5.0      {}   {}   um    "$rules5_25 (TM2.bR) and $rules6_12" \
        "Not checked inside IND, so the spiral keeps 2.0 um spacing at any width."

    unset spec2_13 spec2_14 spec2_16 rules5_9 rules5_22 rules5_24 rules5_25 rules6_12
}

# ---------------------------------------------------------------------
#  Access
# ---------------------------------------------------------------------

proc ::thesp::process::entry {name} {
    variable table
    if {![dict exists $table $name]} {
        error "thesp: no process figure named '$name'"
    }
    return [dict get $table $name]
}

proc ::thesp::process::value {name} {
    return [dict get [entry $name] value]
}

# Corner range {min max} of a figure that has one
proc ::thesp::process::range {name} {
    set figure [entry $name]
    if {[dict get $figure min] eq ""} {
        error "thesp: process figure '$name' has no range"
    }
    return [list [dict get $figure min] [dict get $figure max]]
}
