#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run_logic_bench.sh  Build and run the logic testbench in Icarus
# ---------------------------------------------------------------------------
# Run from the project root. Under signoff the build goes to its run folder.
set -u -o pipefail

out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out" || exit 2

iverilog -g2012 -o "$out/logic_bench.vvp" -s logic_bench \
    rtl/bamvik_logic.sv benches/logic/logic_bench.sv || { echo "logic_bench: build failed" >&2; exit 2; }

vvp -n "$out/logic_bench.vvp" | tee "$out/logic_bench.log" || { echo "logic_bench: run failed" >&2; exit 3; }

grep -Eq '^failures = [0-9]+$' "$out/logic_bench.log" || { echo "logic_bench: no failures line" >&2; exit 4; }
