#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# flow.sh   OpenROAD flow of the calibration logic, routed SPICE netlist
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:?usage: flow.sh OUTDIR}
mkdir -p "$out"
out=$(cd "$out" && pwd)

flow_home=${FLOW_HOME:?flow.sh: FLOW_HOME is not set}
cells=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell
typical=$cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
stdcell_spice=$cells/spice/sg13g2_stdcell.spice
results=$out/results/ihp-sg13g2/caytune_cal/base

for file in "$flow_home/Makefile" "$typical" "$stdcell_spice"; do
    [ -f "$file" ] || { echo "flow.sh: missing $file" >&2; exit 1; }
done

# ABC hangs when its temporary folder is not writable
export TMPDIR=/tmp

# ----------------------------------------------------------------------------
# Stock flow, from a clean work folder
# ----------------------------------------------------------------------------

rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"
make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
    FLOW_VARIANT=base NUM_CORES=2 >"$out/flow.log" 2>&1 \
    || { echo "flow.sh: the flow failed (see $out/flow.log)" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Routed netlist
# ----------------------------------------------------------------------------

# 6_final.v leaves out every physical-only cell, antenna diodes and decaps
# included, so the netlist is written again without the fill cells alone.
cat >"$out/routed_netlist.tcl" <<TCL
read_db $results/6_final.odb
set fill_cells {}
foreach library [[ord::get_db] getLibs] {
    foreach master [\$library getMasters] {
        if { [string match sg13g2_fill_* [\$master getName]] } {
            lappend fill_cells [\$master getName]
        }
    }
}
write_verilog -remove_cells \$fill_cells $out/caytune_cal_routed.v
TCL
openroad -no_init -no_splash -exit "$out/routed_netlist.tcl" >"$out/routed_netlist.log" 2>&1 \
    || { echo "flow.sh: openroad failed (see $out/routed_netlist.log)" >&2; exit 1; }

yosys -q -l "$out/routed_json.log" -p "read_liberty -lib $typical; \
    read_verilog $out/caytune_cal_routed.v; hierarchy -check -top caytune_cal; \
    write_json $out/caytune_cal_routed.json" >/dev/null \
    || { echo "flow.sh: yosys failed (see $out/routed_json.log)" >&2; exit 1; }

python3 "$root/scripts/netlist_spice.py" "$out/caytune_cal_routed.json" "$stdcell_spice" \
    "$out/caytune_cal.spice"

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

python3 "$root/scripts/flow_figures.py" "$out"
