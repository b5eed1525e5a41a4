#!/usr/bin/env bash
# Stock OpenROAD flow for sar_dwa_controller, with routing violations and slack
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/controller/flow
results=$work/results/sky130hd/controller/base
logs=$work/logs/sky130hd/controller/base
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# flow
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/rtl/controller_orfs.mk" CONTROLLER_ROOT="$root" \
    WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=2 > "$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log"
  echo "the flow stopped; its log is $work/flow.log"
  exit 1
fi

# routing violations
# The detailed router's last count, plus the nets that the final antenna check flags.
drc=$(sed -n 's/.*Number of violations = \([0-9]*\)\..*/\1/p' "$logs/5_2_route.log" | tail -1)
antenna=$(sed -n 's/.*ANT-0002\] Found \([0-9]*\) net violations\..*/\1/p' "$logs/5_2_route.log" | tail -1)
if [ -z "$drc" ] || [ -z "$antenna" ]; then
  echo "no violation count in $logs/5_2_route.log"
  exit 1
fi
echo "route_violations = $((drc + antenna))"

# slack, one corner a session
for corner in slow fast; do
  case $corner in
    slow) lib=$cells/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
    fast) lib=$cells/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  CONTROLLER_RESULTS=$results CONTROLLER_CORNER=$corner CONTROLLER_CORNER_LIB=$lib \
  CONTROLLER_SDC=$root/rtl/controller.sdc \
    openroad -no_init -exit -threads 1 "$root/rtl/controller_sta.tcl" > "$work/sta_$corner.log" 2>&1
  grep -E "^${corner}_(setup|hold)_slack_ns = " "$work/sta_$corner.log" || {
    cat "$work/sta_$corner.log"
    exit 1
  }
done
