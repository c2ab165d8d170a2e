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
CORNER_JOBS ?= 4

LAYOUT      := $(BUILD)/layout/caytune_core.gds
CORE_SCH    := $(BUILD)/lvs/caytune_core.spice
CORE_CELLS  := $(patsubst %,$(BUILD)/xschem/caytune_%.spice,pair tail bank varactor)
CORE_PEX    := $(BUILD)/extracted/caytune_core_fingers.spice

.PHONY: all build netlist cosim logic layout unit typ test corners core model cal-sweep clean

all: build

# ----------------------------------------------------------------------------
# Build from source
# ----------------------------------------------------------------------------

build: netlist cosim logic layout

netlist: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	./scripts/netlist.sh $(BUILD)/xschem $<

cosim: $(COSIM)

$(COSIM): rtl/caytune_cal.sv rtl/caytune_cal_cosim.sv scripts/build_cosim.sh
	./scripts/build_cosim.sh $(BUILD)/cosim

logic: $(LOGIC)

$(LOGIC): rtl/caytune_cal.sv scripts/synth_cal.sh
	./scripts/synth_cal.sh $(BUILD)/logic

# the tank core's layout (Magic, kit generators), its schematic for LVS and
# its extraction with each device's fingers joined, which the benches simulate
layout: $(LAYOUT) $(CORE_SCH) $(CORE_PEX)

$(LAYOUT): layout/caytune_core.tcl scripts/layout.sh scripts/layout_gds.py $(CORE_CELLS)
	./scripts/layout.sh

$(CORE_SCH): spice/caytune_core.spice scripts/core_schematic.sh $(CORE_CELLS)
	./scripts/core_schematic.sh $@

$(CORE_PEX): $(LAYOUT) $(CORE_SCH) scripts/merge_fingers.py
	signoff extract -D extraction= --to $(BUILD)/extracted signoff/caytune_core.toml caytune_core
	$(PYTHON) scripts/merge_fingers.py $(BUILD)/extracted/caytune_core.spice $@

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

unit: build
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

test: unit
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# ----------------------------------------------------------------------------
# Not built yet
# ----------------------------------------------------------------------------

model cal-sweep:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1

clean:
	rm -rf $(BUILD)
