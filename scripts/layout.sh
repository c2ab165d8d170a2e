#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# layout.sh   draws the tank core in Magic and finishes its GDS
# ----------------------------------------------------------------------------
# build/layout/caytune_core.mag (with its device cells) and
# build/layout/caytune_core.gds, which signoff judges.
set -euo pipefail
cd "$(dirname "$0")/.."
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT
py=${PYTHON_EXE:-python3}
mkdir -p build/layout
for f in build/xschem/caytune_pair.spice build/xschem/caytune_tail.spice \
         build/xschem/caytune_bank.spice build/xschem/caytune_varactor.spice; do
  [ -s "$f" ] || { echo "layout.sh: $f is missing (make netlist)" >&2; exit 1; }
done
magic -dnull -noconsole -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" \
  layout/caytune_core.tcl > build/layout/magic.log 2>&1 </dev/null || {
  tail -20 build/layout/magic.log >&2; echo "layout.sh: magic failed" >&2; exit 1; }
grep -q '^caytune_core: ' build/layout/magic.log || {
  tail -20 build/layout/magic.log >&2; echo "layout.sh: the script did not finish" >&2; exit 1; }
[ -s build/layout/caytune_core.gds ] || { echo "layout.sh: no GDS written" >&2; exit 1; }
mv build/layout/caytune_core.gds build/layout/caytune_core_magic.gds
"$py" scripts/layout_gds.py build/layout/caytune_core_magic.gds build/layout/caytune_core.gds
