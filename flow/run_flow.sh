#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow

set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
output=${1:-$project/build/flow}
mkdir -p "$output"
output=$(cd "$output" && pwd)
log="$output/flow.log"

# Check the tools and the kit
for tool in make openroad yosys klayout; do
    command -v "$tool" >/dev/null || { echo "flow: missing tool $tool" >&2; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME does not hold the flow" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "flow: PDK_ROOT does not hold sky130A" >&2; exit 1; }

# Start from an empty work area
rm -rf "$output/logs" "$output/objects" "$output/reports" "$output/results"

# Run the flow on two cores.
# Yosys's abc hangs with a long TMPDIR, so it gets /tmp.
echo "flow: synthesis to detailed route and final report, log in $log" >&2
start=$(date +%s)
if ! (cd "$output" && TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$project/flow/config.mk" \
        WORK_HOME="$output" \
        NUM_CORES="${NUM_CORES:-2}" \
        finish) >"$log" 2>&1; then
    echo "flow: the flow failed, last lines of $log:" >&2
    tail -n 20 "$log" >&2
    exit 1
fi
echo "flow: finished in $(( $(date +%s) - start )) s" >&2

# Print the figures from the reports
PYTHONPATH="$project/python" python3 -m dulco.flow "$output"
