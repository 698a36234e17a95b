#!/usr/bin/env bash
# the stock ORFS flow on the controller, from RTL to the final report: flow/run.sh [WORK]
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow/work}")
flow_home=${FLOW_HOME:-/opt/orfs/flow}

# every run starts from an empty folder, so that no stage is taken from an older run
rm -rf "$work"
mkdir -p "$work"
cd "$work"

make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" finish
