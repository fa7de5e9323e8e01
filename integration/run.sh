#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}" "${PDK_ROOT:?PDK_ROOT must name the kits}"

# the macro as make layout writes it, unless SAMPLER_LEF or SAMPLER_GDS say otherwise
lef=$(realpath -m "${SAMPLER_LEF:-build/layout/sampler.lef}")
gds=$(realpath -m "${SAMPLER_GDS:-build/layout/sampler.gds}")
[ -s "$lef" ] || { echo "integration: $lef: no such file, run make layout" >&2; exit 1; }
command -v openroad > /dev/null || { echo "integration: openroad is not on the PATH" >&2; exit 1; }

# the ports of the Verilog view against the macro's netlist and its abstract;
# outside signoff the schematic stands in for the extracted netlist
netlist=${SIGNOFF_NETLIST:-cells/sampler.spice}
[ -n "${SIGNOFF_NETLIST:-}" ] || echo "integration: SIGNOFF_NETLIST is not set, ports compared with $netlist" >&2
views=$(python3 -m integration.views --verilog cells/sampler.v --netlist "$netlist" --lef "$lef")

# under signoff each run has its own folder, so that runs side by side never
# share the flows' work folders
work=$(realpath -m "${SIGNOFF_DIR:-build/integration}")
placements=(lower upper)
results=results/sky130hd/sampler_top/base
logs=logs/sky130hd/sampler_top/base

# one flow at each placement, to detailed routing, then the report of its database
run_flow() {
    local placement=$1
    local folder=$work/$placement
    rm -rf "$folder"
    mkdir -p "$folder"
    if ! make -C "$folder" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/integration/config.mk" \
            WORK_HOME="$folder" PLACEMENT="$placement" SAMPLER_LEF="$lef" SAMPLER_GDS="$gds" \
            route > "$folder/flow.log" 2>&1; then
        # a global route that ends with overflow stops the flow, and its
        # overflow is still measured, so the placement goes on with that one figure
        if grep -q "^\[ERROR GRT-0116\]" "$folder/$logs/5_1_grt.log" 2> /dev/null; then
            echo "integration: global routing at placement $placement ended with overflow, see $folder/flow.log" >&2
            return 0
        fi
        echo "integration: the flow at placement $placement failed, see $folder/flow.log" >&2
        grep -h "^\[ERROR" "$folder/$logs"/*.log >&2 || true
        return 1
    fi
    if ! ROUTED_ODB="$folder/$results/5_route.odb" INTEGRATION_REPORT="$folder/integration.rpt" MACRO_MASTER=sampler \
            openroad -exit -no_init -no_splash integration/report.tcl > "$folder/report.log" 2>&1; then
        echo "integration: the report at placement $placement failed, see $folder/report.log" >&2
        return 1
    fi
}

pids=()
for placement in "${placements[@]}"; do
    run_flow "$placement" &
    pids+=($!)
done
failed=0
for pid in "${pids[@]}"; do
    wait "$pid" || failed=1
done
[ "$failed" = 0 ] || exit 1

echo "$views"
python3 -m integration.figures --work "$work" --placements "${placements[@]}"
