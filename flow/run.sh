#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
flow_home=${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow directory}

# every run starts from an empty work area, so the result depends on the sources alone
rm -rf "$work"
mkdir -p "$work/home"
mkdir -m 700 "$work/home/runtime"

# The tools keep history, settings and a runtime folder under HOME, and parasitic
# extraction writes into the current directory. Both are kept inside the work area.
cd "$work"
if ! HOME=$work/home XDG_RUNTIME_DIR=$work/home/runtime \
     make --file="$flow_home/Makefile" FLOW_HOME="$flow_home" WORK_HOME="$work" \
       DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=2 > flow.log 2>&1; then
  tail -n 40 flow.log >&2
  echo "error: the OpenROAD flow failed, see build/flow/flow.log" >&2
  exit 1
fi
