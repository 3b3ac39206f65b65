#!/usr/bin/env bash
# cal_sar through the stock OpenROAD flow on sky130hd, from a clean build/flow
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
flow_home=${FLOW_HOME:-/opt/orfs/flow}
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"

rm -rf "$work"
mkdir -p "$work"

# Yosys's abc stalls with a long TMPDIR. The flow writes a few scratch files into its
# working folder, so it runs from build/flow.
export TMPDIR=/tmp
cd "$work"
# The flow runs its own steps one after another. Under `make -j2 signoff` the outer make's
# job server reaches it through MAKEFLAGS, and its steps then start out of order (floorplan
# before synthesis had written its constraints), so that is dropped here.
unset MAKEFLAGS MFLAGS MAKELEVEL
make -f "$flow_home/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=2 \
  all > "$work/flow.log" 2>&1 || {
    tail -n 30 "$work/flow.log" >&2
    echo "flow: failed, see $work/flow.log" >&2
    exit 1
  }
