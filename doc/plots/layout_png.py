#!/usr/bin/env python3
"""PNG of a cell's layout from its GDS, with the kit's layer colours."""
import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def render(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(200, round(width * box.height() / box.width())) if box.width() > 0 else width
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        print(f"{args.gds}: no such file", file=sys.stderr)
        return 1
    render(args.gds, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
