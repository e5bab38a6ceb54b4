#!/usr/bin/env bash
# Weight fit of both paths at the three corners, on a copy of the committed tree
set -uo pipefail
cd "$(dirname "$0")/.."
root=$PWD
signoff=${SIGNOFF:-signoff}
jobs=${JOBS:-4}
python=${PYTHON:-python3}
tree=$root/build/fit_tree
runs=$root/build/weight_fit
corners="tt ss_cold ff_hot"

commit=$(git rev-parse --short HEAD)
rm -rf "$tree" "$runs"
mkdir -p "$tree" "$runs"
git archive HEAD | tar -x -C "$tree" || { echo "weight-fit: git archive failed" >&2; exit 1; }
cd "$tree"
make circuits cosim layout > "$runs/make.txt" 2>&1 || { echo "weight-fit: make circuits cosim layout failed" >&2; exit 1; }

# 14 code sets a corner, one ngspice run each
for corner in $corners; do
  for set in $(seq 0 13); do
    echo "$corner $set"
  done
done > "$runs/jobs"

export signoff runs
xargs -P "$jobs" -L 1 sh -c '
  start=$(date +%s)
  "$signoff" sim signoff/baoweave.toml weight_fit --corner "$0" --at codeset="$1" \
    --out "$runs/$0_$1" > "$runs/$0_$1.txt" 2>&1
  echo "$? $(( $(date +%s) - start ))" > "$runs/$0_$1.status"
' < "$runs/jobs"

cd "$root"
$python -m baoweave_model.fitted --runs "$runs" --commit "$commit" \
  --record doc/records/weight_fit.txt --weights doc/records/weight_fit.json \
  --include benches/notch_codes.inc
