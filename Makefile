# ----------------------------------------------------------------------------
# Makefile  build, demo and check targets of rangecdc
# ----------------------------------------------------------------------------
SHELL   := /bin/bash
PYTHON  ?= python3
PDK_ROOT ?= /opt/pdk
PDK     ?= sky130A
XSCHEMRC = $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

BLOCKS = iref_source sc_interface inversion_mirror dac_steer dac_array \
         comparator drivers

NETLISTS   = $(BLOCKS:%=build/netlist/%.spice)

.PHONY: all build netlists layout demo check test signoff parasitics
all: build
build: netlists cosim layout

# ----------------------------------------------------------------------------
# Netlists of the leaf schematics
# ----------------------------------------------------------------------------
netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt lines, so they are restored here.
# Runs started together need a .xschem folder and an in-memory undo buffer.
build/netlist/%.spice: design/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(CURDIR)/build/netlist $< > build/netlist/$*.log 2>&1
	sed -i 's/^\*\*\.subckt /.subckt /; s/^\*+ /+ /; s/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt"; exit 1; }

# ----------------------------------------------------------------------------
# Layout of the DAC unit array
# ----------------------------------------------------------------------------
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout: build/layout/dac_array.mag

build/layout/dac_array.mag: layout/dac_array.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/dac_array.log 2>&1 \
	    || { tail -20 build/layout/dac_array.log; exit 1; }
	@grep -q 'drc errors 0$$' build/layout/dac_array.log \
	    || { grep 'dac_array:' build/layout/dac_array.log; exit 1; }

# ----------------------------------------------------------------------------
# SAR logic
# ----------------------------------------------------------------------------
LOGIC = logic/sar_logic.sv logic/sar_cosim.sv

.PHONY: cosim logic-bench logic-check flow
cosim: build/cosim/sar_cosim.so

# vlnggen names its library after the first source ending in .v, so the
# wrapper is linked in under that name.
build/cosim/sar_cosim.so: $(LOGIC)
	@rm -rf build/cosim && mkdir -p build/cosim
	ln -s ../../logic/sar_cosim.sv build/cosim/sar_cosim.v
	cd build/cosim && ngspice -b $$(dirname $$(command -v ngspice))/../share/ngspice/scripts/vlnggen \
	    -- --top-module sar_cosim -Wall -Wno-DECLFILENAME -sv \
	    sar_cosim.v ../../logic/sar_logic.sv > vlnggen.log 2>&1
	@test -f $@ || { cat build/cosim/vlnggen.log; exit 1; }

STIMULUS = build/logic/sar_stimulus.txt

$(STIMULUS): rangecdc/sar_stimulus.py rangecdc/model.py rangecdc/codes.py
	@mkdir -p build/logic
	$(PYTHON) -m rangecdc.sar_stimulus $@

build/logic/%: logic/%.sv logic/sar_logic.sv
	@mkdir -p build/logic
	iverilog -g2012 -Wall -o $@ $^

# Both runs print their figures before the exit status is judged, and a
# missing figure line fails the target.
logic-bench: $(STIMULUS) build/logic/tb_sar_logic build/logic/tb_sar_reset
	@status=0; \
	vvp -n build/logic/tb_sar_logic +stimulus=$(STIMULUS) > build/logic/tb_sar_logic.log 2>&1 || status=1; \
	vvp -n build/logic/tb_sar_reset > build/logic/tb_sar_reset.log 2>&1 || status=1; \
	cat build/logic/tb_sar_logic.log build/logic/tb_sar_reset.log; \
	for figure in failures conversions unknown_outputs; do \
	    grep -q "^$$figure = [0-9]*$$" build/logic/tb_sar_*.log \
	        || { echo "no $$figure printed"; status=1; }; \
	done; \
	exit $$status

logic-check: logic-bench
	@grep -q '^failures = 0$$' build/logic/tb_sar_logic.log
	@grep -q '^unknown_outputs = 0$$' build/logic/tb_sar_reset.log

# sky130hd OpenROAD flow into build/flow, with its slack and routing figures
flow:
	flow/run_flow.sh

# ----------------------------------------------------------------------------
# Demo and checks
# ----------------------------------------------------------------------------
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

DEMO_RUN = build/signoff/rangecdc.sim.convert

# signoff sim exits 1 when a row is missed as well as when the bench fails,
# so the demo judges the run by the files it wrote. The old run is removed
# first, so that a run that never started cannot pass on stale files.
demo: build
	@rm -rf $(DEMO_RUN)
	signoff sim signoff/rangecdc.toml convert --corner tt || true
	@$(PYTHON) -m rangecdc.demo_table $(DEMO_RUN) --bench convert --corner tt

# Held code of the hold bench with extra pads on top or sense at every corner,
# outside CI, with at most two ngspice runs at a time
parasitics: build
	$(PYTHON) -m rangecdc.parasitics doc/parasitics.txt

test: build
	$(PYTHON) -m pytest -q tests

# signoff gives its own verdict; the pending list is printed after it either way.
signoff: build
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

check: test signoff
