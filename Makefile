# =============================================================================
# Makefile  mikro-toss build, main run and tests
# =============================================================================

XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS     := bias fast_osc slow_osc corrector splitter window_gate detector_first detector_unit arbiter sampler
NETLISTS  := $(CELLS:%=build/cells/%.spice)
CONFIG    := signoff/mikro_toss.toml
PYTHON    ?= python3

.PHONY: all cells rtl main test pytest signoff clean

all: main

# -----------------------------------------------------------------------------
# Cell netlists from the schematics
# -----------------------------------------------------------------------------

cells: $(NETLISTS)

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_subckt 1; set undo_type memory' \
	    -o build/cells -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

clean:
	rm -rf build
