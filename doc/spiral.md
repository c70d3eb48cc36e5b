# Thesp square spiral cell

## 1 Cell

A Thesp spiral is a square TopMetal2 coil whose inner end leaves through a TopMetal1 underpass, drawn by `thesp layout` from a parameter file (n, w, s, din). The cell carries the kit's inductor markers, so the kit's KLayout LVS deck extracts it as one inductor2, and it is modelled by the lumped pi subcircuit that `thesp pi` writes. The ports are listed below.

| Port | Layer | Function |
|---|---|---|
| LA | TopMetal2 | outer end, lead through the bottom edge of IND |
| LB | TopMetal2 | inner end, brought out under the turns by the underpass |
| VSS | Metal1 | substrate, through a 2 um pSD tie beside the LB lead |

## 2 Leaf cells and tiling

The spiral is tiled from the hand-drawn leaf cells below. Every turn, corner, lead and landing is an array of one cell, placed from the same segment list that gives the model its length.

| Cell | Tile | Contents |
|---|---|---|
| thesp_segment | 0.5 x 0.5 um | TopMetal2, for straight pieces, corners and leads |
| thesp_underpass | 0.5 x 0.5 um | TopMetal1 |
| thesp_via | 2.0 x 2.0 um | one 0.9 um TopVia2 with its TopMetal1 and TopMetal2, 1.1 um apart in an array |
| thesp_tie | 2.0 x 2.0 um | pSD Activ, contacts and Metal1 for VSS |

Corners are tiled from segment tiles, because the square corner is the shape that the Mohan square coefficients and the kit's LVS deck assume, while a 45-degree mitre would need a corner cell for every track width and change L and R by less than the model's own uncertainty. The earlier corner cell was the same 0.5 um TopMetal2 square as the segment cell and has been removed.

## 3 Edges of sign-off

Not every spiral on the drawing grid (n in quarter turns from 1.5 to 8, w and s on 0.5 um) can be signed off. `::thesp::params::signable` holds the rules below. `thesp pi` and `thesp layout` refuse a spiral that breaks one before anything is written, and the sizer keeps only spirals that pass (section 6).

| Rule | Reason | Test just past it |
|---|---|---|
| whole turns only | A part turn brings LA out through a second side of the core, and the kit's LVS deck then reads d = 0. | params-5.2 (n = 2.25), params-5.3 (n = 7.75) |
| larger side of IND at most 400 um | Magic writes the GatPoly no-fill layer over IND, and GFil.i flags that layer where its bounding box is larger than 400 um on a side. | params-5.5 (din 234.5 um, IND 368.5 x 400.5 um), params-5.9 and 5.11 (the wider and the taller side 400.5 um) |

The reader's own limits (TM2.a, TM2.b, s at most 3w, the quarter-turn and 0.5 um grids) stand before these.

Design review finding 10 expected narrow tracks with 2 or 3 turns to fail pex, because parallel plates hold about a third of what Magic finds on 2 um lines. Thesp answers it with a fringe term in the model (section 4) and no least-width rule, because the missing capacitance is a fault of the model at every width and not an edge of the grid. Inside IND the failure did not occur. Under the TopMetal2 no-fill layer (134/23) that Magic writes over IND, Magic's extraction keeps the area term alone (4.2 fF on ind_w2_n2), and a `signoff run --only pex` of the whole family on parallel-plate netlists, before the fringe term was added, passed every cell (ind_w2_n2 at 7.0 fF against 4.2 fF).

## 4 Capacitance to the substrate

The oxide and substrate branches share one coupling area, made of the tracks themselves (l w) and a fringe strip along the coil's outer and inner outline. The strip is 1.40 (t/h)^0.222 h wide at each edge, the edge term of Sakurai and Tamaru, "Simple formulas for two- and three-dimensional capacitances". With TopMetal2 3.0 um thick and 10.83 um over the substrate, this is 11.40 um. Edges between turns face a neighbour only s away and are left out. Rsi and Csi take the same area, so Rsi Csi stays equal to the relaxation time rho_sub eps_si.

