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

echo "== analog controls straight from flops"
# after flattening, every bit of these ports must be driven by a flip-flop and by nothing else
{
    echo "read_slang rtl/*.sv --top mbatspc_ctrl"
    echo "synth -flatten -top mbatspc_ctrl"
    echo "opt_clean -purge"
    for port in pfd_en cal calb pre_lo pre_mid pre_hi band icp p s; do
        echo "select -assert-none o:$port %ci1 t:* %i t:\$_DFF* t:\$_SDFF* %u %d"
        echo "select -assert-min 1 o:$port %ci1 t:\$_DFF* t:\$_SDFF* %u %i"
    done
} > "$out/drivers.ys"
yosys -q -s "$out/drivers.ys" > "$out/drivers.log" 2>&1 || { grep -m 3 ERROR "$out/drivers.log"; exit 1; }
echo "controls from flops: pfd_en cal calb pre_lo pre_mid pre_hi band icp p s"

echo "== icarus reset test"
iverilog -g2012 -o "$out/reset.vvp" -s reset_tb rtl/*.sv tests/rtl/reset_tb.sv
vvp -n "$out/reset.vvp" | tee "$out/reset.log"
unknowns=$(sed -n 's/^reset_unknowns = \([0-9]*\)$/\1/p' "$out/reset.log")
[ -n "$unknowns" ] || { echo "the reset test printed no count"; exit 1; }
[ "$unknowns" -eq 0 ] || exit 1

echo "== icarus modulator test"
iverilog -g2012 -o "$out/mash.vvp" -s mash_tb rtl/mash.sv tests/rtl/mash_tb.sv
vvp -n "$out/mash.vvp" | tee "$out/mash.log"
failures=$(sed -n 's/^mash_failures = \([0-9]*\)$/\1/p' "$out/mash.log")
[ -n "$failures" ] || { echo "the modulator test printed no count"; exit 1; }
[ "$failures" -eq 0 ] || exit 1

echo "== icarus fractional-mode test on the plant"
iverilog -g2012 -I tests/rtl -o "$out/fractional.vvp" -s fractional_tb rtl/*.sv tests/rtl/plant.sv tests/rtl/fractional_tb.sv
vvp -n "$out/fractional.vvp" +bands=tests/cases/bands_graded.txt | tee "$out/fractional.log"
failures=$(sed -n 's/^frac_failures = \([0-9]*\)$/\1/p' "$out/fractional.log")
[ -n "$failures" ] || { echo "the fractional-mode test printed no count"; exit 1; }
[ "$failures" -eq 0 ] || exit 1

echo "== icarus fraction double-buffer test"
iverilog -g2012 -o "$out/fraction_buffer.vvp" -s fraction_buffer_tb rtl/*.sv tests/rtl/fraction_buffer_tb.sv
vvp -n "$out/fraction_buffer.vvp" | tee "$out/fraction_buffer.log"
failures=$(sed -n 's/^buffer_failures = \([0-9]*\)$/\1/p' "$out/fraction_buffer.log")
[ -n "$failures" ] || { echo "the fraction double-buffer test printed no count"; exit 1; }
[ "$failures" -eq 0 ] || exit 1
