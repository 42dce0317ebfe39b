#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
cores=${NUM_CORES:-2}
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no OpenROAD flow scripts at $FLOW_HOME" >&2; exit 1; }

# RTL TO ROUTED GDS
# The flow runs from its work folder, because some of its steps write into the current folder.
rm -rf "$work"
mkdir -p "$work"
start=$SECONDS
if ! (cd "$work" && PYTHONDONTWRITEBYTECODE=1 make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES="$cores" finish > "$work/flow.log" 2>&1); then
  tail -n 20 "$work/flow.log" >&2
  echo "flow: failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow: routed in $((SECONDS - start)) s on $cores threads"

# FIGURES
python3 -m anstil.flow_report "$work"
