"""Layout picture of mdll_ctrl

Generates doc/layout.png from the routed GDS of a flow run. Run it with the flow's Python, which
has the klayout module: $PYTHON_EXE flow/layout_png.py [run folder].
"""

import os
import re
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PIXELS = 640
LIMIT_BYTES = 200_000
COLORS = {"1": 0x4060ff, "2": 0xff4040, "3": 0x40c040, "4": 0xffa000, "5": 0xc040ff, "6": 0x00c0c0,
          "7": 0xffff40}
SHOWN = re.compile(r"\b(M[1-7]|V[1-6]) drawing|BOUNDARY|Die Area")


def main(folder):
    gds = folder / "orfs" / "results" / "asap7" / "mdll_ctrl" / "base" / "6_final.gds"
    if not gds.is_file():
        raise SystemExit(f"layout_png: no routed GDS at {gds}")
    layers = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"

    # Draw every level of the hierarchy
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()

    # Show the routing and the outline only, as the well and implant fills cover the rest
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current().dup()
        shown = SHOWN.search(properties.name)
        properties.visible = bool(shown)
        if shown and shown.group(1):
            color = COLORS[shown.group(1)[1]]
            properties.fill_color = properties.frame_color = color
            properties.dither_pattern = 5 if shown.group(1)[0] == "M" else 0
        view.set_layer_properties(layer, properties)
        layer.next()

    # Save a small picture
    picture = ROOT / "doc" / "layout.png"
    view.save_image_with_options(str(picture), PIXELS, PIXELS, 0, 0, 0, db.DBox(), False)
    size = picture.stat().st_size
    print(f"layout_png: {picture} {size} bytes", file=sys.stderr)
    if size > LIMIT_BYTES:
        raise SystemExit(f"layout_png: the picture is {size} bytes, over {LIMIT_BYTES}")


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "flow")
