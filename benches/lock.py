"""Whole-loop lock bench"""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import spice  # noqa: E402

# A 2 ps step limit halves the steps of the 1 ps run and holds every cycle's DIV - REFD within
# 0.21 ps of it at tt_25c. At 3 ps the settled error keeps drifting.
STEP = "2p"


def measure(corner_name=None):
    corner = spice.corner(corner_name)
    started = time.time()
    folder = spice.workdir("loop-transistors", corner["name"])
    figures = loop.measure(corner["name"], folder, step=STEP)
    figures["step_limit_ps"] = loop.picoseconds(STEP)
    figures["measure_s"] = time.time() - started
    return figures


if __name__ == "__main__":
    for name, value in measure(sys.argv[1] if len(sys.argv) > 1 else "tt_25c").items():
        print(f"{name} = {value:.6g}")