The table below compares Thesp's Cox with Magic's extraction of the drawn cell. It comes from a probe that took the TopMetal2 no-fill layer off the flattened GDS and ran signoff's extraction script on it in Magic with the kit's rc file. Magic's figure also holds the leads and the tie.

| Cell | Parallel plates (fF) | Thesp Cox (fF) | Magic, no-fill layer removed (fF) |
|---|---|---|---|
| ind_w2_n2 | 3.34 | 22.54 | 22.8 |
| ind_w2_n8 | 18.3 | 44.5 | 59.0 |
| ind_w7_n3 | 22.6 | 47.3 | 52.2 |
| tank_1n0 | 128.6 | 178.6 | 200.3 |

At 2 um the fringe holds most of the capacitance. The model still reads 10 to 25 % below Magic on the cells with many turns or wide tracks, where the edges between turns and the leads carry fringe that the strip leaves out.

## 5 Family

The spirals below are built by `make` beside the tank spiral and listed as cells in signoff/vco.toml, each with its parameter file and schematic in tests/cases/ and its extracted netlist from `thesp pi`. The tank spiral itself is sized by `thesp size` (section 6), and its schematic is vco/tank_1n0.spice. Together they reach the narrowest and widest track, the least and the widest spacing, the fewest and most whole turns, an odd track width and the largest IND region. L, Q and the resonance are from `thesp pi` at 5 GHz, Q at 50 ohm-cm and at 37.5 ohm-cm, the resistivity of lowest Q.

| Cell | n | w (um) | s (um) | din (um) | L (nH) | Q, 50 ohm-cm | Q, 37.5 ohm-cm | 1/(2 pi sqrt(LC)) (GHz) | IND (um) |
|---|---|---|---|---|---|---|---|---|---|
| tank_1n0 | 2 | 30 | 2 | 108.5 | 0.991 | 17.12 | 16.21 | 16.0 | 242.5 x 274.5 |
| ind_w2_n2 | 2 | 2 | 2 | 60 | 0.662 | 2.12 | 2.11 | 58.1 | 82 x 86 |
| ind_w2_n3 | 3 | 2 | 2 | 60 | 1.358 | 2.94 | 2.93 | 38.0 | 90 x 94 |
| ind_w2_n8 | 8 | 2 | 2 | 60 | 8.736 | 4.78 | 4.58 | 11.3 | 130 x 134 |
| ind_w7_n3 | 3 | 7 | 2 | 60 | 1.230 | 8.22 | 8.14 | 28.8 | 120 x 129 |
| ind_w30_n3 | 3 | 30 | 2 | 40 | 1.224 | 15.79 | 14.74 | 13.3 | 238 x 270 |
| ind_w30_d234 | 2 | 30 | 2 | 234 | 2.205 | 9.90 | 8.56 | 8.3 | 368 x 400 |
| ind_w4_s12 | 2 | 4 | 12 | 60 | 0.553 | 3.28 | 3.28 | 53.8 | 110 x 126 |

ind_w30_d234 is sized for 3 GHz, since its resonance lies below twice 5 GHz. Every other cell resonates above 10 GHz.

