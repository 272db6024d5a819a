"""wakdet rectifier core plot"""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds OUT.png")
    gds, png = sys.argv[1], sys.argv[2]
    if not os.path.isfile(gds):
        sys.exit(f"plot.py: no layout at {gds}")
    layer_properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                    "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    # load the layout with the kit's colours
    print(f"plot.py: reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layer_properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    # write a portrait image that keeps the aspect of the cell
    box = view.active_cellview().cell.dbbox()
    height = 1000
    width = max(200, round(height * box.width() / box.height()))
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
    print(f"plot.py: wrote {png} ({width} x {height}, {os.path.getsize(png)} bytes)")


if __name__ == "__main__":
    main()
