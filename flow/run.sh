#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
work=${SIGNOFF_DIR:-$root/build/flow}
orfs=$work/orfs
results=$orfs/results/sky130hd/test_ctrl/base
reports=$work/reports

flow() {
    (cd "$orfs" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        PROJECT_ROOT="$root" WORK_HOME="$orfs" NUM_CORES=1 "$@")
}

measure() {
    local log=$1 script=$2
    if ! openroad -no_init -exit -threads 1 "$root/flow/$script" > "$log" 2>&1; then
        tail -n 20 "$log"
        echo "$script failed, see $log" >&2
        exit 1
    fi
    # The tool's own messages start with a capital, a bracket or a space.
    grep -E '^[a-z]' "$log" | tee -a "$work/figures.log"
}

# STOCK FLOW
# A stale result must never be measured, so every run starts from an empty tree.
rm -rf "$orfs" "$reports" "$work/figures.log"
mkdir -p "$orfs" "$reports"
start=$(date +%s)
if ! flow "$orfs/logs/sky130hd/test_ctrl/base/6_report.log" > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    echo "the flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow run: $(( $(date +%s) - start )) s"

# ROUTING AND DESIGN RULES
FLOW_RESULTS=$results FLOW_REPORTS=$reports measure "$work/violations.log" violations.tcl

# SLACK AT EACH CORNER
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    liberty=$(flow -s "print-$variable" | sed -n "s/^$variable: //p")
    test -f "$liberty" || { echo "no Liberty for the $corner corner: '$liberty'" >&2; exit 1; }
    FLOW_CORNER=$corner FLOW_LIBERTY=$liberty FLOW_RESULTS=$results FLOW_REPORTS=$reports \
        FLOW_SDC=$root/flow/constraint.sdc measure "$work/slack_$corner.log" slack.tcl
done

for figure in route_violations slack_slow_ns slack_fast_ns; do
    grep -q "^$figure = " "$work/figures.log" || { echo "no figure $figure" >&2; exit 1; }
done
