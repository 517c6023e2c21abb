# Generates doc/plots/flow_routed.png from the flow's 6_final.gds (make -f flow/Makefile png).
import os
import sys

import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SHOWN = ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


def main(gds, png, size=700):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = node.name.split(".")[0] in SHOWN
        it.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, size, size)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
