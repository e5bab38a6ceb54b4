#!/usr/bin/env bash
# Slice-walk sequencer through the stock OpenROAD flow, with its slack and route figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}/walk_sequencer

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must hold sky130A}"

# Yosys's abc hangs with a long TMPDIR, or with TERM unset or dumb
export TMPDIR=/tmp
if [[ -z ${TERM:-} || $TERM == dumb ]]; then
  export TERM=xterm
fi

rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)
log=$work/flow.log

# Yosys keeps its history and KLayout its macro folders under HOME unless told otherwise
export XDG_STATE_HOME=$work/state KLAYOUT_HOME=$work/klayout

start=$(date +%s)
if ! make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    finish > "$log" 2>&1; then
  tail -n 40 "$log" >&2
  echo "flow failed, see $log" >&2
  exit 1
fi
echo "flow: $(( $(date +%s) - start )) s, log in $log"

python3 "$root/flow/flow_reports.py" "$work"
