#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# lvs_schematic.sh   one SPICE file of a drawn block and its leaf cells
# ----------------------------------------------------------------------------
# scripts/lvs_schematic.sh OUT CELL...   (leaf cells first, the block last)
# The schematic side of a block's LVS. Each cell is taken from build/xschem/
# when it is netlisted there, else from spice/.
set -euo pipefail
cd "$(dirname "$0")/.."
[ $# -ge 2 ] || { echo "usage: lvs_schematic.sh OUT CELL..." >&2; exit 2; }
out=$1; shift
mkdir -p "$(dirname "$out")"
tmp="$out.tmp"
{
  echo "* $* for LVS (written by scripts/lvs_schematic.sh)"
  for cell in "$@"; do
    f=build/xschem/$cell.spice
    [ -f "$f" ] || f=spice/$cell.spice
    grep -q "^\.subckt $cell " "$f" 2>/dev/null || { echo "lvs_schematic.sh: no subcircuit $cell in $f" >&2; exit 1; }
    sed -n "/^\.subckt $cell /,/^\.ends/p" "$f"
    echo
  done
} > "$tmp"
if grep -qi 'cparasitic' "$tmp"; then
  echo "lvs_schematic.sh: a wire load estimate is left in $*" >&2; exit 1
fi
mv "$tmp" "$out"
