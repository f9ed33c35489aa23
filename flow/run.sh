#!/usr/bin/env bash
# hzw_seq through ORFS's stock flow on sky130hd, then timed at the slow and the fast corner
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

: "${FLOW_HOME:?FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
for tool in yosys openroad; do
    command -v "$tool" > /dev/null || { echo "run.sh: $tool is not installed" >&2; exit 1; }
done

work=$root/build/flow
python=$root/build/venv/bin/python
orfs=(make -s -C "$work" -f "$FLOW_HOME/Makefile"
      DESIGN_CONFIG="$root/flow/hzw_seq/config.mk" WORK_HOME="$work" NUM_CORES=2
      YOSYS_EXE="$(command -v yosys)" OPENROAD_EXE="$(command -v openroad)")

orfs_var() {
    local value
    value=$("${orfs[@]}" "print-$1" | sed -n "s/^$1: //p")
    [ -n "$value" ] || { echo "run.sh: ORFS gives no $1" >&2; return 1; }
    echo "$value"
}

# stock flow, from a clean folder
rm -rf "$work"
mkdir -p "$work/timing"
start=$SECONDS
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "run.sh: the flow failed, log in build/flow/flow.log" >&2
    exit 1
fi
echo "run.sh: flow done in $((SECONDS - start)) s" >&2

results=$(orfs_var RESULTS_DIR)
logs=$(orfs_var LOG_DIR)

# each corner in a session of its own
for corner in slow fast; do
    liberty=$(orfs_var "${corner^^}_LIB_FILES")
    if ! HZW_ODB=$results/6_final.odb HZW_SPEF=$results/6_final.spef HZW_LIB=$liberty \
            HZW_SDC=$root/flow/hzw_seq/constraint.sdc \
            HZW_REPORT=$work/timing/$corner.rpt HZW_FIGURES=$work/timing/$corner.txt \
            openroad -no_init -threads 2 -exit flow/time_corner.tcl > "$work/timing/$corner.log" 2>&1; then
        tail -n 20 "$work/timing/$corner.log" >&2
        echo "run.sh: timing at the $corner corner failed" >&2
        exit 1
    fi
done

"$python" tools/flow_figures.py --route "$logs/5_2_route.json" \
    --corner slow="$work/timing/slow.txt" --corner fast="$work/timing/fast.txt"
