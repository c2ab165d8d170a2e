#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# layout.sh   draws one block in Magic and finishes its GDS
# ----------------------------------------------------------------------------
# scripts/layout.sh [CELL]   (default caytune_core)
# Runs layout/CELL.tcl, which draws in build/layout/CELL/, and writes
# build/layout/CELL.gds with EXTBlock over every rppd, which signoff judges.
set -euo pipefail
cd "$(dirname "$0")/.."
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT
py=${PYTHON_EXE:-python3}
cell=${1:-caytune_core}
case $cell in
  caytune_core)      needs="pair tail bank varactor" ;;
  caytune_buffer)    needs="buffer" ;;
  caytune_prescaler) needs="tspc" ;;
  *) echo "layout.sh: no layout script for $cell" >&2; exit 2 ;;
esac
for leaf in $needs; do
  f=build/xschem/caytune_$leaf.spice
  [ -s "$f" ] || { echo "layout.sh: $f is missing (make netlist)" >&2; exit 1; }
done
work=build/layout/$cell
mkdir -p "$work"
log=$work/magic.log
magic -dnull -noconsole -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" \
  "layout/$cell.tcl" > "$log" 2>&1 </dev/null || {
  tail -20 "$log" >&2; echo "layout.sh: magic failed on $cell" >&2; exit 1; }
grep -q "^$cell: " "$log" || {
  tail -20 "$log" >&2; echo "layout.sh: layout/$cell.tcl did not finish" >&2; exit 1; }
[ -s "$work/$cell.gds" ] || { echo "layout.sh: no GDS written for $cell" >&2; exit 1; }
"$py" scripts/layout_gds.py "$work/$cell.gds" "build/layout/$cell.gds" "$cell"
