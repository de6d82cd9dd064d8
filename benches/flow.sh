#!/bin/bash
set -euo pipefail

root=$(pwd)
out=$(mkdir -p "${SIGNOFF_DIR:-build/flow}" && cd "${SIGNOFF_DIR:-build/flow}" && pwd)
work=$out/orfs
results=$work/results/ihp-sg13g2/sar_ctrl/base
logs=$work/logs/ihp-sg13g2/sar_ctrl/base
platform=$FLOW_HOME/platforms/ihp-sg13g2

# stock flow to the final database and parasitics
export PROJECT_ROOT=$root TMPDIR=/tmp
begin=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish > "$out/flow.log" 2>&1; then
  tail -n 30 "$out/flow.log" >&2
  echo "flow: the OpenROAD flow failed, see $out/flow.log" >&2
  exit 1
fi
echo "flow: stock flow took $(( $(date +%s) - begin )) s" >&2

# slack at each corner on the routed netlist
SLOW_LIB=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
FAST_LIB=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
TECH_LEF=$platform/lef/sg13g2_tech.lef SC_LEF=$platform/lef/sg13g2_stdcell.lef \
ODB=$results/6_final.odb SPEF=$results/6_final.spef SDC=$root/flow/constraint.sdc \
SLACK_REPORT=$out/slack.rpt \
  openroad -exit -no_init "$root/benches/flow_sta.tcl" > "$out/sta.log" 2>&1 || {
  tail -n 30 "$out/sta.log" >&2
  echo "flow: the timing run failed, see $out/sta.log" >&2
  exit 1
}

python3 -m analysis.flow_report "$out/slack.rpt" "$logs/5_2_route.json"
