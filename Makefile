# =============================================================================
# Makefile    Build, simulation and test targets of majolica-gauge
# =============================================================================

export PATH := $(CURDIR)/build/venv/bin:$(PATH)

PYTHON  ?= python3
CONFIG  := signoff/cdc.toml
BUILD   := build

.PHONY: all logic logic-bench tables layout layout-image extract flow flow-image test conversion conv64 lin-counts overrange steps blocks model crossings datasheet-runs highest-clock datasheet-data plots signoff clean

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

# Magic writes every finger as its own device. The merged netlist is the one
# that the converter benches simulate, through the cell's extracted key.
extract: layout
	signoff extract -D merged= signoff/integrator.toml integrator
	$(PYTHON) bench/scripts/merge_fingers.py $(BUILD)/extracted/integrator.spice $(BUILD)/extracted/integrator_merged.spice

# -----------------------------------------------------------------------------
# Logic through the stock ORFS flow
# -----------------------------------------------------------------------------

FLOW_RESULTS := $(BUILD)/flow/results/ihp-sg13g2/cdc_ctrl/base

flow:
	bash flow/run.sh

flow-image:
	klayout -zz -r flow/picture.py -rd gds=$(FLOW_RESULTS)/6_final.gds -rd png=doc/flow_layout.png

# -----------------------------------------------------------------------------
# Tests and runs
# -----------------------------------------------------------------------------

test: logic
	$(PYTHON) -m pytest -q tests

# control logic around the nominal model in Icarus, no corner
logic-bench:
	signoff sim $(CONFIG) logic --corner tt

# one 64-cycle conversion at x = 0.5, typical corner
conversion: logic extract
	signoff sim $(CONFIG) conversion --corner tt

conv64: logic extract
	signoff sim $(CONFIG) conv64 --corner tt

# LIN conversions at x = 0, 0.5 and 0.75, typical corner, each with its model.
# signoff sim also judges agree_residue at these points, which a LIN run has
# no fractional count for, so it exits 1; the target instead fails unless all
# three LIN counts and their model counts were printed.
lin-counts: logic extract
	mkdir -p $(BUILD)
	-signoff sim $(CONFIG) conv64 --corner tt --at fclk=1e6 --at lin=1 --at xpos=0,0.5,0.75 -j 3 \
	    | tee $(BUILD)/lin-counts.log
	@test "$$(grep -cE 'lin=1.0 xpos=[0-9.]+: count_1=[0-9]+, .*model_diff_counts=[0-9]' $(BUILD)/lin-counts.log)" -eq 3 \
	    || { echo "lin-counts: the three LIN counts and their model counts were not all printed"; exit 1; }

CORNERS := tt ss_hot ss_cold ff_cold

# over range and the conversion after it, every corner in turn
overrange: logic extract
	for corner in $(CORNERS); do signoff sim $(CONFIG) overrange --corner $$corner || exit 1; done

# steps row on the signal path, 20 mismatch samples at tt, three at a time
steps: extract
	signoff sim $(CONFIG) steps --corner tt --samples 20 -j 3

# block figures of the model at one corner (make blocks CORNER=ss_cold)
CORNER ?= tt

blocks: extract
	signoff sim $(CONFIG) blocks --corner $(CORNER)

# block benches and the real-number model, every corner in turn
model: logic extract
	for corner in $(CORNERS); do signoff sim $(CONFIG) model --corner $$corner || exit 1; done

signoff: logic extract
	signoff run -j 64 $(CONFIG)

# -----------------------------------------------------------------------------
# Block benches at the crossings, outside CI (make -j2 crossings)
# -----------------------------------------------------------------------------

CROSSINGS        := x_ss_cold_high x_ff_hot_low x_ss_bcs x_ff_wcs
CROSSING_BENCHES := startup loop_sh loop_int ota_sh_ac ota_int_ac comparator_tb clockgen_tb \
                    levelshift_tb retime_tb
CROSSING_RUNS    := $(foreach c,$(CROSSINGS),$(foreach b,$(CROSSING_BENCHES),$(BUILD)/crossings/$(b)@$(c).log))

crossings: $(CROSSING_RUNS)
	grep -h "^[a-z_0-9]* x_\|^row\|rror" $^ > $(BUILD)/crossings/summary.txt || true
	cat $(BUILD)/crossings/summary.txt

# A failed run leaves its log and stops nothing, so that every case is recorded.
$(BUILD)/crossings/%.log: logic layout
	mkdir -p $(dir $@)
	bench=$$(echo $* | cut -d@ -f1); corner=$$(echo $* | cut -d@ -f2); \
	signoff sim bench/crossings.toml $$bench --corner $$corner --out $(BUILD)/crossings/$* > $@ 2>&1 \
	    || echo "$$bench $$corner: run failed" >> $@

# -----------------------------------------------------------------------------
# Datasheet curves
# -----------------------------------------------------------------------------

# Hand runs at tt beside the CI run: supply over VDDA, the zero count over
# supply and temperature, and an open and a shorted sensor.
datasheet-runs: logic extract
	signoff sim $(CONFIG) supply --corner tt --at vdd=2.7,3.0,3.3,3.6 -j 2 --out $(BUILD)/signoff/supply_vdd
	signoff sim $(CONFIG) zero_grid --corner tt --out $(BUILD)/signoff/zero_grid
	signoff sim $(CONFIG) sensor_faults --corner tt --at fault=1,2 -j 2 --out $(BUILD)/signoff/sensor_faults

# One 64-cycle conversion at x = 0.75 and 2.5 MHz at every corner, for the
# datasheet's highest clock
highest-clock: logic extract
	for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) conversion --corner $$corner --at fclk=2.5e6 --at xpos=0.75 \
	        --out $(BUILD)/signoff/clock_$$corner || exit 1; \
	done

# CI_DIR is signoff's folder of a whole run of $(CONFIG), such as a clean
# clone's build/signoff/cdc; CI_LABEL and LABEL name that run and the hand runs.
datasheet-data:
	$(PYTHON) doc/tools/datasheet_data.py $(CI_DIR) --ci-label "$(CI_LABEL)" --label "$(LABEL)" \
	    --zero-grid $(BUILD)/signoff/zero_grid --supply $(BUILD)/signoff/supply_vdd

plots:
	$(PYTHON) doc/tools/plots.py

clean:
	rm -rf $(BUILD)
