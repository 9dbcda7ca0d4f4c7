# ============================================================================
# Makefile    netlists, co-simulation library, benches and tests
# ============================================================================

SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG   := signoff/tinyshunt.toml
BLOCK_CONFIGS := $(filter-out signoff/%.limits.toml $(CONFIG),$(wildcard signoff/*.toml))

LEAVES   := bias input_switch fdccii gain_res subtractor trim_dac comparator
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

DRAWN    := $(filter-out lib,$(basename $(notdir $(wildcard layout/*.tcl))))
LAYOUTS  := $(DRAWN:%=build/gds/%.gds)

.PHONY: all netlists layout cosim tools sim test signoff model-test yield crossings figures logic flow clean

all: netlists layout cosim

# ----------------------------------------------------------------------------
# tool check
# ----------------------------------------------------------------------------
tools:
	@for tool in xschem magic netgen ngspice verilator iverilog vvp yosys openroad signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	@for file in $(XSCHEMRC) $(MAGICRC); do \
	  test -f $$file || { echo "missing kit file: $$file" >&2; exit 1; }; \
	done

# ----------------------------------------------------------------------------
# xschem netlists of the leaf cells
# ----------------------------------------------------------------------------
netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch | tools
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $< >build/netlist/$*.log 2>&1 \
	  || { cat build/netlist/$*.log; echo "xschem failed on $<" >&2; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@" >&2; exit 1; }

# ----------------------------------------------------------------------------
# layouts of the drawn cells
# ----------------------------------------------------------------------------
# Each script runs in an empty folder, because a .mag left beside it would be
# loaded in place of a generated device and leave the GDS empty.
layout: $(LAYOUTS)

build/gds/%.gds: layout/%.tcl $(wildcard layout/lib.tcl) build/netlist/%.spice | tools
	@rm -rf build/layout/$* && mkdir -p build/layout/$* build/gds
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl >magic.log 2>&1 \
	  || { cat build/layout/$*/magic.log; echo "magic failed on layout/$*.tcl" >&2; exit 1; }
	@test -s $@ || { cat build/layout/$*/magic.log; echo "magic left no $@" >&2; exit 1; }

# ----------------------------------------------------------------------------
# calibration logic as a d_cosim library
# ----------------------------------------------------------------------------
# vlnggen takes the library's name from the .v wrapper, which packs the ports
# into one input and one output vector.
COSIM := build/cosim/cal_sar_cosim.so

cosim: $(COSIM)

$(COSIM): rtl/cal_sar_cosim.v rtl/cal_sar.sv | tools
	@rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module cal_sar_cosim \
	  ../../rtl/cal_sar_cosim.v ../../rtl/cal_sar.sv >vlnggen.log 2>&1 \
	  || { cat vlnggen.log; echo "vlnggen failed to build $(COSIM)" >&2; exit 1; }
	@test -f $(COSIM) || { cat build/cosim/vlnggen.log; echo "vlnggen left no $(COSIM)" >&2; exit 1; }

# ----------------------------------------------------------------------------
# calibration logic: self-checking bench, reset test and the stock flow
# ----------------------------------------------------------------------------
LOGIC_BENCHES := cal_sar_tb cal_sar_reset_tb

logic: | tools
	@rm -rf build/logic && mkdir -p build/logic
	@for bench in $(LOGIC_BENCHES); do \
	  iverilog -g2012 -o build/logic/$$bench.vvp rtl/cal_sar.sv tb/$$bench.sv || exit 1; \
	  vvp -n build/logic/$$bench.vvp >build/logic/$$bench.log 2>&1 || { cat build/logic/$$bench.log; exit 1; }; \
	  cat build/logic/$$bench.log; \
	done
	@grep -q '^failures = [0-9]*$$' build/logic/cal_sar_tb.log
	@grep -q '^unknown_outputs = [0-9]*$$' build/logic/cal_sar_reset_tb.log

flow: | tools
	@FLOW_HOME=$(FLOW_HOME) PDK_ROOT=$(PDK_ROOT) bash flow/run.sh

# ----------------------------------------------------------------------------
# benches
# ----------------------------------------------------------------------------
BENCH ?= whole
CORNER ?= tt

sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Each drawn block's own configuration first, the whole amplifier last, so
# that the log ends with the verdict of the whole.
signoff: all
	@status=0; \
	for config in $(BLOCK_CONFIGS) $(CONFIG); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	exit $$status

# ----------------------------------------------------------------------------
# model tests and records
# ----------------------------------------------------------------------------
MODEL_CORNERS := tt ss_cold ss_hot ff_cold

model-test:
	python3 -m pytest tests -q

# Long records from the model: calibration yield over the measured spreads,
# per-sample residuals and gains as CSV, and the ripple spectrum. Each
# corner's parameters are copied out, because every signoff sim empties its
# run folder.
yield: all
	@rm -rf build/model && mkdir -p build/model
	@for corner in $(MODEL_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --samples 0 || exit 1; \
	  cp build/signoff/tinyshunt.sim.model/spec/model/$$corner/model_parameters.json build/model/$$corner.json || exit 1; \
	  cp build/signoff/tinyshunt.sim.model/spec/model/$$corner/model_spreads.json build/model/$${corner}_spreads.json || exit 1; \
	done
	python3 -m model.records build/model $(MODEL_CORNERS:%=build/model/%.json)

# Crossings of the ranges, a longer run outside CI whose results, failures
# too, are kept in doc/design_notes.rst.
crossings: all
	signoff run tests/crossings.toml

# Datasheet figures at the typical corner, outside CI. The PNG files in
# doc/figures are written by this target and committed.
PYTHON_EXE ?= python3

figures: all
	signoff sim $(CONFIG) ac --corner tt --samples 0
	signoff sim $(CONFIG) whole --corner tt --samples 0
	python3 doc/figures/curves.py build/signoff/tinyshunt.sim.ac/spec/ac/tt/ac_response.raw \
	  build/signoff/tinyshunt.sim.whole/spec/whole/tt/calibration.raw doc/figures
	$(PYTHON_EXE) doc/figures/layouts.py build/gds doc/figures $(DRAWN)

test: model-test signoff

clean:
	rm -rf build
