#!/usr/bin/env bash
# wakdet_cal logic flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
config=$root/flow/config.mk
work=$root/build/flow
logs=$work/logs/sky130hd/wakdet_cal/base
reports=$work/reports/sky130hd/wakdet_cal/base
results=$work/results/sky130hd/wakdet_cal/base

fail() {
  echo "flow: $*" >&2
  exit 1
}

# check the tools
for tool in make yosys openroad klayout python3; do
  command -v "$tool" >/dev/null || fail "$tool is missing"
done
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "no OpenROAD-flow-scripts at FLOW_HOME=${FLOW_HOME:-}"

# Run the stock flow's make without a calling make's flags, so that a -j or
# -n from above does not reach it.
orfs() {
  env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" "$@"
}

# start from an empty folder
rm -rf "$work"
mkdir -p "$work"

# run the stock flow stage by stage
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage"
  start=$SECONDS
  if ! orfs "$stage" >>"$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "$stage failed, see build/flow/flow.log"
  fi
  echo "flow: $stage done in $((SECONDS - start)) s"
done

# time each corner alone on the routed block
for corner in slow fast; do
  variable=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
  liberty=$(orfs -s "print-$variable" | sed -n "s/^$variable: //p")
  [ -n "$liberty" ] || fail "config.mk gives no $variable"
  echo "flow: timing at the $corner corner with" $(xargs -n 1 basename <<<"$liberty")
  if ! WAKDET_CORNER=$corner WAKDET_LIBERTY=$liberty WAKDET_ODB=$results/6_final.odb \
    WAKDET_SPEF=$results/6_final.spef WAKDET_SDC=$root/flow/wakdet_cal.sdc \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/report.tcl" >"$work/timing_$corner.log" 2>&1; then
    tail -n 10 "$work/timing_$corner.log" >&2
    fail "timing at the $corner corner failed, see build/flow/timing_$corner.log"
  fi
done

# print the figures
python3 "$root/flow/figures.py" --route-metrics "$logs/5_2_route.json" --route-drc "$reports/5_route_drc.rpt" \
  "$work/timing_slow.log" "$work/timing_fast.log"
