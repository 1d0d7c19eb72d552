#!/usr/bin/env bash
# =============================================================================
# run.sh    Stock ORFS flow on cdc_ctrl, products under build/flow
# =============================================================================

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"

flow_make() {
    make -C "$FLOW_HOME" --no-print-directory \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" \
        FLOW_VARIANT=base \
        NUM_CORES="${FLOW_CORES:-2}" \
        "$@"
}

# Targets given on the command line (print-RESULTS_DIR, gui_final) run as
# they are. A plain run starts from the RTL, so that no product of an older
# run is reused.
if [ $# -gt 0 ]; then
    flow_make "$@"
    exit
fi

rm -rf "$work"
mkdir -p "$work"
flow_make finish drc
