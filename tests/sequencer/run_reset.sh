#!/usr/bin/env bash
# Icarus reset test of the slice-walk sequencer
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/sequencer}/reset
log=$work/reset.log
mkdir -p "$work"
rm -f "$work/reset_tb.vvp" "$log"

if ! iverilog -g2012 -Wall -o "$work/reset_tb.vvp" \
    "$root/rtl/walk_sequencer.sv" "$root/tests/sequencer/reset_tb.sv" > "$work/compile.log" 2>&1; then
  cat "$work/compile.log" >&2
  echo "reset test did not compile" >&2
  exit 1
fi

if ! vvp -n "$work/reset_tb.vvp" > "$log" 2>&1; then
  cat "$log" >&2
  echo "reset test did not run" >&2
  exit 1
fi

# The figure counts only if the testbench reached its end.
summary=$(grep -E '^reset test: [0-9]+ states' "$log" || true)
figure=$(grep -E '^unknown_outputs = [0-9]+$' "$log" || true)
if [[ -z $summary || $(wc -l <<< "$figure") -ne 1 || -z $figure ]]; then
  cat "$log" >&2
  echo "reset test ended without its figure" >&2
  exit 1
fi
grep -v -E '^(unknown_outputs = |VCD info|.*\$finish called)' "$log" || true
echo "$figure"
