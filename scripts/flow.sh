#!/usr/bin/env bash
# Run from the project root, by signoff or by hand.
set -euo pipefail

root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
platform=${FLOW_HOME:?FLOW_HOME is not set}/platforms/ihp-sg13g2
results=$work/orfs/results/ihp-sg13g2/chop_ctrl/base

# ORFS
# A fresh work tree every time, so nothing stale is timed. The flow's make must
# not inherit the flags or jobserver of a make that started signoff.
unset MAKEFLAGS MFLAGS MAKELEVEL
rm -rf "$work/orfs"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs" \
    NUM_CORES=2 finish > "$work/orfs.log" 2>&1; then
  tail -n 30 "$work/orfs.log" >&2
  echo "flow.sh: the flow failed, see $work/orfs.log" >&2
  exit 1
fi

# TIMING, ONE CORNER AT A TIME
# The platform's Liberty corners (1.08 V at 125 C, 1.32 V at -40 C) lie beyond
# the specification's 1.1 to 1.3 V and 0 to 70 C on both sides.
declare -A liberty=(
  [slow]=sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=sg13g2_stdcell_fast_1p32V_m40C.lib
)
for corner in slow fast; do
  if ! FLOW_LIBERTY=$platform/lib/${liberty[$corner]} FLOW_ODB=$results/6_final.odb FLOW_SPEF=$results/6_final.spef \
      FLOW_SDC=$root/flow/constraint.sdc \
      openroad -no_init -exit -threads 1 "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1; then
    tail -n 30 "$work/sta_$corner.log" >&2
    echo "flow.sh: timing at the $corner corner failed" >&2
    exit 1
  fi
done

python3 "$root/scripts/flow_figures.py" \
  --drc "$work/orfs/reports/ihp-sg13g2/chop_ctrl/base/5_route_drc.rpt" \
  --route-log "$work/orfs/logs/ihp-sg13g2/chop_ctrl/base/5_2_route.log" \
  --slow "$work/sta_slow.log" --fast "$work/sta_fast.log"
