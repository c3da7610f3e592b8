#!/usr/bin/env bash
# ==============================================================================
# run_flow.sh  logic through the stock asap7 flow
# ==============================================================================
# Usage: flow/run_flow.sh [WORK_FOLDER]   (default: $SIGNOFF_OUT)

set -euo pipefail

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$flow_dir/.." && pwd)

fail() {
  echo "run_flow.sh: $*" >&2
  exit 1
}

# Work folder
work=${1:-${SIGNOFF_OUT:-}}
[ -n "$work" ] || fail "give a work folder under build/ or set SIGNOFF_OUT"
mkdir -p "$work"
work=$(cd "$work" && pwd -P)

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the flow's Makefile"
case "$work/" in
  "$(cd "$FLOW_HOME" && pwd -P)"/*) fail "the work folder $work is inside FLOW_HOME" ;;
esac
case "$work/" in
  "$(cd "$root" && pwd -P)"/build/*) ;;
  "$(cd "$root" && pwd -P)"/*) fail "the work folder $work is in the repository but not under build/" ;;
esac

[ -f "$flow_dir/interface_timing.sdc" ] || fail "flow/interface_timing.sdc is missing"

# Flow
# The flow writes a few files into the folder it starts in, so it starts in
# the work folder.
# nproc follows OMP_NUM_THREADS, which a bench runner may hold at 1, so the
# count of online cores is taken unless FLOW_CORES names one.
cores=${FLOW_CORES:-$(getconf _NPROCESSORS_ONLN)}
cd "$work"
/usr/bin/time -f "flow_cpu_seconds = %U %S" -o "$work/flow_time.txt" \
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" \
  NUM_CORES="$cores" finish

# Tree delays for the interface timing
reports="$work/reports/asap7/gisdq_logic/base"
[ -f "$reports/clock_latency.rpt" ] || fail "the flow wrote no clock_latency.rpt"
cp "$reports/clock_latency.rpt" "$work/clock_latency.txt"
