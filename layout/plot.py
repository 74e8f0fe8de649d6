"""Generates the PNG of a drawn layout (doc/pump_core_layout.png from build/layout/pump_core.gds).

Run with a Python that has the klayout module: python3 layout/plot.py GDS PNG [width_px].
Draws the layers that show the floorplan (wells, diffusion, poly, metals, MIM plates) in fixed
colours, with no grid, so that the picture stays small.
"""
import sys

import klayout.db as db
import klayout.lay as lay

# (layer, datatype): (fill colour, stipple index, name); drawn bottom first
LAYERS = [((64, 18), 0x8888ff, 1, "dnwell"), ((64, 20), 0x40a040, 1, "nwell"),
          ((65, 20), 0x00c000, 0, "diff"), ((65, 44), 0x9ad000, 0, "tap"),
          ((66, 20), 0xe00000, 0, "poly"), ((67, 20), 0xc080ff, 0, "li1"),
          ((68, 20), 0x4060ff, 0, "met1"), ((69, 20), 0xff60c0, 0, "met2"),
          ((70, 20), 0x30d0d0, 2, "met3"), ((89, 44), 0x606060, 3, "capm"),
          ((71, 20), 0xffa020, 2, "met4"), ((97, 44), 0x303030, 3, "cap2m"),
          ((72, 20), 0xd0d000, 5, "met5")]


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1000
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    view.clear_layers()
    for (number, datatype), colour, stipple, name in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = node.frame_color = colour
        node.dither_pattern = stipple
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)
    print(f"{png}: {width} x {height} px")


if __name__ == "__main__":
    main()
