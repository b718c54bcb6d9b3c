#!/usr/bin/env bash
# Lint, synthesis and the Icarus reset test of the control logic
set -euo pipefail
cd "$(dirname "$0")/../.."
out=build/logic/checks
mkdir -p "$out"

echo "== verilator lint"
verilator --lint-only -Wall rtl/*.sv --top-module mbatspc_ctrl

echo "== yosys synthesis"
yosys -p "read_slang rtl/*.sv --top mbatspc_ctrl; synth -top mbatspc_ctrl; stat" > "$out/yosys.log" 2>&1 \
    || { tail -20 "$out/yosys.log"; exit 1; }
cells=$(awk '/=== mbatspc_ctrl ===/ {found = 1} found && / cells$/ {print $1; exit}' "$out/yosys.log")
[ -n "$cells" ] || { echo "no cell count in $out/yosys.log"; exit 1; }
echo "cells = $cells"

echo "== icarus reset test"
iverilog -g2012 -o "$out/reset.vvp" -s reset_tb rtl/*.sv tests/rtl/reset_tb.sv
vvp -n "$out/reset.vvp" | tee "$out/reset.log"
unknowns=$(sed -n 's/^reset_unknowns = \([0-9]*\)$/\1/p' "$out/reset.log")
[ -n "$unknowns" ] || { echo "the reset test printed no count"; exit 1; }
[ "$unknowns" -eq 0 ] || exit 1
