#!/usr/bin/env bash
# Usage: flow/run.sh [FOLDER]   (FOLDER defaults to $SIGNOFF_DIR)
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
folder=${1:-${SIGNOFF_DIR:?give a folder or set SIGNOFF_DIR}}
mkdir -p "$folder"
folder=$(cd "$folder" && pwd)
work=$folder/orfs
rm -rf "$work"

# Four threads: detailed routing is two thirds of the flow, and CI reruns the flow for its
# fault after every other bench, so the threads cut that wait. The bench runs at low priority.
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" NUM_CORES=4)

# STOCK FLOW
"${orfs[@]}" finish > "$folder/flow.log" 2>&1

# SIGN-OFF TIMING, ONE CORNER A SESSION
results=$work/results/asap7/qdll_ctrl/base
for corner in slow fast; do
    libs=$("${orfs[@]}" -s "print-${corner^^}_LIB_FILES" | sed -n "s/^${corner^^}_LIB_FILES: //p")
    : "${libs:?the flow names no Liberty files for the $corner corner}"
    QDLL_RESULTS=$results QDLL_SDC=$here/qdll_ctrl.sdc QDLL_LIBS=$libs \
        openroad -no_init -no_splash -exit "$here/sta.tcl" > "$folder/sta_$corner.log" 2>&1
done

# ROUTED LAYOUT
QDLL_RESULTS=$results openroad -no_init -no_splash -exit "$here/layout.tcl" > "$folder/layout.log" 2>&1
