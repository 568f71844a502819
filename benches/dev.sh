#!/usr/bin/env bash
# While designing: run a bench part outside signoff, in a run folder of one's own.
#   benches/dev.sh CORNER RUNDIR python3 benches/bench.py part vco
# CORNER is tt, ss or ff; the header is the one that signoff writes for that corner, kept in
# build/dev/hdr (a copy of the header.spice that `signoff sim` writes in its run folder). The netlist holds the cells that signoff/lavssc.toml lists.
set -euo pipefail
c=$1; dir=$2; shift 2
root=$(cd "$(dirname "$0")/.." && pwd)
case $c in
  tt) name=tt_025C_1v80 vdd=1.8 temp=25 q=11 ;;
  ss) name=ss_125C_1v71 vdd=1.71 temp=125 q=10 ;;
  ff) name=ff_n40C_1v89 vdd=1.89 temp=-40 q=12 ;;
  *) echo "corner is tt, ss or ff" >&2; exit 2 ;;
esac
hdr=$root/build/dev/hdr/$name.spice
[ -f "$hdr" ] || { echo "no $hdr: copy header.spice from a signoff sim run folder of that corner there" >&2; exit 2; }
mkdir -p "$dir"
dir=$(cd "$dir" && pwd)
# the cells that signoff/lavssc.toml lists, as signoff gives them to a bench
for cell in $(python3 -c 'import tomllib;print(" ".join(tomllib.load(open("'"$root"'/signoff/lavssc.toml","rb"))["library"]["cells"]))'); do
  if [ -f "$root/circuits/$cell.spice" ]; then cat "$root/circuits/$cell.spice"; else echo "dev.sh: circuits/$cell.spice not there yet" >&2; fi
done > "$dir/cells.spice"
export SIGNOFF_HEADER=$hdr SIGNOFF_NETLIST=$dir/cells.spice SIGNOFF_DIR=$dir SIGNOFF_CORNER=$name \
  SIGNOFF_VDD=$vdd SIGNOFF_TEMP=$temp SIGNOFF_COIL_Q=$q SIGNOFF_PROCESS=${name%%_*}
cd "$root" && exec "$@"
