#!/usr/bin/env bash
# Runs the stock OpenROAD flow on rtl/sar.sv and prints its slack and violations.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
cores=${NUM_CORES:-2}

# TOOLS AND KIT
for tool in make yosys openroad python3; do
  command -v "$tool" >/dev/null || { echo "sar_flow: missing tool $tool" >&2; exit 1; }
done
for dir in "${FLOW_HOME:-}" "${PDK_ROOT:-}"; do
  [ -n "$dir" ] && [ -d "$dir" ] || { echo "sar_flow: FLOW_HOME and PDK_ROOT must name folders" >&2; exit 1; }
done

# FLOW
# Only the flow's own folders are cleared, because signoff's run folder holds its files too.
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
export SAR_ROOT=$root
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     NUM_CORES="$cores" finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "sar_flow: the flow failed, see $work/flow.log" >&2
  exit 1
fi

# TIMING AND ROUTE
results=$work/results/sky130hd/sar/base
FLOW_RESULTS=$results FLOW_SDC=$root/flow/constraint.sdc \
  openroad -no_init -exit "$root/flow/sta.tcl" > "$work/sta.log" 2>&1 \
  || { tail -n 20 "$work/sta.log" >&2; echo "sar_flow: STA failed" >&2; exit 1; }

python3 "$root/flow/report.py" --sta "$work/sta.log" \
  --drc "$work/reports/sky130hd/sar/base/5_route_drc.rpt" \
  --route-log "$work/logs/sky130hd/sar/base/5_2_route.log"
