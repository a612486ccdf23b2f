#!/usr/bin/env bash
# Stock ORFS flow on the SAR logic, then its slack at the slow and fast corners
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
pdk_root=${PDK_ROOT:-/opt/pdk}
work=$root/build/flow
results=$work/results/ihp-sg13g2/puma_logic/base
logs=$work/logs/ihp-sg13g2/puma_logic/base
kit_lib=$pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

rm -rf "$work"
mkdir -p "$work"

export PUMA_ROOT=$root
export PUMA_SDC=$root/flow/puma_logic.sdc
export PDK_ROOT=$pdk_root

if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
  tail -20 "$work/flow.log" >&2
  echo "flow: ORFS stopped, see $work/flow.log" >&2
  exit 1
fi

# route violations
violations=$(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])
PY
)

# The kit's extraction rules are nominal only. Its Magic rule sets spread by
# about 12 %, so the capacitance is scaled by that at each extreme.
sed '0,/^\*C_UNIT 1 PF/s//*C_UNIT 1.12 PF/' "$results/6_final.spef" > "$work/slow.spef"
sed '0,/^\*C_UNIT 1 PF/s//*C_UNIT 0.88 PF/' "$results/6_final.spef" > "$work/fast.spef"
grep -q '^\*C_UNIT 1.12 PF' "$work/slow.spef"
grep -q '^\*C_UNIT 0.88 PF' "$work/fast.spef"

# slack at each corner
for corner in slow fast; do
  case $corner in
    slow) lib=$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  STA_CORNER=$corner STA_ODB=$results/6_final.odb STA_LIB=$lib STA_SPEF=$work/$corner.spef \
    STA_REPORT=$work/sta_$corner.rpt STA_SDF=$work/$corner.sdf \
    openroad -no_init -no_splash -exit "$root/flow/corner_sta.tcl" > "$work/sta_$corner.log" 2>&1 || {
      tail -20 "$work/sta_$corner.log" >&2
      echo "flow: STA at $corner failed" >&2
      exit 1
    }
done

slacks=$(grep -h '^corner_slack' "$work"/sta_slow.log "$work"/sta_fast.log)
test "$(echo "$slacks" | wc -l)" -eq 2
echo "$slacks" | awk '{ printf "setup_slack_%s_ns = %s\nhold_slack_%s_ns = %s\n", $2, $3, $2, $4 }'
echo "route_violations = $violations"
echo "$slacks" | awk '{ print $3 }' | sort -g | head -1 | sed 's/^/setup_slack_ns = /'
echo "$slacks" | awk '{ print $4 }' | sort -g | head -1 | sed 's/^/hold_slack_ns = /'
