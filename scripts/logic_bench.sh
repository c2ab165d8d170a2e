#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# logic_bench.sh   Logic bench around the VCO model, and reset test
# ----------------------------------------------------------------------------
set -uo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
out=${SIGNOFF_DIR:?logic_bench.sh runs under signoff}
params=$root/model/caytune_vco_model_tt.params

fail() {
    echo "logic_bench.sh: $1" >&2
    exit 1
}

[ -f "$params" ] || fail "missing $params"

# ----------------------------------------------------------------------------
# Verilator bench around the VCO model
# ----------------------------------------------------------------------------

mkdir -p "$out/bench"
verilator --binary --timing --build-jobs 2 -Wno-fatal -Wno-lint -Wno-style -Wno-ZERODLY \
    -I"$root/tests/logic" --top-module caytune_logic_bench -Mdir "$out/bench/obj" \
    "$root/tests/logic/caytune_logic_bench.sv" "$root/rtl/caytune_cal.sv" \
    "$root/rtl/caytune_vco_model.sv" >"$out/bench/build.log" 2>&1 \
    || fail "Verilator build failed (see $out/bench/build.log)"

"$out/bench/obj/Vcaytune_logic_bench" +vco_params="$params" >"$out/bench/bench.log" 2>&1
status=$?
[ "$status" -eq 0 ] || fail "bench exited with $status (see $out/bench/bench.log)"

summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$out/bench/bench.log" | tail -n 1)
[[ $summary =~ ^([0-9]+)\ passed,\ ([0-9]+)\ failed$ ]] \
    || fail "no summary line in $out/bench/bench.log"
passed=${BASH_REMATCH[1]}
failures=${BASH_REMATCH[2]}

# the summary must agree with the check lines above it
pass_lines=$(grep -c '^PASS ' "$out/bench/bench.log")
fail_lines=$(grep -c '^FAIL ' "$out/bench/bench.log")
[ "$pass_lines" -eq "$passed" ] && [ "$fail_lines" -eq "$failures" ] && [ $((passed + failures)) -gt 0 ] \
    || fail "summary $summary against $pass_lines PASS and $fail_lines FAIL lines"
grep '^FAIL ' "$out/bench/bench.log"

# ----------------------------------------------------------------------------
# Reset test, RTL and standard-cell netlist
# ----------------------------------------------------------------------------

mkdir -p "$out/reset"

# timing is judged elsewhere, so only the netlist is needed here
"$root/scripts/synth_cal.sh" "$out/synth" >"$out/synth.out" 2>&1
[ -f "$out/synth/caytune_cal_cells.v" ] \
    || fail "no standard-cell netlist (see $out/synth.out)"

unknown_outputs=0
for view in rtl gate; do
    if [ "$view" = rtl ]; then
        design=$root/rtl/caytune_cal.sv
    else
        design=$out/synth/caytune_cal_cells.v
    fi
    iverilog -g2012 -o "$out/reset/$view.vvp" -s caytune_reset_test \
        "$root/tests/logic/caytune_reset_test.sv" "$design" >"$out/reset/$view.build.log" 2>&1 \
        || fail "reset test does not build on the $view view (see $out/reset/$view.build.log)"
    vvp -n -N "$out/reset/$view.vvp" >"$out/reset/$view.log" 2>&1 \
        || fail "reset test failed on the $view view (see $out/reset/$view.log)"
    count=$(awk '$1 == "unknown_outputs" && $2 == "=" { print $3 }' "$out/reset/$view.log")
    [[ $count =~ ^[0-9]+$ ]] || fail "no unknown_outputs line in $out/reset/$view.log"
    grep ' [1-9][0-9]* unknown$' "$out/reset/$view.log" | sed "s/^/$view: /"
    unknown_outputs=$((unknown_outputs + count))
done

echo "passed = $passed"
echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"
