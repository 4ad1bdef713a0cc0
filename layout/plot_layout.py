#!/usr/bin/env python3
"""Picture of the drawn array for the datasheet: plot_layout.py GDS PNG [--width PIXELS].
Needs KLayout's Python module ($PYTHON_EXE here) and the kit's layer colours."""
import argparse
import os

import klayout.lay as lay


def main():
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("gds")
    p.add_argument("png")
    p.add_argument("--width", type=int, default=900)
    a = p.parse_args()

    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(a.gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(a.width * box.height() / box.width())
    view.save_image(a.png, a.width, height)


if __name__ == "__main__":
    main()
