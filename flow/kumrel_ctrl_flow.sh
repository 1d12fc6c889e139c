#!/usr/bin/env bash
# Stock OpenROAD flow for the unit controller on sky130_fd_sc_hd, then its timing at both corners
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(realpath -m "${1:?usage: flow/kumrel_ctrl_flow.sh WORK_DIR}")"
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"
command -v openroad >/dev/null || { echo "openroad is missing" >&2; exit 1; }

export KUMREL_ROOT="$root"
variant=kumrel
mkdir -p "$work"

# STOCK FLOW
# Synthesis to the routed, filled and extracted design; the flow's own LVS is not used
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    FLOW_VARIANT="$variant" finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "the stock flow failed; its log is $work/flow.log" >&2
  exit 1
fi

# TIMING AND CLOCK TO EN
results="$work/results/sky130hd/kumrel_ctrl/$variant"
reports="$work/reports/sky130hd/kumrel_ctrl/$variant"
RESULTS_DIR="$results" REPORT="$reports/kumrel_timing.rpt" \
  SLOW_LIB="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib" \
  FAST_LIB="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib" \
  TECH_LEF="$FLOW_HOME/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef" \
  openroad -no_init -no_splash -threads 1 -exit "$root/flow/kumrel_ctrl_timing.tcl" \
  > "$work/timing.log" 2>&1 || { cat "$work/timing.log" >&2; exit 1; }
cat "$reports/kumrel_timing.rpt"
