# Thesp

Thesp sizes square spiral inductors on the TopMetal2 layer of IHP SG13G2 and builds them in Magic. It computes the spiral's inductance from the Mohan current-sheet expression and its losses from the lumped pi model of "Fabrication and characterisation of inductors on silicon", writes that model as an ngspice subcircuit, and tiles the layout from hand-drawn leaf cells. Thesp is a Tcl package that runs in tclsh for modelling and inside Magic for layout. It is proved on a 5 GHz LC VCO, whose specification is signed off with `signoff`.

## 1 Use

The commands below build everything and run the project's tests from the repository root.

| Command | Does |
|---|---|
| `make` | builds every netlist and layout from source under build/ |
| `make test` | runs the tcltest suites in tests/ (after `make`) |
| `make signoff` | runs `signoff run signoff/vco.toml` on what `make` built |
| `make study-core` | runs the osc, tank and startup benches on the VCO with the extracted core (build/vco/vco_study.spice) at tt, slow_hot and fast_cold into build/study/core, and the varactor bench on the bank's extraction into build/study/core_bank |
| `make study-fold` | runs the osc bench on the schematic at tt, slow_hot and fast_cold into build/study/unfolded, and on build/vco/vco_folded.spice, the schematic with each varactor bank folded into one kit device of m=90 (tools/fold_study.tcl), into build/study/fold; only study runs may use the folded form (doc/vco.rst section 8.8) |
| `make study-hbt` | writes build/vco/vco_hbt.spice, the composed netlist with the HBT pin wiring that Magic leaves out as series resistors at their slow_hot hand figures (tools/hbt_wiring.tcl), and runs the osc and tank benches at slow_hot on the composed netlist and on the copy (`-D vco_extracted=...`) into build/study/hbt_without and build/study/hbt_with (doc/vco.rst section 8.2.1) |
| `make study` | runs the varactor, tank, bias, loop and settle benches with `signoff sim` at tt, slow_hot and fast_cold into build/study/, the step bench (start-up from a supply step, 2 us a corner) into build/study/step/, the bias and osc benches at slow_hot and -40 C into build/study/cross/, the osc bench at fast_cold, 1.14 V and 125 C into build/study/cross_ff/, and the osc and tank benches with the spiral's L 5.2 % and 10 % low into build/study/l948/ and l900/ (not part of CI; the step bench alone takes over an hour a corner) |

The Thesp command sizes a spiral and then works from its parameter file.

| Command | Writes |
|---|---|
| `bin/thesp size [-L 1n] [-f 5G] [-footprint 250u] [-shape square] [-objective q\|area] [-q Q] [-name NAME] [-o DIR]` | a table of the best spirals for the target and the winner's IND region, and with -o, DIR/NAME.par of the winner; without flags it sizes the 5 GHz tank (1 nH, 250 um); -footprint bounds the outer diameter of the metal (its larger drawn outer axis), not the IND region; -q of the area objective is held at the substrate resistivity of lowest Q |
| `bin/thesp pi FILE [-o DIR] [-wires WIRES]` | DIR/NAME_pi.lib, the inductor2 pi subcircuit, and DIR/NAME_extracted.spice, the spiral cell's own extraction (default DIR build/thesp); -wires adds half of the tank wiring listed in WIRES to the series branch |
| `bin/thesp layout FILE [-o DIR]` | DIR/NAME.mag, DIR/NAME.markers and DIR/NAME.gds, tiled in Magic with the kit's inductor markers and moved into DIR once the marker script has finished (default DIR build/layout) |
| `bin/thesp sweep FILE [-o DIR]` | DIR/NAME_q.dat, Q against frequency from 0.1 to 25 GHz (default DIR build/thesp) |
| `bin/thesp paper TABLE [-o DIR] [-report FILE]` | one ngspice AC deck per structure and reading of the inductor paper's pi network under DIR, and the report of the paper check (default DIR build/paper) |

