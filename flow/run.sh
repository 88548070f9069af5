#!/usr/bin/env bash
# ----------------------------------------------------------------------
# run.sh: sequencer through the stock ORFS flow to 6_final
# ----------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Each run starts clean, so a report never survives from an older run
rm -rf "$work"
mkdir -p "$work"

make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    FLOW_HOME="$FLOW_HOME" \
    WORK_HOME="$work" \
    RESULTS_DIR="$work/results" \
    LOG_DIR="$work/logs" \
    REPORTS_DIR="$work/reports" \
    OBJECTS_DIR="$work/objects" \
    NUM_CORES="${NUM_CORES:-$(nproc)}" \
    finish
