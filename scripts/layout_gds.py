"""Finish the GDS that Magic writes for a drawn block: add EXTBlock (111/0)
over each rppd body, which Magic leaves out.

    python layout_gds.py IN.gds OUT.gds [TOPCELL]   (default caytune_core)
"""
import sys

import klayout.db as db


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit("usage: layout_gds.py IN.gds OUT.gds [TOPCELL]")
    name = argv[3] if len(argv) == 4 else "caytune_core"
    layout = db.Layout()
    layout.read(argv[1])
    top = layout.top_cell()
    if top is None or top.name != name:
        sys.exit(f"layout_gds.py: no top cell {name} in {argv[1]}")
    polyres = layout.find_layer(128, 0)
    salblock = layout.find_layer(28, 0)
    extblock = layout.layer(111, 0)
    count = 0
    for cell in layout.each_cell():
        if polyres is None:
            break
        region = db.Region(cell.begin_shapes_rec(polyres))
        if salblock is not None:
            region += db.Region(cell.begin_shapes_rec(salblock))
        if region.is_empty() or not cell.name.startswith("rppd"):
            continue
        grown = region.merged().sized(int(0.2 / layout.dbu))
        cell.shapes(extblock).insert(grown.bbox())
        count += 1
    layout.write(argv[2])
    print(f"layout_gds.py: EXTBlock over {count} rppd cell(s), wrote {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
