#!/bin/sh
# Search logic through the stock flow into build/flow, then its three figures
set -eu

: "${FLOW_HOME:=/opt/orfs/flow}"

# Flags of a calling make would otherwise reach the flow's own make
unset MAKEFLAGS MAKELEVEL MFLAGS

root=$(pwd)
work=$root/build/flow

rm -rf "$work"
mkdir -p "$work"

start=$(date +%s)
if ! make -C "$FLOW_HOME" -j 1 DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=1 finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow failed, log in $work/flow.log" >&2
  exit 1
fi
echo "flow took $(( $(date +%s) - start )) s" >&2

python3 "$root/flow/report.py" "$work"
