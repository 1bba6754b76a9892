#!/usr/bin/env bash
# Decimator testbench in Icarus
set -euo pipefail
cd "$(dirname "$0")/.."
shopt -s nullglob

# Refuse to go on without Icarus or the model
for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "decimator: missing tool $tool" >&2; exit 1; }
done
model=()
for source in ${DECIMATOR_MODEL:-model/*.sv}; do
    [[ "$source" == *_tb.sv ]] || model+=("$source")
done
[ ${#model[@]} -gt 0 ] || { echo "decimator: no model sources in model/" >&2; exit 1; }
params=${DECIMATOR_PARAMS:-model/params_tt.txt}

# Compile in the run's folder, or in build/decimator
out=${SIGNOFF_DIR:-build/decimator}
mkdir -p "$out"
echo "decimator: compiling rtl/decimator.sv, tb/decimator_tb.sv and ${model[*]}, parameters from $params"
iverilog -g2012 -s decimator_tb -DDECIMATOR_PARAMS="\"$params\"" -o "$out/decimator_tb.vvp" \
    rtl/decimator.sv tb/decimator_tb.sv "${model[@]}"

# Run from the project's root, where the model finds its parameter file
vvp -n "$out/decimator_tb.vvp" | tee "$out/decimator_tb.log"

# A run that ended early printed no figures
for figure in failures outputs unknown_bits; do
    grep -q "^$figure = [0-9]*$" "$out/decimator_tb.log" || { echo "decimator: no $figure printed" >&2; exit 1; }
done
