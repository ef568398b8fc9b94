# ------------------------------------------------------------------------------
# Makefile  build, benches and tests of the UV/OV supervisor
# ------------------------------------------------------------------------------

BUILD   := build
VENV    := $(BUILD)/venv
PYTHON  ?= $(VENV)/bin/python
NGSPICE ?= ngspice

# Command benches call python3, so the environment's comes first on PATH.
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all deps test trip crossings records clean

all: logic-lib

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

VERILATOR ?= verilator
IVERILOG  ?= iverilog
VVP       ?= vvp
LOGIC     := $(BUILD)/logic
CTRL_RTL  := rtl/uvov_ctrl.sv
COSIM_RTL := rtl/uvov_ctrl_cosim.sv
LOGIC_TB  := tb/uvov_ctrl_tb.sv
RESET_TB  := tb/uvov_ctrl_reset_tb.sv

.PHONY: logic-lib logic reset

logic-lib: $(LOGIC)/uvov_ctrl_cosim.so

# vlnggen names the library after its first argument ending in .v, so the
# wrapper is linked in under that name. vlnggen exits 0 when the build fails,
# so the old library is removed first and the new one looked for afterwards.
$(LOGIC)/uvov_ctrl_cosim.so: $(CTRL_RTL) $(COSIM_RTL)
	mkdir -p $(LOGIC)
	rm -rf $@ $(LOGIC)/uvov_ctrl_cosim_obj_dir
	ln -sf $(abspath $(COSIM_RTL)) $(LOGIC)/uvov_ctrl_cosim.v
	cd $(LOGIC) && $(NGSPICE) vlnggen -- --top-module uvov_ctrl_cosim \
	    uvov_ctrl_cosim.v $(abspath $(CTRL_RTL)) < /dev/null > vlnggen.log 2>&1
	test -f $@ || { tail -n 30 $(LOGIC)/vlnggen.log; exit 1; }

logic:
	mkdir -p $(LOGIC)
	$(VERILATOR) --lint-only -Wall --quiet --top-module uvov_ctrl_cosim \
	    $(CTRL_RTL) $(COSIM_RTL)
	$(VERILATOR) --binary --timing -Wall --quiet -j 2 --top-module uvov_ctrl_tb \
	    --Mdir $(LOGIC)/bench -o uvov_ctrl_tb $(CTRL_RTL) $(LOGIC_TB) \
	    > $(LOGIC)/bench.log 2>&1 || { tail -n 30 $(LOGIC)/bench.log; exit 1; }
	$(LOGIC)/bench/uvov_ctrl_tb +verilator+quiet

reset:
	mkdir -p $(LOGIC)
	$(IVERILOG) -g2012 -Wall -o $(LOGIC)/uvov_ctrl_reset_tb.vvp $(CTRL_RTL) $(RESET_TB)
	$(VVP) -n $(LOGIC)/uvov_ctrl_reset_tb.vvp

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

.PHONY: tables

tables:
	$(PYTHON) tables/gen_tables.py --work $(BUILD)/tables

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

.PHONY: divider

divider:
	$(PYTHON) cells/gen_divider.py

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

.PHONY: layout

GDS := $(BUILD)/gds/uvov_core.gds

layout: $(GDS)

# The drawing reads its devices from the block netlists.
$(GDS): layout/uvov_core.py cells/uvov_core.spice cells/uvov_divider.spice \
        cells/uvov_follower.spice cells/uvov_clamp.spice cells/uvov_detector.spice
	$(PYTHON) layout/uvov_core.py

# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------

# Trip bench at the typical corner, without mismatch: trips and the code.
trip: deps logic-lib layout
	signoff sim signoff/uvov.toml trip --corner tt --samples 0

# Benches at the crossings, outside CI, recorded in doc/crossings.rst. A
# subset (CROSSING_FLAGS="--crossings fs_res_low,sf_res_high") is recorded in
# build/crossings/crossings.rst instead.
CROSSING_JOBS  ?= 4
CROSSING_FLAGS ?=

crossings: deps logic-lib layout
	$(PYTHON) scripts/crossings.py -j $(CROSSING_JOBS) $(CROSSING_FLAGS)

# Long sweeps outside CI, recorded in doc/records.rst, then their plots. The
# plots are drawn from what did run even when a run failed.
RECORD_JOBS ?= 4

records: deps logic-lib layout
	$(PYTHON) scripts/records.py -j $(RECORD_JOBS) || status=$$?; \
	$(PYTHON) scripts/plot_records.py && exit $${status:-0}

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

.PHONY: flow

flow:
	$(PYTHON) flow/run.py

# ------------------------------------------------------------------------------
# Setup and tests
# ------------------------------------------------------------------------------

deps: $(VENV)/.installed

$(VENV)/.installed: scripts/install-deps.sh
	bash scripts/install-deps.sh
	touch $@

# Every configuration in signoff/, the locked limits aside, is signed off.
test: deps logic-lib layout
	$(PYTHON) -m pytest -q tests
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)
