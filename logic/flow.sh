#!/bin/bash
# The trim logic through the stock OpenROAD flow (ORFS) on sky130hd. Everything the flow
# writes lands under build/logic/ (WORK_HOME); the routed design is
# build/logic/results/sky130hd/trim_ctrl/base/6_final.{odb,v,spef,def,gds}.
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT
export TMPDIR=/tmp          # yosys-abc writes its scratch files there
work=$PWD/build/logic

# a clean run each time, so that no stale stage survives a change of the RTL
rm -rf "$work"/{logs,objects,reports,results} "$work/flow.done"
mkdir -p "$work"
start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/logic/config.mk" WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-$(nproc)}" > "$work/flow.log" 2>&1 ||
  { echo "flow.sh: the flow failed; the end of build/logic/flow.log:" >&2; tail -30 "$work/flow.log" >&2; exit 1; }
echo "trim_ctrl routed in $(( $(date +%s) - start )) s on ${NUM_CORES:-$(nproc)} cores" | tee "$work/flow.done"
