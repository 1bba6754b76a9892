#!/usr/bin/env bash
# Stock flow on the decimator
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

# Refuse to go on without the flow, its tools and the kit's corner libraries
for tool in make yosys openroad klayout python3; do
    command -v "$tool" >/dev/null || { echo "decimator_flow: missing tool $tool" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "decimator_flow: no stock flow under FLOW_HOME" >&2; exit 1; }
libraries="${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib"
for corner in ss_100C_1v60 ff_n40C_1v95; do
    [ -f "$libraries/sky130_fd_sc_hd__$corner.lib" ] || { echo "decimator_flow: missing $corner library" >&2; exit 1; }
done

# Start from an empty work folder, in the run's folder or build/flow
work="$(realpath -m "${SIGNOFF_DIR:-build/flow}")/orfs"
rm -rf "$work"
mkdir -p "$work"

# Run the flow to the final report on one core. The stock flow's LVS step
# fails as installed, so the flow stops at the final report.
echo "decimator_flow: running the stock flow in $work"
started=$(date +%s)
if ! DECIMATOR_ROOT="$root" make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/decimator.mk" \
        WORK_HOME="$work" NUM_CORES=1 finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "decimator_flow: the stock flow failed, log in $work/flow.log" >&2
    exit 1
fi
echo "decimator_flow: flow done in $(( $(date +%s) - started )) s"

# Print the figures from the flow's reports
python3 flow/flow_figures.py "$work/reports/sky130hd/decimator/base" "$work/logs/sky130hd/decimator/base"
