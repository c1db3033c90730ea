# ==================================================================================================
# centaz_core.py  Drawn core of the Centaz channel
# ==================================================================================================

import importlib
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

CELLS = {
    "centaz_sampler": "sampler",
    "centaz_preamp": "preamp",
    "centaz_gain":   "gain",
    "centaz_latch":  "latch",
    "centaz_bias":   "bias",
    "centaz_channel": "channel",
}


def main(argv):
    out = argv[1] if len(argv) > 1 else "build/gds"
    chosen = argv[2:] or list(CELLS)
    os.makedirs(out, exist_ok=True)

    # one GDS a cell, so that each is checked alone
    for name in chosen:
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(name)
        importlib.import_module(CELLS[name]).draw(top)
        layout.write(os.path.join(out, name + ".gds"))


if __name__ == "__main__":
    main(sys.argv)
