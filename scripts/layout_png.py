#!/usr/bin/env python3
"""Renders the drawn core (build/layout/rb_opamp.gds) to the PNG in doc/, with the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

LAYERS = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=900)
    args = parser.parse_args(argv)

    try:
        import klayout.lay as lay
    except ImportError:
        print("layout_png: this Python has no klayout module", file=sys.stderr)
        return 2
    if not args.gds.is_file():
        print(f"layout_png: {args.gds} is missing: run 'make layout-gds' first", file=sys.stderr)
        return 2
    layers = Path(os.environ.get("PDK_ROOT", "")) / LAYERS
    if not layers.is_file():
        print(f"layout_png: the kit's layer properties are not at $PDK_ROOT/{LAYERS}", file=sys.stderr)
        return 2

    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(args.png), args.width, args.height)
    print(f"layout_png: wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
