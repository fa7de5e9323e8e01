#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}" "${PDK_ROOT:?PDK_ROOT must name the kits}"

work=build/flow
results=$work/results/sky130hd/wake_control/base
orfs=(make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$PWD/$work")

# the flow tracks no change of its settings, so it starts afresh
rm -rf "$work"
mkdir -p "$work"

# the stock 6_final.v leaves out every cell without signal pins, decaps
# too, so the netlist written from the whole odb is converted instead
if ! { "${orfs[@]}" finish && "${orfs[@]}" 6_final.odb.v; } > "$work/flow.log" 2>&1; then
    echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
    exit 1
fi

python3 -m flow.spice "$results/6_final.odb.v" --out "$work/wake_control.spice"
python3 -m flow.figures --work "$work"
