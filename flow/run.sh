#!/bin/sh
# Tuning controller through the stock OpenROAD flow
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$root/build/flow}
cores=${NUM_CORES:-1}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
python=${PYTHON:-python3}

if [ ! -f "$flow_home/Makefile" ]; then
    echo "flow: no OpenROAD flow at $flow_home" >&2
    exit 1
fi

# A fresh run, so that no report of an earlier one is read
mkdir -p "$out"
out=$(cd "$out" && pwd)
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"
log="$out/flow.log"
: > "$log"

# Yosys's abc hangs under a long TMPDIR
export TMPDIR=/tmp

echo "flow: $root/rtl/tune_controller.sv on sky130hd, $cores core(s), into $out"
for step in synth floorplan place cts route finish; do
    start=$(date +%s)
    if ! make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
            NUM_CORES="$cores" "$step" >> "$log" 2>&1; then
        echo "flow: step $step failed, see $log" >&2
        tail -n 20 "$log" >&2
        exit 1
    fi
    echo "flow: $step done in $(( $(date +%s) - start )) s"
done

cd "$root"
PYTHONPATH="$root${PYTHONPATH:+:$PYTHONPATH}" "$python" -m oketune.flow "$out"
