# ----------------------------------------------------------------------------
# Makefile   Caytune build, unit tests and sign-off
# ----------------------------------------------------------------------------

SHELL       := /bin/bash
PDK_ROOT    ?= /opt/pdk
PYTHON      ?= python3
CONFIG      := signoff/caytune.toml
BUILD       := build
export PDK_ROOT

CELLS       := $(wildcard xschem/caytune_*.sch)
NETLISTS    := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(CELLS))
COSIM       := $(BUILD)/cosim/caytune_cal_cosim.so
LOGIC       := $(BUILD)/logic/caytune_cal.spice
FLOW        := $(BUILD)/flow/caytune_cal.spice
CORNER_JOBS ?= 4
MODEL_SIM   := $(BUILD)/model/Vcaytune_model_tb
MODEL_SRC   := benches/model/model_tb.sv rtl/caytune_vco_model.sv rtl/caytune_cal.sv

# the drawn blocks, each with the leaf cells of its LVS schematic
BLOCKS      := caytune_core caytune_buffer caytune_prescaler
LVS_caytune_core      := caytune_pair caytune_tail caytune_bank caytune_varactor caytune_core
LVS_caytune_buffer    := caytune_buffer
LVS_caytune_prescaler := caytune_tspc caytune_prescaler
LAYOUTS     := $(patsubst %,$(BUILD)/layout/%.gds,$(BLOCKS))
LVS_SCH     := $(patsubst %,$(BUILD)/lvs/%.spice,$(BLOCKS))
EXTRACTED   := $(patsubst %,$(BUILD)/extracted/%_fingers.spice,$(BLOCKS))
LAYOUT      := $(BUILD)/layout/caytune_core.gds

.PHONY: all build netlist cosim logic flow layout rules model-bench unit typ test corners core buffer prescaler model cal-sweep clean

all: build

# ----------------------------------------------------------------------------
# Build from source
# ----------------------------------------------------------------------------

build: netlist cosim logic flow layout model-bench

netlist: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	./scripts/netlist.sh $(BUILD)/xschem $<

cosim: $(COSIM)

$(COSIM): rtl/caytune_cal.sv rtl/caytune_cal_cosim.sv scripts/build_cosim.sh
	./scripts/build_cosim.sh $(BUILD)/cosim

logic: $(LOGIC)

$(LOGIC): rtl/caytune_cal.sv scripts/synth_cal.sh scripts/netlist_spice.py flow/dont_use.txt
	./scripts/synth_cal.sh $(BUILD)/logic

# the logic placed and routed by the kit's stock OpenROAD flow; the supply and
# sleep benches simulate its routed netlist
flow: $(FLOW)

$(FLOW): rtl/caytune_cal.sv $(wildcard flow/*) scripts/flow.sh scripts/netlist_spice.py
	./scripts/flow.sh $(BUILD)/flow

# the model bench's simulator: the VCO model driven by the logic's RTL
model-bench: $(MODEL_SIM)

$(MODEL_SIM): $(MODEL_SRC)
	@mkdir -p $(BUILD)/model
	verilator --binary --timing --build-jobs 2 -Wno-fatal -Wno-lint -Wno-style \
	    --top-module caytune_model_tb -Mdir $(BUILD)/model/obj -o ../Vcaytune_model_tb \
	    $(MODEL_SRC) >$(BUILD)/model/build.log 2>&1 \
	    || { cat $(BUILD)/model/build.log; exit 1; }

# each drawn block's layout (Magic, kit generators), its schematic for LVS
# and its extraction with each device's fingers joined, which the benches
# simulate
layout: $(LAYOUTS) $(LVS_SCH) $(EXTRACTED)

$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl scripts/layout.sh scripts/layout_gds.py $(NETLISTS)
	./scripts/layout.sh $*

$(BUILD)/lvs/%.spice: scripts/lvs_schematic.sh $(NETLISTS) $(wildcard spice/*.spice)
	./scripts/lvs_schematic.sh $@ $(LVS_$*)

$(BUILD)/extracted/%_fingers.spice: $(BUILD)/layout/%.gds $(BUILD)/lvs/%.spice scripts/merge_fingers.py
	signoff extract -D extraction= --to $(BUILD)/extracted signoff/$*.toml $*
	$(PYTHON) scripts/merge_fingers.py $(BUILD)/extracted/$*.spice $@

# LU.b and the wide-metal spacing, which the kit's deck leaves out, on every
# drawn block
rules: $(LAYOUTS)
	@status=0; for block in $(BLOCKS); do \
	  $(PYTHON) scripts/layout_rules.py $(BUILD)/layout/$$block.gds $$block || status=1; \
	done; exit $$status

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

unit: build rules
	./scripts/check_generated.sh
	$(PYTHON) -m pytest -q tests

typ: build
	signoff sim $(CONFIG) first --corner tt
	signoff sim $(CONFIG) search --corner tt

# bands, wake and first over the grid, start-up mismatch; writes doc/corners.rst
corners: build
	$(PYTHON) scripts/corners.py $(CORNER_JOBS)

# The drawn core: layout, the project's rule script, DRC, LVS, extraction and
# core_top, then the band table and start-up on the extraction at typical
core: build
	$(PYTHON) scripts/layout_rules.py $(LAYOUT) caytune_core
	signoff run signoff/caytune_core.toml
	signoff sim $(CONFIG) bands --corner tt --out $(BUILD)/core_bands
	signoff sim $(CONFIG) startup --corner tt --out $(BUILD)/core_startup

# the drawn buffer and prescaler: the project's rule script, DRC, LVS,
# extraction and each block's own row
buffer prescaler: build
	$(PYTHON) scripts/layout_rules.py $(BUILD)/layout/caytune_$@.gds caytune_$@
	signoff run signoff/caytune_$@.toml

# caytune.toml on every core, and each drawn block's own configuration
# beside it on one core; every verdict counts
BLOCK_CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))

test: unit
	@mkdir -p $(BUILD)/test; status=0; jobs=""; \
	for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run -j 1 $$config > $(BUILD)/test/$$name.log 2>&1 & jobs="$$jobs $$!:$$name"; \
	done; \
	echo "signoff run $(CONFIG)"; signoff run $(CONFIG) || status=1; \
	for job in $$jobs; do \
	  wait $${job%%:*} || status=1; \
	  echo "signoff run signoff/$${job#*:}.toml"; cat $(BUILD)/test/$${job#*:}.log; \
	done; exit $$status

# The model against the transistors at every corner. Each run's parameter
# file is kept in model/, where the logic bench reads the typical one.
model: build
	status=0; signoff sim $(CONFIG) model --out $(BUILD)/model_runs -j 3 || status=$$?; \
	for corner in tt slow fast; do \
	  cp $(BUILD)/model_runs/spec/model/$$corner/caytune_vco_model.params \
	     model/caytune_vco_model_$$corner.params || exit 1; \
	done; \
	cat $(BUILD)/model_runs/spec/table.md; exit $$status

# the model calibrated to every N at every corner and over the grid of make
# corners; writes doc/cal_sweep.rst
cal-sweep: build
	$(PYTHON) scripts/cal_sweep.py $(CORNER_JOBS)

clean:
	rm -rf $(BUILD)
