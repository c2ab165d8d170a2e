"""Picture of a drawn block from its GDS, such as doc/layout.png of the core.

    python layout_png.py build/layout/caytune_core.gds doc/layout.png [WIDTH] [x1 y1 x2 y2]

Renders with KLayout's layout view (Python module), the kit's layer colours
left out: a fixed palette for the layers that matter to the blocks.
"""
import sys

import klayout.db as db
import klayout.lay as lay

# (layer, datatype): (fill colour, name)
PALETTE = [
    ((31, 0), 0x3c8c3c, "NWell"),
    ((1, 0), 0x2fa84f, "Activ"),
    ((5, 0), 0xd0302a, "GatPoly"),
    ((8, 0), 0x3d5fd0, "Metal1"),
    ((10, 0), 0xc28a2a, "Metal2"),
    ((30, 0), 0x7f3fbf, "Metal3"),
    ((50, 0), 0x2a9fbf, "Metal4"),
    ((67, 0), 0xbfa02a, "Metal5"),
    ((36, 0), 0xe0e0e0, "MIM"),
    ((126, 0), 0xb04080, "TopMetal1"),
]


def main(argv):
    if len(argv) not in (3, 4, 8):
        sys.exit(__doc__)
    width = int(argv[3]) if len(argv) > 3 else 900
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(argv[1], True)
    layout = view.cellview(index).layout()
    if layout.top_cell() is None:
        sys.exit("layout_png.py: no top cell in " + argv[1])
    view.clear_layers()
    for (ln, dt), colour, name in PALETTE:
        props = lay.LayerPropertiesNode()
        props.source = f"{ln}/{dt}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if name in ("NWell", "MIM", "TopMetal1") else 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = layout.top_cell().dbbox()
    if len(argv) == 8:
        box = db.DBox(*(float(v) for v in argv[4:8]))
    height = int(width * box.height() / box.width())
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(argv[2], width, height)
    print(f"layout_png.py: wrote {argv[2]} ({width} x {height})")


if __name__ == "__main__":
    main(sys.argv)
