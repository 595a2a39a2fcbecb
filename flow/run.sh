#!/usr/bin/env bash
# Foretune lookup flow on sky130hd
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
results=$work/results/sky130hd/foretune_lookup/base
logs=$work/logs/sky130hd/foretune_lookup/base
reports=$work/reports/sky130hd/foretune_lookup/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Check the tools and the kit
for tool in yosys openroad make; do
    command -v "$tool" >/dev/null || fail "missing tool $tool"
done
[ -d "${FLOW_HOME:-}" ] || fail "FLOW_HOME does not hold the flow"
[ -d "$lib" ] || fail "missing Liberty folder $lib"

# Run the stock flow from a clean folder up to the routed design
# TMPDIR is kept short because yosys's abc hangs under a long one.
rm -rf "$work"
mkdir -p "$work"
export TMPDIR=/tmp
export NUM_CORES=$(nproc)
echo "flow: synthesis to route in $work on $NUM_CORES cores"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    route >"$work/make.log" 2>&1 || { tail -n 30 "$work/make.log" >&2; fail "stock flow failed, see $work/make.log"; }
[ -f "$results/5_route.odb" ] || fail "no routed database"

# Count the router's violations from its last report
drc_log=$logs/5_2_route.log
[ -f "$drc_log" ] || fail "missing $drc_log"
violations=$(grep -oE 'Number of violations = [0-9]+' "$drc_log" | tail -n 1 | grep -oE '[0-9]+$' || true)
[ -n "$violations" ] || fail "no violation count in $drc_log"
echo "flow: router violations $violations"

# Time each corner with its own library alone
declare -A corner_lib=(
    [slow]=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib
    [fast]=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
)
setup_worst=""
hold_worst=""
for corner in slow fast; do
    log=$work/timing_$corner.log
    TIMING_DB=$results/5_route.odb TIMING_LIB=${corner_lib[$corner]} \
        TIMING_SDC=$root/flow/constraint.sdc \
        TIMING_RCX=$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules \
        openroad -no_init -exit flow/timing.tcl >"$log" 2>&1 \
        || { tail -n 20 "$log" >&2; fail "timing at $corner failed, see $log"; }
    setup=$(awk '$1 == "setup_slack" {print $2}' "$log")
    hold=$(awk '$1 == "hold_slack" {print $2}' "$log")
    [[ $setup =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "no setup slack in $log"
    [[ $hold =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "no hold slack in $log"
    echo "flow: $corner setup slack $setup ns, hold slack $hold ns"
    setup_worst=$(awk -v a="$setup" -v b="$setup_worst" 'BEGIN {print (b == "" || a + 0 < b + 0) ? a : b}')
    hold_worst=$(awk -v a="$hold" -v b="$hold_worst" 'BEGIN {print (b == "" || a + 0 < b + 0) ? a : b}')
done

echo "route_violations = $violations"
echo "setup_slack_ns = $setup_worst"
echo "hold_slack_ns = $hold_worst"
