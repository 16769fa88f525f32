#!/usr/bin/env bash
# ==============================================================================
# sequencer.sh         Icarus reset test and self-checking bench
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
work="${SIGNOFF_DIR:-build/sequencer}"
mkdir -p "$work"

# reset test, RTL alone
iverilog -g2012 -Wall -Wno-timescale -o "$work/reset.vvp" rtl/sequencer.sv bench/sequencer_reset_tb.sv
vvp -n "$work/reset.vvp" > "$work/reset.log"

# self-checking bench around the model
iverilog -g2012 -I model -o "$work/bench.vvp" rtl/sequencer.sv model/renewsampler.sv bench/sequencer_tb.sv
vvp -n "$work/bench.vvp" > "$work/bench.log"

# A run cut short prints no count, so a missing line fails the bench.
grep '^unknown output' "$work/reset.log" >&2 || true
grep '^FAIL' "$work/bench.log" >&2 || true
unknown=$(grep -E '^unknown_outputs = [0-9]+$' "$work/reset.log") || { echo "sequencer.sh: reset test printed no count" >&2; exit 1; }
failures=$(grep -E '^failures = [0-9]+$' "$work/bench.log") || { echo "sequencer.sh: bench printed no count" >&2; exit 1; }
echo "$unknown"
echo "$failures"
