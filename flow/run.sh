#!/usr/bin/env bash
# The encoder through the stock ORFS flow (sky130hd), then its route and slack figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
work=${SIGNOFF_DIR:-$root/build}/flow
variant=base

# Fresh run folder, one thread, nothing under the ORFS tree
rm -rf "$work"
mkdir -p "$work"
export OMP_NUM_THREADS=1

cd "$work"
if ! /usr/bin/time -f "%e %U %S" -o "$work/time.txt" \
     make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" \
     DESIGN_CONFIG="$root/flow/config.mk" PACEL_ROOT="$root" \
     WORK_HOME="$work" FLOW_VARIANT=$variant NUM_CORES=1 \
     finish > "$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log" >&2
  echo "flow: the ORFS run failed (log: $work/flow.log)" >&2
  exit 1
fi

# Wall and CPU time of make and everything it ran (yosys, openroad, klayout)
read -r wall user sys < "$work/time.txt"
echo "flow time: wall $wall s, CPU $(awk -v u="$user" -v s="$sys" 'BEGIN{print u + s}') s" >&2

logs=$work/logs/sky130hd/pacel_encoder/$variant
reports=$work/reports/sky130hd/pacel_encoder/$variant
exec python3 "$root/flow/flow_figures.py" \
  --route-metrics "$logs/5_2_route.json" \
  --final-metrics "$logs/6_report.json" \
  --corner-report "$reports/6_corner_slack.rpt" \
  --corners slow fast
