#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
rtl=$(realpath -m "${1:-$root/rtl/sequencer.sv}")
work=$(realpath -m "${2:-$root/build/flow}")
cores=2

fail() {
  echo "flow: $*" >&2
  exit 1
}

# number on the line "NAME VALUE" of a file, exactly once
read_figure() {
  local file=$1 name=$2 pattern=$3 value
  [ -f "$file" ] || fail "no report $file"
  value=$(awk -v name="$name" '$1 == name && NF == 2 { print $2 }' "$file")
  [[ $value =~ ^$pattern$ ]] || fail "no $name in $file"
  echo "$value"
}

# integer metric of an ORFS stage log
read_metric() {
  local file=$1 key=$2 value
  [ -f "$file" ] || fail "no metrics $file"
  value=$(jq -e --arg key "$key" '.[$key]' "$file") || fail "no $key in $file"
  [[ $value =~ ^[0-9]+$ ]] || fail "$key in $file is $value"
  echo "$value"
}

# TOOLS
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS Makefile in $FLOW_HOME"
for tool in make yosys openroad klayout jq; do
  command -v "$tool" > /dev/null || fail "$tool is not installed"
done
[ -f "$rtl" ] || fail "no RTL at $rtl"
[[ $work == "$root"/build/?* ]] || fail "the work folder must lie under $root/build"

platform=$FLOW_HOME/platforms/ihp-sg13g2
design=ihp-sg13g2/sequencer/base
results=$work/results/$design
logs=$work/logs/$design
rm -rf "$work"
mkdir -p "$work/timing" "$work/drc"

# STOCK FLOW
start=$(date +%s)
make -C "$work" -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" SEQUENCER_RTL="$rtl" NUM_CORES=$cores \
  finish > "$work/flow.log" 2>&1 || fail "ORFS stopped, see $work/flow.log"
for file in 6_final.odb 6_final.gds; do
  [ -f "$results/$file" ] || fail "ORFS wrote no $file"
done

# ROUTER AND ANTENNA CHECKS
route_violations=$(read_metric "$logs/5_2_route.json" detailedroute__route__drc_errors)
antenna_pins=$(read_metric "$logs/5_2_route.json" detailedroute__antenna__violating__pins)

# LAYOUT RULES
# The deck's global density rules are left to the chip, which fills the whole die. Judged on
# this block alone, every density rule fails.
klayout -b -zz -rd in_gds="$results/6_final.gds" -rd report_file="$work/drc/sequencer.lyrdb" \
  -rd densityRules=false -r "$platform/drc/sg13g2_minimal.lydrc" > "$work/drc/drc.log" 2>&1 \
  || fail "KLayout DRC stopped, see $work/drc/drc.log"
[ -f "$work/drc/sequencer.lyrdb" ] || fail "KLayout wrote no DRC report"
layout_violations=$(sed -n 's/^Number of DRC errors: \([0-9][0-9]*\)$/\1/p' "$work/drc/drc.log")
[[ $layout_violations =~ ^[0-9]+$ ]] || fail "no DRC count in $work/drc/drc.log"

# TIMING, ONE CORNER A SESSION
for corner in slow fast; do
  case $corner in
    slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  (cd "$work/timing" && TIMING_CORNER=$corner TIMING_LIBERTY=$liberty TIMING_DATABASE="$results/6_final.odb" \
    TIMING_SDC="$root/flow/constraint.sdc" TIMING_RULES="$platform/rcx_patterns.rules" TIMING_OUTPUT="$work/timing" \
    openroad -no_init -threads $cores -exit "$root/flow/timing.tcl" > "$work/timing/$corner.log" 2>&1) \
    || fail "timing at the $corner corner stopped, see $work/timing/$corner.log"
done
runtime=$(( $(date +%s) - start ))

slack='-?[0-9]+\.[0-9]+'
setup_slow=$(read_figure "$work/timing/slow.txt" setup_slack_ns "$slack")
setup_fast=$(read_figure "$work/timing/fast.txt" setup_slack_ns "$slack")
hold_slow=$(read_figure "$work/timing/slow.txt" hold_slack_ns "$slack")
hold_fast=$(read_figure "$work/timing/fast.txt" hold_slack_ns "$slack")
electrical=0
for corner in slow fast; do
  for name in slew_violations capacitance_violations fanout_violations; do
    count=$(read_figure "$work/timing/$corner.txt" $name '[0-9]+')
    electrical=$(( electrical + count ))
  done
done

# SUMMARY
cells=$(read_metric "$logs/6_report.json" finish__design__instance__count__stdcell)
area=$(jq -e '.["finish__design__instance__area__stdcell"]' "$logs/6_report.json") || fail "no cell area"
die=$(jq -e '.["finish__design__die__area"]' "$logs/6_report.json") || fail "no die area"
{
  echo "cells $cells"
  echo "cell_area_um2 $area"
  echo "die_area_um2 $die"
  echo "runtime_s $runtime"
  echo "setup_slack_ns slow $setup_slow fast $setup_fast"
  echo "hold_slack_ns slow $hold_slow fast $hold_fast"
  echo "router_violations $route_violations"
  echo "antenna_violations $antenna_pins"
  echo "layout_violations $layout_violations"
  echo "electrical_violations $electrical"
} | tee "$work/summary.txt" >&2

# FIGURES
worst() { awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'; }
echo "setup_slack_ns = $(worst "$setup_slow" "$setup_fast")"
echo "hold_slack_ns = $(worst "$hold_slow" "$hold_fast")"
echo "violations = $(( route_violations + antenna_pins + layout_violations + electrical ))"
