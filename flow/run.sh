#!/usr/bin/env bash
# March C- controller through the kit's OpenROAD flow

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
cores=${NUM_CORES:-2}
flow_home=${FLOW_HOME:-/opt/orfs/flow}

# start from an empty work folder
rm -rf "$work"
mkdir -p "$work"

echo "flow: ORFS in $work on $cores cores" >&2
start=$(date +%s)
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="$cores" finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: ORFS failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow: finished in $(( $(date +%s) - start )) s" >&2

python3 "$root/scripts/flow_figures.py" "$work/reports/ihp-sg13g2/march_c/base" \
    "$work/logs/ihp-sg13g2/march_c/base"
