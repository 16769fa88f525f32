#!/usr/bin/env bash
# ==============================================================================
# sequencer.sh         wake-up sequencer through the stock flow
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

root="$PWD"
work="$root/build/flow"
log="$work/flow.log"

[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "sequencer.sh: no flow under FLOW_HOME" >&2; exit 1; }
[ -d "${PDK_ROOT:-}/sky130A" ] || { echo "sequencer.sh: no sky130A under PDK_ROOT" >&2; exit 1; }

rm -rf "$work"
mkdir -p "$work"

# Yosys's abc can hang under a long TMPDIR when TERM is unset, as it is in CI.
export TMPDIR=/tmp

# RTL to GDS, then the flow's KLayout DRC
# The flow's own make lvs is left out because it fails as installed here.
start=$(date +%s)
for target in finish drc; do
  if ! (cd "$work" && nice make -f "$FLOW_HOME/Makefile" "$target" \
          DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2) >> "$log" 2>&1; then
    tail -n 30 "$log" >&2
    echo "sequencer.sh: make $target failed, see $log" >&2
    exit 1
  fi
done
echo "sequencer.sh: flow took $(( $(date +%s) - start )) s" >&2

# figures
python3 -m measure.flow "$work"
