#!/bin/sh
set -eu

PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK_ROOT
CELLS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
WORK=${SIGNOFF_DIR:-build/logic/bench}
BENCHES=benches/logic

fail() {
    echo "run.sh: $*" >&2
    exit 1
}

for tool in iverilog vvp; do
    command -v $tool >/dev/null || fail "$tool not found"
done
for file in "$CELLS/primitives.v" "$CELLS/sky130_fd_sc_hd.v"; do
    test -s "$file" || fail "$file not found"
done

# GATE-LEVEL NETLIST
# Built by make logic before any bench runs; the bench never rewrites what the SPICE benches read.
mkdir -p "$WORK"
test -s build/logic/test_ctrl.v || fail "no build/logic/test_ctrl.v: run make logic"
test build/logic/test_ctrl.v -nt rtl/test_ctrl.sv || fail "build/logic/test_ctrl.v is older than rtl/test_ctrl.sv: run make logic"

# The netlist's module takes a new name, so that the benches can hold it beside the RTL.
sed 's/^module test_ctrl(/module test_ctrl_gates(/' build/logic/test_ctrl.v >"$WORK/test_ctrl_gates.v"
grep -q '^module test_ctrl_gates(' "$WORK/test_ctrl_gates.v" || fail "no module test_ctrl in build/logic/test_ctrl.v"

# Cell models without timing, and a unit delay in every flop to keep clock and data apart
run() {
    top=$1
    figure=$2
    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s "$top" -o "$WORK/$top.vvp" \
        "$BENCHES/$top.sv" rtl/test_ctrl.sv "$WORK/test_ctrl_gates.v" \
        "$CELLS/primitives.v" "$CELLS/sky130_fd_sc_hd.v" >"$WORK/$top.compile.log" 2>&1 ||
        { cat "$WORK/$top.compile.log" >&2; fail "iverilog failed on $top"; }
    vvp -n "$WORK/$top.vvp" >"$WORK/$top.log" 2>&1 ||
        { cat "$WORK/$top.log" >&2; fail "vvp failed on $top"; }
    grep -v '^\(VCD info\|.*\$finish called\)' "$WORK/$top.log" || true
    grep -Eq "^$figure = [0-9]+\$" "$WORK/$top.log" || fail "$top printed no $figure"
    count=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$WORK/$top.log")
    test "$count" -eq 0 || found="$found${found:+, }$top counted $count $figure"
}

found=""
run test_ctrl_tb failures
run test_ctrl_reset_tb unknown_outputs

# Both benches run and print their figures before a failure count sets the exit status
test -z "$found" || fail "$found"