In the full `signoff run signoff/vco.toml` of this release (tank_1n0 as sized, din 108.5 um) every family cell passed drc, lvs (through the kit's KLayout deck, for its inductor2) and pex. The capacitance that pex found in each extracted netlist is given below beside Magic's figure for the same layout, read from the run's flat.spice of each cell.

| Cell | Thesp netlist (fF) | Magic (fF) | Ratio |
|---|---|---|---|
| tank_1n0 | 372.0 | 149.8 | 2.48 |
| ind_w2_n2 | 47.4 | 4.2 | 11.4 |
| ind_w2_n3 | 54.0 | 6.4 | 8.4 |
| ind_w2_n8 | 93.5 | 19.8 | 4.7 |
| ind_w7_n3 | 99.4 | 25.6 | 3.9 |
| ind_w30_n3 | 398.7 | 175.9 | 2.3 |
| ind_w30_d234 | 650.5 | 247.1 | 2.6 |
| ind_w4_s12 | 65.6 | 10.2 | 6.5 |

The netlist figure is the sum of Cox/2, Csi and their twins at both ports, as pex adds them. One signoff configuration includes one pi model for inductor2, the tank spiral's, so the family cells are judged on layout and netlists and are simulated by no bench.

## 6 Sizing

`thesp size` searches every drawable spiral for a target inductance, frequency and footprint and returns the one of highest Q at the design frequency. The grid is that of the leaf cells: w from 2 to 30 um in 1 um steps, s from 2 um to 3w in 0.5 um steps, and n in quarter turns from 1.5 to 8, of which only whole turns pass the edges of section 3. For each n, w and s, din is solved for the target by secant steps kept inside a bracket and rounded to the 0.5 um grid. Every grid din whose L lies within 1 % of the target is then evaluated, because Q is not highest where L meets the target exactly. A spiral is kept when its larger drawn outer axis fits the footprint, its IND region fits the 400 um of GFil.i and 1/(2 pi sqrt(L C)) is at least twice the design frequency. Ties in Q (within 1e-9) go to the smaller drawn area and then to fewer turns. The second objective (`-objective area -q Q`) returns the smallest area whose Q reaches Q at the substrate resistivity of lowest Q over the process range, because the VCO's tank Q row must hold at every corner. Thesp evaluates Q at 37.5, 50 and 62.5 ohm-cm for each candidate and holds the least against the floor, and the table prints it as Qlow beside the typical Q.

For 1 nH at 5 GHz in 250 um, `thesp size -objective area -q 15` returns n 3, w 24 um, s 2 um, din 32.5 um (dout 184.5 um, L 0.9923 nH), with Q 15.01 at 37.5 ohm-cm and 15.56 at 50 ohm-cm. The floor held at typical resistivity alone would have returned n 3, w 22 um, din 35.5 um, whose Q is 15.11 at 50 ohm-cm but 14.63 at 37.5 ohm-cm (sizer-5.5). The extra resistivities raise the count of network evaluations of that search from 7 520 to 30 080.

The search runs in closed form. The drawn length, outline, underpass and IND region of a whole-turn spiral are sums over the segment list, written out once in ::thesp::sizer::shape and held equal to the segment list in sizer-1.1, and the elements and Q equal those of ::thesp::model::evaluate to 1e-12 (sizer-1.3).

### 6.1 Tank spiral

`make` runs `thesp size -L 1n -f 5G -footprint 250u -name tank_1n0` and builds the tank spiral from the file it writes. The five best spirals of that search are listed below at the typical process (50 ohm-cm), with the LC resonance 1/(2 pi sqrt(L C)), C = C0 + Cox/2, beside the first zero of Im(Y11).

| n | w (um) | s (um) | din (um) | dout (um) | L (nH) | R (ohm) | Q | LC resonance (GHz) | Im(Y11) zero (GHz) |
|---|---|---|---|---|---|---|---|---|---|
| 2 | 30 | 2 | 108.5 | 232.5 | 0.9914 | 1.340 | 17.12 | 16.02 | 21.04 |
| 2 | 30 | 2 | 109 | 233 | 0.9958 | 1.344 | 17.10 | 15.96 | 20.97 |
| 2 | 30 | 2 | 109.5 | 233.5 | 1.0001 | 1.348 | 17.09 | 15.90 | 20.89 |
| 2 | 30 | 2 | 110 | 234 | 1.0045 | 1.351 | 17.08 | 15.85 | 20.82 |
| 2 | 30 | 2.5 | 108.5 | 233.5 | 0.9918 | 1.345 | 17.06 | 15.99 | 21.01 |

The winner sits at the widest track of the grid and at the low end of the 1 % window, 0.86 % below 1 nH. Q falls by 0.2 % across the window, so the VCO's tuning plan must take L as 0.991 nH and not as the target. At 37.5 ohm-cm, the resistivity of lowest Q, the winner has Q 16.21, and its extracted netlist carries the shunt branch at that resistivity. The Q of the earlier hand-sized spiral (din 110 um, now the test case hand_1n0) is 17.08.

`make` also writes build/thesp/tank_1n0_q.png, the tank spiral's Q against frequency from 0.1 to 25 GHz (`thesp sweep`, plotted by gnuplot). It shows Q with R taken at each frequency at the three resistivities, and the pi subcircuit as written, whose R holds at 5 GHz only. At 50 ohm-cm the peak is Q 17.26 at 5.7 GHz (0.1 GHz steps).

### 6.2 Search cost

The figures below are from one run of benches/sizer_benchmark.tcl on one core of the build machine. The ngspice time is the mean of five batch runs of a one-point AC analysis of the winner's written subcircuit, against 2000 calls of the closed form.

| Figure | Value |
|---|---|
| combinations of n, w and s | 18 879 |
| L evaluations | 40 177 |
| network evaluations | 7 520 |
| search time | 1.46 s |
| closed form per spiral | 63 us |
| ngspice per spiral, wall time | 9.6 ms |
| ngspice per spiral, analysis time reported by ngspice | 0.21 ms |
| ratio, wall time | 151 |
| ratio, analysis time | 3.3 |
| Q at 5 GHz, closed form and ngspice | 17.118 and 17.118 |

Most of ngspice's time per spiral is start-up, so the search would take about 73 s with one ngspice run per network evaluation. sizer-4.9 bounds the count at 100 000. The plan expected about a million evaluations, and the bracket test that skips a combination before any secant step is what keeps the count lower. Other runs of the same search took 0.9 to 1.3 s.

### 6.3 Checks of the model

The closed form and the written subcircuit agree in ngspice AC on the sized spiral within 0.5 % on Q at 1, 5 and 10 GHz (sizer-8.1 to 8.3) and within 0.2 % on the first zero of Im(Y11), read by linear interpolation of a 601-point sweep (sizer-8.4). The bisection of that zero is also held to 1/(2 pi sqrt(L C0)) on a plain LC (sizer-9.1).

The Mohan inductance is compared with a Greenhouse partial-inductance sum over the same segment list ("Design of planar rectangular microelectronic inductors", H. M. Greenhouse), with self terms of bars w wide and t thick and the exact mutual of parallel filaments at the tracks' geometric mean distance. The five spirals of tests/greenhouse.test give the figures below.

| n | w (um) | s (um) | din (um) | Mohan (nH) | Greenhouse (nH) | Difference |
|---|---|---|---|---|---|---|
| 2 | 30 | 2 | 110 | 1.0045 | 0.9518 | -5.3 % |
| 2 | 2 | 2 | 60 | 0.6621 | 0.5672 | -14.3 % |
| 3 | 7 | 2 | 60 | 1.2304 | 1.1416 | -7.2 % |
| 8 | 2 | 2 | 60 | 8.7357 | 8.2248 | -5.9 % |
| 3 | 30 | 2 | 40 | 1.2244 | 1.1652 | -4.8 % |

The 2 um, two-turn spiral misses the 10 % bound and stands as a listed miss. It still runs in every test run, and its figure and limit are printed under "Listed misses" at the end of the test output and of .ci/run, without failing CI. Greenhouse's self term counts the 3 um thickness of TopMetal2, which the current-sheet expression leaves out, and on 2 um tracks that thickness is larger than the width. With t set to zero the same sums fall within 3 % of Mohan on all five (greenhouse-5.6). Which of the two is nearer the silicon is open until a measured or field-solved spiral is at hand.

The network itself is checked on the fitted structures of "Fabrication and characterisation of inductors on silicon" (section 5, tables 1 and 2), whose report doc/paper_check.rst is written by `make`. Each structure is computed in closed form and in an ngspice AC deck that `thesp paper` writes, in both readings of the paper's shunt branches (tests/paper.test). The series reading, which is the topology of Thesp's own shunt branch, reproduces the paper's Q. The paper's fr lies near the frequency of peak Q and not at a resonance of its network.

## 7 Geometry check

checks/geometry.py holds a drawn spiral to its parameter file. `make` runs it on every spiral that it draws and keeps the report as build/layout/NAME.geometry only when the check passes. It reads the flattened GDS with KLayout and works on the shapes inside IND.

The check first looks at how the coil is joined. A correct spiral has exactly two TopMetal2 polygons inside IND (the coil with its LA lead, and the LB landing with its lead), neither with a hole, one TopMetal1 underpass and exactly two TopVia2 clusters, one in the w by w square at each end of the underpass, each under TopMetal2. The defects below are reported by name.

| Drawn defect | Seen as | Reported as |
|---|---|---|
| TopMetal2 across the gap between two turns | a hole in the coil polygon | shorted turn |
| TopMetal2 from the outer turn to the LB landing | one TopMetal2 polygon | shorted inductor |
| TopVia2 anywhere but the ends of the underpass | a third cluster, or one that leaves an end square | shorted turn through the underpass |
| a turn cut through | three or more TopMetal2 polygons | open spiral |

It then measures the coil. The centre of the opening is found as the gap between metal, horizontal and vertical through the same point, whose lesser side is largest. The channel between turns is only s wide one way, and the gaps beside the leads open below the coil, so neither is taken. Rays from the centre to the four sides cross every track once. The crossings give the turns in quarters (tracks per side) and the width of every segment, the gaps between crossings give every spacing, and the first and last crossings give din and dout on each axis. KLayout width and space checks over the whole TopMetal2 inside IND add any place narrower than w or closer than s by half a grid step or more, which the rays may pass by.

A track drawn wider than w is found by erosion. TopMetal2 inside IND is eroded by a square whose half side is (w + 0.5 um) / 2 less one database unit, 2.749 um at w 5 um and 15.249 um at w 30 um. Every track, lead and landing of a correct spiral is w across, and the corner where two tracks meet holds no square wider than w, so nothing is left. The TopVia2 arrays lie inside the w by w landings and add no TopMetal2. A stretch of track that is wider than w by an amount a over a length l leaves a piece a - 0.498 um across and l - w - 0.498 um long, and the largest piece is reported by the size and centre of its bounding box. A widening of one grid step that runs longer than w + 0.498 um is therefore caught wherever it lies, whether or not a ray crosses it.

Each measure is compared with the value that the parameter file implies, and the worst value of each kind is printed with its difference. The limits are given below.

| Measure | Passes when |
|---|---|
| turns, and tracks on each side | equal to n and to the tracks that n quarter turns lay on each side |
| width, spacing | the worst value differs from w or s by less than one grid step (0.5 um) |
| din and dout, each axis | differs by less than one grid step from din and from din + (tracks on both sides) w + (tracks - 2) s |
| widening | nothing is left after the erosion |

The check exits with 1 on any mismatch or defect and with 2 when the GDS, its IND region, its TopMetal2 or the parameter file cannot be read. tests/cases/geometry_spiral.py draws spirals rectangle by rectangle, apart from Thesp's own geometry, and tests/geometry_check.test holds the check to them. On n 3, w 5 um, s 2.5 um, din 40 um it measures 3 tracks a side, 5.000 um, 2.500 um, din 40.000 um and dout 80.000 um on both axes, as constructed, and on a 2.25-turn spiral dout 65 and 72.5 um. A track narrowed by 0.49 um passes and one narrowed by 0.5 um fails on width and spacing. A 1 by 20 um widening on the outer top side of that spiral leaves 14.502 x 0.502 um centred at (-6, 58) um, a widening of 0.498 um leaves nothing and one of 0.499 um leaves a sliver 0.001 um across. On the tank spiral, boxes of 1 by 40 um on the outside of the outer turn's top side at 20, 35, 50, 65 and 80 % of its length each leave 9.502 x 0.502 um, while the rays see only those at 35 and 50 % (on width and dout). The erosion was run on every spiral that `make` draws, on every hand-drawn spiral of the tests and on spirals tiled by `thesp layout` (s 2 um, din 60 um) at every track width on the grid from 2 to 30 um with 2 and 3 turns and up to 17.5 um with 8 turns (wider ones break the IND limit), and left nothing on any correctly drawn one.

The check has two known blind spots. A widening shorter along the track than twice the erosion (w + 0.498 um) erodes away with the track, and it is caught only where a ray crosses it or where it narrows a gap. A 1 by 20 um box on the tank spiral's outer top side at 20 % passes for this reason and stands as the listed miss geometry_check-7.7. The turn count rests on the opening being the gap of highest score. The channel and the slot at the inner end score at most s, and the reader takes din of at least w + s, so the opening wins on every readable spiral, but a drawing far from its parameters may be measured from the wrong gap. It then fails on din and turns.
