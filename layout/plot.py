# ==================================================================================================
# plot.py  PNG view of each drawn cell for the datasheet
# ==================================================================================================

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# Each view's size in pixels, about the cell's own aspect, so that no view is mostly margin
CELLS = {
    "centaz_sampler": (800, 900),
    "centaz_preamp":  (800, 820),
    "centaz_gain":    (800, 870),
    "centaz_latch":   (650, 910),
    "centaz_bias":    (1000, 610),
    "centaz_channel": (820, 1150),
}


def main(gds_folder, out_folder):
    os.makedirs(out_folder, exist_ok=True)
    for name, (width, height) in CELLS.items():
        view = lay.LayoutView()
        view.load_layout(os.path.join(gds_folder, name + ".gds"), True)
        view.load_layer_props(LAYER_PROPERTIES)
        view.max_hier()
        view.zoom_fit()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "true")
        view.save_image(os.path.join(out_folder, name + "_layout.png"), width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot.py GDS_FOLDER PNG_FOLDER")
    main(sys.argv[1], sys.argv[2])
