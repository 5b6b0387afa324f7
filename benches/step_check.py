"""Step-limit check of the whole transistor loop"""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lock  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

REFERENCE = "1p"
LIMIT_PS = 0.3
KEPT = ("locked", "max_abs_err_ps", "dj_ps", "power_mw", "preset_v", "phase_error_ps",
        "steps", "cpu_s", "ref_cycles")


def run(corner_name, step):
    folder = spice.workdir(f"loop-step{step}", corner_name)
    return loop.measure(corner_name, folder, step=step)


def main(corner_name):
    started = time.time()

    # run the reference and the coarser step side by side
    with ThreadPoolExecutor(2) as pool:
        fine, coarse = pool.map(lambda step: run(corner_name, step), (REFERENCE, lock.STEP))
    gap = measure.cycle_difference(coarse["cycle_errors_ps"], fine["cycle_errors_ps"])

    # report both runs and the gap
    for label, figures in ((REFERENCE, fine), (lock.STEP, coarse)):
        print(f"{label} step limit: " + ", ".join(f"{key} {figures[key]:.6g}" for key in KEPT))
        print(f"{label} step limit, DIV - REFD (ps): "
              + " ".join(f"{value:.2f}" for value in figures["cycle_errors_ps"]))
    print(f"largest DIV - REFD difference {gap['largest_ps']:.3f} ps in cycle {gap['cycle']:.0f} "
          f"({gap['signed_ps']:+.3f} ps), limit {LIMIT_PS} ps, {time.time() - started:.0f} s")
    return 0 if gap["largest_ps"] <= LIMIT_PS else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "tt_25c"))
