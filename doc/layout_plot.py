"""Render a drawn block's GDS to a PNG: the capacitor array (doc/caparray.png) or the OTA (doc/ota.png).

Run with the kit's Python that has the klayout module: $PYTHON_EXE doc/layout_plot.py GDS PNG [array|cell]
array (the default) shows Metal3 and Metal4 (bottom-plate buses and tracks), Metal5 (bottom plates),
MIM, TopMetal1 (top plates and buses) and TopMetal2 (top-plate tracks); cell, for a transistor cell,
shows NWell, Activ, GatPoly, Metal1, Metal2 (stubs), Metal3 (tracks), Metal4 (trunks) and MIM,
flattened.
"""
import sys

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/caparray.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/caparray.png"
# (layer, datatype, colour, dither pattern) drawn bottom to top
LAYERS = [(30, 0, 0x3080ff, 5), (50, 0, 0x20b040, 5), (67, 0, 0x9050c0, 1), (36, 0, 0xe0c020, 9),
          (126, 0, 0xe05030, 5), (134, 0, 0x40c0c0, 1)]
NAMES = {30: "Metal3", 50: "Metal4", 67: "Metal5", 36: "MIM", 126: "TopMetal1", 134: "TopMetal2",
         31: "NWell", 1: "Activ", 5: "GatPoly", 8: "Metal1", 10: "Metal2"}
CELL_LAYERS = [(31, 0, 0xd0d0d0, 1), (1, 0, 0x30b030, 1), (5, 0, 0xd03030, 1), (36, 0, 0xe0c020, 9),
               (8, 0, 0x3050ff, 9), (10, 0, 0x9050c0, 5), (30, 0, 0x20a0a0, 1), (50, 0, 0x606060, 1)]


def main():
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(GDS)
    view.max_hier()
    view.clear_layers()
    kind = sys.argv[3] if len(sys.argv) > 3 else "array"
    if kind not in ("array", "cell"):
        sys.exit(f"layout_plot: unknown kind {kind!r} (array or cell)")
    for layer, datatype, colour, dither in (LAYERS if kind == "array" else CELL_LAYERS):
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = NAMES[layer]
        props.fill_color = props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image(PNG, 600, 640)   # small enough for the repository (about 50 kB)
    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox()
    print(f"{PNG}: {box.width():.1f} um x {box.height():.1f} um = {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main()
