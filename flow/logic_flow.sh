#!/usr/bin/env bash
# Usage: flow/logic_flow.sh [RUN_FOLDER], by default $SIGNOFF_DIR.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${1:-${SIGNOFF_DIR:?give a run folder}}
: "${FLOW_HOME:?FLOW_HOME is not set}"
mkdir -p "$run"
run=$(cd "$run" && pwd)
stage=ihp-sg13g2/iadc_logic/base
libraries=$FLOW_HOME/platforms/ihp-sg13g2/lib

fail() {
    echo "logic_flow: $1" >&2
    exit 1
}

# STOCK FLOW
# make runs from the run folder, so that no tool writes into $FLOW_HOME.
rm -rf "$run"/{logs,objects,reports,results,timing}
cd "$run"
make --file="$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" WORK_HOME="$run" \
    DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=1 finish > flow.log 2>&1 ||
    fail "the stock flow failed, see $run/flow.log"
grep -q "Executing SLANG frontend" "logs/$stage/1_1_yosys_canonicalize.log" ||
    fail "synthesis did not read the RTL with read_slang"

# TIMING
mkdir -p timing
for corner in slow fast; do
    case $corner in
        slow) liberty=$libraries/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$libraries/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    TIMING_LIBERTY=$liberty TIMING_RESULTS=$run/results/$stage TIMING_SDC=$root/flow/iadc_logic.sdc \
        TIMING_REPORT=$run/timing/$corner openroad -exit -no_init -no_splash -threads 1 \
        "$root/flow/timing.tcl" > "timing/$corner.log" 2>&1 ||
        fail "timing at the $corner corner failed, see $run/timing/$corner.log"
done

python3 "$root/scripts/flow_figures.py" "$run"
