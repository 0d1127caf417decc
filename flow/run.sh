#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh    Stock ORFS flow and corner slack of the controller
# ---------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build}/flow
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"
command -v openroad >/dev/null || { echo "run.sh: openroad is not on PATH" >&2; exit 1; }

# make reruns no stage when only config.mk has changed, so every run starts empty
rm -rf "$work"
mkdir -p "$work/logs"

# ---------------------------------------------------------------------------
# Stages
# ---------------------------------------------------------------------------
for stage in synth floorplan place cts route finish; do
  if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
       WORK_HOME="$work" NUM_CORES=2 "$stage" > "$work/logs/$stage.log" 2>&1; then
    echo "run.sh: stage $stage failed, see $work/logs/$stage.log" >&2
    echo "run.sh: the tools' own logs are in $work/logs/ihp-sg13g2/levelgate_ctrl/base" >&2
    exit 1
  fi
done

results=$work/results/ihp-sg13g2/levelgate_ctrl/base
route=$work/logs/ihp-sg13g2/levelgate_ctrl/base/5_2_route.json
liberty=$FLOW_HOME/platforms/ihp-sg13g2/lib

# ---------------------------------------------------------------------------
# Slack, one corner per session
# ---------------------------------------------------------------------------
declare -A corner_lib=(
  [slow]=sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=sg13g2_stdcell_fast_1p32V_m40C.lib
)
for corner in slow fast; do
  if ! LEVELGATE_LIBERTY="$liberty/${corner_lib[$corner]}" LEVELGATE_RESULTS="$results" \
       LEVELGATE_SLACK="$work/slack_$corner.txt" \
       openroad -no_init -exit "$root/flow/slack.tcl" > "$work/logs/slack_$corner.log" 2>&1; then
    echo "run.sh: timing at the $corner corner failed, see $work/logs/slack_$corner.log" >&2
    exit 1
  fi
done

python3 "$root/flow/figures.py" --route "$route" \
  --corner slow "$work/slack_slow.txt" --corner fast "$work/slack_fast.txt"
