#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run_flow.sh    Sequencer through the stock flow, with its figures
# ---------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
measure=$work/measure
flow_limit=15m
measure_limit=2m

fail() {
  echo "error: $*" >&2
  exit 1
}

# ---------------------------------------------------------------------------
# Tools and kit
# ---------------------------------------------------------------------------
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not point at the flow"
[[ -n ${PDK_ROOT:-} && -d $PDK_ROOT/ihp-sg13g2 ]] || fail "PDK_ROOT holds no ihp-sg13g2"
for tool in make yosys openroad klayout python3 timeout; do
  command -v "$tool" > /dev/null || fail "$tool is not on the PATH"
done

flow=(make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES=2)

flow_variable() {
  local line
  line=$("${flow[@]}" -s "print-$1") || fail "the flow can't print $1"
  line=${line#"$1: "}
  [[ -n $line ]] || fail "the flow sets no $1"
  echo "$line"
}

# ---------------------------------------------------------------------------
# Flow, synthesis to 6_final
# ---------------------------------------------------------------------------
# Every run starts from an empty folder, because the flow does not track
# changes to the design settings or the constraints.
rm -rf "$work"
mkdir -p "$measure"

if ! timeout --kill-after=30s "$flow_limit" "${flow[@]}" finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "the flow failed or ran out of time, see build/flow/flow.log"
fi

# ---------------------------------------------------------------------------
# Routed timing and power
# ---------------------------------------------------------------------------
RESULTS_DIR=$(flow_variable RESULTS_DIR)
REPORTS_DIR=$(flow_variable REPORTS_DIR)
LOG_DIR=$(flow_variable LOG_DIR)
SLOW_LIB_FILES=$(flow_variable SLOW_LIB_FILES)
FAST_LIB_FILES=$(flow_variable FAST_LIB_FILES)
TYP_LIB_FILES=$(flow_variable TYP_LIB_FILES)
FILTAMP_SDC=$root/flow/constraint.sdc
MEASURE_DIR=$measure
export RESULTS_DIR SLOW_LIB_FILES FAST_LIB_FILES TYP_LIB_FILES FILTAMP_SDC MEASURE_DIR

for step in timing power; do
  if ! timeout --kill-after=30s "$measure_limit" \
      openroad -no_init -no_splash -threads 2 -exit "$root/flow/$step.tcl" \
      > "$measure/$step.log" 2>&1; then
    tail -n 20 "$measure/$step.log" >&2
    fail "the $step session failed, see build/flow/measure/$step.log"
  fi
done

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
# Slack is timed on 6_final.odb with the flow's 6_final.spef. current_ua is
# an estimate from OpenSTA's power report at the typical Liberty corner and
# 1.2 V, with the clock at 590 ns, 0.2 transitions a cycle on every register
# output and 0.1 on every data input (duty 0.5), propagated through the logic.
PYTHONPATH=$root/py python3 -m filtamp.flow_report \
  --measure "$measure" \
  --drc "$REPORTS_DIR/5_route_drc.rpt" \
  --route-log "$LOG_DIR/5_2_route.log"
