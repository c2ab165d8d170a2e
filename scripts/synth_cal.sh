#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# synth_cal.sh   Calibration logic mapped to sg13g2 standard cells
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:?usage: synth_cal.sh OUTDIR}
mkdir -p "$out"
out=$(cd "$out" && pwd)

cells=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell
typical=$cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
slow=$cells/lib/sg13g2_stdcell_slow_1p08V_125C.lib
fast=$cells/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
stdcell_spice=$cells/spice/sg13g2_stdcell.spice
period=3.125

for file in "$typical" "$slow" "$fast" "$stdcell_spice"; do
    [ -f "$file" ] || { echo "synth_cal.sh: missing $file" >&2; exit 1; }
done

# ABC hangs when its temporary folder is not writable
export TMPDIR=/tmp

# single-drive, low-leakage cells only (the list gives the reason)
leaky_cells=$(grep -v '^#' "$root/flow/dont_use.txt")
dont_use=$(printf -- ' -dont_use %s' $leaky_cells)

# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------

# Only single-drive cells are allowed, so ABC is given their load and drive
# and buffers the wide fanouts, such as the counter's preset select.
cat >"$out/abc.constr" <<CONSTR
set_driving_cell sg13g2_buf_1
set_load 0.005
CONSTR

cat >"$out/synth_cal.ys" <<YOSYS
read_liberty -lib $typical
read_slang $root/rtl/caytune_cal.sv --top caytune_cal
hierarchy -check -top caytune_cal
synth -top caytune_cal -flatten
dfflibmap -liberty $typical
abc -liberty $typical -constr $out/abc.constr -D $(awk "BEGIN { print $period * 1000 }")$dont_use
opt_clean
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert
stat -liberty $typical
write_verilog -noattr $out/caytune_cal.v
write_json $out/caytune_cal.json
YOSYS

yosys -q -l "$out/synth_cal.log" "$out/synth_cal.ys" >/dev/null \
    || { echo "synth_cal.sh: yosys failed (see $out/synth_cal.log)" >&2; exit 1; }

# the same netlist with each cell replaced by its Liberty function, for the
# gate-level run of the logic bench
yosys -q -l "$out/cell_model.log" -p "read_liberty -ignore_miss_func $typical; \
    read_verilog $out/caytune_cal.v; hierarchy -top caytune_cal; flatten; opt_clean; \
    write_verilog -noattr $out/caytune_cal_cells.v" >/dev/null \
    || { echo "synth_cal.sh: cell model failed (see $out/cell_model.log)" >&2; exit 1; }

# ----------------------------------------------------------------------------
# SPICE subcircuit
# ----------------------------------------------------------------------------

python3 "$root/scripts/netlist_spice.py" "$out/caytune_cal.json" "$stdcell_spice" \
    "$out/caytune_cal.spice"

# ----------------------------------------------------------------------------
# Static timing, ideal clock and no wire load
# ----------------------------------------------------------------------------

# Every input but div8 is asynchronous to it and passes a synchroniser or is
# quasi-static during a search, so only internal paths are timed.
for corner in typical slow fast; do
    library=${!corner}
    cat >"$out/sta_$corner.tcl" <<STA
read_liberty $library
read_verilog $out/caytune_cal.v
link_design caytune_cal
create_clock -name div8 -period $period [get_ports div8]
set_false_path -from [get_ports {ref rst_n en recal n[*]}]
set_false_path -to [all_outputs]
set_timing_derate -late 1.05
set_timing_derate -early 0.95
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
STA
    sta -no_init -no_splash -exit "$out/sta_$corner.tcl" >"$out/sta_$corner.log" 2>&1 \
        || { echo "synth_cal.sh: sta failed (see $out/sta_$corner.log)" >&2; exit 1; }
done

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

cell_count=$(awk '/ cells$/ { count = $1 } END { print count }' "$out/synth_cal.log")
echo "cells = $cell_count"
failed=0
for corner in typical slow fast; do
    read -r setup hold < <(awk '/^worst slack/ { printf "%s ", $4 } END { print "" }' \
        "$out/sta_$corner.log")
    [ -n "$setup" ] && [ -n "$hold" ] \
        || { echo "synth_cal.sh: no slack in $out/sta_$corner.log" >&2; exit 1; }
    echo "${corner}_setup_slack_ns = $setup"
    echo "${corner}_hold_slack_ns = $hold"
    awk -v setup="$setup" -v hold="$hold" 'BEGIN { exit !(setup < 0 || hold < 0) }' && failed=1
done
[ "$failed" -eq 0 ] || { echo "synth_cal.sh: timing fails at 320 MHz" >&2; exit 1; }
