"""The two SG13G2 rules that the sign-off DRC deck leaves out, measured on a GDS.

    python layout_rules.py LAYOUT.gds [TOPCELL]

LU.b: every part of an N+ area outside an n-well (Activ, no pSD, no NWell)
lies within 20 um of a substrate tie (Activ with pSD, outside NWell, with a
contact on it).

Wide-metal spacing: the space beside a wide line, over a parallel run, is at
least
  Metal1       0.22 um beside a line wider than 0.3 um, run above 1 um
  Metal2..5    0.24 um beside a line wider than 0.39 um, run above 1 um
  Metal1..5    0.6 um where the width and the run both pass 10 um
  TopMetal2    5 um beside a line wider than 5 um, run above 50 um

Prints one line for each rule, "name = count" figures and a verdict line.
Exit 0 when every rule holds, 1 on a violation, 2 when the input cannot be
read (a missing or garbled file, no such cell, no shapes at all): a check
that cannot run is never a pass.
"""
import math
import os
import sys

import klayout.db as db

# GDS layers of the kit
ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
          "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}
LU_B_UM = 20.0

# (rule, layer, line wider than, run above, space) in um
WIDE_RULES = [("M1.wide", "Metal1", 0.3, 1.0, 0.22)]
for _m in ("Metal2", "Metal3", "Metal4", "Metal5"):
    WIDE_RULES.append((f"{_m[0]}{_m[-1]}.wide", _m, 0.39, 1.0, 0.24))
for _m in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
    WIDE_RULES.append((f"{_m[0]}{_m[-1]}.wide10", _m, 10.0, 10.0, 0.6))
WIDE_RULES.append(("TM2.wide", "TopMetal2", 5.0, 50.0, 5.0))


class InputError(Exception):
    pass


def load(path, topname=None):
    if not os.path.isfile(path):
        raise InputError(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as err:  # garbled or not a layout
        raise InputError(f"cannot read {path}: {err}") from err
    if topname:
        top = layout.cell(topname)
        if top is None:
            raise InputError(f"no cell {topname} in {path}")
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise InputError(f"{path} has {len(tops)} top cells; name one")
        top = layout.cell(tops[0])
    if top.bbox().empty():
        raise InputError(f"cell {top.name} in {path} is empty")
    return layout, top


def region(layout, top, ld):
    index = layout.find_layer(*ld)
    if index is None:
        return db.Region()
    reg = db.Region(top.begin_shapes_rec(index))
    reg.merge()
    return reg


def um(layout, value):
    return int(round(value / layout.dbu))


def check_lu_b(layout, top):
    """Parts of N+ outside a well farther than 20 um from every substrate tie."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    cont = region(layout, top, CONT)
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    if nplus.is_empty():
        return nplus, 0, 0
    # a 64-gon inside the 20 um circle: never counts a point as covered that is not
    r = um(layout, LU_B_UM) * math.cos(math.pi / 64)
    circle = db.Polygon.ellipse(db.Box(-r, -r, r, r), 64)
    reach = db.Region()
    for poly in ties.each():
        reach.insert(poly.minkowski_sum(circle, False))
    reach.merge()
    bad = nplus - reach
    # slivers of one database unit from the polygon approximation are not parts
    bad = bad.sized(-1).sized(1)
    return bad, nplus.count(), ties.count()


def check_wide(layout, top, layer, wider, run, space):
    """Edge pairs closer than space beside a line wider than wider, over a run above run."""
    metal = region(layout, top, METALS[layer])
    if metal.is_empty():
        return db.EdgePairs(), 0
    half = um(layout, wider) // 2 + 1
    wide = metal.sized(-half).sized(half) & metal   # parts wider than 'wider'
    if wide.is_empty():
        return db.EdgePairs(), 0
    pairs = metal.space_check(um(layout, space), False, db.Metrics.Projection, None,
                              um(layout, run) + 1, None)
    grown = wide.sized(1)
    found = db.EdgePairs()
    for pair in pairs.each():
        # one of the two edges runs along a wide part
        if any(not db.Edges([edge]).inside_part(grown).is_empty()
               for edge in (pair.first, pair.second)):
            found.insert(pair)
    return found, wide.count()


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        layout, top = load(argv[1], argv[2] if len(argv) == 3 else None)
    except InputError as err:
        print(f"layout_rules.py: {err}", file=sys.stderr)
        return 2
    if region(layout, top, ACTIV).is_empty() and all(
            region(layout, top, ld).is_empty() for ld in METALS.values()):
        print(f"layout_rules.py: cell {top.name} has no Activ and no metal", file=sys.stderr)
        return 2
    failures = 0
    bad, nplus, ties = check_lu_b(layout, top)
    count = bad.count()
    failures += count
    where = ""
    if count:
        b = bad.bbox()
        where = f" first near ({b.left * layout.dbu:.2f}, {b.bottom * layout.dbu:.2f})"
    print(f"LU.b: {count} N+ part(s) farther than {LU_B_UM:g} um from a substrate tie "
          f"({nplus} N+ areas, {ties} ties){where}")
    print(f"lu_b_violations = {count}")
    total = 0
    for name, layer, wider, run, space in WIDE_RULES:
        pairs, nwide = check_wide(layout, top, layer, wider, run, space)
        n = pairs.count()
        total += n
        where = ""
        if n:
            e = next(iter(pairs.each())).first
            where = f" first near ({e.p1.x * layout.dbu:.2f}, {e.p1.y * layout.dbu:.2f})"
        print(f"{name}: {n} space(s) under {space:g} um beside {layer} wider than {wider:g} um, "
              f"run above {run:g} um ({nwide} wide parts){where}")
    failures += total
    print(f"wide_space_violations = {total}")
    print(f"layout_rules.py: {'PASS' if failures == 0 else 'FAIL'} {top.name}")
    return 0 if failures == 0 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
