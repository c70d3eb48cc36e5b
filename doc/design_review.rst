=======================================
Thesp and VCO design review findings
=======================================

1 Plan review
=============

The first review of the plan, held before any design work, looked for
faults in ordinary operation, in limits and mode changes, and in
budgets. Each finding is listed in the table below with the test or run
that covers it. A row whose cover is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 4 14 8 30 24 20

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - S-Varicap cannot tune the band
     - high
     - With the gates on the tank and the well on VTUNE the S-Varicap
       stays on its accumulation side and tunes about 1.07 across the
       corners, against the 1.174 that 4.8 to 5.2 GHz needs.
     - Inversion-mode varactors built from the kit's MOS devices, chosen
       by a characterisation bench.
     - benches/varactor.sp, run by ``make study`` at tt, slow_hot and
       fast_cold: the S-Varicap row (sv) tunes 1.21 to 1.23, and the
       chosen RF MOS bank 1.89 to 1.93 (doc/vco.rst section 2). spec:band
       holds on the VCO's schematic with 305.4 MHz of cover or more at
       every corner (full sign-off run, doc/vco.rst section 5.1).
   * - 2
     - S-Varicap model aborts hot transients
     - high
     - The model's well diode (vj = 0.1 V) turns negative near 53 C, and
       a transient with the well reverse biased stops at its first step.
     - The S-Varicap is not used with a biased well.
     - The varactor is an RF MOS bank, not the S-Varicap. The transient
       of benches/varactor.sp at slow_hot (125 C, VTUNE 1.2 V) completes
       for every candidate and for the S-Varicap with its well on VSS,
       and the osc bench's 20 ns transients at slow_hot run through at
       all three tuning points (doc/vco.rst section 5.1).
   * - 3
     - Own extraction inherits Magic's npn13G2 faults
     - high
     - Magic finds one floating emitter per npn13G2, so a netlist from
       plain Magic does not match the schematic.
     - The VCO's extraction route puts every emitter on its net. It is
       chosen when the VCO is first laid out.
     - signoff pex and lvs on the VCO. Not built yet.
   * - 4
     - Corner resistivity does not reach the extracted substrate branch
     - medium
     - signoff reads plain numbers in an extracted netlist, so its shunt
       branch cannot follow rho_sub, and slow_hot reads Q about 3.5 %
       high.
     - ``thesp pi`` writes the extracted shunt branch at the locked
       resistivity that gives the lowest Q.
     - tests/model.test (model-6.1 to 6.8) and tests/sizer.test
       (sizer-7.2, sizer-7.3) on the sized tank_1n0 that ``make``
       writes. At 5 GHz ``thesp pi`` gives it Q 16.21 at 37.5 ohm-cm,
       17.12 at 50 ohm-cm and 17.81 at 62.5 ohm-cm, and its extracted
       netlist carries Rsi and Csi of the first.
   * - 5
     - Geometry check rejects good spirals and misses two shorts
     - medium
     - A correct spiral has two TopMetal2 polygons. A bridge to the LB
       lead merges them without a hole, and a stray TopVia2 under a turn
       changes no TopMetal2.
     - Two polygons without holes and two TopVia2 clusters are expected,
       each defect is named.
     - checks/geometry.py, run by ``make`` on every spiral it draws, and
       tests/geometry_check.test on hand-drawn spirals:
       geometry_check-2.1 (bridge between turns, shorted turn), 2.2
       (bridge to the LB lead, shorted inductor), 2.3 (stray TopVia2
       under a turn, shorted turn through the underpass), 2.4 (no
       TopVia2) and 6.1 (all eight spirals that ``make`` draws pass).
       The shorted_turn fault of signoff/vco.toml bridges two turns in
       the tiler and is caught by the check on tank_1n0.
   * - 6
     - A dead or growing oscillator reads as a pass
     - medium
     - Zero crossings of numerical residue gave 9.7 to 86 GHz, and an
       amplitude still growing gave a start-up time.
     - Swing over a fixed final window, frequency only from a settled
       swing of at least 50 mVpp within 3 to 8 GHz, failing values
       otherwise.
     - benches/osc_post.tcl and tests/osc.test: osc-2.1 to 2.13 hold
       each validity bound just inside and just past (swing 49.9 and
       50.1 mVpp, 3 and 8 GHz, an envelope 1.9 and 2.1 % from settled),
       and osc-3.5 turns every figure into its failing value when one
       point is dead. The tail_starve fault halves the tail and is
       caught on swing while the VCO still oscillates (doc/vco.rst
       section 7).
   * - 7
     - Sizer time budget left out the din search
     - medium
     - Bisecting din costs about 40 evaluations per candidate, 1.5 to 6
       million in all.
     - Fixed grid, secant steps on din, closed-form resonance filter,
       exact resonance for the winner only.
     - benches/sizer_benchmark.tcl (tests/benchmark.test) and the count
       test sizer-4.9, which bounds the default search at 100 000
       closed-form evaluations. The default search makes 47 697
       (40 177 of L, 7 520 of the network) over 18 879 combinations of
       n, w and s, in 0.9 to 1.5 s on one core.

