#!/usr/bin/env bash
# usage: flow/run.sh [RUN_FOLDER]   (signoff's $SIGNOFF_DIR wins when set)
set -euo pipefail

fail() {
  echo "flow: $*" >&2
  exit 1
}

root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-${1:-}}
[ -n "$run" ] || fail "no run folder: give one, or set SIGNOFF_DIR"
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
for tool in make openroad klayout python3; do
  command -v "$tool" >/dev/null || fail "$tool is not installed"
done
mkdir -p "$run"
run=$(cd "$run" && pwd)
case "$run/" in
  "$FLOW_HOME"/*) fail "the run folder must lie outside $FLOW_HOME" ;;
esac

# a stale result would let make skip steps
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results" "$run/sta"
mkdir -p "$run/sta"

# the stock flow, run from the run folder because OpenRCX writes into the working directory
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" NUM_CORES=2)
start=$SECONDS
(cd "$run" && "${orfs[@]}" finish > "$run/flow.log" 2>&1) \
  || fail "the flow failed; see $run/flow.log and $run/logs"
(cd "$run" && "${orfs[@]}" drc > "$run/drc.log" 2>&1) \
  || fail "the flow's KLayout rule check failed; see $run/drc.log"
echo "flow: routed and checked in $((SECONDS - start)) s"

# sign-off timing, one corner per session
results=$run/results/ihp-sg13g2/cal_fsm/base
libs=$FLOW_HOME/platforms/ihp-sg13g2/lib
for corner in slow fast; do
  case $corner in
    slow) lib=$libs/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  STA_LIB=$lib STA_ODB=$results/6_final.odb STA_SPEF=$results/6_final.spef \
    STA_SDC=$root/flow/cal_fsm.sdc STA_OUT=$run/sta/$corner \
    openroad -exit -no_init -threads 1 "$root/flow/sta.tcl" > "$run/sta/$corner.log" 2>&1 \
    || fail "timing at the $corner corner failed; see $run/sta/$corner.log"
done

python3 "$root/flow/figures.py" "$run"
