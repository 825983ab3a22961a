#!/usr/bin/env bash
# usage: tests/seq/simulate.sh reset|phase [RTL_FILE]
set -euo pipefail

bench=${1:?usage: simulate.sh reset|phase [RTL_FILE]}
rtl=${2:-rtl/citram4_seq.sv}
work=${SIGNOFF_DIR:-build/seq}

case $bench in
    reset) testbench=tests/seq/citram4_seq_reset_tb.sv; figure=unknown_outputs ;;
    phase) testbench=tests/seq/citram4_seq_phase_tb.sv; figure=failures ;;
    *) echo "unknown bench $bench" >&2; exit 2 ;;
esac

mkdir -p "$work"
rm -f "$work/$bench.vvp" "$work/$bench.log"
iverilog -g2012 -o "$work/$bench.vvp" "$testbench" "$rtl"
vvp -n "$work/$bench.vvp" >"$work/$bench.log" 2>&1 || true
cat "$work/$bench.log"

# A bench that stops early prints no figure, so the run fails here.
count=$(grep -cE "^$figure = [0-9]+$" "$work/$bench.log" || true)
if [ "$count" != 1 ]; then
    echo "$bench bench printed $count lines of $figure" >&2
    exit 1
fi