The review also noted that the PWell block must lie exactly on IND, that
a footprint of about 230 um is needed for tank Q at slow_hot, and that a
thin-oxide varactor would see about 1.7 V across its oxide. The first
is drawn by the tiler from the same rectangle as IND.

2 Second review of the plan
===========================

The cases below were found by reading the plan and the specification.
Each is listed with its state in this release.

.. list-table::
   :header-rows: 1
   :widths: 4 14 8 30 24 20

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 2.1
     - Tank wiring outside the spirals carries no inductance
     - medium
     - The output leads and the VDD link add about 80 pH to the 2 nH
       tank, so the band reads about 105 MHz high, twice the planned
       capacitance margin.
     - The self and mutual inductance of the leads and VDD link, taken
       from the drawn layout, is added with its resistance to the
       spirals' series branch in every bench.
     - vco/wires.txt (planned wires), ``thesp pi -wires`` and
       tests/wires.test (wires-1.1 to 3.9). The planned 418 um of wire
       add 246 pH to the loop, 123 pH to each spiral's series branch,
       about 12 % of the spiral, which the tank and osc benches carry.
       The layout issue replaces the file with the drawn wires.
   * - 2.2
     - Extra corners run only the tank bench
     - medium
     - At 1.14 V and -40 C the tail headroom is least, yet the tank bench
       runs with the tail off and cannot show a dead or weak
       oscillator.
     - The crossed corners run the osc bench and hold band, swing,
       start-up and current to the locked limits.
     - ``make study`` runs the osc bench at ss, 1.14 V, -40 C, at ff,
       1.14 V, 125 C and with L 5.2 % and 10 % below Mohan, each with
       the eight samples; every row holds (doc/vco.rst section 5.5,
       least cover 62.7 MHz with L 10 % low). The crossings of passives
       against transistors are not run; thesp:crossings in
       signoff/pending keeps them.
   * - 2.3
     - Swing and start-up measured only at the tuning ends
     - medium
     - The varactor's loss peaks near threshold, between VTUNE 0 and
       1.2 V, where swing can fall below 400 mVpp while both ends pass.
     - osc also runs at interior VTUNE points, including the point of
       lowest varactor Q, and reports the worst of each figure.
     - benches/osc.sp runs VTUNE 0, 0.4 and 1.2 V. The bank's Q is
       lowest at 0 V at tt and slow_hot and at 0.4 V at fast_cold
       (varactor bench), and osc-3.1 and 3.2 hold the worst of each
       figure over the points in both orders. The swing is least at
       VTUNE 0 at every corner (doc/vco.rst section 5.1), and
       tests/vco.test (vco-1.1 to 1.5) holds the osc and loop benches
       at that point to hand calculations.
   * - 2.4
     - Varactor gate resistance missing from the simulated netlist
     - medium
     - The MOS model has no gate resistance, so tank Q, swing and
       start-up are simulated without it and read high.
     - Each varactor's gate resistance, computed from the drawn fingers,
       is written as a series resistor in the netlist that the benches
       simulate.
     - The RF form of the kit's MOS model holds each finger's gate
       resistance (69 ohm for 8 by 0.13 um, doc/vco.rst section 2.2),
       and every bench simulates the bank finger by finger in that
       form, so no resistor is added on the schematic. The extraction
       must add only the wiring to the gate contacts.
   * - 2.5
     - Part-turn spirals are larger than their footprint
     - medium
     - With n ending in a quarter or three quarters, the Mohan dout is
       the mean of two unequal drawn axes, so a spiral 11 um too wide
       is accepted.
     - ``::thesp::geometry::extents`` gives both drawn axes from the
       segment list. The sizer and the geometry check take them, and
       the Mohan dout serves the inductance alone.
     - tests/geometry.test, n = 1.75 case (219 and 241 um), and
       tests/sizer.test (sizer-4.4), which holds both drawn axes of every
       spiral the sizer keeps to the footprint. The sizer keeps whole
       turns only (sizer-4.6). The geometry check measures and compares
       dout on both axes (geometry_check-1.2, a 2.25-turn spiral of
       65 by 72.5 um).

