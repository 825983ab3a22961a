#!/usr/bin/env bash
set -uo pipefail

work=build/seq/selftest
rm -rf "$work"
mkdir -p "$work"
errors=0

figure() {  # bench rtl name
    SIGNOFF_DIR="$work/run" tests/seq/simulate.sh "$1" "$2" 2>/dev/null |
        sed -n "s/^$3 = \([0-9]*\)$/\1/p"
}

status() {  # bench rtl
    if SIGNOFF_DIR="$work/run" tests/seq/simulate.sh "$1" "$2" >/dev/null 2>&1; then
        echo ran
    else
        echo failed
    fi
}

expect() {  # description wanted got
    if [ "$2" = "$3" ]; then
        echo "pass: $1 ($3)"
    else
        echo "FAIL: $1, expected $2, got '${3}'"
        errors=$((errors + 1))
    fi
}

variant() {  # name sed-expression
    sed "$2" rtl/citram4_seq.sv >"$work/$1.sv"
    if cmp -s rtl/citram4_seq.sv "$work/$1.sv"; then
        echo "FAIL: variant $1 changed nothing"
        errors=$((errors + 1))
    fi
}

# RESET TEST
variant no_sae_reset '/sae          <= 1.b0;/d'
variant no_two_resets '/sae          <= 1.b0;/d; /ref_en       <= 1.b0;/d'
head -n 40 rtl/citram4_seq.sv >"$work/truncated.sv"

expect "reset, clean" 0 "$(figure reset rtl/citram4_seq.sv unknown_outputs)"
expect "reset, sae not reset" 1 "$(figure reset $work/no_sae_reset.sv unknown_outputs)"
expect "reset, sae and ref_en not reset" 2 "$(figure reset $work/no_two_resets.sv unknown_outputs)"
expect "reset, truncated source" failed "$(status reset $work/truncated.sv)"
expect "reset, missing source" failed "$(status reset $work/absent.sv)"

# PHASE BENCH
variant late_sae "s/sae          <= reading \&\& step_next == 3'd2;/sae          <= reading \&\& step_next == 3'd3;/"
variant early_busy "s/step_next == LAST_STEP));/step_next >= 3'd6));/"
variant early_wl_w_en "s/wl_w_en      <= writing \&\& (step_next == 3'd4/wl_w_en      <= writing \&\& (step_next == 3'd3/"

expect "phase, clean" 0 "$(figure phase rtl/citram4_seq.sv failures)"
for name in late_sae early_busy early_wl_w_en; do
    got=$(figure phase "$work/$name.sv" failures)
    [ -n "$got" ] && [ "$got" -gt 0 ] && got=caught
    expect "phase, $name" caught "$got"
done
expect "phase, truncated source" failed "$(status phase $work/truncated.sv)"

# PLANTED FAULT IN A COPY
copy=$work/copy
mkdir -p "$copy"
cp -r rtl tests "$copy/"
if (cd "$copy" && patch -p1 -s <tests/faults/seq_ref_en_t1t2.patch); then
    got=$(cd "$copy" && SIGNOFF_DIR=run tests/seq/simulate.sh phase 2>/dev/null |
          sed -n 's/^failures = \([0-9]*\)$/\1/p')
    [ -n "$got" ] && [ "$got" -gt 0 ] && got=caught
    expect "phase, seq_ref_en_t1t2.patch" caught "$got"
else
    expect "seq_ref_en_t1t2.patch applies" 0 1
fi

echo "self-test errors: $errors"
[ "$errors" = 0 ]
