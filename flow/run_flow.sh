#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_flow.sh  SAR logic through the OpenROAD flow, with its figures
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

# tools and kit
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
for needed in "$FLOW_HOME/Makefile" "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"; do
    [ -e "$needed" ] || { echo "run_flow: missing $needed" >&2; exit 1; }
done
for tool in make openroad yosys klayout; do
    command -v "$tool" >/dev/null || { echo "run_flow: missing tool $tool" >&2; exit 1; }
done

work=$root/build/flow
reports=$work/reports/sky130hd/sar_logic/base
logs=$work/logs/sky130hd/sar_logic/base

# fresh run
# Make runs in the work folder and never in $FLOW_HOME, because the final
# report's extraction writes a scratch file into the current folder.
rm -rf "$work"
mkdir -p "$work"
start=$SECONDS
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" \
        NUM_CORES=2 \
        finish) > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "run_flow: the flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "run_flow: flow finished in $((SECONDS - start)) s" >&2

# figures
python3 -m rangecdc.flow_report \
    --slack "$reports/6_corner_slack.rpt" \
    --route-log "$logs/5_2_route.log" \
    --drc "$reports/5_route_drc.rpt" \
    --corners slow fast