A parameter file holds one `key value` pair per line, with values in SPICE notation, where M is milli and MEG mega (`thesp size -f 2400M` reads 2.4 Hz and is refused, and `-f 2400meg` is 2.4 GHz). The keys are name, shape, n (turns, in quarter turns), w, s, din and freq, and each is required once. `make` sizes the VCO's tank spiral with `thesp size` into build/thesp/tank_1n0.par, plots its Q against frequency into build/thesp/tank_1n0_q.png, and builds its model and layout from that file. The IND region is larger than the footprint, because it keeps 5 um around the metal and takes in the LB landing one pitch (w + s) below the turns, so it is 10 um wider and w + s + 10 um taller. `thesp size -L 2n -f 3G -footprint 300u` picks n 3, w 30 um, s 2 um and din 88 um, metal of 276 um in an IND region of 286 by 318 um, and `thesp layout` draws IND to that box. Each command checks its output paths before it writes and refuses one that is a folder, and a failed `thesp layout` leaves its output folder as it was. tests/cases/hand_1n0.par is the spiral that was sized by hand before, kept as a test case. `benches/sizer_benchmark.tcl` times the default search against ngspice AC of the same subcircuit (doc/spiral.md section 6.2). `make` also writes doc/paper_check.rst, the paper check, with `thesp paper` from tests/fixtures/paper_tables.txt. That fixture holds the fitted elements of tables 1 and 2 of "Fabrication and characterisation of inductors on silicon" and is written by `tools/paper_tables.tcl REFERENCE OUTPUT` from the reference copy of the paper, which CI does not read. `make` also runs the geometry check, checks/geometry.py, on every spiral that it draws (doc/spiral.md section 7), and stops when a drawing differs from its parameter file. `thesp pi` and `thesp layout` refuse a spiral that the kit's decks cannot sign off (a part turn, or an IND region over 400 um on a side), and doc/spiral.md gives the cell, its leaf cells and these edges.

## 2 Tools

The project needs the tools below. .ci/run installs the Debian packages of those that are missing and stops with an error for those that have none.

| Tool | Use |
|---|---|
| tclsh 8.6 with tcltest | Thesp and its tests |
| Magic 8.3 | leaf cells and the spiral tiler |
| KLayout 0.30 and its Python module ($PYTHON_EXE) | kit markers on the GDS, the geometry check, the kit's DRC and LVS decks; the VCO core's layout scripts run in KLayout's batch mode (`klayout -b -r`), because the kit's PCells need KLayout's own pya |
| ngspice 45 | pi model tests and the benches |
| gnuplot (Debian gnuplot-nox) | the Q-against-frequency plot of the tank spiral |
| IHP SG13G2 open PDK under $PDK_ROOT | technology, device models and rule decks |
| signoff | sign-off of the VCO specification |

`signoff` is a tool that the project needs and does not build. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which lists what is not met or not built yet.

### 2.1 Set-up

Two environment variables locate the kit and the Python that holds KLayout's module. The Makefile gives each the default below when it is not set and exports both to every recipe, so thesp, the geometry check, the layout scripts and the tests all read the same values. A value set by the user wins.

| Variable | Default | Holds |
|---|---|---|
| PDK_ROOT | /opt/pdk | the folder that contains ihp-sg13g2 |
| PYTHON_EXE | /opt/eda/bin/python3 | a Python 3 with the klayout module |

With the tools of the table above installed, a fresh clone needs no other set-up. In .ci/run both commands run with the two variables unset, so that these defaults are the ones tested. The times below were measured on this machine in a fresh clone, with nothing exported but PATH and HOME (`env -i HOME=$(mktemp -d) PATH=/usr/local/bin:/usr/bin:/bin`), each command run without -j (one job at a time) and pinned to two cores with `taskset`, at commit c4c7958.

| Command | Time | Result |
|---|---|---|
| `make` | 25 s | exit status 0, every committed file that it rewrites left unchanged |
| `make test` | 222 s | exit status 0, '852 passed, 0 failed, 0 skipped' after the Total line of tcltest |

When a recipe fails, make deletes the files that it had written, so that the next `make` writes them again. This holds for the committed files that `make` rewrites too (vco/varactor.spice, vco/vco_core.spice, vco/wires.txt, doc/vco_top.png and doc/paper_check.rst).

## 3 Sign-off

signoff/vco.limits.toml and the starting pending list are copies of the locked specification. They are refreshed with `rsync -rl --exclude pending ../shared/lock/ .`, and `signoff lock` compares them. signoff/vco.toml includes the limits and names the cells, their schematics, the project's own extracted netlists and the spiral models.

The spiral cell tank_1n0 and a family of seven spirals at the edges of the drawing grid (doc/spiral.md section 5) are checked by the kit's KLayout DRC and LVS decks through signoff, which holds the leaf cells and the tiler clean. The project runs no DRC deck of its own. Magic cannot extract an inductor, so each cell's extracted netlist is written by `thesp pi`: the inductor2 instance with shunt=0, and the oxide and substrate branches of each port as plain numbers at the substrate resistivity that gives the lowest Q. The family's parameter files and schematics are in tests/cases/, and tests/family.test holds every spiral that `make` draws to a cell of signoff/vco.toml.

