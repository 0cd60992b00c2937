#!/usr/bin/env bash
# Calibration engine flow and timing
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${SIGNOFF_DIR:-$root/build/flow}" && cd "${SIGNOFF_DIR:-$root/build/flow}" && pwd)
lib_dir=$FLOW_HOME/platforms/ihp-sg13g2/lib
declare -A libs=([slow]=sg13g2_stdcell_slow_1p08V_125C.lib [fast]=sg13g2_stdcell_fast_1p32V_m40C.lib)
results=$work/results/ihp-sg13g2/bunif_cal/base
reports=$work/reports/ihp-sg13g2/bunif_cal/base

fail() {
  echo "flow: $*" >&2
  exit 1
}

# Check tools and sources
for tool in make openroad yosys klayout; do
  command -v "$tool" >/dev/null || fail "$tool not found"
done
[[ -f $root/rtl/bunif_cal.sv ]] || fail "rtl/bunif_cal.sv missing"

# Run the stock flow from a clean folder
rm -rf "$work"/{logs,objects,reports,results} "$work"/sta_*.rpt
echo "flow: synthesis to routed layout in $work"
start=$SECONDS
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     BUNIF_ROOT="$root" finish >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "the flow stopped, see $work/flow.log"
fi
echo "flow: done in $((SECONDS - start)) s"
awk '/^ *Fill cell/ {fill = $3} /^ *Total/ {total = $2} /^Design area/ {area = $3}
     END {printf "flow: %d cells without fill, %s um^2\n", total - fill, area}' \
  "$work/logs/ihp-sg13g2/bunif_cal/base/6_report.log"
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt"; do
  [[ -f $file ]] || fail "$file missing"
done

# Time the routed design one corner at a time
cat >"$work/sta.tcl" <<'TCL'
read_liberty $::env(STA_LIB)
read_db $::env(STA_RESULTS)/6_final.odb
read_sdc $::env(STA_SDC)
read_spef $::env(STA_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
check_setup -verbose > $::env(STA_REPORT)
report_checks -path_delay max -fields {slew cap} -digits 3 >> $::env(STA_REPORT)
report_checks -path_delay min -fields {slew cap} -digits 3 >> $::env(STA_REPORT)
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(STA_REPORT)
report_worst_slack -max -digits 3 >> $::env(STA_REPORT)
report_worst_slack -min -digits 3 >> $::env(STA_REPORT)
TCL
for corner in slow fast; do
  echo "flow: timing at $corner"
  STA_LIB=$lib_dir/${libs[$corner]} STA_RESULTS=$results STA_SDC=$root/flow/constraint.sdc STA_REPORT=$work/sta_$corner.rpt \
    openroad -no_init -no_splash -exit -threads 1 "$work/sta.tcl" >"$work/sta_$corner.log" 2>&1 \
    || fail "OpenSTA failed at $corner, see $work/sta_$corner.log"
done

# Read the figures
number='^-?[0-9]+(\.[0-9]+)?$'
route_log=$work/logs/ihp-sg13g2/bunif_cal/base/5_2_route.log
drc=$(grep -c '^violation type:' "$reports/5_route_drc.rpt" || true)
drc_logged=$(sed -n 's/.*DRT-0199\].*Number of violations = \([0-9]*\).*/\1/p' "$route_log" | tail -n 1)
[[ $drc_logged == "$drc" ]] || fail "5_route_drc.rpt lists $drc violations, the route log '$drc_logged'"
antenna=$(sed -n 's/.*ANT-0002\] Found \([0-9]*\) net violations.*/\1/p' "$route_log" | tail -n 1)
[[ $antenna =~ $number ]] || fail "no antenna check in 5_2_route.log"
setup=()
hold=()
for corner in slow fast; do
  setup+=("$(awk '/^worst slack max/ {print $4}' "$work/sta_$corner.rpt")")
  hold+=("$(awk '/^worst slack min/ {print $4}' "$work/sta_$corner.rpt")")
done
for value in "${setup[@]}" "${hold[@]}"; do
  [[ $value =~ $number ]] || fail "unreadable slack '$value' in sta_*.rpt"
done

echo "violations = $((drc + antenna))"
echo "setup_slack_ns = $(printf '%s\n' "${setup[@]}" | sort -g | head -n 1)"
echo "hold_slack_ns = $(printf '%s\n' "${hold[@]}" | sort -g | head -n 1)"
