#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh   Build and check the calibration logic
# ----------------------------------------------------------------------------
set -uo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${1:?usage: tests/logic/run.sh OUTDIR}
mkdir -p "$out"
out=$(cd "$out" && pwd)
pdk=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2

passed=0
failed=0

record() {
    if [ "$1" -eq 0 ]; then
        passed=$((passed + 1))
        echo "PASS $2"
    else
        failed=$((failed + 1))
        echo "FAIL $2"
    fi
}

# counts the PASS and FAIL lines of a bench log into the totals
tally() {
    local log=$1 name=$2 bench_passed bench_failed
    bench_passed=$(grep -c '^PASS ' "$log")
    bench_failed=$(grep -c '^FAIL ' "$log")
    grep '^FAIL ' "$log" | sed "s/^FAIL /FAIL $name: /"
    echo "$name: $bench_passed passed, $bench_failed failed"
    passed=$((passed + bench_passed))
    failed=$((failed + bench_failed))
    if ! grep -q "^$bench_passed passed, $bench_failed failed$" "$log"; then
        record 1 "$name ran to its end"
    fi
}

# ----------------------------------------------------------------------------
# RTL bench
# ----------------------------------------------------------------------------

mkdir -p "$out/rtl"
if iverilog -g2012 -Wall -I "$root/tests/logic" -o "$out/rtl/caytune_cal_tb.vvp" -s caytune_cal_tb \
    "$root/tests/logic/caytune_cal_tb.sv" "$root/rtl/caytune_cal.sv" \
    "$root/rtl/caytune_cal_cosim.sv" >"$out/rtl/build.log" 2>&1; then
    vvp -n -N "$out/rtl/caytune_cal_tb.vvp" >"$out/rtl/bench.log" 2>&1
    tally "$out/rtl/bench.log" "rtl bench"
else
    record 1 "rtl bench builds (see $out/rtl/build.log)"
fi

# Verilator holds no X or Z, so its run repeats the checks two-state
mkdir -p "$out/verilator"
if verilator --binary --timing --build-jobs 2 -Wno-fatal -Wno-lint -Wno-style -Wno-ZERODLY \
    -I"$root/tests/logic" --top-module caytune_cal_tb -Mdir "$out/verilator/obj" \
    "$root/tests/logic/caytune_cal_tb.sv" "$root/rtl/caytune_cal.sv" \
    "$root/rtl/caytune_cal_cosim.sv" >"$out/verilator/build.log" 2>&1; then
    "$out/verilator/obj/Vcaytune_cal_tb" >"$out/verilator/bench.log" 2>&1
    tally "$out/verilator/bench.log" "verilator bench"
else
    record 1 "verilator bench builds (see $out/verilator/build.log)"
fi

# ----------------------------------------------------------------------------
# Verilated library and ngspice co-simulation
# ----------------------------------------------------------------------------

mkdir -p "$out/cosim"
"$root/scripts/build_cosim.sh" "$out/cosim" >"$out/cosim/build.out" 2>&1
record $? "cosim library builds"

if [ -f "$out/cosim/caytune_cal_cosim.so" ]; then
    # the sign-off tool supplies vdd, a standalone run sets it here
    sed '1a .param vdd=1.2' "$root/benches/cosim_smoke.sp" >"$out/cosim/cosim_smoke.sp"
    (cd "$out/cosim" && ngspice -b cosim_smoke.sp >smoke.log 2>&1)
    record $? "cosim smoke deck runs"

    figure() { awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$out/cosim/smoke.log"; }
    code_start=$(figure code_start)
    hold_start=$(figure hold_start)
    code=$(figure code)
    done_flag=$(figure done)
    echo "cosim: code_start = $code_start, hold_start = $hold_start, code = $code, done = $done_flag"
    [ "$code_start" = 16 ] && [ "$hold_start" = 1 ]
    record $? "cosim reads 10000 and hold 1 before en rises"
    [ "$done_flag" = 1 ] && [ -n "$code" ] && [ "$code" -ge 0 ] && [ "$code" -le 31 ]
    record $? "cosim search completes"
fi

# ----------------------------------------------------------------------------
# Synthesis, gate-level bench and SPICE read-back
# ----------------------------------------------------------------------------

mkdir -p "$out/synth"
"$root/scripts/synth_cal.sh" "$out/synth" >"$out/synth/synth.out" 2>&1
record $? "synthesis closes timing at 320 MHz"
grep ' = ' "$out/synth/synth.out"

if [ -f "$out/synth/caytune_cal_cells.v" ]; then
    mkdir -p "$out/gate"
    if iverilog -g2012 -DGATE -I "$root/tests/logic" -o "$out/gate/caytune_cal_tb.vvp" -s caytune_cal_tb \
        "$root/tests/logic/caytune_cal_tb.sv" "$out/synth/caytune_cal_cells.v" \
        "$root/rtl/caytune_cal_cosim.sv" >"$out/gate/build.log" 2>&1; then
        vvp -n -N "$out/gate/caytune_cal_tb.vvp" >"$out/gate/bench.log" 2>&1
        tally "$out/gate/bench.log" "gate bench"
    else
        record 1 "gate bench builds (see $out/gate/build.log)"
    fi
fi

if [ -f "$out/synth/caytune_cal.spice" ]; then
    mkdir -p "$out/spice"

    # standalone ngspice needs the kit's OSDI models named in .spiceinit
    cat >"$out/spice/.spiceinit" <<INIT
osdi $pdk/libs.tech/ngspice/osdi/psp103.osdi
osdi $pdk/libs.tech/ngspice/osdi/psp103_nqs.osdi
set num_threads=1
set norefvalue
INIT

    # Operating point with rst_n low and no clock. A transient of the whole
    # netlist takes minutes, so the read-back stops at the reset state.
    cat >"$out/spice/gate_reset.sp" <<DECK
caytune_cal standard-cell netlist read back at its reset state
.lib $pdk/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $pdk/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $out/synth/caytune_cal.spice
.temp 27
.param vdd=1.2
.option reltol=1e-4 method=gear

vdd     vdd     0   {vdd}
vlow    low     0   0
xcal    low low low low low low low low low low low low low low low low low
+       code0 code1 code2 code3 code4 hold done vdd 0 caytune_cal

.control
set num_threads=1
op
let half = 0.6
let code = 16*(v(code4) gt half) + 8*(v(code3) gt half) + 4*(v(code2) gt half) + 2*(v(code1) gt half) + (v(code0) gt half)
let hold_flag = v(hold) gt half
let done_flag = v(done) gt half
echo "reset_code = \$&code"
echo "reset_hold = \$&hold_flag"
echo "reset_done = \$&done_flag"
quit 0
.endc
.end
DECK
    (cd "$out/spice" && ngspice -b gate_reset.sp >gate_reset.log 2>&1)
    record $? "standard-cell SPICE netlist runs in ngspice"
    figure() { awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$out/spice/gate_reset.log"; }
    echo "spice: reset_code = $(figure reset_code), reset_hold = $(figure reset_hold)," \
         "reset_done = $(figure reset_done)"
    [ "$(figure reset_code)" = 16 ] && [ "$(figure reset_hold)" = 1 ] \
        && [ "$(figure reset_done)" = 0 ]
    record $? "standard-cell netlist resets to code 10000, hold 1, done 0"
fi

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
