# ==================================================================================================
# plot.py  PNG view of each drawn cell for the datasheet
# ==================================================================================================

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

CELLS = ["centaz_preamp", "centaz_latch"]


def main(gds_folder, out_folder):
    os.makedirs(out_folder, exist_ok=True)
    for name in CELLS:
        view = lay.LayoutView()
        view.load_layout(os.path.join(gds_folder, name + ".gds"), True)
        view.load_layer_props(LAYER_PROPERTIES)
        view.max_hier()
        view.zoom_fit()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "true")
        view.save_image(os.path.join(out_folder, name + "_layout.png"), 900, 700)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot.py GDS_FOLDER PNG_FOLDER")
    main(sys.argv[1], sys.argv[2])
