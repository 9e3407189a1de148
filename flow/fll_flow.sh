#!/usr/bin/env bash
# Loop logic through the kit's stock ORFS flow, then its slack at each
# library corner with a 5% derate, and the router's violations
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:-$root/build/fll_flow}
work=$run/orfs
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform=$flow_home/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/npath_fll/base
reports=$work/reports/ihp-sg13g2/npath_fll/base
mkdir -p "$run"

for tool in make openroad yosys; do
  command -v "$tool" > /dev/null || { echo "fll_flow: $tool is not on PATH" >&2; exit 1; }
done

# Two flow threads, so that a two-core machine is not oversubscribed
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     NPATH_ROOT="$root" NUM_CORES=2 finish > "$run/flow.log" 2>&1; then
  tail -30 "$run/flow.log" >&2
  echo "fll_flow: the flow failed, see $run/flow.log" >&2
  exit 1
fi
for file in "$results/6_final.odb" "$results/6_final.sdc" "$reports/5_route_drc.rpt"; do
  [ -f "$file" ] || { echo "fll_flow: the flow left no $file" >&2; exit 1; }
done

# The router's report lists one violation a 'violation type' line; an empty
# report is a clean route.
violations=$(grep -c -i "violation type" "$reports/5_route_drc.rpt" || true)
echo "violations = $violations"

worst() {
  local corner=$1 lib=$2 log=$run/slack_$1.log setup hold
  CORNER=$corner CORNER_LIB=$lib RESULTS=$results PLATFORM_DIR=$platform \
    openroad -exit -no_init "$root/flow/slack.tcl" > "$log" 2>&1 || {
      echo "fll_flow: timing at $corner failed, see $log" >&2; exit 1; }
  setup=$(sed -n "s/^setup_${corner}_ns = //p" "$log")
  hold=$(sed -n "s/^hold_${corner}_ns = //p" "$log")
  [ -n "$setup" ] && [ -n "$hold" ] || { echo "fll_flow: no slack in $log" >&2; exit 1; }
  echo "setup_${corner}_ns = $setup"
  echo "hold_${corner}_ns = $hold"
  awk -v s="$setup" -v h="$hold" -v c="$corner" 'BEGIN { printf "slack_%s_ns = %.4f\n", c, (s < h ? s : h) }'
}
worst slow "$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
worst fast "$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"

sed -n 's/^Design area \([0-9.]*\) um^2.*/area_um2 = \1/p' "$run/slack_slow.log"

# Power while the loop tracks, from the routed netlist's activity (an estimate)
python3 -m npath.logic_power "$results" --platform "$platform" \
  --cells "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell" --out "$run/power"
