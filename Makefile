# =====================================================================
#  Makefile : builds Thesp's netlists and layouts, runs the tests
# =====================================================================

# tank spiral and the family that holds the leaf cells to sign-off
SPIRALS := tank_1n0 ind_w2_n2 ind_w2_n3 ind_w2_n8 ind_w7_n3 ind_w30_n3 \
           ind_w30_d234 ind_w4_s12
PARAMS  := tests/cases
BUILD   := build

THESP   := bin/thesp
PI      := $(foreach name,$(SPIRALS),$(BUILD)/thesp/$(name)_pi.lib $(BUILD)/thesp/$(name)_extracted.spice)
GDS     := $(foreach name,$(SPIRALS),$(BUILD)/layout/$(name).gds)
SOURCES := $(wildcard thesp/*.tcl) $(THESP)
LEAVES  := $(wildcard layout/leaf/*.mag) layout/markers.py

.PHONY: all test signoff clean

all: $(PI) $(GDS)

# ---------------------------------------------------------------------
#  Pi models and extracted netlists
# ---------------------------------------------------------------------

$(BUILD)/thesp/%_pi.lib $(BUILD)/thesp/%_extracted.spice &: $(PARAMS)/%.par $(SOURCES)
	$(THESP) pi $< -o $(BUILD)/thesp

# ---------------------------------------------------------------------
#  Spiral layouts
# ---------------------------------------------------------------------

$(BUILD)/layout/%.gds: $(PARAMS)/%.par $(SOURCES) $(LEAVES)
	$(THESP) layout $< -o $(BUILD)/layout

# ---------------------------------------------------------------------
#  Tests and sign-off
# ---------------------------------------------------------------------

test: all
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/vco.toml

clean:
	rm -rf $(BUILD)
