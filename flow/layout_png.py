"""Layout picture of mdll_ctrl

Generates doc/layout.png from the routed GDS of a flow run. Run it with the flow's Python, which
has the klayout module: $PYTHON_EXE flow/layout_png.py [run folder].
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PIXELS = 640
LIMIT_BYTES = 200_000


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

    # Save a small picture
    picture = ROOT / "doc" / "layout.png"
    view.save_image_with_options(str(picture), PIXELS, PIXELS, 0, 0, 0, lay.DBox(), True)
    size = picture.stat().st_size
    print(f"layout_png: {picture} {size} bytes", file=sys.stderr)
    if size > LIMIT_BYTES:
        raise SystemExit(f"layout_png: the picture is {size} bytes, over {LIMIT_BYTES}")


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "flow")
