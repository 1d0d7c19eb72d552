# =============================================================================
# Makefile    Build, simulation and test targets of majolica-gauge
# =============================================================================

export PATH := $(CURDIR)/build/venv/bin:$(PATH)

PYTHON  ?= python3
CONFIG  := signoff/cdc.toml
BUILD   := build

.PHONY: all logic tables layout layout-image test conv64 signoff clean

all: logic

# -----------------------------------------------------------------------------
# Logic for d_cosim
# -----------------------------------------------------------------------------

logic: $(BUILD)/logic/cdc_ctrl.vvp

$(BUILD)/logic/cdc_ctrl.vvp: logic/cdc_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# -----------------------------------------------------------------------------
# Sizing tables
# -----------------------------------------------------------------------------

tables:
	$(PYTHON) sizing/gmid.py

# -----------------------------------------------------------------------------
# Drawn integrator core
# -----------------------------------------------------------------------------

PYTHON_EXE ?= python3
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# The script takes seconds, so the GDS is always drawn afresh.
layout:
	mkdir -p $(BUILD)/gds
	$(PYTHON_EXE) layout/integrator.py $(BUILD)/gds/integrator.gds

layout-image: layout
	klayout -zz -r layout/picture.py -rd gds=$(BUILD)/gds/integrator.gds -rd png=doc/integrator_layout.png

# -----------------------------------------------------------------------------
# Tests and runs
# -----------------------------------------------------------------------------

test: logic
	$(PYTHON) -m pytest -q tests

conv64: logic
	signoff sim $(CONFIG) conv64 --corner tt

signoff: logic
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
