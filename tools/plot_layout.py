#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_layout.py  picture of a drawn cell in the kit's colours
# ---------------------------------------------------------------------------
"""Render a GDS to PNG through KLayout's layout view.

    plot_layout.py GDS PNG [WIDTH HEIGHT]
"""

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                                "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main():
    if len(sys.argv) not in (3, 5):
        sys.exit(__doc__.strip().splitlines()[-1].strip())
    width, height = (int(v) for v in sys.argv[3:5]) if len(sys.argv) == 5 else (600, 1000)
    view = lay.LayoutView()
    view.load_layout(sys.argv[1], 0)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(sys.argv[2], width, height)


if __name__ == "__main__":
    main()
