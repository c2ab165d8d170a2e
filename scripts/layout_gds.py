"""Finish the GDS that Magic writes for caytune_core: add EXTBlock (111/0)
over each rppd body, which Magic leaves out (signoff-notes.md section 4).

    python layout_gds.py IN.gds OUT.gds
"""
import sys

import klayout.db as db


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: layout_gds.py IN.gds OUT.gds")
    layout = db.Layout()
    layout.read(argv[1])
    top = layout.top_cell()
    if top is None or top.name != "caytune_core":
        sys.exit("layout_gds.py: no top cell caytune_core in " + argv[1])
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
