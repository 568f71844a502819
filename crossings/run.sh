#!/usr/bin/env bash
# lavssc corner crossings: the benches at each crossing, one run at a time
# (design review R-14; the bench run-time record, "Corner crossings").
# Usage: crossings/run.sh [BENCH ...]   (default: pump pfd blocks)
set -uo pipefail
cd "$(dirname "$0")/.."
config=crossings/lavssc-crossings.toml
# slow-cold first (the PFD's reset delay near threshold), then fast-hot at low supply, then the
# passives against the transistors
points=${CROSS_POINTS:-"ss_n40C_1v71 ff_125C_1v71 ff_n40C_1v89_rchigh ss_125C_1v71_rclow"}
benches=${*:-pump pfd blocks}
# two ngspice at a time for the whole run (the blocks bench would take four)
export LAVSSC_JOBS=${LAVSSC_JOBS:-2}
out=build/crossings
mkdir -p "$out"
commit=$(git rev-parse --short HEAD)
[ -z "$(git status --porcelain --untracked-files=no)" ] || commit="$commit+changes"
status=0
for b in $benches; do
  for c in $points; do
    start=$(date +%s)
    signoff sim "$config" "$b" --corner "$c" --out "$out/$b.$c" > "$out/$b.$c.log" 2>&1
    rc=$?
    echo "$b $c rc=$rc wall_s=$(( $(date +%s) - start )) commit=$commit" | tee -a "$out/times.txt"
    [ "$rc" = 0 ] || status=1
    # the blocks bench stopped at a part: the same parts again, each failure not stopping the rest
    if [ "$b" = blocks ] && grep -q "the command of bench blocks exited" "$out/$b.$c.log"; then
      start=$(date +%s)
      signoff sim "$config" blocks_each --corner "$c" --out "$out/blocks_each.$c" \
        > "$out/blocks_each.$c.log" 2>&1
      rc=$?
      echo "blocks_each $c rc=$rc wall_s=$(( $(date +%s) - start )) commit=$commit" | tee -a "$out/times.txt"
      status=1
    fi
  done
done
python3 crossings/table.py "$out" || status=1
exit $status
