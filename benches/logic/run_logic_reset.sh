#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run_logic_reset.sh  Build and run the logic reset test in Icarus
# ---------------------------------------------------------------------------
# Run from the project root. Under signoff the build goes to its run folder.
set -u -o pipefail

out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out" || exit 2

iverilog -g2012 -o "$out/logic_reset.vvp" -s logic_reset \
    rtl/bamvik_logic.sv benches/logic/logic_reset.sv || { echo "logic_reset: build failed" >&2; exit 2; }

vvp -n "$out/logic_reset.vvp" | tee "$out/logic_reset.log" || { echo "logic_reset: run failed" >&2; exit 3; }

grep -Eq '^unknown_outputs = [0-9]+$' "$out/logic_reset.log" || { echo "logic_reset: no unknown_outputs line" >&2; exit 4; }
