# =====================================================================
#  paper.tcl : inductor paper's fitted structures against ngspice
# =====================================================================

namespace eval ::thesp::paper {
    namespace export read figures deck parse compare nearer

    # fixture columns, each with its scale to SI and element key
    variable columns {
        L_nH   {1e-9   l}
        R_ohm  {1.0    r}
        C0_fF  {1e-15  c0}
        R1_ohm {1.0    r1}
        R2_ohm {1.0    r2}
        C1_fF  {1e-15  c1}
        C2_fF  {1e-15  c2}
        fr_GHz {1e9    fr}
        Q      {1.0    q}
    }

    # structures of tables 1 and 2
    variable structures {A1 A3 A4 A5 A6 B1 B2 B3 B4 B6}

    # readings of the shunt branches
    variable readings {series parallel}

    # frequencies of the Q comparison, in Hz
    variable frequencies {0.5e9 1e9 2e9}

    # closed form against ngspice
    variable q_limit    0.005
    variable zero_limit 0.002

    # ngspice sweep of the Im(Y11) zero
    variable sweep {2000 1e8 1e11}
}

# ---------------------------------------------------------------------
#  Fixture
# ---------------------------------------------------------------------

proc ::thesp::paper::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value
                  && abs($value) != Inf}]
}

# Structures in table order, each a dict of its elements in SI units
# and the paper's own fr and Q
proc ::thesp::paper::read {path} {
    variable columns
    variable structures
    if {[catch {open $path r} channel]} {
        error "thesp: cannot read paper table '$path': $channel"
    }
    set text [::read $channel]
    close $channel

    set names [dict keys $columns]
    set header ""
    set result [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {$header eq ""} {
            if {$fields ne [linsert $names 0 structure]} {
                error "thesp: paper table '$path' line $number: header is not 'structure $names'"
            }
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "thesp: paper table '$path' line $number: [llength $fields] fields, [llength $header] expected"
        }
        set fields [lassign $fields name]
        if {$name ni $structures} {
            error "thesp: paper table '$path' line $number: unknown structure '$name'"
        }
        if {[dict exists $result $name]} {
            error "thesp: paper table '$path' line $number: structure $name given twice"
        }
        set elements [dict create]
        foreach column $names value $fields {
            if {![finite $value] || $value <= 0} {
                error "thesp: paper table '$path' line $number: $column of $name is not a positive number: '$value'"
            }
            lassign [dict get $columns $column] scale key
            dict set elements $key [expr {$value * $scale}]
        }
        dict set result $name $elements
    }
    if {$header eq ""} {
        error "thesp: paper table '$path' has no header"
    }
    foreach name $structures {
        if {![dict exists $result $name]} {
            error "thesp: paper table '$path' lacks structure $name"
        }
    }
    return $result
}

# ---------------------------------------------------------------------
#  Closed form
# ---------------------------------------------------------------------

# Y11 {re im} of the figure 2 network with port 2 grounded. The port 2
# branch (R2, C2) is then shorted and takes no part.
proc ::thesp::paper::y11 {elements freq reading} {
    set omega [expr {2.0 * $::thesp::model::pi * $freq}]
    dict with elements {}

    # series branch
    set series [::thesp::model::cinv [list $r [expr {$omega * $l}]]]
    set series [::thesp::model::cadd $series [list 0.0 [expr {$omega * $c0}]]]

    # port 1 shunt branch
    switch -- $reading {
        series {
            set branch [::thesp::model::cinv [list $r1 [expr {-1.0 / ($omega * $c1)}]]]
        }
        parallel {
            set branch [list [expr {1.0 / $r1}] [expr {$omega * $c1}]]
        }
        default {
            error "thesp: unknown reading '$reading' (series or parallel)"
        }
    }
    return [::thesp::model::cadd $series $branch]
}

proc ::thesp::paper::quality {elements freq reading} {
    lassign [y11 $elements $freq $reading] real imaginary
    return [expr {-$imaginary / $real}]
}

proc ::thesp::paper::zero {elements reading} {
    return [::thesp::model::first_zero [list apply {{elements reading freq} {
        ::thesp::paper::y11 $elements $freq $reading
    }} $elements $reading]]
}

