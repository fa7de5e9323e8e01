#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}" "${PDK_ROOT:?PDK_ROOT must name the kits}"

work=build/flow
results=$PWD/$work/results/sky130hd/wake_control/base
orfs=(make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$PWD/$work")
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

# the flow tracks no change of its settings, so it starts afresh
rm -rf "$work"
mkdir -p "$work"

if ! { "${orfs[@]}" finish && "${orfs[@]}" "$results/6_final.cdl"; } > "$work/flow.log" 2>&1; then
    echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
    exit 1
fi

# cells/sampler.spice connects the block by this port order
ports=".SUBCKT wake_control ready stopped track_drive VSS VDD"
if ! grep -qxF "$ports" "$results/6_final.cdl"; then
    echo "flow: $results/6_final.cdl has no line '$ports'" >&2
    exit 1
fi
[ -f "$cells" ] || { echo "flow: $cells: no such file" >&2; exit 1; }

# the routed netlist from the flow's write_cdl, every placed cell included,
# behind the kit's cell netlists
{
    echo "* written by flow/run.sh from $results/6_final.cdl"
    echo ".include $cells"
    cat "$results/6_final.cdl"
} > "$work/wake_control.spice"

python3 -m flow.figures --work "$work"
