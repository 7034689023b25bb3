#!/usr/bin/env bash
set -euo pipefail
: "${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}"
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"
for tool in make yosys openroad klayout python3; do
  command -v "$tool" >/dev/null || { echo "seq_flow: $tool is missing" >&2; exit 1; }
done

root=$(pwd)
work="$SIGNOFF_DIR/flow"
rm -rf "$work"
mkdir -p "$work"
design="$work/results/sky130hd/trice_seq/base"
reports="$work/reports/sky130hd/trice_seq/base"
logs="$work/logs/sky130hd/trice_seq/base"

# make runs from the run folder, so nothing lands in the project or in $FLOW_HOME.
flow() {
  (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@")
}

# FLOW
flow NUM_CORES=2 finish > "$SIGNOFF_DIR/flow.log" 2>&1 || {
  tail -n 40 "$SIGNOFF_DIR/flow.log" >&2
  echo "seq_flow: the flow failed, see $SIGNOFF_DIR/flow.log" >&2
  exit 1
}

# SLACK AT EACH CORNER
# The slow corner is timed with each of its two libraries, and the figures keep the worse.
for corner in slow_hot slow_cold fast; do
  variable="${corner^^}_LIB_FILES"
  liberty=$(flow -s "print-$variable" | sed -n "s/^$variable: //p")
  [ -f "$liberty" ] || { echo "seq_flow: $variable is not one Liberty file: '$liberty'" >&2; exit 1; }
  SLACK_LIBERTY="$liberty" SLACK_ODB="$design/6_final.odb" SLACK_SDC="$root/flow/trice_seq.sdc" \
    SLACK_SPEF="$design/6_final.spef" \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/slack.tcl" \
    > "$SIGNOFF_DIR/sta_$corner.log" 2>&1 || {
    tail -n 20 "$SIGNOFF_DIR/sta_$corner.log" >&2
    echo "seq_flow: timing at the $corner corner failed" >&2
    exit 1
  }
done

# FIGURES
python3 "$root/flow/flow_figures.py" \
  --slow "$SIGNOFF_DIR/sta_slow_hot.log" --slow "$SIGNOFF_DIR/sta_slow_cold.log" \
  --fast "$SIGNOFF_DIR/sta_fast.log" \
  --route-log "$logs/5_2_route.log" --route-report "$reports/5_route_drc.rpt"