# Resonance 1/(2 pi sqrt(L C)), C = C0 + C1
proc ::thesp::paper::lc {elements} {
    dict with elements {}
    return [expr {1.0 / (2.0 * $::thesp::model::pi * sqrt($l * ($c0 + $c1)))}]
}

# Highest Q below the zero and its frequency. Steps of 1 % from 1 MHz
# find the highest sample, and a golden-section search between its
# neighbours closes on the peak to 1e-9.
proc ::thesp::paper::peak {elements reading} {
    set top [zero $elements $reading]
    set best ""
    for {set freq 1e6} {$freq < $top} {set freq [expr {$freq * 1.01}]} {
        set q [quality $elements $freq $reading]
        if {$best eq "" || $q > $highest} {
            set best $freq
            set highest $q
        }
    }
    set low [expr {$best / 1.01}]
    set high [expr {min($best * 1.01, $top)}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    while {$high - $low > 1e-9 * $high} {
        set left [expr {$high - $ratio * ($high - $low)}]
        set right [expr {$low + $ratio * ($high - $low)}]
        if {[quality $elements $left $reading] < [quality $elements $right $reading]} {
            set low $left
        } else {
            set high $right
        }
    }
    set freq [expr {($low + $high) / 2.0}]
    return [dict create q [quality $elements $freq $reading] freq $freq]
}

# Q at the comparison frequencies, the zero, the peak and the LC value
proc ::thesp::paper::figures {elements reading} {
    variable frequencies
    set result [dict create]
    set index 0
    foreach freq $frequencies {
        dict set result q_$index [quality $elements $freq $reading]
        incr index
    }
    set peak [peak $elements $reading]
    dict set result zero [zero $elements $reading]
    dict set result peak_q [dict get $peak q]
    dict set result peak_freq [dict get $peak freq]
    dict set result lc [lc $elements]
    return $result
}

# ---------------------------------------------------------------------
#  ngspice deck
# ---------------------------------------------------------------------

proc ::thesp::paper::deck {name elements reading path source} {
    variable frequencies
    variable sweep
    variable readings
    if {$reading ni $readings} {
        error "thesp: unknown reading '$reading' (series or parallel)"
    }
    set number ::thesp::spice::exact
    set rule "* [string repeat = 69]"

    append text "paper check $name, $reading reading of the shunt branches\n"
    append text "$rule\n*  [file tail $path] : structure $name of the inductor paper\n$rule\n"
    append text "* Generated by thesp paper from $source.\n\n"

    append text "* series branch\n"
    append text "L1    p1    mid   [$number [dict get $elements l]]\n"
    append text "R1    mid   p2    [$number [dict get $elements r]]\n"
    append text "C0    p1    p2    [$number [dict get $elements c0]]\n"
    foreach port {1 2} {
        set node b$port
        set resistor [$number [dict get $elements r$port]]
        set capacitor [$number [dict get $elements c$port]]
        append text "\n* port $port shunt branch, $reading\n"
        if {$reading eq "series"} {
            append text "Rb$port   p$port    $node    $resistor\n"
            append text "Cb$port   $node    0     $capacitor\n"
        } else {
            append text "Rb$port   p$port    0     $resistor\n"
            append text "Cb$port   p$port    0     $capacitor\n"
        }
    }

    append text "\n* port 2 grounded, port 1 driven\n"
    append text "Vp2   p2    0     0\n"
    append text "Vp1   p1    0     dc 0 ac 1\n"

    append text "\n.control\nset num_threads=1\n"
    set index 0
    foreach freq $frequencies {
        append text "ac lin 1 $freq $freq\n"
        append text "let q_$index = -imag(i(vp1))/real(i(vp1))\n"
        append text "print q_$index\n"
        incr index
    }
    append text "ac dec [join $sweep " "]\n"
    append text "let im = -imag(i(vp1))\n"
    append text "let im_start = im\[0\]\n"
    append text "print im_start\n"
    append text "meas ac zero when im=0 rise=1\n"
    append text ".endc\n.end\n"
    ::thesp::spice::write_file $path $text
}

# Printed figures of one deck's output. Each must appear exactly once
# as a number, and Im(Y11) must start inductive so that the first rise
# through zero is the self-resonance.
proc ::thesp::paper::parse {output} {
    variable frequencies
    set names {im_start zero}
    for {set index 0} {$index < [llength $frequencies]} {incr index} {
        lappend names q_$index
    }
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp -nocase {error|fail} $line]} {
            error "thesp: ngspice reported '[string trim $line]'"
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value] || $name ni $names} {
            continue
        }
        if {[dict exists $result $name]} {
            error "thesp: ngspice printed $name twice"
        }
        if {![finite $value]} {
            error "thesp: ngspice printed $name as '$value', not a number"
        }
        dict set result $name $value
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            error "thesp: ngspice output lacks $name"
        }
    }
    if {[dict get $result im_start] >= 0} {
        error "thesp: Im(Y11) is not inductive at the start of the ngspice sweep"
    }
    return $result
}

