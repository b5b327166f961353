#!/usr/bin/env bash
# ============================================================================
# sweep.sh  flow runs over retiming line lengths and hold margins
# ============================================================================
# Each argument is LONG:MEDIUM:SHORT:TRIM:MARGIN, the counts of
# dlygate4sd3, dlygate4sd2, dlygate4sd1 and buf_1 cells in the retiming
# clock line and the flow's hold slack margin (ns).
set -euo pipefail

repo=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${SWEEP_DIR:-$repo/build/flow_sweep}
mkdir -p "$out"
points=("$@")
if [ ${#points[@]} -eq 0 ]; then
    points=(0:0:1:0:0.03 0:0:2:0:0.0 0:0:2:0:0.03 0:0:2:1:0.03 0:0:3:0:0.03 0:1:0:0:0.03)
fi

# The skew is the latest Gray register's clock latency less the earliest
# capture register's, from the timing run's latency report.
skew() {
    awk '/ skew$/ { print $1; exit }' "$1" 2>/dev/null
}

printf "%-5s %-6s %-5s %-5s %-6s %-9s %-9s %-10s %-10s %-10s %-10s %-10s %-10s %s\n" \
    long medium short trim margin skew_slow skew_fast setup_slow hold_slow setup_fast hold_fast \
    valid_slow valid_fast sdf_wrong
for point in "${points[@]}"; do
    IFS=: read -r long medium short trim margin <<< "$point"
    folder=$out/${long}_${medium}_${short}_${trim}_${margin}
    RETIME_LONG_CELLS=$long RETIME_MEDIUM_CELLS=$medium RETIME_SHORT_CELLS=$short \
    RETIME_TRIM_CELLS=$trim HOLD_SLACK_MARGIN=$margin "$repo/flow/run.sh" "$folder" > "$folder.log" 2>&1 || true
    value() { sed -n "s/^$1 = //p" "$folder.log"; }
    printf "%-5s %-6s %-5s %-5s %-6s %-9s %-9s %-10s %-10s %-10s %-10s %-10s %-10s %s\n" \
        "$long" "$medium" "$short" "$trim" "$margin" \
        "$(skew "$folder/latency_slow.txt")" "$(skew "$folder/latency_fast.txt")" \
        "$(value setup_slack_slow_ns)" "$(value hold_slack_slow_ns)" \
        "$(value setup_slack_fast_ns)" "$(value hold_slack_fast_ns)" \
        "$(value code_valid_slow_ns)" "$(value code_valid_fast_ns)" "$(value sdf_wrong_codes)"
done
