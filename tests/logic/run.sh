#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# run.sh  logic bench and reset test of rdctl
# -----------------------------------------------------------------------------

set -euo pipefail

cd "$(dirname "$0")/../.."

# RDCTL and MODEL_PARAMS may name another copy of the controller, as a
# planted fault needs, or another parameter file of the model.
out=${SIGNOFF_DIR:-build/logic}
controller=${RDCTL:-rtl/rdctl.sv}
params=${MODEL_PARAMS:-model/params_tt.txt}
model=(model/oshskewread.sv model/skewread_array.sv)

fail() {
    echo "logic: $*" >&2
    exit 1
}

# =============================================================================
# Tools and sources
# =============================================================================

for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done
for file in tests/logic/rdctl_tb.sv tests/logic/reset_tb.sv "$controller" "${model[@]}" "$params"; do
    [[ -f $file ]] || fail "$file not found"
done
mkdir -p "$out"

# =============================================================================
# Compile
# =============================================================================

for bench in rdctl_tb reset_tb; do
    iverilog -g2012 -o "$out/$bench.vvp" "tests/logic/$bench.sv" "$controller" "${model[@]}" \
        > "$out/$bench.compile.log" 2>&1 \
        || { cat "$out/$bench.compile.log" >&2; fail "$bench does not compile"; }
done

# =============================================================================
# Run
# =============================================================================
# The bench runs whole at both limits of the CLK high time, and its figure
# is the sum of the two runs.

figure() {
    local name=$1 log=$2 lines
    lines=$(grep -cE "^$name = [0-9]+$" "$log" || true)
    [[ $lines == 1 ]] || fail "$log holds $lines lines of $name"
    sed -nE "s/^$name = ([0-9]+)$/\1/p" "$log"
}

run() {
    local log=$1
    shift
    vvp -n "$@" > "$log" 2>&1 || { tail -n 20 "$log" >&2; fail "vvp $1 failed"; }
    grep -E '^FAIL' "$log" | head -n 20 || true
}

failures=0
for high in 45 55; do
    log=$out/rdctl_tb_$high.log
    run "$log" "$out/rdctl_tb.vvp" "+model_params=$params" "+high_percent=$high"
    grep -E '^rdctl_tb:' "$log" || true
    count=$(figure failures "$log")
    failures=$((failures + count))
done

log=$out/reset_tb.log
run "$log" "$out/reset_tb.vvp" "+model_params=$params"
grep -E '^reset_tb: [0-9]+ (releases|DOUT bits)' "$log" || true
unknown_outputs=$(figure unknown_outputs "$log")
reset_failures=$(sed -nE 's/^reset_tb: [0-9]+ releases, ([0-9]+) failed access checks$/\1/p' "$log")
[[ -n $reset_failures ]] || fail "$log holds no count of failed access checks"

# The reset test's access checks count with the bench's.
echo "failures = $((failures + reset_failures))"
echo "unknown_outputs = $unknown_outputs"
