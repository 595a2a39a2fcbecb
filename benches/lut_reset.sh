#!/usr/bin/env bash
# Foretune lookup reset test in Icarus
set -euo pipefail
cd "$(dirname "$0")/.."

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "lut_reset: missing tool $tool" >&2; exit 1; }
done
work=$(mktemp -d "${SIGNOFF_DIR:-/tmp}/lut_reset.XXXXXX")
trap 'rm -rf "$work"' EXIT

# Compile the lookup with its testbench
echo "lut_reset: compiling"
iverilog -g2012 -Wall -o "$work/reset.vvp" -s foretune_lookup_reset_tb \
    rtl/foretune_lookup.sv rtl/foretune_lookup_reset_tb.sv >"$work/compile.log" 2>&1 \
    || { cat "$work/compile.log" >&2; echo "lut_reset: compile failed" >&2; exit 1; }

# Run it, and pass on its figure only after a clean finish
echo "lut_reset: running"
vvp -n "$work/reset.vvp" >"$work/run.log" 2>&1 \
    || { cat "$work/run.log" >&2; echo "lut_reset: simulation failed" >&2; exit 1; }
grep -v '^lut\.' "$work/run.log" | sed 's/^/lut_reset: /'
if grep -qiE 'error|fatal' "$work/run.log"; then
    echo "lut_reset: simulation reported an error" >&2
    exit 1
fi
figures=$(grep -cE '^unknown_outputs = [0-9]+$' "$work/run.log" || true)
[ "$figures" = 1 ] || { echo "lut_reset: expected one figure, found $figures" >&2; exit 1; }
grep -E '^unknown_outputs = [0-9]+$' "$work/run.log"
