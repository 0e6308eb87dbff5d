#!/usr/bin/env bash
set -euo pipefail

work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
design=$work/design
run=sky130hd/vg_testctl/base

# TOOLS
for tool in make yosys openroad python3; do
    command -v "$tool" >/dev/null || { echo "$tool is not installed" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "FLOW_HOME does not hold OpenROAD-flow-scripts" >&2; exit 1; }
lib_dir=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib
for view in ss_100C_1v60 ff_n40C_1v95; do
    [ -f "$lib_dir/sky130_fd_sc_hd__$view.lib" ] || { echo "no $view Liberty under $lib_dir" >&2; exit 1; }
done

# COPIES
# Every run starts from a clean folder, because make would otherwise keep the
# results of an earlier RTL.
rm -rf "$design" "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$design"
cp rtl/vg_testctl.sv flow/config.mk flow/vg_testctl.sdc "$design/"

# FLOW
# ABC can hang when TERM is unset and the temporary folder's path is long.
export TMPDIR=/tmp
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$design/config.mk" WORK_HOME="$work" \
        > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "the flow stopped; its log is $work/flow.log" >&2
    exit 1
fi

# FIGURES
python3 -m vitrogain.flowreport --reports "$work/reports/$run" --logs "$work/logs/$run" \
    --results "$work/results/$run" --derate 0.05
