#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh  Sequencer through the stock OpenROAD flow
# ----------------------------------------------------------------------------

set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/flow}"
cores="${NUM_CORES:-2}"
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK folder}"

results="$work/results/sky130hd/ad_seq/base"
reports="$work/reports/sky130hd/ad_seq/base"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"

fail() {
    tail -20 "$1" >&2
    echo "run.sh: $2 failed, see $1" >&2
    exit 1
}

# The platform's DRC deck asks for four threads: a copy of it runs on one,
# because the machine is shared.
sed 's/^threads(4)/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" \
    > "$work/sky130hd.lydrc"

# Verilog to routed GDS, then DRC
start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$cores" KLAYOUT_DRC_FILE="$work/sky130hd.lydrc" finish drc \
    > "$work/flow.log" 2>&1 || fail "$work/flow.log" "the flow"
echo "flow time: $(( $(date +%s) - start )) s"

# slack and antennas, one corner loaded at a time
for corner in slow fast; do
    RESULTS="$results" CORNER="$corner" openroad -no_init -exit "$root/flow/report.tcl" \
        > "$work/slack_$corner.log" 2>&1 || fail "$work/slack_$corner.log" "timing at $corner"
done

# figures
python3 "$root/flow/figures.py" "$work/slack_slow.log" "$work/slack_fast.log" \
    "$reports/5_route_drc.rpt" "$reports/6_drc.lyrdb"
