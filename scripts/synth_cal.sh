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

# The logic stays powered through power-down, so the mapping keeps to
# single-drive cells and leaves out the multiplexer, and, or, xor, a21o,
# a22oi and inverted-input cells. Averaged over their input states these leak
# 4.6 to 10 nA each at ff, 1.32 V and 85 C, against 1.8 to 4 nA for the nand,
# nor, a21oi and o21ai cells that replace them. xnor2 stays, because the
# counter and the limit map worse without it.
leaky_cells="sg13g2_mux2_1 sg13g2_mux4_1 sg13g2_xor2_1 sg13g2_and2_1 sg13g2_and3_1
    sg13g2_and4_1 sg13g2_a21o_1 sg13g2_nor2b_1 sg13g2_nand2b_1 sg13g2_or2_1 sg13g2_or3_1
    sg13g2_a22oi_1 sg13g2_*_2 sg13g2_*_4 sg13g2_*_8 sg13g2_*_16"
dont_use=$(printf -- ' -dont_use %s' $leaky_cells)

# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------

cat >"$out/synth_cal.ys" <<YOSYS
read_liberty -lib $typical
read_slang $root/rtl/caytune_cal.sv --top caytune_cal
hierarchy -check -top caytune_cal
synth -top caytune_cal -flatten
dfflibmap -liberty $typical
abc -liberty $typical -D $(awk "BEGIN { print $period * 1000 }")$dont_use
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

python3 - "$out/caytune_cal.json" "$stdcell_spice" "$out/caytune_cal.spice" <<'PYTHON'
import json
import re
import sys

netlist_path, stdcell_path, spice_path = sys.argv[1:4]

pin_order = {}
with open(stdcell_path) as stdcell:
    for line in stdcell:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            pin_order[words[1]] = words[2:]

module = json.load(open(netlist_path))["modules"]["caytune_cal"]

port_order = ["ref", "div8", "rst_n", "en", "recal"]
port_order += [f"n[{bit}]" for bit in range(12)]
port_order += [f"code[{bit}]" for bit in range(5)]
port_order += ["hold", "done"]

def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("[", "").replace("]", ""))

# ports first, then public wires, then numbered internal nets
net_name = {}
for port, info in module["ports"].items():
    for index, bit in enumerate(info["bits"]):
        label = port if len(info["bits"]) == 1 else f"{port}[{index}]"
        net_name[bit] = spice_name(label)

used = set(net_name.values()) | {"vdd", "vss"}
for name, info in sorted(module["netnames"].items()):
    if info.get("hide_name", 0):
        continue
    for index, bit in enumerate(info["bits"]):
        if bit in net_name or not isinstance(bit, int):
            continue
        label = spice_name(name if len(info["bits"]) == 1 else f"{name}_{index}")
        if label in used:
            continue
        net_name[bit] = label
        used.add(label)

def net(bit):
    if bit not in net_name:
        net_name[bit] = f"net{bit}"
    return net_name[bit]

missing = [port for port in port_order if spice_name(port) not in set(net_name.values())]
if missing:
    sys.exit(f"synth_cal.sh: ports missing from the netlist: {missing}")

lines = [
    "* caytune_cal on sg13g2 standard cells",
    ".subckt caytune_cal " + " ".join(spice_name(port) for port in port_order) + " vdd vss",
]
floating = 0
for index, (name, cell) in enumerate(sorted(module["cells"].items())):
    kind = cell["type"]
    if kind not in pin_order:
        sys.exit(f"synth_cal.sh: {kind} is not a cell of {stdcell_path}")
    nodes = []
    for pin in pin_order[kind]:
        if pin == "VDD":
            nodes.append("vdd")
        elif pin == "VSS":
            nodes.append("vss")
        elif pin in cell["connections"]:
            bits = cell["connections"][pin]
            if len(bits) != 1 or not isinstance(bits[0], int):
                sys.exit(f"synth_cal.sh: {name} pin {pin} is tied to a constant")
            nodes.append(net(bits[0]))
        else:
            floating += 1
            nodes.append(f"open{floating}")
    lines.append(f"x{index} " + " ".join(nodes) + f" {kind}")
lines.append(".ends caytune_cal")

with open(spice_path, "w") as spice:
    spice.write("\n".join(lines) + "\n")
print(f"synth_cal.sh: {len(module['cells'])} cells written to {spice_path}")
PYTHON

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
