#!/usr/bin/env bash
# ============================================================================
# sweep.sh  flow runs over delay line lengths and hold margins
# ============================================================================
# Each argument is LONG:SHORT:MARGIN, the counts of long and short delay
# cells in the logic clock line and the flow's hold slack margin (ns).
set -euo pipefail

repo=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${SWEEP_DIR:-$repo/build/flow_sweep}
mkdir -p "$out"
points=("$@")
if [ ${#points[@]} -eq 0 ]; then
    points=(0:1:-0.1 0:2:-0.1 0:2:-0.15 0:3:-0.1 1:0:-0.1 1:1:-0.1)
fi

printf "%-6s %-6s %-7s %-10s %-10s %-10s %-10s %-10s %-10s %s\n" long short margin \
    setup_slow hold_slow setup_fast hold_fast valid_slow valid_fast sdf_wrong
for point in "${points[@]}"; do
    IFS=: read -r long short margin <<< "$point"
    folder=$out/${long}_${short}_${margin}
    CLOCK_LONG_CELLS=$long CLOCK_SHORT_CELLS=$short HOLD_SLACK_MARGIN=$margin \
        "$repo/flow/run.sh" "$folder" > "$folder.log" 2>&1 || true
    value() { sed -n "s/^$1 = //p" "$folder.log"; }
    printf "%-6s %-6s %-7s %-10s %-10s %-10s %-10s %-10s %-10s %s\n" "$long" "$short" "$margin" \
        "$(value setup_slack_slow_ns)" "$(value hold_slack_slow_ns)" \
        "$(value setup_slack_fast_ns)" "$(value hold_slack_fast_ns)" \
        "$(value code_valid_slow_ns)" "$(value code_valid_fast_ns)" "$(value sdf_wrong_codes)"
done
