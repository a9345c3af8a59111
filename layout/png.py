#!/usr/bin/env python3
"""The picture of the drawn core in doc/: the GDS through KLayout with the kit's layer colours.

Usage: $PYTHON_EXE layout/png.py build/gds/cmp_core.gds doc/cmp_core_layout.png  (`make layout-png`)
Needs $PDK_ROOT and KLayout's Python module with its view part (klayout.lay).
"""
import os
import sys

import klayout.lay as lay


def main():
    gds, png = sys.argv[1], sys.argv[2]
    lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(lyp):
        sys.exit(f"png.py: no layer properties at {lyp}")
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 1000)


if __name__ == "__main__":
    main()
