"""Render each sample's GDS to a PNG for doc/primitives.rst.

usage: python3 layout/pictures.py OUT_DIR FILE.gds ...
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 640
HEIGHT = 480


def render(gds, png, layer_props):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(layer_props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    layer_props = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.exists(layer_props):
        raise SystemExit(f"pictures: no layer properties at {layer_props}")
    out_dir = argv[1]
    os.makedirs(out_dir, exist_ok=True)
    for gds in argv[2:]:
        layout = db.Layout()
        layout.read(gds)
        if layout.top_cell() is None:
            raise SystemExit(f"pictures: {gds} has no single top cell")
        name = os.path.splitext(os.path.basename(gds))[0]
        png = os.path.join(out_dir, name + ".png")
        render(gds, png, layer_props)
        print(f"pictures: {png}")


if __name__ == "__main__":
    main(sys.argv)
