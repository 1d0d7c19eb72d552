# =============================================================================
# Makefile    Build, simulation and test targets of majolica-gauge
# =============================================================================

export PATH := $(CURDIR)/build/venv/bin:$(PATH)

PYTHON  ?= python3
CONFIG  := signoff/cdc.toml
BUILD   := build

.PHONY: all logic tables test conversion conv64 overrange signoff clean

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
# Tests and runs
# -----------------------------------------------------------------------------

test: logic
	$(PYTHON) -m pytest -q tests

# one 64-cycle conversion at x = 0.5, typical corner
conversion: logic
	signoff sim $(CONFIG) conversion --corner tt

conv64: logic
	signoff sim $(CONFIG) conv64 --corner tt

CORNERS := tt ss_hot ss_cold ff_cold

# over range and the conversion after it, every corner in turn
overrange: logic
	for corner in $(CORNERS); do signoff sim $(CONFIG) overrange --corner $$corner || exit 1; done

signoff: logic
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
