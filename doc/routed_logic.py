"""Writes doc/routed_logic.png from the flow's final GDS; run with $PYTHON_EXE, which has the klayout module:

    $PYTHON_EXE doc/routed_logic.py build/flow/orfs/results/asap7/nasrel_logic/base/6_final.gds
"""
import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# ASAP7 GDS layers: cell outline, then metals from M1 up, each above the one before
LAYERS = [
    ("cells", 235, 0, 0x404040),
    ("M1", 19, 0, 0x4060ff),
    ("M2", 20, 0, 0xff4040),
    ("M3", 30, 0, 0x40c040),
    ("M4", 40, 0, 0xe0a000),
    ("M5", 50, 0, 0xc040ff),
    ("M6", 60, 0, 0x40e0e0),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent / "routed_logic.png"))
    parser.add_argument("--pixels", type=int, default=720)
    arguments = parser.parse_args()
    if not Path(arguments.gds).is_file():
        sys.exit(f"routed_logic: no GDS at {arguments.gds}")

    layout = db.Layout()
    layout.read(arguments.gds)
    present = {(info.layer, info.datatype) for info in layout.layer_infos()}
    missing = [name for name, layer, datatype, _ in LAYERS[1:] if (layer, datatype) not in present]
    if missing:
        sys.exit(f"routed_logic: {arguments.gds} has no {', '.join(missing)}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(arguments.gds, False)
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 1 if name == "cells" else 0
        properties.transparent = name != "cells"
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(arguments.out, arguments.pixels, arguments.pixels, 0, 0, 0, db.DBox(), False)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
