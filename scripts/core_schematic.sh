#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# core_schematic.sh   one SPICE file of caytune_core and its four leaf cells
# ----------------------------------------------------------------------------
# The schematic side of the core's LVS: spice/caytune_core.spice with the
# netlisted pair, tail, bank and varactor from build/xschem/.
set -euo pipefail
cd "$(dirname "$0")/.."
out=${1:-build/lvs/caytune_core.spice}
mkdir -p "$(dirname "$out")"
tmp="$out.tmp"
{
  echo "* caytune_core with its leaf cells, for LVS (written by scripts/core_schematic.sh)"
  for cell in caytune_pair caytune_tail caytune_bank caytune_varactor; do
    f=build/xschem/$cell.spice
    grep -q "^\.subckt $cell " "$f" || { echo "core_schematic.sh: no subcircuit $cell in $f" >&2; exit 1; }
    sed -n "/^\.subckt $cell /,/^\.ends/p" "$f"
    echo
  done
  sed -n '/^\.subckt caytune_core /,/^\.ends/p' spice/caytune_core.spice
} > "$tmp"
grep -q '^\.subckt caytune_core ' "$tmp" || { echo "core_schematic.sh: no caytune_core in spice/caytune_core.spice" >&2; exit 1; }
if grep -qi 'cparasitic' "$tmp"; then
  echo "core_schematic.sh: a wire load estimate is left in the core's cells" >&2; exit 1
fi
mv "$tmp" "$out"
