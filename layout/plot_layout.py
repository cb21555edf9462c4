import os
import sys

import klayout.lay as lay

USAGE = "usage: plot_layout.py LAYOUT.gds OUTPUT.png [WIDTH]"


def main():
    if len(sys.argv) < 3:
        sys.exit(USAGE)
    layout_path, image_path = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 900

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(layout_path, True)

    # Layer colours and stipples from the PDK's KLayout setup, where present
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
        view.add_missing_layers()

    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = max(100, int(width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(image_path, width, height)


if __name__ == "__main__":
    main()
