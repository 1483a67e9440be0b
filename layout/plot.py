"""Picture of the drawn first integrator for the documentation."""
import os
import sys

import klayout.lay as lay

# layers shown: wells, active, poly, resistor marker, metals 1 to 5, MIM and TopMetal1
SHOWN = {"1/0", "5/0", "31/0", "28/0", "8/0", "10/0", "30/0", "50/0", "67/0", "36/0", "126/0"}


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = f"{layer.source_layer}/{layer.source_datatype}" in SHOWN
    box = view.active_cellview().cell.dbbox().enlarged(5, 5)
    height = round(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(png, width, height)
    print(f"{png}: {width} x {height} pixels")


if __name__ == "__main__":
    main(*sys.argv[1:3])
