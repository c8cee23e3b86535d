#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh  ts_testmode through the ORFS flow on sky130hd
# ------------------------------------------------------------------------------

set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
work=$(mkdir -p "${1:-$here/../build/flow}" && cd "${1:-$here/../build/flow}" && pwd)

export TMPDIR=/tmp
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

# A run always starts from the RTL.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES=1 \
    finish "$work/results/sky130hd/ts_testmode/base/6_final.cdl" > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log"; echo "flow: ORFS failed, see $work/flow.log"; exit 1; }
