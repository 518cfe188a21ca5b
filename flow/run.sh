#!/bin/bash
# flow/run.sh [WORK], from the project's root: the stock ORFS flow on trim_sar for sky130hd
set -euo pipefail

root=$(pwd)
work=$(realpath -m "${1:-${SIGNOFF_DIR:-build/trim_flow}}")
orfs=$work/orfs
rm -rf "$orfs"
mkdir -p "$orfs"

# FLOW_HOME is read-only, so the flow runs from its own folder with WORK_HOME there
if ! (cd "$orfs" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        PROJECT_ROOT="$root" WORK_HOME="$orfs" finish) > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "trim_flow: the flow failed, see $work/flow.log" >&2
  exit 1
fi

results=$orfs/results/sky130hd/trim_sar/base
logs=$orfs/logs/sky130hd/trim_sar/base
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A

# slow with max RC, fast with min RC
for corner in slow fast; do
  case $corner in
    slow) lib=$libs/sky130_fd_sc_hd__ss_100C_1v60.lib rc=max ;;
    fast) lib=$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib rc=min ;;
  esac
  CORNER_LIB=$lib RCX_RULES=$rules.$rc.calibre RESULTS=$results SDC=$root/flow/trim_sar.sdc \
    SPEF=$work/$corner.spef openroad -no_init -no_splash -exit flow/report.tcl > "$work/sta_$corner.log" 2>&1 \
    || { tail -n 20 "$work/sta_$corner.log" >&2; echo "trim_flow: timing at $corner failed" >&2; exit 1; }
done

read_figure() {
  local value
  value=$(sed -n "s/^$1 \(-\?[0-9.]\+\)$/\1/p" "$2" | tail -n 1)
  [ -n "$value" ] || { echo "trim_flow: no $1 in $2" >&2; exit 1; }
  echo "$value"
}

setup_slow=$(read_figure setup_slack_ns "$work/sta_slow.log")
setup_fast=$(read_figure setup_slack_ns "$work/sta_fast.log")
hold_slow=$(read_figure hold_slack_ns "$work/sta_slow.log")
hold_fast=$(read_figure hold_slack_ns "$work/sta_fast.log")
antenna=$(read_figure antenna_nets "$work/sta_slow.log")
cells=$(read_figure cells "$work/sta_slow.log")
area=$(read_figure cell_area_um2 "$work/sta_slow.log")
setup=$(printf '%s\n' "$setup_slow" "$setup_fast" | sort -g | head -n 1)
hold=$(printf '%s\n' "$hold_slow" "$hold_fast" | sort -g | head -n 1)

# the router's count after its last iteration
drc=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9]\+\).*/\1/p' "$logs/5_2_route.json")
[ -n "$drc" ] || { echo "trim_flow: no violation count in $logs/5_2_route.json" >&2; exit 1; }

echo "cells: $cells logic cells, $area um2"
echo "slack: setup $setup_slow ns slow, $setup_fast ns fast; hold $hold_slow ns slow, $hold_fast ns fast"
echo "route: $drc detailed-route violations, $antenna antenna nets"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $((drc + antenna))"
