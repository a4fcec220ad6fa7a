#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# run.sh  rdctl through the stock ORFS flow, timed corner by corner
# -----------------------------------------------------------------------------
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

orfs=$work/orfs
timing=$work/timing
results=$orfs/results/sky130hd/rdctl/base
metrics=$orfs/logs/sky130hd/rdctl/base/5_2_route.json
kit_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rcx_rules=$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules

corners=(ss_n40C_1v60 ss_100C_1v60 tt_025C_1v80 ff_n40C_1v95 ff_100C_1v95)
high_percents=(45 55)

# =============================================================================
# Synthesis to detailed routing
# =============================================================================

rm -rf "$orfs" "$timing"
mkdir -p "$orfs" "$timing"

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" \
        NUM_CORES=1 route > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi

for file in "$results/5_route.odb" "$metrics" "$rcx_rules"; do
    [[ -s $file ]] || { echo "run.sh: $file is missing" >&2; exit 1; }
done

# =============================================================================
# Timing, one Liberty corner and CLK high time a session
# =============================================================================

for corner in "${corners[@]}"; do
    supply=""
    [[ $corner == tt_025C_1v80 ]] && supply=1.80
    for percent in "${high_percents[@]}"; do
        session=$timing/${corner}_$percent
        if ! FLOW_ODB=$results/5_route.odb \
             FLOW_LIB=$kit_lib/sky130_fd_sc_hd__$corner.lib \
             FLOW_SDC=$root/flow/constraint.sdc \
             FLOW_RCX_RULES=$rcx_rules \
             FLOW_HIGH_PERCENT=$percent \
             FLOW_SUPPLY_V=$supply \
             FLOW_FIGURES=$session.txt \
             openroad -no_init -exit "$root/flow/sta.tcl" > "$session.log" 2>&1; then
            tail -n 20 "$session.log" >&2
            echo "run.sh: timing at $corner with $percent% high time failed" >&2
            exit 1
        fi
    done
done

# =============================================================================
# Figures
# =============================================================================

cd "$root"
python3 -m tools.flow_figures --timing "$timing" --route-metrics "$metrics"