3 Findings of the first layout
==============================

The first spirals through the kit's DRC and LVS decks showed the points
below.

.. list-table::
   :header-rows: 1
   :widths: 4 14 8 30 24 20

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 3.1
     - The deck measures d = 0 when a pin touches a side of the core
     - high
     - The deck takes d from the edges of the core's extent that touch
       no edge meeting a pin. An IND:pin as wide as the LA lead touches
       the extent's left side, every edge is then excluded, d reads 0,
       and signoff refuses a size of zero.
     - The pins are drawn 0.5 um in from the sides of their leads. With
       both leads leaving through the bottom edge the deck reads
       d = dout - 2 s - 4 w.
     - signoff lvs on tank_1n0.
   * - 3.2
     - Part-turn spirals cannot pass the deck's LVS as drawn
     - medium
     - A spiral whose n ends in a part turn leaves through a second
       side, so two extent edges meet pins and d again reads 0.
     - ``thesp pi`` refuses to write deck values for such a spiral until
       its LA lead is routed to the bottom edge.
     - tests/spice.test (spice-1.5.2).
   * - 3.3
     - The substrate can be named only through a tie
     - high
     - The cell's third port is the substrate (VSS). The kit's deck
       names the substrate only through metal on a pSD tie, so a label
       on the PWell layers leaves VSS without a shape and LVS fails.
     - The tiler places a 2 um substrate tie 4 um beside the LB lead,
       outside IND, with VSS labelled on its Metal1.
     - signoff lvs on tank_1n0, tests/layout.test (layout-2.10.1).
   * - 3.4
     - The kit's TM2.bR misses two wide lines side by side
     - low
     - In a probe with two TopMetal2 lines wider than 5 um, 2 um apart
       over 60 um, drawn flat and outside IND, the kit's deck flagged
       nothing. It flags a wide line only beside a narrower one.
     - None here, since TM2.bR does not apply inside IND. The project's
       own wide-line script must not rely on the kit's deck for it.
     - Own wide-line spacing script. Not built yet, listed with
       thesp:rule_wide_space in signoff/pending.
   * - 3.5
     - IND regions over 400 by 400 um in area fail GFil.i
     - low
     - Magic's inductor type writes the GatPoly no-fill layer over IND,
       and GFil.i caps the area of that layer at 400 by 400 um.
     - The sizer must keep the IND box within that area.
     - ``::thesp::params::signable`` (params-5.4, 5.5), which the sizer
       applies to its winner, and ``::thesp::params::ind_fits``, which
       takes the larger side of the box whichever axis it lies on
       (params-5.8 to 5.11, the wider and the taller side each just
       inside and just past 400 um), and tests/sizer.test (sizer-1.1 for the
       closed-form IND box, sizer-4.5 for the kept spirals).
   * - 3.6
     - Magic keeps no fringe under the TopMetal2 no-fill layer
     - low
     - Magic's inductor type writes a no-fill layer on every level over
       IND. Read back from the GDS, the TopMetal2 one leaves Magic with
       the area term alone, 4.2 fF on ind_w2_n2 against 22.8 fF with
       that layer taken off, so pex compares a spiral against a figure
       several times too low.
     - None in the layout, since the markers are the kit's. Thesp's
       model holds the fringe itself (finding 10), and the figures are
       recorded in doc/spiral.md section 4.
     - Probe on ind_w2_n2, ind_w2_n8, ind_w7_n3 and tank_1n0 with the
       layer removed.
   * - 3.7
     - The corner tile was the segment tile
     - low
     - thesp_corner.mag held the same 0.5 um TopMetal2 square as
       thesp_segment.mag.
     - Corners are tiled from segment tiles and the corner cell is
       removed. The square corner is what the Mohan square coefficients
       and the kit's deck take, and a mitre would need a cell for every
       width.
     - tests/layout.test (layout-1.1, layout-2.2), doc/spiral.md
       section 2.

