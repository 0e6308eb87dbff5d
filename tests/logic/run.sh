#!/usr/bin/env bash
set -euo pipefail

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

# TOOLS
for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "$tool is not installed" >&2; exit 1; }
done

# COMPILE
compile() {
    iverilog -g2012 -Wall -Wno-timescale -o "$work/$1.vvp" -s "tb_$1" "${@:2}"
}
compile logic tests/logic/tb_logic.sv tests/logic/vg_testctl_model.sv rtl/vg_testctl.sv
compile reset tests/logic/tb_reset.sv rtl/vg_testctl.sv

# SIMULATE
# Only the figure line of each log is printed, because the logs also hold
# mismatch reports that signoff must not read as figures.
simulate() {
    local name=$1 figure=$2 status=0
    vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1 || status=$?
    local lines
    lines=$(grep -cE "^$figure = [0-9]+$" "$work/$name.log" || true)
    if [ "$status" -ne 0 ] || [ "$lines" -ne 1 ]; then
        tail -n 20 "$work/$name.log" >&2
        echo "$name: simulation did not finish (exit $status)" >&2
        exit 1
    fi
    grep -E "^$figure = [0-9]+$" "$work/$name.log"
}
simulate logic failures
simulate reset unknown_outputs
