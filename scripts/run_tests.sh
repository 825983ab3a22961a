#!/usr/bin/env bash
# Runs the project's own tests and ends with a count of passed and failed ones.
set -u
cd "$(dirname "$0")/.."
mkdir -p build/tests
passed=0
failed=0

check() {  # name command...
    local name=$1
    shift
    if "$@" >"build/tests/$name.log" 2>&1; then
        echo "pass: $name"
        passed=$((passed + 1))
    else
        echo "FAIL: $name (build/tests/$name.log)"
        tail -n 15 "build/tests/$name.log"
        failed=$((failed + 1))
    fi
}

regenerated() {  # the committed generated files equal what their scripts type out now
    local out=build/tests/regenerated
    rm -rf "$out"
    mkdir -p "$out/xschem" "$out/spice"
    for table in xschem/*.dev; do
        python3 scripts/mksch.py "$table" "$out/xschem/$(basename "${table%.dev}").sch" || return 1
    done
    python3 scripts/mknet.py "$out/spice" || return 1
    python3 scripts/mkrowdec.py "$out/spice/rowdec.sp" || return 1
    for file in "$out"/xschem/*.sch; do
        cmp "$file" "xschem/$(basename "$file")" || return 1
    done
    for file in slice.sp citram4.sp rowload.sp rowdec.sp; do
        cmp "$out/spice/$file" "spice/$file" || return 1
    done
}

march_program() {  # the benches' program Verilates clean in each of its settings (march, read, idle)
    local setting
    for setting in "0 64" "1 8" "1 0"; do
        set -- $setting
        verilator --lint-only -Wall --top-module citram4_march_cosim -GMODE="$1" -GACCESSES="$2" \
            benches/rtl/citram4_march_cosim.sv rtl/citram4_seq_cosim.sv rtl/citram4_seq.sv || return 1
    done
}

check bench_scripts python3 -m unittest discover -s tests/bench
check march_program march_program
check rowdec_netlist python3 -m unittest discover -s tests/drivers
check sequencer_figures python3 tests/seq/test_figures.py
check sequencer_selftest tests/seq/test_benches.sh
check sequencer_reset make -s seq-reset
check sequencer_phases make -s seq-bench
check cosim_demo make -s cosim-demo
check generated_files regenerated
check lock signoff lock

echo "tests: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