4 Review of the changed plan
============================

The plan was reviewed a second time after the first landing, with
short ngspice runs and one Magic extraction. The findings are listed
below with their state in this release.

.. list-table::
   :header-rows: 1
   :widths: 4 14 8 30 24 20

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 9
     - The plain MOS model has no channel loss
     - high
     - The quasi-static sg13_lv_nmos shows varactor Q of 205 to 847 at
       5 GHz and slow_hot where the RF form (rfmode=1) shows 4.9 to 38,
       so tank Q and swing read high.
     - The varactor is characterised and simulated as the kit's RF MOS
       device, one instance per finger.
     - benches/varactor.sp shows both forms side by side at three
       corners: the 8 by 0.13 um finger has Q 25.6 to 28.3 in the RF form
       against 152 to 167 in the plain form, and the 8 by 0.45 um
       thick-oxide finger 11.1 to 11.7 against 23 to 26. The bank is
       drawn in the RF form, one instance per finger
       (vco/varactor.spice), and the tank and osc benches run on it.
   * - 10
     - The spiral family at the grid's edges cannot pass signoff
     - medium
     - A parallel-plate shunt branch on a 2 um track holds about a third
       of Magic's capacitance on plain parallel lines. Part turns read
       d = 0 in the kit's deck, and w = 30 um with 8 turns exceeds
       GFil.i.
     - Whole turns and an IND side of at most 400 um are rules of
       ``::thesp::params::signable``. The capacitance is mended in the
       model, with a fringe strip along the coil's outline, and needs no
       least-width rule. Inside IND the pex failure did not occur, see
       3.6.
     - Full signoff run: drc, lvs and pex pass on the eight family
       cells of doc/spiral.md section 5. tests/params.test
       (params-5.1 to 5.7), tests/model.test (model-4.0 to 4.1.2),
       tests/family.test.
   * - 11
     - The wiring resistance is counted twice after layout
     - low
     - Magic extracts the DC resistance of the leads and VDD link, and
       the plan also added it to the pi model, about 6.7 % more series
       loss.
     - The pi model takes the wiring's inductance and only its
       skin-effect excess over the DC resistance.
     - Replaced by the fix of finding 16 (section 5): the top cell's
       wiring is extracted for capacitance only, and the model keeps
       the wires' whole 5 GHz resistance, planned or drawn.
   * - 12
     - The band row as worded can never pass
     - low
     - Taking the worst over all tuning points of
       min(4800 - f, f - 5200) is at most -200 MHz.
     - cover_mhz is min(4800 - lowest fmin, highest fmax - 5200) over
       all points.
     - benches/osc_post.tcl, tests/osc.test (osc-3.3, 3.4: the cover
       figure set by fmin and by fmax, each in both orders).

5 Review of the layout plan
===========================

The plan gained the floorplan, the corner rows of the lock, a start-up
bench of its own and a measured CI budget, and was reviewed against the
landed schematic. The findings that this release covers are listed
below. Findings 13, 16 and 17 concern the layout, and are covered
with the core's layout and the top cell.

