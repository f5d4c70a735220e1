import os
import sys

import klayout.lay as lay


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    # implants and markers hide the devices, so only drawn conductors stay visible
    shown = {"li1.drawing", "met1.drawing", "met2.drawing", "met3.drawing", "met4.drawing", "capm.drawing",
             "poly.drawing", "diff.drawing", "tap.drawing", "met1.label", "met2.label", "met4.label"}
    for node in view.each_layer():
        node.visible = any(name in node.name for name in shown) if node.name else False

    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
