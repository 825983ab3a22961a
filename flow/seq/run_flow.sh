#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
work=$root/build/flow/seq
results=$work/results/sky130hd/citram4_seq/base

[ -f "$root/rtl/citram4_seq.sv" ] || { echo "run from the project root" >&2; exit 1; }
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# FLOW
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/seq/config.mk" \
        WORK_HOME="$work" SEQ_ROOT="$root" NUM_CORES=2 \
        >"$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow failed, log in $work/flow.log" >&2
    exit 1
fi

# FIGURES
# Each corner is loaded alone, so no latency or slew of one corner leaks into the other.
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in slow fast; do
    case $corner in
        slow) lib=$lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
        fast) lib=$lib_dir/sky130_fd_sc_hd__ff_100C_1v95.lib ;;
    esac
    SEQ_LIB="$lib" SEQ_CORNER=$corner SEQ_RESULTS="$results" \
        openroad -no_init -no_splash -exit "$root/flow/seq/report.tcl" \
        >"$work/report_$corner.log" 2>&1 || { cat "$work/report_$corner.log" >&2; exit 1; }
done

python3 "$root/flow/seq/figures.py" "$work/report_slow.log" "$work/report_fast.log"
