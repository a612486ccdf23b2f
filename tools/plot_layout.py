"""Picture of a built GDS in the kit's layer colours: plot_layout.py GDS PNG"""
import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(gds, png, width=1200):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    # implants and markers hide the devices
    hidden = {"pSD", "nSD", "EXTBlock", "SalBlock", "NWell", "HeatRes", "PolyRes", "Cont", "prBoundary"}
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if node.source_layer >= 0 and any(node.name.startswith(name) for name in hidden):
            node.visible = node.name.startswith("NWell")
        layers.next()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "false")):
        view.set_config(key, value)
    box = view.active_cellview().cell.dbbox().enlarged(2, 2)
    height = round(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main(*sys.argv[1:3])
