#!/usr/bin/env bash
# The routed loop logic's violations, its slack at each library corner with
# a 5% derate, and its power while tracking
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:-$root/build/fll_flow}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform=$flow_home/platforms/ihp-sg13g2
work=$root/build/logic/orfs
results=$work/results/ihp-sg13g2/npath_fll/base
reports=$work/reports/ihp-sg13g2/npath_fll/base
mkdir -p "$run"

for tool in openroad iverilog vvp; do
  command -v "$tool" > /dev/null || { echo "fll_flow: $tool is not on PATH" >&2; exit 1; }
done

# The flow itself runs once in the build ('make logic'), whose routed GDS the
# locked filter's top cell places; this bench judges what it left.
for file in "$results/6_final.odb" "$results/6_final.sdc" "$results/6_final.spef" \
            "$results/6_final.v" "$reports/5_route_drc.rpt"; do
  [ -f "$file" ] || { echo "fll_flow: the flow left no $file; run 'make logic'" >&2; exit 1; }
done
[ "$results/6_final.odb" -nt "$root/rtl/npath_fll.sv" ] || {
  echo "fll_flow: the routed logic is older than rtl/npath_fll.sv; run 'make logic'" >&2; exit 1; }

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
