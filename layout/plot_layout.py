#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py  --  PNG of a GDS through KLayout's layout view
# ----------------------------------------------------------------------------
"""Renders build/layout/summer.gds with the kit's layer colours to doc/img/summer_layout.png."""
import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.check_kit import KIT  # noqa: E402

LAYER_FILE = f"{KIT}/libs.tech/klayout/tech/sg13g2.lyp"
SHOWN = {"Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "MIM",
         "NWell", "pSD", "PolyRes"}


def layer_file():
    """The kit's layer properties under PDK_ROOT; a PDK_ROOT unset or empty stops the plot."""
    root = os.environ.get("PDK_ROOT", "").strip()
    if not root:
        raise SystemExit("plot_layout.py: PDK_ROOT is not set, so the kit's layer properties can't be found")
    layers = pathlib.Path(root) / LAYER_FILE
    if not layers.is_file():
        raise SystemExit(f"plot_layout.py: no layer properties at {layers}")
    return layers


def render(gds, png, width, height):
    if not gds.is_file():
        raise SystemExit(f"plot_layout.py: {gds} is missing; run make summer first")
    layers = layer_file()

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()

    # drawing layers only, so pins, texts and markers don't hide the devices
    for node in view.each_layer():
        node.visible = node.name.split(".")[0] in SHOWN and node.source_datatype == 0

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(ROOT / "build" / "layout" / "summer.gds"))
    parser.add_argument("--png", default=str(ROOT / "doc" / "img" / "summer_layout.png"))
    parser.add_argument("--width", type=int, default=700)
    parser.add_argument("--height", type=int, default=1100)
    args = parser.parse_args(argv)
    render(pathlib.Path(args.gds), pathlib.Path(args.png), args.width, args.height)
    print(f"plot_layout.py: wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
