#!/usr/bin/env bash
# Test-mode sequencer through the stock flow
# Usage: scripts/tmseq_flow.sh [WORK_FOLDER]   (default $SIGNOFF_DIR)
set -euo pipefail

fail() {
    echo "tmseq_flow: $*" >&2
    exit 1
}

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-}}
[ -n "$work" ] || fail "give a work folder or set SIGNOFF_DIR"
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
for tool in make yosys openroad sta python3; do
    command -v "$tool" >/dev/null || fail "$tool is not on the PATH"
done
[ -f "$FLOW_HOME/Makefile" ] || fail "no flow in $FLOW_HOME"
mkdir -p "$work"
work=$(cd "$work" && pwd)

design=$root/flow/tmseq
libraries=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane
results=$work/results/sky130hd/tmseq/base
reports=$work/reports/sky130hd/tmseq/base
logs=$work/logs/sky130hd/tmseq/base
routed=$work/routed

# clear the flow's own folders, so that make reuses no result of an earlier run
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$routed"
mkdir -p "$routed"

# run the stock flow to the filled, routed design
echo "tmseq_flow: stock flow into $work, log in flow.log" >&2
start=$(date +%s)
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$design/config.mk" \
        WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" finish) > "$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    fail "the flow failed, see $work/flow.log"
fi
echo "tmseq_flow: flow done in $(( $(date +%s) - start )) s" >&2
for file in "$results/6_final.odb" "$results/6_final.v" "$reports/5_route_drc.rpt" "$logs/5_2_route.log"; do
    [ -f "$file" ] || fail "the flow left no $file"
done

# extract and time each corner in a session of its own
for corner in slow fast; do
    case $corner in
        slow) liberty=sky130_fd_sc_hd__ss_100C_1v60.lib; rc=max ;;
        fast) liberty=sky130_fd_sc_hd__ff_n40C_1v95.lib; rc=min ;;
    esac
    echo "tmseq_flow: $corner corner, $liberty with $rc RC" >&2
    ODB=$results/6_final.odb RULES=$rules/rules.openrcx.sky130A.$rc.calibre SPEF=$routed/$corner.spef \
        openroad -no_init -exit "$design/extract.tcl" > "$routed/extract_$corner.log" 2>&1 \
        || fail "extraction failed, see $routed/extract_$corner.log"
    CORNER=$corner LIBERTY=$libraries/$liberty NETLIST=$results/6_final.v SDC=$design/constraint.sdc \
        SPEF=$routed/$corner.spef REPORT=$routed/timing_$corner.rpt \
        sta -no_init -exit "$design/timing.tcl" > "$routed/timing_$corner.log" 2>&1 \
        || fail "timing failed, see $routed/timing_$corner.log"
done

# check antennas and count cells
echo "tmseq_flow: antennas and cell count" >&2
ODB=$results/6_final.odb ANTENNA_REPORT=$routed/antenna.rpt \
    openroad -no_init -exit "$design/checks.tcl" > "$routed/checks.log" 2>&1 \
    || fail "the checks failed, see $routed/checks.log"

# read the figures from the reports
python3 "$root/scripts/flow_figures.py" \
    --timing "slow=$routed/timing_slow.rpt" --timing "fast=$routed/timing_fast.rpt" \
    --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" --checks "$routed/checks.log"
