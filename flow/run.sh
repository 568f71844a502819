#!/usr/bin/env bash
# flow/run.sh RUNDIR [TARGET]: lavssc_ctrl (rtl/) through the stock ORFS flow in $FLOW_HOME on
# sky130hd: Yosys (slang), floorplan, placement, clock tree, routing, the final report (target
# finish, the default); the flow's LVS is not run. Everything the flow writes goes under RUNDIR
# (ORFS's WORK_HOME: logs/, reports/, results/, objects/), never into the repository.
# FLOW_THREADS (default 2) is OpenROAD's thread count. The caller sets the priority (the design
# runs: nice -n 19 signoff sim signoff/lavssc.toml flow); the flow keeps the one it is given, so
# that in CI it shares the machine evenly with the other benches.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
run=${1:?usage: flow/run.sh RUNDIR [TARGET]}
target=${2:-finish}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
[ -f "$flow_home/Makefile" ] || { echo "flow/run.sh: no ORFS flow at $flow_home" >&2; exit 1; }
mkdir -p "$run"
run=$(cd "$run" && pwd)
case "$run/" in
  "$root/build/"*) ;;
  "$root/"*) echo "flow/run.sh: $run is inside the repository (use build/ or a folder outside)" >&2; exit 2 ;;
esac
cd "$run"
exec make --no-print-directory -f "$flow_home/Makefile" \
  FLOW_HOME="$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" \
  LAVSSC_ROOT="$root" NUM_CORES="${FLOW_THREADS:-2}" "$target"
