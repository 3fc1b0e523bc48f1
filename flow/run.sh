#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME must point at the flow}" "${PDK_ROOT:?PDK_ROOT must point at the kit}"

platform=sky130hd
results=$work/results/$platform/ossiq_ctrl/base
logs=$work/logs/$platform/ossiq_ctrl/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# a fresh work folder each time, outside the flow's own tree
mkdir -p "$work"
rm -rf "$work"/{logs,objects,reports,results}
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=1 finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the stock flow failed, see $work/flow.log" >&2
  exit 1
fi

# sign-off timing, one corner loaded at a time
for corner in slow fast; do
  case $corner in
    slow) lib=$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) lib=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  OSSIQ_LIBERTY=$lib OSSIQ_NETLIST=$results/6_final.v OSSIQ_SPEF=$results/6_final.spef \
    OSSIQ_SDC=$root/flow/constraint.sdc \
    sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 || {
      echo "flow: OpenSTA failed at the $corner corner, see $work/sta_$corner.log" >&2
      exit 1
    }
done

python3 "$root/tools/flow_report.py" --route "$logs/5_2_route.log" \
  --slow "$work/sta_slow.log" --fast "$work/sta_fast.log"