.. list-table::
   :header-rows: 1
   :widths: 4 14 8 30 24 20

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 14
     - The corner rows for swing and core current were missing from
       the lock
     - high
     - signoff runs a row with mismatch samples at tt alone, so swing
       and core_current were never judged at slow_hot or fast_cold,
       where the swing is 0.70 of tt.
     - The lock holds swing_corners and core_current_corners, the same
       figures and limits without samples at every corner.
     - signoff/vco.limits.toml copied from the lock (``signoff lock``
       passes). The full run of .ci/run lists both rows in values.csv
       at tt, slow_hot and fast_cold: swing_corners 896.7, 629.1 and
       1240.1 mVpp, core_current_corners 0.9836, 0.9397 and 1.0392 mA.
       The two 'tool:' rows and their stand-ins vco-2.5 and vco-2.6 are
       gone.
   * - 15
     - The fault line of the budget had no room for the extracted
       netlist
     - high
     - tail_starve failed the sampled swing row, eight runs one after
       another on one core, most of the 12 min of the fault line.
     - tail_starve names swing_corners, three runs.
     - The faults item of the full run (tail_starve caught on
       swing_corners) and the CI time of each check, given with each
       release.
   * - 13
     - The circuit faults stop being caught once the VCO has a layout
     - high
     - varactor_band patched only the netlist generator and
       tail_starve only vco/vco_core.spice, so after layout every run
       of their rows would simulate a netlist that no longer matches
       the schematic, an error and no catch.
     - vco/sizes.txt is the one source of both views.
       tools/vco_netlist.tcl writes the netlists and layout/vco_core.py
       draws the core from it, and both faults patch that file and
       rebuild with ``make vco``.
     - tests/varactor.test varactor-5.8 and tests/core.test core-1.2 and
       core-1.3 (one edit of the sizes file moves the netlist and the
       layout). ``make vco`` also redraws the top cell, rewrites
       vco/wires.txt and composes the extracted netlist again, which
       the rows simulate, and the faults item of the full run catches
       both faults on it (doc/vco.rst section 9).
   * - 16
     - After layout the wires' DC resistance is lost or fixed at its
       typical value
     - medium
     - Magic may write no resistance for a top cell without devices,
       and where it does, one number at 27 C and typical sheet
       resistance, 0.072 ohm a side less loss than the model at
       slow_hot.
     - The wires' whole 5 GHz resistance stays in the pi model as the
       rsh_tm2 expression, drawn or planned, and the top cell's wiring
       is extracted for capacitance only.
     - tests/wires.test wires-2.4 and 2.5 (the drawn wires add their
       whole R once), wires-3.4 and wires-3.8 (the drawn share at each
       locked corner's rsh_tm2 against the skin-depth hand figure),
       wires-6.4 (the same for the drawn loop in the model that the VCO
       simulates), and tests/top.test top-3.1 (no resistor of the top
       cell on OUTP, OUTN or VDD in the composed netlist).
   * - 17
     - The tank wiring inside the core has no inductance in any
       netlist
     - medium
     - The tank current runs on from the lead ends through the
       coupling MIMs and banks and across the VTUNE strap, and the
       core's extraction holds R and C only.
     - The banks and the fixed MIM sit at the lead ends, and
       vco/wires.txt lists the drop to each bank and the VTUNE strap
       between them (doc/vco.rst section 4.2), so the Greenhouse sum
       covers the loop inside the core.
     - tests/wires.test wires-6.1 (one drawn lead against Grover's
       straight bar), wires-6.2 (the drawn loop is closed and holds
       the core's segments) and wires-6.3 (the drawn loop against the
       first plan's 246.3 pH), tests/greenhouse.test greenhouse-4.5 and
       4.6 (the collinear leads), and the loop table of doc/vco.rst
       section 4.2. layout/vco.py writes vco/wires.txt from the drawn
       shapes.

6 Review of the VCO on the schematic
====================================

The VCO on the schematic and the geometry check were reviewed before
the layout. The points are listed below with the tests and runs that
cover them, followed by two findings of the new startup bench.

.. list-table::
   :header-rows: 1
   :widths: 4 14 8 30 24 20

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 6.1
     - Corner rows of swing and core current
     - high
     - As finding 14.
     - As finding 14.
     - As finding 14. tests/vco.test keeps only the hand comparisons
       (vco-1.1 to 1.6) and the reads of the locked file (vco-2.1 to
       2.3).
   * - 6.2
     - Start-up read from the seeded operating point
     - medium
     - The row is specified from a supply step, and the osc bench read
       4.3 to 6.1 ns from a seed with the supply on, where the step
       bench read 6.8 to 10.4 ns.
     - The lock reads the row from startup.startup_ns. The startup
       bench runs a supply step and, at the same point, a settled run
       from the operating point, and counts to 90 % of the settled
       amplitude (doc/vco.rst section 5.7).
     - benches/startup.sp and startup_post.tcl, tests/startup.test
       (startup-1.1 to 1.6 against the analytic growth, 2.1 and 2.2 at
       89.9 % and 90.1 % of the settled amplitude, 2.3 to 2.6 invalid
       runs, 3.1 and 3.2 the worst in both orders, 4.1 to 4.8 missing
       and garbled files). The full run reads the row at every corner.
   * - 6.3
     - A widened outer turn passes the geometry check
     - medium
     - A track of tank_1n0 widened outward by 1 um over 40 um on the
       outer top side passed at 20, 65 and 80 % along the side.
     - The check erodes TopMetal2 inside IND by just over half the
       width plus a quarter grid step, and any remainder is a widened
       track.
     - checks/geometry.py, tests/geometry_check.test (7.0 to 7.7 on
       copies of the drawn tank_1n0, 8.1 to 8.9 on hand-drawn
       spirals), doc/spiral.md section 7. A widening shorter along the
       track than w + 0.5 um is not caught and is a listed miss
       (geometry_check-7.7).
   * - 6.4
     - Phase noise missing from the printed list
     - low
     - The stretch row has no bench, and a row under vco:spec would be
       noted as a row under which nothing fails.
     - thesp:phase_noise stands in signoff/pending until the pnoise
       bench exists.
     - signoff/pending, printed by .ci/run.
   * - 6.5
     - Start-up from a supply step is unmet at VTUNE 0.4 V
     - high
     - The step kicks the varactor gates about 0.2 V above VB, and they
       settle over 0.5 us. At VTUNE 0.4 V the step run's swing is 78
       to 84 % of the settled swing at 62 ns, so 90 % is not reached
       within 50 ns.
     - Not fixed. A switch that ties the gates to a stiff copy of VB
       for the first tens of nanoseconds after power-up is the likely
       remedy.
     - The startup row of the full run, unmet and listed in
       signoff/pending (doc/vco.rst section 5.7).
   * - 6.6
     - Gate oxide over 1.2 V after power-up
     - high
     - The same kick puts the thin-oxide varactors at 1.71 to 1.90 V
       at VTUNE 0 after a supply step, until the gates settle. The osc
       bench starts with the gates at VB and reads 1.146 V at most.
     - Not fixed. The remedy of 6.5 also serves this.
     - vox_peak_v of the startup bench, printed by the full run (doc/vco.rst
       section 5.7). No row of the specification holds it.

7 Review of the layout landing and the next release's plan
==========================================================

The circuit and floorplan as laid out, the power-up assist, the CI
budget after extraction, the output buffer and the LNA load were
reviewed against the locked rows before the next release's blocks were
designed. The findings are listed below with their state in this
release.

.. list-table::
   :header-rows: 1
   :widths: 4 14 8 30 24 20

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 22
     - A startup bench that reads its reference from its own step run
       cannot catch assist_dead
     - high
     - With the assist dead the gates relax over about 0.5 us, and at
       VTUNE 0.4 V the step run's envelope moves about 0.2 % over its
       last 20 cycles while it is still 20 % under the settled swing.
       Read against its own end, it passes 90 % near 10 ns.
     - The startup bench keeps its run from the operating point as the
       reference amplitude.
     - benches/startup.sp and startup_post.tcl count to 90 % of the
       settled run's amplitude, and tests/startup.test startup-1.2
       (a step run 7.5 % low) and startup-2.1 to 2.6 hold it. The
       assist and assist_dead come with their own issue, and the
       startup row stays unmet in signoff/pending until then.
   * - 23
     - The locked pending list had no row that the LNA's configuration
       can use
     - high
     - signoff matches pending keys by the configuration's name, so an
       unbuilt LNA configuration would fail with nothing open.
     - The locked pending list holds lna:drc, lna:lvs, lna:pex,
       lna:spec and lna:faults.
     - The lock of this release (signoff/lna.limits.toml and the
       locked pending list, ``signoff lock`` passes). The LNA's own
       configuration comes with its issue.
   * - 24
     - The first next-release budget overran 60 minutes on two cores
     - high
     - From the measured rates the next release needed 62 min with no
       margin and 65 to 70 min with signoff's scheduling.
     - The records and the order of the points are the levers: a seed
       near the amplitude and a shorter osc record, the mismatch
       samples at the ends of the tuning range, and benches that run
       the likeliest failing point first and stop at a failing value.
     - Section 8 of this table, doc/vco.rst sections 8.5 and 8.7 (the
       time of each bench, fault and check on two cores).
   * - 25
     - The LNA's peak window cannot absorb the spiral's inductance
       error
     - medium
     - A fixed load peaks 135 to 280 MHz higher with L at the
       Greenhouse or FEM value than with Mohan's, against a window of
       400 MHz of which the corners take about 316.
     - The LNA's benches run outside CI with L at the Greenhouse value
       and 10 % below Mohan before the MIM is chosen.
     - Not built: the LNA load comes with its own issue
       (next:lna_load and lna:* in signoff/pending).
   * - 26
     - A pulse timed by RC alone gives no help on slow supply ramps
     - medium
     - A linear ramp leaves (tau/T)(1 - e^(-T/tau)) of the step's kick
       on the gates, 91 % for 100 ns and 43 % for 1 us, while an RC
       pulse rises with the supply.
     - The assist's pulse is held until VDD passes about 1.0 V and then
       timed.
     - Not built: the power-up assist comes with its own issue, and
       vco:spec:startup stays in signoff/pending.

8 Review of the VCO layout
==========================

The laid-out VCO was run on a clean clone with an empty HOME on two
cores, tried on a fresh machine, and measured for the osc bench's cost
and the extraction's omissions. Each point is listed below with the
test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 14 8 30 24 20

   * - No.
     - Point
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 8.0
     - The lock changed for the buffer and the LNA
     - high
     - vco.limits.toml gained buffer_swing, buffer_current and pulling,
       and lna.limits.toml is new.
     - The lock is copied in a commit of its own, and the buffer's
       three rows stand in signoff/pending.
     - ``signoff lock`` passes; .ci/run prints the pending rows.
   * - 8.1
     - CI took 48 to 55 min on two cores, against 38 min for the
       present checks
     - high
     - The 180 varactor fingers carry about 7700 of 8434 equations, so
       no solver option cuts an osc run by 2x with the figures kept.
     - The osc bench seeds near its amplitude and runs 16 ns a point,
       the mismatch samples run VTUNE 0 and 1.2 V only, and the osc and
       startup benches run the likeliest failing point first and stop
       at a failing value.
     - doc/vco.rst section 8.5 (the new bench beside the old at every
       corner and point, within 0.1 MHz and 0.03 %), section 8.7 (CI in
       24.5 min on two cores, spec 1020 s against 2195 s), section 9
       (both circuit faults caught at their first failing points),
       tests/osc.test osc-5.1 to 5.5 (a planted
       decaying oscillation and the tuning rule), osc-6.1 to 6.23 (the
       early stop, each bound with a point on either side, both orders,
       missing and garbled limits) and osc-7.1 to 7.5 (sample runs),
       tests/startup.test startup-5.1 to 5.7.
   * - 8.2
     - A fresh machine's make stopped at once
     - high
     - With nothing exported, thesp stopped on PDK_ROOT and the geometry
       check on PYTHON_EXE, and ``make test`` failed 82 cases.
     - The Makefile takes the defaults of .ci/run and exports them,
       .ci/run builds with both unset, and make deletes a target whose
       recipe failed.
     - .ci/run (``make all`` and ``make test`` with PDK_ROOT and
       PYTHON_EXE unset), README section 2.1 (the times of ``make`` and
       ``make test`` on a fresh clone with ``env -i``).
   * - 8.3
     - thesp reported files that it did not write
     - medium
     - An output path that is a folder gave "wrote" and a .tmpPID file,
       a NAME.gds folder was deleted, a failed marker step left a GDS
       without markers, -f 2400M and -f 5meg were refused with words
       that did not say what was read, and the footprint's meaning was
       not written.
     - Each command checks its output paths before it writes, a layout
       is moved into place only after its marker step, each unit
       message gives the value read, and the help and README say what
       the footprint bounds.
     - tests/output.test output-1.size to output-5.3 (an output folder
       for each command, a NAME.gds, NAME.mag and NAME.markers folder, a
       wrong and a silent PYTHON_EXE, the unit messages on either side
       of 10 MHz and 10 mm, the help and the winner's IND region), each
       with a check that nothing outside the output was written or
       removed; tests/command.test command-3.1 to 3.5.1 and
       tests/params.test params-3.7 to 3.9 (a freq of 2400M in a
       parameter file).
   * - 8.4
     - The extraction leaves out the HBT wiring's resistance and the
       lead-to-core coupling
     - low
     - Magic extracts no resistance in the wires to an npn13G2, and
       the composition has no lead-to-core capacitance and counts the
       TopMetal2 fringe at the core's edge twice.
     - Both are estimated and written into the datasheet. The
       composition is not changed.
     - doc/vco.rst section 8.2 (the hand resistance of the HBT wiring
       and an osc and tank run at slow_hot with it added), tests for
       tools/hbt_wiring.tcl in tests/hbt_wiring.test.
   * - 8.5
     - The datasheet set no load on OUTP and OUTN
     - medium
     - Capacitance on the tank nodes lowers fmax, and the unloaded
       benches cannot show it.
     - The port table says every figure is unloaded.
     - doc/vco.rst section 1.
