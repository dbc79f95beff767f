#!/usr/bin/env python3
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Fill, text and boundary layers clutter a small picture.
HIDDEN = {(63, 0), (189, 0), (235, 4)}


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS cell into a small PNG")
    parser.add_argument("gds")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--layers", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                          "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    options = parser.parse_args()

    for path in (options.gds, options.layers):
        if not os.path.isfile(path):
            print(f"plot_layout: {path} is missing", file=sys.stderr)
            return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(options.gds, True)
    view.load_layer_props(options.layers)
    view.max_hier()
    layout = view.cellview(index).layout()
    for layer in view.each_layer():
        key = (layer.source_layer, layer.source_datatype)
        present = any(info.layer == key[0] and info.datatype == key[1] for info in layout.layer_infos())
        layer.visible = present and key not in HIDDEN
    box = layout.top_cell().dbbox().enlarged(2.0, 2.0)
    height = max(1, int(options.width * box.height() / box.width()))
    view.save_image_with_options(options.output, options.width, height, 0, 0, 0, box, False)
    size = os.path.getsize(options.output)
    if size > 200_000:
        print(f"plot_layout: {options.output} is {size} bytes, over 200 kB", file=sys.stderr)
        return 1
    print(f"plot_layout: wrote {options.output} ({options.width} x {height} px, {size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
