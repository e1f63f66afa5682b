#!/usr/bin/env bash
# Usage: flow/run.sh [--grt] [FOLDER [THREADS]]   (FOLDER defaults to $SIGNOFF_DIR; THREADS, the
# detailed router's, defaults to a count from the machine's load when routing starts; --grt stops
# after global routing, where the clock tree is final, with no detailed route, timing or layout checks)
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
through_grt=0
if [[ ${1:-} == --grt ]]; then
    through_grt=1
    shift
fi
folder=${1:-${SIGNOFF_DIR:?give a folder or set SIGNOFF_DIR}}
threads=${2:-}
if (( through_grt )) && [[ -n $threads ]]; then
    echo "flow/run.sh: --grt runs no detailed router, so it takes no thread count" >&2
    exit 2
fi

check_threads() {
    if [[ ! $1 =~ ^[1-9][0-9]*$ ]]; then
        echo "flow/run.sh: the thread count '$1' is not a positive whole number" >&2
        exit 2
    fi
}

[[ -z $threads ]] || check_threads "$threads"
mkdir -p "$folder"
folder=$(cd "$folder" && pwd)
work=$folder/orfs
rm -rf "$work"

orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work")

# STOCK FLOW
# Placement, clock tree and global routing always run on four threads, so that the layout does
# not depend on the load. The detailed router gave the same route on four and eight threads, so
# its count is chosen from the load at the moment it starts.
"${orfs[@]}" NUM_CORES=4 5_1_grt > "$folder/flow.log" 2>&1
if (( through_grt )); then
    exit 0
fi
threads=${threads:-$(python3 "$here/../benches/flow.py" threads)}
check_threads "$threads"
"${orfs[@]}" NUM_CORES="$threads" finish >> "$folder/flow.log" 2>&1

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
