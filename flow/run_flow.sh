#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_flow.sh  tx_logic through OpenROAD-flow-scripts on asap7
# ----------------------------------------------------------------------------
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
work=$(realpath -m "${1:-$here/../build/flow}")
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"

# yosys-abc hangs under a long TMPDIR
export TMPDIR=/tmp

# The flow runs last in CI and alone, so its long steps take the cores that
# this process may use, at most four. signoff hands each command
# OMP_NUM_THREADS=1, which nproc would obey, so the count is read without it.
# It still follows taskset. Eight threads cost 1577 to 1666 CPU s in CI
# against about 950 on four, for little less wall time.
cores=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
cores=$(( cores > 4 ? 4 : cores ))

# ---------------------------------------------------------------- flow
# The stock make lvs fails as installed, so the flow stops at finish.
mkdir -p "$work"
nice make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES="$cores" finish

# ---------------------------------------------------------------- typical corner
# The flow times slow and fast only. The routed block is timed again with
# the typical Liberty and the same parasitics.
nice make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES="$cores" run \
    CORNERS=typical RUN_SCRIPT="$here/typical_reports.tcl" RUN_LOG_NAME_STEM=6_typical
