#!/usr/bin/env bash
# Sequencer bench and reset test

set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$project/build/sequencer_bench}}
mkdir -p "$work"

fail() {
    echo "sequencer: $1" >&2
    exit 1
}

# Check the tools
for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || fail "missing tool $tool"
done

total=0
for bench in sequencer_tb sequencer_reset_tb; do
    log="$work/$bench.log"

    # Compile the bench with the RTL
    echo "sequencer: compiling $bench" >&2
    iverilog -g2012 -Wall -s "$bench" -o "$work/$bench.vvp" \
        "$project/rtl/sequencer.sv" "$project/tb/$bench.sv" >"$work/$bench.compile.log" 2>&1 ||
        { cat "$work/$bench.compile.log" >&2; fail "$bench does not compile"; }
    [ -s "$work/$bench.compile.log" ] && cat "$work/$bench.compile.log" >&2

    # Run it and show its progress
    echo "sequencer: running $bench" >&2
    vvp -n "$work/$bench.vvp" >"$log" 2>&1 || { cat "$log" >&2; fail "$bench stopped with an error"; }
    grep -v '^result: ' "$log" >&2 || true

    # Refuse a run that the simulator flagged.
    # Icarus reports some run-time faults as ERROR lines and carries on.
    grep -qi 'error' "$log" && fail "the simulator reported an error in $bench"

    # Take its one result line
    [ "$(grep -c '^result: ' "$log")" -eq 1 ] || fail "$bench printed no single result line"
    count=$(sed -n 's/^result: failures \([0-9][0-9]*\)$/\1/p' "$log")
    [ -n "$count" ] || fail "cannot read the result line of $bench"
    total=$((total + count))
done

echo "failures = $total"
