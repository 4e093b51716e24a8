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

# fault-free March C- pass of the routed netlist, with the kit's cell models
netlist="$work/results/ihp-sg13g2/march_c/base/6_final.v"
cells="${PDK_ROOT:?}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
echo "flow: routed netlist through the fault-free pass in Icarus" >&2
cd "$root"
if ! iverilog -g2012 -o "$work/routed.vvp" tb/march_c_tb.sv "$netlist" "$cells/sg13g2_udp.v" \
        "$cells/sg13g2_stdcell.v" model/nerve_store.sv model/nerve_store_words.sv \
        > "$work/routed_compile.log" 2>&1; then
    cat "$work/routed_compile.log" >&2
    echo "flow: the routed netlist did not compile" >&2
    exit 1
fi
vvp -n "$work/routed.vvp" +params=model/params/ss.params +vdd=1.08 +fault_free_only \
    > "$work/routed.log" 2>&1 || true
python3 "$root/scripts/bist.py" --routed "$work/routed.log"
