#!/usr/bin/env bash
# rx_ctrl through the stock ORFS flow to a routed GDS and its KLayout DRC. The flow's `make lvs` fails as installed, so it is never called.
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
WORK=$ROOT/build/flow
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow directory}"

# fresh run, so that a stage that stops early leaves no stale report behind
rm -rf "$WORK/logs" "$WORK/reports" "$WORK/results" "$WORK/objects"
mkdir -p "$WORK"
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" NUM_CORES=2)

"${orfs[@]}" finish
"${orfs[@]}" drc
