#!/usr/bin/env bash
# Calibration logic through the stock OpenROAD flow, then routed checks
set -euo pipefail

fail() {
    echo "flow: $*" >&2
    exit 1
}

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-}}
[ -n "$work" ] || fail "give a work folder or set SIGNOFF_DIR"
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the flow"
for tool in make yosys openroad klayout awk; do
    command -v "$tool" > /dev/null || fail "$tool is not installed"
done

mkdir -p "$work"
work=$(cd "$work" && pwd)
orfs=$work/orfs
reports=$orfs/reports/sky130hd/calibration/base
log=$work/flow.log

# Yosys's abc hangs under a long TMPDIR when TERM is unset or dumb.
export TMPDIR=/tmp

# every run starts from RTL, so no stale result is judged
rm -rf "$orfs"
mkdir -p "$orfs"
: > "$log"

flow() {
    make -C "$orfs" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$orfs" "$@" < /dev/null >> "$log" 2>&1 || {
        tail -n 30 "$log" >&2
        fail "'make $1' failed, see $log"
    }
}

# synthesis to the finished layout
flow finish

# layout and timing checks
flow run RUN_SCRIPT="$root/flow/layout_check.tcl" RUN_LOG_NAME_STEM=7_layout_check
for corner in slow fast; do
    FINAL_CORNER=$corner flow run RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM=7_timing_$corner
done

figure() {
    local name=$1 file=$2 lines
    [ -f "$file" ] || fail "no $file"
    lines=$(grep -E "^$name = -?[0-9]+(\.[0-9]+)?$" "$file" || true)
    [ "$(printf '%s\n' "$lines" | grep -c .)" = 1 ] || fail "no single $name in $file"
    echo "${lines#* = }"
}

route_drc=$(figure route_drc "$reports/final_layout.txt")
final_drc=$(figure final_drc "$reports/final_layout.txt")
antenna=$(figure antenna "$reports/final_layout.txt")
setup_slow=$(figure setup_slack_ns "$reports/final_timing_slow.txt")
setup_fast=$(figure setup_slack_ns "$reports/final_timing_fast.txt")
hold_slow=$(figure hold_slack_ns "$reports/final_timing_slow.txt")
hold_fast=$(figure hold_slack_ns "$reports/final_timing_fast.txt")

# The router's count and the recount after fill should agree, so we take
# the larger one rather than adding up the same markers twice.
drc=$(( route_drc > final_drc ? route_drc : final_drc ))
echo "violations = $(( drc + antenna ))"
awk -v slow="$setup_slow" -v fast="$setup_fast" \
    'BEGIN { printf "setup_slack_ns = %.4f\n", (slow < fast ? slow : fast) }'
awk -v slow="$hold_slow" -v fast="$hold_fast" \
    'BEGIN { printf "hold_slack_ns = %.4f\n", (slow < fast ? slow : fast) }'
