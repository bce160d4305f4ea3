#!/bin/sh
# Stock OpenROAD flow of dalo_counter on sky130_fd_sc_hd, with its worst slacks and routing violations
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build}/orfs
logs=$work/logs/sky130hd/dalo_counter/base

# Yosys's abc hangs with a long TMPDIR.
export TMPDIR=/tmp

rm -rf "$work"
mkdir -p "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    echo "flow: ORFS failed, see $work/flow.log" >&2
    exit 1
fi

# One figure from a stage's metrics. A missing file or key, or a value that is not a
# number, stops the script instead of printing anything.
metric() {
    value=$(python3 -c '
import json, math, sys
value = json.load(open(sys.argv[1]))[sys.argv[2]]
if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
    sys.exit(1)
print(value)' "$logs/$1" "$2" 2> /dev/null) || {
        echo "flow: no number for $2 in $logs/$1" >&2
        exit 1
    }
    echo "$value"
}

# Slacks are the worst over the slow and fast corners, derated as the SDC sets.
setup=$(metric 6_report.json finish__timing__setup__ws)
hold=$(metric 6_report.json finish__timing__hold__ws)
violations=$(metric 5_2_route.json detailedroute__route__drc_errors)
cells=$(metric 6_report.json finish__design__instance__count__stdcell)

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $violations"
echo "cells = $cells"
