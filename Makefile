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

.PHONY: all netlists layout cosim tools sim test signoff model-test yield crossings plots logic flow clean

all: netlists layout cosim

# ----------------------------------------------------------------------------
# tool check
# ----------------------------------------------------------------------------
tools:
	@for tool in xschem magic netgen ngspice verilator iverilog vvp yosys sta openroad signoff; do \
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
# calibration logic: self-checking bench, reset and abort tests, stock flow
# ----------------------------------------------------------------------------
LOGIC_BENCHES := cal_sar_tb cal_sar_reset_tb cal_sar_abort_tb

# The abort test holds cal_sar twice, as RTL and as kit cells with the slow
# corner's delays from STA.
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
CELL_LIBS   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
GATES       := build/logic/cal_sar_gates

cal_sar_abort_tb_SOURCES := -gspecify -ginterconnect $(GATES).v \
  -l $(CELL_MODELS)/primitives.v -l $(CELL_MODELS)/sky130_fd_sc_hd.v

logic: | tools
	@rm -rf build/logic && mkdir -p build/logic
	@RTL=rtl/cal_sar.sv LIBERTY=$(CELL_LIBS)/sky130_fd_sc_hd__tt_025C_1v80.lib NETLIST=$(GATES).v \
	  yosys -q -l $(GATES).log -c tb/cal_sar_gates.tcl >/dev/null 2>&1 \
	  || { cat $(GATES).log; echo "yosys failed on tb/cal_sar_gates.tcl" >&2; exit 1; }
	@LIBERTY=$(CELL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib NETLIST=$(GATES).v SDF=$(GATES).sdf \
	  sta -no_init -no_splash -exit tb/cal_sar_sdf.tcl >$(GATES).sta.log 2>&1 \
	  || { cat $(GATES).sta.log; echo "sta failed on tb/cal_sar_sdf.tcl" >&2; exit 1; }
	@test -s $(GATES).v && test -s $(GATES).sdf || { echo "no gate netlist or SDF in build/logic" >&2; exit 1; }
	@$(foreach bench,$(LOGIC_BENCHES), \
	  iverilog -g2012 -o build/logic/$(bench).vvp rtl/cal_sar.sv tb/$(bench).sv $($(bench)_SOURCES) \
	    >build/logic/$(bench).build.log 2>&1 || { cat build/logic/$(bench).build.log; exit 1; }; \
	  vvp -n build/logic/$(bench).vvp >build/logic/$(bench).log 2>&1 || { cat build/logic/$(bench).log; exit 1; }; \
	  cat build/logic/$(bench).log;)
	@grep -q '^failures = [0-9]*$$' build/logic/cal_sar_tb.log
	@grep -q '^unknown_outputs = [0-9]*$$' build/logic/cal_sar_reset_tb.log
	@grep -q '^overlaps = [0-9]*$$' build/logic/cal_sar_abort_tb.log
	@grep -q '^switch_unknowns = [0-9]*$$' build/logic/cal_sar_abort_tb.log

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

# Datasheet plots, outside CI. The PNG files in doc/figures are written by
# this target and committed. Every bench runs into its own folder, because
# each signoff sim empties the folder that it writes.
PYTHON_EXE ?= python3
PLOTS      := build/plots
PLOT_RUN   := $(shell git rev-parse --short HEAD 2>/dev/null)

plots: all yield
	signoff sim $(CONFIG) ac psrr --corner tt,ss_cold,ss_hot,ff_cold --samples 0 --at vcm=0.9 --out $(PLOTS)/sweeps
	signoff sim $(CONFIG) cmrr --corner tt,ss_cold,ss_hot,ff_cold --out $(PLOTS)/cmrr
	signoff sim $(CONFIG) noise --corner tt --samples 0 --out $(PLOTS)/noise
	signoff sim $(CONFIG) whole --corner tt --samples 0 --at vcm=0.9 --out $(PLOTS)/whole
	python3 doc/figures/curves.py --sweeps $(PLOTS)/sweeps --cmrr $(PLOTS)/cmrr --noise $(PLOTS)/noise \
	  --whole $(PLOTS)/whole \
	  --model build/model --run $(PLOT_RUN) doc/figures
	$(PYTHON_EXE) doc/figures/layouts.py build/gds doc/figures $(DRAWN)

test: model-test signoff

clean:
	rm -rf build
