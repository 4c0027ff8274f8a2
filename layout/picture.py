# Layout picture
# This script generated doc/integrator1_layout.png from build/gds/integrator1.gds.

import os
import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers, bottom first, with their fill colours
LAYERS = [
    ("nwell", 64, 20, 0xd8d8f0), ("diff", 65, 20, 0x38a838), ("tap", 65, 44, 0x90d090),
    ("poly", 66, 20, 0xd02020), ("li", 67, 20, 0xa070e0), ("m1", 68, 20, 0x2040e0),
    ("m2", 69, 20, 0xe040e0), ("m3", 70, 20, 0x20b0b0), ("capm", 89, 44, 0x8a6030),
    ("m4", 71, 20, 0xf0a000),
]


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/integrator1.gds"
    out = sys.argv[2] if len(sys.argv) > 2 else "doc/integrator1_layout.png"
    print(f"picture: reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()

    # fit the cell with a small margin, at a width that keeps the file small
    box = view.cellview(0).cell.dbbox()
    view.zoom_box(box.enlarged(db.DVector(box.width() * 0.01, box.height() * 0.03)))
    width = 1600
    height = int(width * box.height() / box.width() * 1.05) + 20
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    view.save_image(out, width, height)
    print(f"picture: wrote {out}, {width} x {height} pixels, {os.path.getsize(out) // 1024} kB; "
          f"cell {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
