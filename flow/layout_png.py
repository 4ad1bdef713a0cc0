#!/usr/bin/env python3
"""PNG of the routed encoder from the flow's GDS (KLayout, the kit's layer colours); run with $PYTHON_EXE."""
import argparse
import os
import sys

import klayout.lay as lay

# Drawing layers of the wiring (li1, met1 to met5), the rest hidden so the routing reads
SHOWN = {(67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--layers", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                         "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    parser.add_argument("--width", type=int, default=640)
    args = parser.parse_args(argv)

    for path in (args.gds, args.layers):
        if not os.path.isfile(path):
            print(f"layout_png: no {path}", file=sys.stderr)
            return 1

    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(args.layers)
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(layer, props)
        layer.next()
    view.zoom_fit()
    box = view.box()
    if box.empty() or box.width() <= 0:
        print(f"layout_png: {args.gds} is empty", file=sys.stderr)
        return 1
    height = max(1, round(args.width * box.height() / box.width()))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(args.png, args.width, height)
    print(f"layout_png: {args.png} ({args.width} x {height} px, "
          f"{box.width():.1f} x {box.height():.1f} um)", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
