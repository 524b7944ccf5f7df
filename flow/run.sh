#!/usr/bin/env bash
# Stock OpenROAD flow on trim_ctrl, from RTL to GDS: flow/run.sh [WORK_FOLDER], default build/flow.
# The flow's own make lvs fails as installed, so it is not run.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
flow_home=${FLOW_HOME:-/opt/orfs/flow}

# Every run starts clean, so no report of an older run can be read as this one's.
mkdir -p "$work"
rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results

# Tools write scratch files in the current folder, which must not be the flow's own.
cd "$work"
export TMPDIR=/tmp
make --no-print-directory -f "$flow_home/Makefile" \
  FLOW_HOME="$flow_home" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  PROJECT_ROOT="$root" \
  FLOW_DIR="$root/flow" \
  NUM_CORES=2 \
  OPENROAD_EXE="$(command -v openroad)" \
  OPENSTA_EXE="$(command -v sta || command -v openroad)" \
  YOSYS_EXE="$(command -v yosys)" \
  finish
