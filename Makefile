# =====================================================================
#  Makefile : builds Thesp's netlists and layouts, runs the tests
# =====================================================================

# kit and KLayout's Python, the defaults of .ci/run
PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT PYTHON_EXE

# A failed recipe's target is deleted, so that a half-written file,
# such as a GDS without markers, is never taken as built.
.DELETE_ON_ERROR:

# tank spiral, sized by thesp size, and the family that holds the
# leaf cells to sign-off, from parameter files
SIZED   := tank_1n0
FAMILY  := ind_w2_n2 ind_w2_n3 ind_w2_n8 ind_w7_n3 ind_w30_n3 \
           ind_w30_d234 ind_w4_s12
SPIRALS := $(SIZED) $(FAMILY)
PARAMS  := tests/cases
BUILD   := build

# parameter file of one spiral
params = $(if $(filter $1,$(SIZED)),$(BUILD)/thesp/$1.par,$(PARAMS)/$1.par)

THESP   := bin/thesp
PI      := $(foreach name,$(SPIRALS),$(BUILD)/thesp/$(name)_pi.lib $(BUILD)/thesp/$(name)_extracted.spice)
GDS     := $(foreach name,$(SPIRALS),$(BUILD)/layout/$(name).gds)
GEOMETRY := $(foreach name,$(SPIRALS),$(BUILD)/layout/$(name).geometry)
PLOTS   := $(foreach name,$(SIZED),$(BUILD)/thesp/$(name)_q.png)
REPORTS := doc/paper_check.rst
SOURCES := $(wildcard thesp/*.tcl) $(THESP)
LEAVES  := $(wildcard layout/leaf/*.mag) layout/markers.py

# VCO core, netlists and layouts from one sizes file
VCO_SIZES    := vco/sizes.txt
VCO_NETLISTS := vco/varactor.spice vco/vco_core.spice
VCO_GDS      := $(BUILD)/layout/varactor.gds $(BUILD)/layout/vco_core.gds
VCO_SCRIPTS  := layout/kit.py layout/varactor.py layout/pair.py layout/bias.py layout/vco_core.py
EXTRACTED    := $(BUILD)/extracted/vco_core.spice $(BUILD)/extracted/varactor.spice
CORE_STUDY   := $(BUILD)/vco/vco_study.spice

# VCO top cell: the core between the spirals, the drawn tank wiring and
# the composed extracted netlist
VCO_TOP      := $(BUILD)/layout/vco.gds vco/wires.txt
VCO_WIRING   := $(BUILD)/extracted/vco_wiring.spice
VCO_EXTRACT  := $(BUILD)/vco/vco_extracted.spice
MAGICRC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all vco test signoff study study-core study-top clean

all: $(PI) $(GDS) $(GEOMETRY) $(PLOTS) $(REPORTS) $(VCO_NETLISTS) $(VCO_GDS) $(EXTRACTED) $(CORE_STUDY) \
     $(VCO_TOP) $(VCO_EXTRACT) doc/vco_top.png

.SECONDEXPANSION:

# ---------------------------------------------------------------------
#  Tank spiral
# ---------------------------------------------------------------------

$(BUILD)/thesp/tank_1n0.par: $(SOURCES)
	$(THESP) size -L 1n -f 5G -footprint 250u -name tank_1n0 -o $(BUILD)/thesp

$(BUILD)/thesp/tank_1n0_q.png: $(BUILD)/thesp/tank_1n0_q.dat thesp/q_plot.gp
	gnuplot -e "data='$<'; out='$@'; name='tank_1n0'; design=5" thesp/q_plot.gp

$(BUILD)/thesp/%_q.dat: $$(call params,$$*) $(SOURCES)
	$(THESP) sweep $< -o $(BUILD)/thesp

# ---------------------------------------------------------------------
#  Pi models and extracted netlists
# ---------------------------------------------------------------------

$(BUILD)/thesp/%_pi.lib $(BUILD)/thesp/%_extracted.spice &: $$(call params,$$*) $(SOURCES)
	$(THESP) pi $< -o $(BUILD)/thesp $(PI_FLAGS)

# The tank spiral's model carries half of the tank wiring. Both files of
# the pair get the flag, so the library cannot lose the wiring when make
# reaches the rule through the netlist.
TANK_PI := $(BUILD)/thesp/tank_1n0_pi.lib $(BUILD)/thesp/tank_1n0_extracted.spice
$(TANK_PI): PI_FLAGS := -wires vco/wires.txt
$(TANK_PI): vco/wires.txt

# ---------------------------------------------------------------------
#  Spiral layouts
# ---------------------------------------------------------------------

$(BUILD)/layout/%.gds: $$(call params,$$*) $(SOURCES) $(LEAVES)
	$(THESP) layout $< -o $(BUILD)/layout

# ---------------------------------------------------------------------
#  Geometry check
# ---------------------------------------------------------------------

# The report is kept only when the drawing matches; a failing report
# is printed and removed.
$(BUILD)/layout/%.geometry: $(BUILD)/layout/%.gds $$(call params,$$*) checks/geometry.py
	@test -n "$(PYTHON_EXE)" || { echo "error: PYTHON_EXE is not set"; exit 1; }
	$(PYTHON_EXE) checks/geometry.py $< $(call params,$*) > $@.part || { cat $@.part; rm -f $@.part; exit 1; }
	mv $@.part $@

# ---------------------------------------------------------------------
#  VCO core
# ---------------------------------------------------------------------

# The netlists are committed, and rewritten here whenever the sizes
# file changes, so a patched sizes file moves schematic and layout alike.
vco: $(VCO_NETLISTS) $(VCO_GDS) $(VCO_TOP) $(TANK_PI) $(VCO_EXTRACT)

$(VCO_NETLISTS) &: $(VCO_SIZES) tools/vco_netlist.tcl tools/script.tcl
	tclsh tools/vco_netlist.tcl $(VCO_SIZES) vco

$(BUILD)/layout/varactor.gds: $(VCO_SIZES) layout/kit.py layout/varactor.py
	klayout -b -r layout/varactor.py -rd sizes=$(VCO_SIZES) -rd out=$@

$(BUILD)/layout/vco_core.gds: $(VCO_SIZES) $(VCO_SCRIPTS)
	klayout -b -r layout/vco_core.py -rd sizes=$(VCO_SIZES) -rd out=$@

# The core's RC extraction, matched to its schematic, for the tests and
# for study runs of the VCO on it (tools/core_study.tcl)
$(EXTRACTED) &: $(VCO_GDS) $(VCO_NETLISTS) signoff/vco.toml
	signoff extract signoff/vco.toml vco_core varactor

$(CORE_STUDY): $(BUILD)/extracted/vco_core.spice vco/vco.spice tools/core_study.tcl tools/script.tcl
	mkdir -p $(dir $@)
	tclsh tools/core_study.tcl $< vco/vco.spice $@

# The top cell writes the drawn tank wiring into vco/wires.txt, which
# is committed, and from which thesp pi puts the loop into the model.
$(VCO_TOP) &: $(VCO_SIZES) $(VCO_SCRIPTS) layout/vco.py $(BUILD)/layout/tank_1n0.gds
	klayout -b -r layout/vco.py -rd sizes=$(VCO_SIZES) -rd spiral=$(BUILD)/layout/tank_1n0.gds \
	    -rd wires=vco/wires.txt -rd out=$(BUILD)/layout/vco.gds

# Capacitance of the top-level wiring, the spiral metal inside IND left
# out, and the netlist composed with the core and the spirals
$(BUILD)/layout/vco_wiring.gds: $(BUILD)/layout/vco.gds tools/vco_wiring.py
	$(PYTHON_EXE) tools/vco_wiring.py $< $@

$(VCO_WIRING): $(BUILD)/layout/vco_wiring.gds tools/vco_wiring.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) tools/vco_wiring.tcl $< $@ < /dev/null

# Picture of the top cell for the datasheet, committed
doc/vco_top.png: $(BUILD)/layout/vco.gds layout/render.py
	klayout -zz -r layout/render.py -rd gds=$< -rd style=top -rd cell=vco -rd png=$@

$(VCO_EXTRACT): vco/vco.spice $(BUILD)/extracted/vco_core.spice $(BUILD)/thesp/tank_1n0_extracted.spice \
                $(VCO_WIRING) tools/vco_extracted.tcl tools/script.tcl $(SOURCES)
	tclsh tools/vco_extracted.tcl $(wordlist 1,4,$^) $@

# ---------------------------------------------------------------------
#  Paper check
# ---------------------------------------------------------------------

doc/paper_check.rst: tests/fixtures/paper_tables.txt $(SOURCES)
	$(THESP) paper $< -o $(BUILD)/paper -report $@

# ---------------------------------------------------------------------
#  VCO studies
# ---------------------------------------------------------------------

# Not part of CI. Each run leaves run.log and post.log under
# build/study/spec/BENCH/CORNER. The bias bench also runs at slow_hot
# and -40 C, the crossing of least tail headroom, into build/study/cross,
# with the osc bench there and at ff, 1.14 V and 125 C (study/cross_ff),
# and the osc and tank benches run with L below Mohan into
# build/study/lSCALE.
# The step bench runs into build/study/step, 2 us a corner, over an hour.
STUDY_CORNERS := tt,slow_hot,fast_cold

# Crossings with the spiral's L below Mohan: at the Greenhouse estimate
# (5.2 % below) and 10 % below. The copy scales L1 whole, with the half
# of the tank wiring that it carries, which errs toward a higher fmin.
L_CROSSINGS := 948 900

$(BUILD)/thesp/tank_1n0_l%_pi.lib: $(BUILD)/thesp/tank_1n0_pi.lib
	awk -v scale=0.$* 'NR == 4 { print "* L1 scaled by " scale " by the Makefile, for a crossing." } \
	    $$1 == "L1" { $$4 = sprintf("%.6g", $$4 * scale) } { print }' $< > $@

# The VCO on the core's own extraction, the spirals on their pi model
# with the wiring of vco/wires.txt and without the top cell's wiring
# capacitance: the osc, tank, startup and varactor benches into
# build/study/core. The schematic variable names that netlist.
study-core: $(CORE_STUDY) $(BUILD)/thesp/tank_1n0_pi.lib
	signoff sim signoff/vco.toml osc tank startup --corner $(STUDY_CORNERS) --samples 0 --schematic \
	    -D vco_schematic=$(CORE_STUDY) -j 3 --out $(BUILD)/study/core
	signoff sim signoff/vco.toml varactor --corner $(STUDY_CORNERS) -j 3 --out $(BUILD)/study/core_bank

# The VCO on its composed extraction with the spiral's L at the
# Greenhouse estimate and 10 % below Mohan, and the schematic's rows on
# the same sizes and drawn wiring, for the datasheet's section 8.
study-top: $(VCO_EXTRACT) $(L_CROSSINGS:%=$(BUILD)/thesp/tank_1n0_l%_pi.lib)
	for scale in $(L_CROSSINGS); do \
	    signoff sim signoff/vco.toml osc --corner $(STUDY_CORNERS) --samples 0 -j 2 \
	        -D tank_pi=$(BUILD)/thesp/tank_1n0_l$${scale}_pi.lib --out $(BUILD)/study/top_l$$scale || exit 1; \
	done
	signoff sim signoff/vco.toml osc --corner $(STUDY_CORNERS) --schematic -j 2 \
	    --out $(BUILD)/study/top_schematic
	signoff sim signoff/vco.toml tank startup --corner $(STUDY_CORNERS) --schematic --samples 0 -j 2 \
	    --out $(BUILD)/study/top_schematic_step

# The schematic with each varactor bank folded into one kit device of
# m equal to its finger count, which runs the osc bench in a tenth of
# the time or less. Only study runs on the schematic may use it, never
# a signed-off netlist. The osc bench runs on both forms into
# build/study/fold and build/study/unfolded.
FOLD_STUDY := $(BUILD)/vco/vco_folded.spice

$(FOLD_STUDY): vco/vco.spice vco/vco_core.spice vco/varactor.spice tools/fold_study.tcl tools/script.tcl
	mkdir -p $(dir $@)
	tclsh tools/fold_study.tcl $(wordlist 1,3,$^) $@

# The folded run goes ahead when the unfolded one exits 1, as every osc
# run does while the buffer's rows are not measured, and the target
# fails when either run failed.
.PHONY: study-fold
study-fold: $(FOLD_STUDY) $(BUILD)/thesp/tank_1n0_pi.lib
	status=0; \
	signoff sim signoff/vco.toml osc --corner $(STUDY_CORNERS) --samples 0 --schematic -j 3 \
	    --out $(BUILD)/study/unfolded || status=1; \
	signoff sim signoff/vco.toml osc --corner $(STUDY_CORNERS) --samples 0 --schematic \
	    -D vco_schematic=$(FOLD_STUDY) -j 3 --out $(BUILD)/study/fold || status=1; \
	exit $$status

# The composed netlist with the HBT pin wiring that Magic leaves out,
# at its slow_hot hand figures (doc/vco.rst section 8.2.1), and the osc
# and tank benches at slow_hot without and with it into
# build/study/hbt_without and build/study/hbt_with. signoff sim exits 1
# while the buffer's rows are not measured, so a run counts when its
# post scripts printed the swing and the tank Q.
HBT_WIRING := OUTP {c 8.19 b 25.0 e 0.41} OUTN {c 8.19 b 38.3 e 0.41}
HBT_STUDY  := $(BUILD)/vco/vco_hbt.spice
HBT_RUN     = signoff sim signoff/vco.toml osc tank --corner slow_hot --samples 0 -j 2 $2 \
                  --out $(BUILD)/study/$1; \
              grep -q '^swing_mvpp = [0-9]' $(BUILD)/study/$1/spec/osc/slow_hot/post.log && \
              grep -q '^q = [0-9]' $(BUILD)/study/$1/spec/tank/slow_hot/post.log

$(HBT_STUDY): $(VCO_EXTRACT) tools/hbt_wiring.tcl tools/script.tcl
	mkdir -p $(dir $@)
	tclsh tools/hbt_wiring.tcl $< "$(HBT_WIRING)" $@

.PHONY: study-hbt
study-hbt: $(HBT_STUDY)
	$(call HBT_RUN,hbt_without,)
	$(call HBT_RUN,hbt_with,-D vco_extracted=$(HBT_STUDY))

study: $(BUILD)/thesp/tank_1n0_pi.lib $(L_CROSSINGS:%=$(BUILD)/thesp/tank_1n0_l%_pi.lib)
	signoff sim signoff/vco.toml varactor tank bias loop settle --corner $(STUDY_CORNERS) --schematic -j 2 --out $(BUILD)/study
	signoff sim signoff/vco.toml step --corner $(STUDY_CORNERS) --schematic -j 3 --out $(BUILD)/study/step
	signoff sim signoff/vco.toml bias osc --corner slow_hot --at temp=-40 --schematic --out $(BUILD)/study/cross
	signoff sim signoff/vco.toml osc --corner fast_cold --at temp=125 --at vdd=1.14 --schematic --out $(BUILD)/study/cross_ff
	for scale in $(L_CROSSINGS); do \
	    signoff sim signoff/vco.toml osc tank --corner $(STUDY_CORNERS) --schematic -j 3 \
	        -D tank_pi=$(BUILD)/thesp/tank_1n0_l$${scale}_pi.lib --out $(BUILD)/study/l$$scale || exit 1; \
	done

# ---------------------------------------------------------------------
#  Tests and sign-off
# ---------------------------------------------------------------------

test: all
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/vco.toml

clean:
	rm -rf $(BUILD)
