#!/usr/bin/env bash
# ============================================================================
# run.sh  logic through the stock flow, sign-off timing and SDF runs
# ============================================================================
set -euo pipefail

repo=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${1:-${SIGNOFF_DIR:-$repo/build/flow}}
mkdir -p "$out"
out=$(cd "$out" && pwd)
export TMPDIR=/tmp
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
for path in "$FLOW_HOME/Makefile" "$PDK_ROOT/ihp-sg13g2"; do
    [ -e "$path" ] || { echo "flow: $path not found" >&2; exit 1; }
done

results=$out/orfs/results/ihp-sg13g2/adc_logic/base
libs=$FLOW_HOME/platforms/ihp-sg13g2/lib

# ----------------------------------------------------------------------------
# Stock flow
# ----------------------------------------------------------------------------
# Every run starts from synthesis, so that no result of an earlier run is
# taken for this one.
rm -rf "$out/orfs"
mkdir -p "$out/orfs"
echo "flow: stock flow in $out/orfs"
if ! (cd "$out/orfs" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$repo/flow/config.mk" \
        WORK_HOME="$out/orfs" > "$out/flow.log" 2>&1); then
    tail -n 30 "$out/flow.log" >&2
    echo "flow: the stock flow failed, see $out/flow.log" >&2
    exit 1
fi
for name in 6_final.odb 6_final.v 6_final.spef; do
    [ -s "$results/$name" ] || { echo "flow: $name was not written" >&2; exit 1; }
done
cp "$results/6_final.v" "$out/adc_logic.v"
cp "$results/6_final.spef" "$out/adc_logic.spef"

# ----------------------------------------------------------------------------
# Timing, one corner loaded at a time
# ----------------------------------------------------------------------------
for corner in slow fast; do
    case $corner in
        slow) lib=$libs/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    TIMING_LIB=$lib TIMING_ODB=$results/6_final.odb TIMING_SPEF=$results/6_final.spef \
    TIMING_SDC=$repo/rtl/adc_logic.sdc TIMING_CORNER=$corner TIMING_OUT=$out \
        openroad -no_init -no_splash -exit "$repo/flow/timing.tcl" > "$out/timing_$corner.log" 2>&1 || {
        tail -n 20 "$out/timing_$corner.log" >&2
        echo "flow: timing at $corner failed" >&2
        exit 1
    }
done

# ----------------------------------------------------------------------------
# SPICE netlist for the power bench
# ----------------------------------------------------------------------------
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
NETLIST_LIBERTY=$libs/sg13g2_stdcell_typ_1p20V_25C.lib NETLIST_VERILOG=$out/adc_logic.v \
NETLIST_JSON=$out/adc_logic.json \
    yosys -q -l "$out/netlist.log" -c "$repo/flow/netlist.tcl" > /dev/null
python3 "$repo/tools/gates_to_spice.py" "$out/adc_logic.json" "$cells" --top adc_logic \
    --include "$cells" --ports clk rst_n therm code --spef "$out/adc_logic.spef" \
    --output "$out/adc_logic_gates.spice"

# ----------------------------------------------------------------------------
# Gate-level runs and figures
# ----------------------------------------------------------------------------
# The figures are printed even when the gate-level run fails, and the
# script then exits non-zero.
status=0
python3 "$repo/flow/gate_sim.py" "$out" || status=1
python3 "$repo/flow/figures.py" "$out" || status=1
exit $status