The VCO is drawn whole. vco/sizes.txt holds the sizes of the core's devices, and both views are made from it: tools/vco_netlist.tcl writes vco/varactor.spice and vco/vco_core.spice (committed, and rewritten by `make` when the sizes change), and layout/vco_core.py draws build/layout/vco_core.gds with the varactor bank (layout/varactor.py, also drawn alone as build/layout/varactor.gds), the HBT pair (layout/pair.py) and the tail mirror and gate bias (layout/bias.py), using the kit's PCells and its npn13G2 cell through layout/kit.py. layout/vco.py draws the top cell build/layout/vco.gds, the core between two tank_1n0 spirals with the output leads and the VDD link, and writes the drawn tank wiring into vco/wires.txt (committed), from which `make` builds the tank spiral's model (`thesp pi -wires`); layout/render.py draws doc/vco_top.png from it. Magic cannot extract an inductor, so the VCO is signed off on a composed netlist, build/vco/vco_extracted.spice: tools/vco_extracted.tcl joins the core's RC extraction (`signoff extract`, build/extracted/), the spirals' pi branches from `thesp pi` and the top-level wiring's capacitance, which tools/vco_wiring.py and tools/vco_wiring.tcl take from the top cell without the core and the spiral metal inside IND. signoff/vco.toml lists vco, vco_core and varactor with their layouts, so drc, lvs and pex judge all three, and the rows simulate the composed netlist. The osc bench (benches/osc.sp, measured by benches/osc_post.tcl) gives the rows band, core_current, swing, core_current_corners and swing_corners, the startup bench (benches/startup.sp, benches/startup_post.tcl) the row startup, from a supply step, and the tank bench (benches/tank.sp, benches/tank_post.tcl) the row tank_q. signoff holds each at tt, slow_hot and fast_cold, except core_current and swing, which carry the eight locked mismatch samples and are judged on those tt samples alone; core_current_corners and swing_corners hold the same figures at every corner. Every row holds on the composed netlist but startup, which stays in signoff/pending (doc/vco.rst section 8.4). The varactor, bias, loop, settle and step benches feed no row and are run by `make study`, which also runs the osc bench at the crossings of the locked corners; `make study-top` runs the composed netlist with the spiral's L lowered and the schematic's rows on the same sizes, and `make study-core` the VCO on the core's own extraction (tools/core_study.tcl). doc/vco.rst, the VCO datasheet, gives the circuit, its sizes and the figures of these runs, tests/vco.test holds the osc and loop benches at one point to hand calculations and the extracted core's operating point to the schematic's, tests/core.test and tests/bank.test hold the layout to the sizes file and the extraction to its mirror ratio, its RF fingers and a hand figure of the bank's gate wiring, and tests/top.test holds the composed netlist to the schematic and the top-level wiring capacitance to a hand figure.

The osc and startup benches run the tuning point that a fault is likeliest to fail first (VTUNE 0, then 1.2 V, then 0.4 V for the osc bench; 0.4 V first for the startup bench). After each point the deck runs its post script with the word `next` in its run folder, and the script judges the points so far against the bounds of the locked signoff/vco.limits.toml (benches/limits.tcl) and answers in a one-point rawfile. Once a figure is past its bound the run stops, and the post script prints the bench's failing values with the reason. A mismatch sample of the osc bench (the deck's parameter listing holds the kit's mismatch parameters) runs VTUNE 0 and 1.2 V only, where the corners put the least swing and the largest current. The post script checks every stop against the data again, and a point missing without one is an error. The osc bench seeds the tank at about 100 mV and runs 16 ns a point; a point that does not grow from its seed, or a frequency that does not rise with VTUNE, makes the run invalid (doc/vco.rst section 8.5).

signoff/vco.toml also holds the planted faults that its faults item must catch, each a patch in tests/faults/ that signoff applies to a copy of the project. The table below lists them.

| Fault | Patch | Must |
|---|---|---|
| shorted_turn | the tiler bridges two turns; the tank spiral is remade | make the geometry check report a shorted turn |
| varactor_band | every varactor finger widened from 8 to 12 um in vco/sizes.txt; `make vco` redraws netlists and layouts | fail spec:band |
| tail_starve | tail copies cut from sixteen to eight in vco/sizes.txt; `make vco` redraws netlists and layouts | fail spec:swing_corners (the swing falls below 400 mVpp at tt and slow_hot) |

## 4 Continuous integration

.ci/run installs what is missing, runs `make` and `make test`, then the whole `signoff run signoff/vco.toml`, prints the listed misses and signoff/pending, and ends with a line of the form 'N passed, N failed'. It fails when a test fails or is skipped, or when sign-off ends neither in PASS nor in OPEN.

A listed miss is a test case whose figure is known to miss its limit. It is named in its test file with `::listed::names` (tests/listed.tcl), still runs in every test run and does not fail CI. `make test` and .ci/run print each one under "Listed misses" with its figure and limit, and a listed case that starts to hold is printed as passing now, so that it can be taken off the list. Any case not on a list fails as usual, and a listed case whose figure is not a number fails too.
