#!/bin/sh
# Sequencer place and route, and its sign-off figures
set -eu

root=$(pwd)
run=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)
work=$run/orfs

fail() {
    echo "flow: $*" >&2
    exit 1
}

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    fail "FLOW_HOME does not point at OpenROAD-flow-scripts"
fi

# Flags of a calling make would reach the flow's own
unset MAKEFLAGS MFLAGS MAKELEVEL

# Yosys's abc writes its scratch files under TMPDIR
export TMPDIR=/tmp

orfs() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
}

# Whole flow, from a clean folder
rm -rf "$work" "$run/figures.txt"
cd "$run"
start=$(date +%s)
orfs finish >"$run/flow.log" 2>&1 || {
    tail -n 30 "$run/flow.log" >&2
    fail "the flow stopped, see $run/flow.log"
}
echo "flow: $(($(date +%s) - start)) s" >"$run/elapsed.txt"

# Timing at both corners and violations, on the final layout
FIGURES_FILE=$run/figures.txt orfs run RUN_SCRIPT="$root/flow/figures.tcl" \
    RUN_LOG_NAME_STEM=figures >"$run/figures.log" 2>&1 || {
    tail -n 30 "$run/figures.log" >&2
    fail "final timing stopped, see $run/figures.log"
}

# Each figure once, as a number
for name in setup_slack_ns hold_slack_ns violations; do
    line=$(grep -E "^$name = -?[0-9]+(\.[0-9]+)?$" "$run/figures.txt" 2>/dev/null) ||
        fail "$name is missing from $run/figures.txt"
    [ "$(printf '%s\n' "$line" | wc -l)" -eq 1 ] || fail "$name is printed twice"
    printf '%s\n' "$line"
done
