# =============================================================================
# Makefile  mikro-toss build, main run and tests
# =============================================================================

XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS     := bias fast_osc slow_osc corrector_core corrector_unit corrector_fine splitter window_gate \
             window_starver detector_first detector_unit arbiter sampler
NETLISTS  := $(CELLS:%=build/cells/%.spice)
CONFIG    := signoff/mikro_toss.toml
PYTHON    ?= python3
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all cells rtl layout layout-png datasheet-plots crossings logic-bench main test pytest signoff clean

all: main

# -----------------------------------------------------------------------------
# Main run and tests
# -----------------------------------------------------------------------------

CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

main: cells rtl layout
	signoff sim $(CONFIG) top --corner tt --out build/signoff/main

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, printed in turn
signoff: cells rtl layout
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; wait; status=0; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); echo "== signoff run $$config"; cat build/logs/$$name.log; \
	    test "$$(cat build/logs/$$name.status)" = 0 || status=1; \
	done; exit $$status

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

# Block benches and the top bench at the range's crossings, outside CI
crossings: cells rtl layout
	$(PYTHON) scripts/crossings.py

# -----------------------------------------------------------------------------
# Drawn monitor and bias cell
# -----------------------------------------------------------------------------

layout: build/layout/monitor.gds

build/layout/monitor.gds: layout/monitor.tcl
	@mkdir -p build/layout && rm -f $@ build/layout/bias.gds
	LAYOUT_OUT=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/magic.log 2>&1 \
	    || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ -a -s build/layout/bias.gds || { tail -20 build/layout/magic.log; echo "no layout written"; exit 1; }

layout-png: build/layout/monitor.gds
	$(PYTHON_EXE) scripts/plot_layout.py $< monitor doc/monitor.png

# Datasheet curves from a signoff run's spec folder, for example
# make datasheet-plots SPEC=build/signoff/mikro_toss/spec
datasheet-plots:
	$(PYTHON) scripts/plot_datasheet.py $(SPEC) doc

# -----------------------------------------------------------------------------
# Logic for d_cosim, and the calibrator's own bench
# -----------------------------------------------------------------------------

IVERILOG := iverilog -g2012

rtl: build/rtl/bench_logic.vvp

build/rtl/bench_logic.vvp: rtl/reset_sync.sv rtl/calibrator.sv rtl/calibrator_cosim.sv benches/sequencer.sv benches/bench_logic.sv
	@mkdir -p build/rtl
	$(IVERILOG) -s bench_logic -o $@ $^

LOGIC     := rtl/reset_sync.sv rtl/calibrator.sv rtl/decimator.sv rtl/mikro_toss_logic.sv
MODEL     := model/mikro_toss_model.sv

build/logic/logic_tb.vvp: $(LOGIC) $(MODEL) tests/logic/logic_tb.sv
	@mkdir -p build/logic
	$(IVERILOG) -o $@ $^

logic-bench: build/logic/logic_tb.vvp
	vvp -n $< +cases=tests/cases

# Logic placed, routed and timed at the slow and fast corners
.PHONY: flow
flow:
	$(PYTHON) scripts/flow.py
