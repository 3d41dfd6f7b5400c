#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run_flow.sh    stock OpenROAD flow of kitrac_cal
# ---------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"

export KITRAC_ROOT=$root
export NUM_CORES=${FLOW_CORES:-2}

orfs=(make -C "$FLOW_HOME" --no-print-directory
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")
results=$work/results/ihp-sg13g2/kitrac_cal/base
reports=$work/reports/ihp-sg13g2/kitrac_cal/base
deck=$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_maximal.lydrc

fail() {
    tail -n 30 "$2" >&2
    echo "run_flow.sh: $1 failed; see $2" >&2
    exit 1
}

rm -rf "$work"
mkdir -p "$work"

# ---------------------------------------------------------------------------
# RTL to routed layout
# ---------------------------------------------------------------------------
"${orfs[@]}" finish > "$work/flow.log" 2>&1 || fail "the flow" "$work/flow.log"

# ---------------------------------------------------------------------------
# Kit's DRC deck on the final GDS
# ---------------------------------------------------------------------------
# The global density rules are left to the fill of the chip around the
# block, so the deck runs with densityRules off.
klayout -b -zz -rd in_gds="$results/6_final.gds" -rd report_file="$reports/7_drc.lyrdb" \
    -rd densityRules=false -rd threads=1 -r "$deck" \
    > "$work/drc.log" 2>&1 || fail "KLayout DRC" "$work/drc.log"

# ---------------------------------------------------------------------------
# Router check, antennas and slack of the routed result
# ---------------------------------------------------------------------------
"${orfs[@]}" run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM=7_report \
    > "$work/report.log" 2>&1 || fail "the report" "$work/report.log"