# ---------------------------------------------------------------------
#  Comparison
# ---------------------------------------------------------------------

proc ::thesp::paper::difference {reference value} {
    if {$reference == 0} {
        error "thesp: cannot compare with a zero reference"
    }
    return [expr {abs($value / $reference - 1.0)}]
}

# Largest relative Q difference, the zero's difference and whether
# both hold their limits
proc ::thesp::paper::compare {closed spice} {
    variable frequencies
    variable q_limit
    variable zero_limit
    set q_worst 0.0
    for {set index 0} {$index < [llength $frequencies]} {incr index} {
        set q_worst [expr {max($q_worst,
            [difference [dict get $closed q_$index] [dict get $spice q_$index]])}]
    }
    set zero [difference [dict get $closed zero] [dict get $spice zero]]
    return [dict create q $q_worst zero $zero \
        pass [expr {$q_worst <= $q_limit && $zero <= $zero_limit}]]
}

# Distance of the model's zero and peak Q from the paper's fr and Q,
# as the root sum of squares of the two log ratios
proc ::thesp::paper::distance {paper figures} {
    foreach {model reference} [list [dict get $figures zero] [dict get $paper fr] \
                                    [dict get $figures peak_q] [dict get $paper q]] {
        if {![finite $model] || $model <= 0 || ![finite $reference] || $reference <= 0} {
            error "thesp: cannot take the distance of '$model' from '$reference'"
        }
    }
    return [expr {hypot(log([dict get $figures zero] / [dict get $paper fr]),
                        log([dict get $figures peak_q] / [dict get $paper q]))}]
}

# Reading of the smaller distance, from {reading distance ...}; equal
# distances leave it undecided
proc ::thesp::paper::nearer {distances} {
    if {[llength $distances] < 4 || [llength $distances] % 2} {
        error "thesp: two readings with their distances are needed"
    }
    foreach {reading value} $distances {
        if {![finite $value]} {
            error "thesp: distance of the $reading reading is not a number: '$value'"
        }
    }
    set best [::thesp::model::least $distances]
    set count 0
    foreach {reading value} $distances {
        if {$value == [dict get $distances $best]} {
            incr count
        }
    }
    if {$count > 1} {
        error "thesp: readings are equally near, the choice is undecided"
    }
    return $best
}

# ---------------------------------------------------------------------
#  Check run
# ---------------------------------------------------------------------

# Every structure in both readings, closed form and ngspice, with the
# decks in directory. Returns one dict per structure.
proc ::thesp::paper::check {fixture directory} {
    variable readings
    set table [read $fixture]
    set results {}
    dict for {name elements} $table {
        set row [dict create name $name paper $elements]
        set distances {}
        foreach reading $readings {
            set folder [file join $directory ${name}_$reading]
            file mkdir $folder
            set path [file join $folder deck.sp]
            deck $name $elements $reading $path $fixture
            set closed [figures $elements $reading]
            if {[catch {parse [::thesp::spice::run $path]} spice]} {
                error "$spice (deck $path)"
            }
            set comparison [compare $closed $spice]
            set distance [distance $elements $closed]
            dict set row $reading [dict create closed $closed spice $spice \
                comparison $comparison distance $distance]
            lappend distances $reading $distance
        }
        dict set row nearer [nearer $distances]
        lappend results $row
    }
    return $results
}

# Reading nearer the paper over all structures, by the summed distance
proc ::thesp::paper::overall {results} {
    variable readings
    set sums {}
    foreach reading $readings {
        set sum 0.0
        foreach row $results {
            set sum [expr {$sum + [dict get $row $reading distance]}]
        }
        lappend sums $reading $sum
    }
    return [nearer $sums]
}

