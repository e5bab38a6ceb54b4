#!/usr/bin/env bash
# Short block benches at the crossed corners, on a copy of the committed tree
set -uo pipefail
cd "$(dirname "$0")/.."
root=$PWD
signoff=${SIGNOFF:-signoff}
corners_file=sweeps/crossed_corners.toml
config=build/crossed_corners.toml
record=$root/doc/records/crossed_corners.txt
tree=$root/build/crossed_tree
benches="tia_step startup lnta_step lnta bias tia_zin lo_phases bias_startup noise"

# exact copy of the commit
commit=$(git rev-parse --short HEAD)
rm -rf "$tree"
mkdir -p "$tree" "$root/doc/records"
git archive HEAD | tar -x -C "$tree" || { echo "crossed-corners: git archive failed" >&2; exit 1; }

# The sweep files are taken from the working tree until they are committed, and the record says so.
source_note="sweep files as committed"
if ! git ls-files --error-unmatch $corners_file sweeps/crossed_corners.sh >/dev/null 2>&1 \
    || ! git diff --quiet HEAD -- sweeps; then
  mkdir -p "$tree/sweeps"
  cp $corners_file sweeps/crossed_corners.sh "$tree/sweeps/"
  source_note="sweep files from the working tree, not from the commit"
fi
cd "$tree"

# The configuration is signoff/baoweave.toml with the crossed corners added, and nothing else.
mkdir -p build
cat signoff/baoweave.toml $corners_file > $config
check=$(python3 - "$corners_file" "$commit" 2>&1 <<'EOF'
import sys, tomllib
corners = tomllib.load(open(sys.argv[1], "rb"))
if set(corners) != {"corner"}:
    print(f"# written by make crossed-corners on commit {sys.argv[2]}, which stopped before any run")
    sys.exit(f"crossed-corners: {sys.argv[1]} must hold corners alone, and holds {', '.join(sorted(corners))}")
EOF
) || { echo "$check" | tee "$record"; exit 1; }
check=$("$signoff" validate $config 2>&1) \
  || { { echo "# written by make crossed-corners on commit $commit, which stopped before any run"
         echo "$check"; } | tee "$record"; exit 1; }

# tt first as the reference, then the configuration's own corners
corners="tt $(python3 -c 'import sys, tomllib; print(" ".join(c["name"] for c in tomllib.load(open(sys.argv[1], "rb"))["corner"]))' "$corners_file")"

log=build/crossed_logs
mkdir -p $log
# built as CI builds it, the drawn array included
make circuits cosim layout > $log/make.txt 2>&1
make_status=$?
for corner in $corners; do
  for bench in $benches; do
    echo "$bench $corner"
  done
done > $log/jobs

# at most two simulations at once
export signoff config log
xargs -P 2 -L 1 sh -c '
  start=$(date +%s)
  "$signoff" sim "$config" "$0" --corner "$1" --out "build/signoff/crossed_$0_$1" > "$log/$0_$1.txt" 2>&1
  echo "$? $(( $(date +%s) - start ))" > "$log/$0_$1.status"
' < $log/jobs

# record in job order, failed runs and missed rows at the end
failed=""
{
  echo "# written by make crossed-corners on commit $commit, $(date -u '+%F %H:%M UTC'), $source_note"
  echo "# signoff sim $config BENCH --corner CORNER, path 1 extracted as in CI, from a copy of the commit in build/crossed_tree"
  echo "# $config is signoff/baoweave.toml followed by the corners of $corners_file"
  echo "# benches: $benches"
  echo "# noise runs at -20 and 85 C at every crossing, the temperatures of its row, in place of the crossing's own"
  echo "# left out: walk, notch, psrr and gain, the whole receiver's transients of 11 to 60 CPU minutes a run; each block has a shorter bench here"
  echo "# tt runs first as the reference. Each run's seconds are wall-clock, two runs at a time."
  python3 - "$corners_file" <<'EOF'
import sys, tomllib
config = tomllib.load(open("signoff/baoweave.toml", "rb"))
limits = tomllib.load(open(config["include"], "rb"))
for corner in limits["corner"][:1] + tomllib.load(open(sys.argv[1], "rb"))["corner"]:
    rc = f", res and cap {corner['res']}" if "res" in corner else ""
    print(f"# corner {corner['name']}: {corner['process']}, {corner['vdd']} V, {corner['temp']} C{rc}")
EOF
  echo
  if [ $make_status -ne 0 ]; then
    echo "== make circuits cosim layout: FAILED, exit $make_status"
    failed=" make"
  else
    echo "== make circuits cosim layout: ran"
  fi
  cat $log/make.txt
  echo
  while read -r bench corner; do
    status=$(cat "$log/${bench}_${corner}.status" 2>/dev/null || echo "missing 0")
    set -- $status
    if [ "$1" = 0 ]; then
      echo "== $bench at $corner: ran, $2 s"
    else
      echo "== $bench at $corner: FAILED, exit $1, $2 s"
      failed="$failed ${bench}@${corner}"
    fi
    cat "$log/${bench}_${corner}.txt" 2>/dev/null || echo "no output"
    echo
  done < $log/jobs
  missed=$(grep -h "^row .*, missed" $log/*.txt)
  if [ -n "$failed" ]; then
    echo "== failed runs:$failed"
  else
    echo "== every run finished"
  fi
  if [ -n "$missed" ]; then
    echo "== rows missed"
    echo "$missed"
  else
    echo "== no row missed"
  fi
} > "$record"

cat "$record"
[ -z "$failed" ] && ! grep -q "^== rows missed" "$record"
