import os
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) != 2:
        print("usage: plot_layout.py LAYOUT.gds IMAGE.png", file=sys.stderr)
        return 2
    gds, image = argv
    if not os.path.isfile(gds):
        print(f"plot_layout: no layout at {gds}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # Implants and markers hide the devices, so only drawn layers are shown
    shown = {"nwell", "diff", "tap", "poly", "li1", "met1", "met2", "met3", "met4", "capm"}
    layer = view.begin_layers()
    while not layer.at_end():
        entry = layer.current()
        kind, _, purpose = entry.name.split(" ")[0].partition(".")
        entry.visible = kind in shown and purpose == "drawing"
        view.set_layer_properties(layer, entry)
        layer.next()

    # Longest side 900 pixels, the other to scale
    box = view.cellview(0).layout().top_cell().dbbox()
    width, height = (900, max(200, round(900 * box.height() / box.width()))) if box.width() >= box.height() \
        else (max(200, round(900 * box.width() / box.height())), 900)
    view.save_image(image, width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
