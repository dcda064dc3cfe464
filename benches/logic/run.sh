#!/usr/bin/env bash
# Calibration logic in Icarus: search bench and reset test
set -euo pipefail
cd "$(dirname "$0")/../.."

out=${1:-${SIGNOFF_DIR:-}}
if [ -z "$out" ]; then
    out=$(mktemp -d)
    trap 'rm -rf "$out"' EXIT
fi
mkdir -p "$out"

# first lines of a log on stderr, so that stdout carries the figures alone
show() {
    head -n 100 "$1" >&2
    local lines
    lines=$(wc -l < "$1")
    if [ "$lines" -gt 100 ]; then
        echo "logic: $((lines - 100)) more lines in $1" >&2
    fi
}

# one figure line, exactly once
figure() {
    local values
    values=$(sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2")
    if [ "$(printf '%s\n' "$values" | grep -c .)" -ne 1 ]; then
        echo "logic: no single '$1' line in $2" >&2
        exit 1
    fi
    printf '%s\n' "$values"
}

for top in calibration_tb reset_tb; do
    if ! iverilog -g2012 -Wall -s "$top" -o "$out/$top.vvp" \
            rtl/calibration.sv benches/logic/frontend_model.sv "benches/logic/$top.sv" \
            > "$out/$top.compile.log" 2>&1; then
        show "$out/$top.compile.log"
        echo "logic: $top does not compile" >&2
        exit 1
    fi
    if [ -s "$out/$top.compile.log" ]; then
        show "$out/$top.compile.log"
    fi

    if ! (cd "$out" && vvp -n "$top.vvp" > "$top.log" 2>&1); then
        show "$out/$top.log"
        echo "logic: $top stopped before its end" >&2
        exit 1
    fi
    grep -E '^(miss|unknown|error)' "$out/$top.log" > "$out/$top.misses" || true
    show "$out/$top.misses"
done

bench_failures=$(figure failures "$out/calibration_tb.log")
reset_failures=$(figure reset_failures "$out/reset_tb.log")
reset_unknowns=$(figure reset_unknowns "$out/reset_tb.log")

# wrong known values after reset count as failures of the logic bench
echo "logic: $bench_failures failures in the search bench, $reset_failures in the reset test" >&2
echo "failures = $((bench_failures + reset_failures))"
echo "reset_unknowns = $reset_unknowns"