# ---------------------------------------------------------------------
#  Report
# ---------------------------------------------------------------------

# reStructuredText simple table
proc ::thesp::paper::table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set cells [lmap row [linsert $rows 0 $header] {
        string trimright [join [lmap cell $row width $widths {format %-*s $width $cell}] "  "]
    }]
    return [join [list $rule [lindex $cells 0] $rule {*}[lrange $cells 1 end] $rule] \n]
}

proc ::thesp::paper::percent {value} {
    return [format %.2f [expr {100.0 * $value}]]
}

# A difference far below its limit, in percent
proc ::thesp::paper::small {value} {
    return [format %.1e [expr {100.0 * $value}]]
}

proc ::thesp::paper::giga {value} {
    return [format %.3f [expr {$value / 1e9}]]
}

# Least and greatest of a list, as "a to b"
proc ::thesp::paper::span {values format} {
    set sorted [lsort -real $values]
    return "[format $format [lindex $sorted 0]] to [format $format [lindex $sorted end]]"
}

proc ::thesp::paper::report {results fixture} {
    variable readings
    variable q_limit
    variable zero_limit
    set best [overall $results]
    set other [lindex [lsearch -all -inline -not -exact $readings $best] 0]

    # closed form against ngspice
    set rows {}
    set misses {}
    set worst_q 0.0
    set worst_zero 0.0
    foreach row $results {
        set cells [list [dict get $row name]]
        set missed 0
        foreach reading $readings {
            set comparison [dict get $row $reading comparison]
            lappend cells [small [dict get $comparison q]] [small [dict get $comparison zero]]
            set worst_q [expr {max($worst_q, [dict get $comparison q])}]
            set worst_zero [expr {max($worst_zero, [dict get $comparison zero])}]
            if {![dict get $comparison pass]} {
                set missed 1
                lappend misses "[dict get $row name] ($reading)"
            }
        }
        lappend cells [expr {$missed ? "listed miss" : "within"}]
        lappend rows $cells
    }
    set agreement [table {Structure "Series Q %" "Series zero %" \
        "Parallel Q %" "Parallel zero %" Result} $rows]

    # against the paper
    set rows {}
    set q_ratios {}
    set zero_ratios {}
    set peak_ratios {}
    set nearer_count 0
    foreach row $results {
        set paper [dict get $row paper]
        set cells [list [dict get $row name] [giga [dict get $paper fr]] \
            [format %.2f [dict get $paper q]]]
        foreach reading [list $best $other] {
            set closed [dict get $row $reading closed]
            lappend cells [format %.3f [dict get $closed peak_q]] [giga [dict get $closed peak_freq]] \
                [giga [dict get $closed zero]] [giga [dict get $closed lc]]
        }
        lappend cells [dict get $row nearer]
        lappend rows $cells
        if {[dict get $row nearer] eq $best} {
            incr nearer_count
        }
        set closed [dict get $row $best closed]
        lappend q_ratios [expr {[dict get $closed peak_q] / [dict get $paper q]}]
        lappend zero_ratios [expr {[dict get $paper fr] / [dict get $closed zero]}]
        lappend peak_ratios [expr {[dict get $paper fr] / [dict get $closed peak_freq]}]
    }
    set Best [string totitle $best]
    set Other [string totitle $other]
    set comparison [table [list Structure "fr GHz" Q "$Best Q" "at GHz" "zero GHz" "LC GHz" \
        "$Other Q" "at GHz" "zero GHz" "LC GHz" Nearer] $rows]

    set other_ratios {}
    foreach row $results {
        lappend other_ratios [expr {[dict get $row $other closed peak_q] / [dict get $row paper q]}]
    }

    set rule ".. [string repeat = 69]"
    set lines [list $rule \
        "..  paper_check.rst : inductor paper's structures, closed form and ngspice" \
        $rule \
        ".. Generated by thesp paper (make doc/paper_check.rst) from" \
        ".. $fixture. Run make again rather than editing." "" \
        "Paper check" "===========" "" \
        "1 Network" "---------" ""]
    lappend lines {*}[wrap "Each structure of \"Fabrication and characterisation of inductors\
        on silicon\" (section 5, tables 1 and 2) is fed to the network of its figure 2 (section 2).\
        L and R are in series between the ports with C0 across them, and each port has a shunt\
        branch to the substrate, R1 with C1 at port 1 and R2 with C2 at port 2. The paper does not\
        say whether each resistor is in series or in parallel with its capacitor, so both readings\
        are computed. Port 2 is grounded and Q is -Im(Y11)/Re(Y11), as in equation 9 of section 3.\
        R2 and C2 are then shorted and take no part in Y11, so the check says nothing about them."]
    lappend lines "" "2 Closed form against ngspice" "-----------------------------" ""
    lappend lines {*}[wrap "Thesp's closed form and an ngspice AC deck that thesp paper writes\
        give Q at 0.5, 1 and 2 GHz and the first zero of Im(Y11). The deck steps\
        [lindex $::thesp::paper::sweep 0] points per decade and interpolates the zero linearly.\
        The limits are [percent $q_limit] % on Q and [percent $zero_limit] % on the zero.\
        The table below gives the largest relative difference of each structure and reading, in percent."]
    lappend lines "" $agreement ""
    if {[llength $misses]} {
        lappend lines {*}[wrap "Listed misses, which do not fail CI: [join $misses {, }]."]
    } else {
        lappend lines {*}[wrap "Every structure holds both limits in both readings. The largest\
            differences are [small $worst_q] % on Q and [small $worst_zero] % on the zero. They are\
            those of the seven significant digits that ngspice prints."]
    }
    lappend lines "" "3 Against the paper's figures" "-----------------------------" ""
    lappend lines {*}[wrap "The table below puts the paper's own fr and Q beside the model's\
        highest Q below the zero, the frequency of that peak, the first zero of Im(Y11) and the\
        resonance 1/(2 pi sqrt(L C)) with C = C0 + C1 (LC), first for the $best reading and then\
        for the $other one. The nearer reading of each structure is the one of smaller distance,\
        the root sum of squares of ln(zero / fr) and ln(peak Q / Q)."]
    lappend lines "" $comparison "" "4 Findings" "----------" ""
    lappend lines {*}[wrap "The $best reading is nearer the paper at $nearer_count of\
        [llength $results] structures and over their sum. Its peak Q is\
        [span $q_ratios %.3f] times the paper's Q, where the $other reading gives\
        [span $other_ratios %.3f] times. The paper's fr is [span $zero_ratios %.3f]\
        times the model's zero, but [span $peak_ratios %.3f] times the frequency of the\
        $best reading's peak Q."]
    lappend lines ""
    set resistors {}
    foreach row $results {
        lappend resistors [dict get $row paper r1]
    }
    lappend lines {*}[wrap "The Q figures settle the reading. A resistor of\
        [span $resistors %.0f] ohm in parallel with C1 loads port 1 with a real admittance\
        larger than that of the series branch near the peak, which holds Q far below the\
        paper's, while in series with C1 it carries little current below the resonance.\
        Thesp's own pi model draws Cox in series with the substrate, the same topology as\
        the $best reading."]
    lappend lines ""
    lappend lines {*}[wrap "The paper's fr matches no resonance of its own fitted network,\
        which lies about twice as high, and sits near the frequency of peak Q instead, so fr\
        there most likely names the peak of the measured Q curve. A published fr is therefore\
        no check of Thesp's resonance figures unless its definition is given, and resonances\
        are compared here only between the closed form and ngspice. The remaining scatter of\
        the peak Q, up to [format %.0f [expr {100.0 * [max_deviation $q_ratios]}]] %, lies\
        between the fitted network and the paper's Q figures. The elements were fitted to\
        measured curves by optimisation (section 5), and the paper does not say whether its\
        fr and Q were read from the measurement or from the fit."]
    return "[join $lines \n]\n"
}

proc ::thesp::paper::max_deviation {ratios} {
    set worst 0.0
    foreach ratio $ratios {
        set worst [expr {max($worst, abs($ratio - 1.0))}]
    }
    return $worst
}

# Text filled to 76 columns
proc ::thesp::paper::wrap {text} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 76} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " " $word
        }
    }
    if {$line ne ""} {
        lappend lines $line
    }
    return $lines
}
