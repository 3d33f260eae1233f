#!/usr/bin/env bash
# rx_ctrl through the stock ORFS flow to a routed GDS and its KLayout DRC. The flow's `make lvs` fails as installed, so it is never called.
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
WORK=${FLOW_WORK:-$ROOT/build/flow}
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow directory}"

# A fixed thread count, so that the result never depends on the machine's load
THREADS=${FLOW_THREADS:-4}
[[ $THREADS =~ ^[1-9][0-9]*$ ]] || { echo "FLOW_THREADS must be a positive count, not '$THREADS'" >&2; exit 2; }

# fresh run, so that a stage that stops early leaves no stale report behind
rm -rf "$WORK/logs" "$WORK/reports" "$WORK/results" "$WORK/objects"
mkdir -p "$WORK"
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" NUM_CORES="$THREADS")

echo "flow: $THREADS threads"
"${orfs[@]}" finish

# Activ fill goes into the final GDS after the stock merge. The merge's rule
# always runs again, so drc is told to leave both GDS files as they are.
results=$WORK/results/ihp-sg13g2/rx_ctrl/base
klayout -zz -r "$ROOT/flow/activ_fill.py" -rd gds="$results/6_final.gds"
"${orfs[@]}" -o "$results/6_1_merged.gds" -o "$results/6_final.gds" drc
