#!/usr/bin/env bash
#==============================================================================
# run_flow.sh
# Stock ORFS flow of the wake sequencer on sky130hd
#==============================================================================

set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: $0 OUTDIR" >&2
  exit 2
fi
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK folder}"
if [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "run_flow.sh: no ORFS Makefile under $FLOW_HOME" >&2
  exit 2
fi

# ORFS times every step with GNU time, which a bare shell keyword cannot stand in for
if ! env time true > /dev/null 2>&1; then
  echo "run_flow.sh: GNU time is not installed" >&2
  exit 2
fi

flow_dir=$(cd "$(dirname "$0")" && pwd -P)
project_dir=$(dirname "$flow_dir")
flow_home=$(realpath -m "$FLOW_HOME")
work=$(realpath -m "$1")

case "$work/" in
  "$flow_home"/*|"$project_dir"/flow/*|"$project_dir"/rtl/*)
    echo "run_flow.sh: $work lies inside the ORFS or source tree" >&2
    exit 2 ;;
esac
mkdir -p "$work"

# Each run starts clean, since make would keep stale stages of an older run
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

cd "$work"
make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$flow_dir/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES="${FLOW_CORES:-2}" \
  finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    echo "run_flow.sh: the flow failed, see $work/flow.log" >&2
    exit 1
  }
