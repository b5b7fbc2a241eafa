#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$FLOW_HOME/Makefile" ] || { echo "no OpenROAD flow in $FLOW_HOME" >&2; exit 1; }
if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$(realpath -m "$SIGNOFF_DIR/flow")
else
  work=$root/build/flow
fi

# Each run starts from nothing, so no report of an earlier run is read
rm -rf "$work"
mkdir -p "$work"

# Yosys's abc can hang under a long TMPDIR
export TMPDIR=/tmp
export NUM_CORES=2

if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/sram_wake_seq/config.mk" \
    WORK_HOME="$work" finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "the flow failed, log in $work/flow.log" >&2
  exit 1
fi

python3 -m ebenrow.logic_reports flow "$work"
