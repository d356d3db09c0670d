#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# abc can hang under a long TMPDIR
export TMPDIR=/tmp
export NUM_CORES=2

fail() {
  echo "flow: $*" >&2
  exit 1
}

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not point at the flow"

design=ihp-sg13g2/abord_seq/base
logs=$work/logs/$design
reports=$work/reports/$design
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

orfs() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
}

# synthesis to routed and reported design
echo "flow: running the flow in $work" >&2
start=$SECONDS
if ! orfs finish >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  fail "the flow stopped, see $work/flow.log"
fi
echo "flow: finished in $((SECONDS - start)) s" >&2

# timing on the routed design. The run target pipes the tool through tee and
# loses its status, so only a complete figures file counts as success.
export ABORD_FIGURES=$work/figures.txt
rm -f "$ABORD_FIGURES"
orfs run RUN_SCRIPT="$root/flow/figures.tcl" RUN_LOG_NAME_STEM=7_figures >"$work/figures.log" 2>&1 || true
[ -s "$ABORD_FIGURES" ] || { tail -n 20 "$work/figures.log" >&2; fail "timing figures missing, see $work/figures.log"; }

# routing violations, from the router's report and its last count
drc_report=$reports/5_route_drc.rpt
route_log=$logs/5_2_route.log
[ -f "$drc_report" ] || fail "no routing DRC report"
[ -f "$route_log" ] || fail "no detailed routing log"
grep -q "Complete detail routing" "$route_log" || fail "detailed routing did not complete"
violations=$(grep -c "^ *violation type:" "$drc_report" || true)
last_count=$(sed -n 's/.*Number of violations = \([0-9]*\)\..*/\1/p' "$route_log" | tail -n 1)
[ -n "$last_count" ] || fail "no violation count in the routing log"
[ "$last_count" = "$violations" ] || fail "routing log counts $last_count violations, its report $violations"

# power from the final report, the larger of the two corners
finish_report=$reports/6_finish.rpt
[ -f "$finish_report" ] || fail "no final report"
power_lines=$(awk '
  /report_power/ { in_power = 1 }
  in_power && /^Corner:/ { corner = $2 }
  in_power && corner != "" && /^Total/ { print corner, $5; corner = "" }
' "$finish_report")
[ "$(echo "$power_lines" | grep -c .)" -eq 2 ] || fail "power report not parsed"
echo "$power_lines" | sed 's/^/flow: logic power, W, at /' >&2
power_mw=$(echo "$power_lines" | awk '{ if ($2 > worst) worst = $2 } END { printf "%.5f", worst * 1000 }')

# area and cells for the record
grep -h "Design area" "$logs/3_5_place_dp.log" | sed 's/^/flow: after placement: /' >&2 || true
sed -n '/Cell type report/,/Total/p' "$logs/6_report.log" >&2 || true

number='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'
figure() {
  [[ $2 =~ $number ]] || fail "$1 not parsed: '$2'"
  echo "$1 = $2"
}
from_sta() {
  local value
  value=$(sed -n "s/^$1 = //p" "$ABORD_FIGURES")
  figure "$1" "$value"
}

figure violations "$violations"
from_sta setup_slack_ns
from_sta hold_slack_ns
from_sta unconstrained_endpoints
from_sta clk_to_out_ns
from_sta clk_to_out_min_ns
figure logic_power_mw "$power_mw"
