#!/usr/bin/env bash
set -euo pipefail

work=${1:?usage: figures.sh FLOW_WORK_DIR}
reports=$work/reports/sky130hd/coifa_ctrl/base
logs=$work/logs/sky130hd/coifa_ctrl/base

fail() {
  echo "flow: $*" >&2
  exit 1
}

# the last word of the last matching line, as a number, or a failure
read_figure() {
  local value
  value=$(grep -E "$2" "$1" 2>/dev/null | tail -n 1 | awk '{ sub(/\.$/, "", $NF); print $NF }') || true
  [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no figure matches '$2' in $1"
  echo "$value"
}

read_count() {
  local value
  value=$(read_figure "$@")
  [[ $value =~ ^[0-9]+$ ]] || fail "'$2' in $1 is not a count"
  echo "$value"
}

setup_slow=$(read_figure "$work/report_slow.log" '^coifa slow setup_slack_ns ')
setup_fast=$(read_figure "$work/report_fast.log" '^coifa fast setup_slack_ns ')
hold_slow=$(read_figure "$work/report_slow.log" '^coifa slow hold_slack_ns ')
hold_fast=$(read_figure "$work/report_fast.log" '^coifa fast hold_slack_ns ')
electrical_slow=$(read_count "$work/report_slow.log" '^coifa slow electrical ')
electrical_fast=$(read_count "$work/report_fast.log" '^coifa fast electrical ')
antenna=$(read_count "$work/report_slow.log" '^coifa physical antenna ')
cells=$(read_count "$work/report_slow.log" '^coifa physical cells ')
area=$(read_figure "$work/report_slow.log" '^coifa physical area_um2 ')

# the router's last count, and the KLayout deck's markers
route=$(read_count "$logs/5_2_route.log" 'DRT-0199\] +Number of violations = ')
[ -f "$reports/5_route_drc.rpt" ] || fail "the router wrote no DRC report"
listed=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
[ "$listed" -le "$route" ] || route=$listed
grep -q '</report-database>' "$reports/6_drc.lyrdb" 2>/dev/null || fail "the KLayout DRC database is missing or cut short"
klayout_drc=$(grep -c '<item>' "$reports/6_drc.lyrdb" || true)

violations=$((route + antenna + klayout_drc + electrical_slow + electrical_fast))
echo "violations: route $route, antenna $antenna, KLayout DRC $klayout_drc, slew, capacitance and fanout $electrical_slow slow and $electrical_fast fast"
echo "slack: setup $setup_slow ns slow and $setup_fast ns fast, hold $hold_slow ns slow and $hold_fast ns fast"

awk -v a="$setup_slow" -v b="$setup_fast" 'BEGIN { printf "setup_slack_ns = %.3f\n", (a < b ? a : b) }'
awk -v a="$hold_slow" -v b="$hold_fast" 'BEGIN { printf "hold_slack_ns = %.3f\n", (a < b ? a : b) }'
echo "violations = $violations"
echo "cells = $cells"
echo "area_um2 = $area"
