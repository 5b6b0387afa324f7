"""PFD and pump offset at lock"""

import math
import sys
import time

import cp
import measure as waveforms
import spice

CODES = (0, 3, 7, 15)
JUDGED = 6


def log(message):
    print(f"pump_offset: {message}", file=sys.stderr, flush=True)


def static_offset_ps(charge_per_cycle_c, pump_a):
    """The DIV - REFD offset that cancels a net charge a REF cycle, in ps.

    Charge left on VCTRL at zero phase error must be taken back by DN, which the PFD gives only
    while DIV leads, so DIV settles early by charge / I_cp.
    """
    charge = waveforms._number("charge_per_cycle_c", charge_per_cycle_c)
    current = waveforms._number("pump_a", pump_a)
    if current <= 0:
        raise waveforms.MeasureError(f"the pump current must be positive, not {current!r}")
    return -charge / current * 1e12


def measure(corner_name, codes=CODES):
    """Net charge a REF cycle and the static offset at each code, with REF and DIV edges together."""
    table = cp.pump_table(corner_name)
    figures = {}
    for code in codes:
        started = time.time()
        folder = spice.prepare(spice.workdir(f"pump-offset-{code:02d}", corner_name), corner_name)
        bits = {f"pdac{bit}": code >> bit & 1 for bit in range(4)}
        text, _ = spice.bench("pump_offset.sp", folder, judged=JUDGED, **bits)
        try:
            values = waveforms.require(spice.measures(text), ["q_net"], "pump_offset.sp")
        except waveforms.MeasureError as error:
            raise spice.SimulationError(f"pump_offset at {corner_name}: {error}") from error
        charge = values["q_net"] / JUDGED
        figures[f"q_cycle_code{code:02d}_fc"] = charge * 1e15
        figures[f"offset_code{code:02d}_ps"] = static_offset_ps(charge, table[code] * 1e-6)
        log(f"{corner_name} code {code}: {charge * 1e15:.4f} fC a cycle, "
            f"{figures[f'offset_code{code:02d}_ps']:.2f} ps, {time.time() - started:.0f} s")
    return figures


if __name__ == "__main__":
    corner_name = sys.argv[1] if len(sys.argv) > 1 else "tt_25c"
    codes = [int(code) for code in sys.argv[2].split(",")] if len(sys.argv) > 2 else CODES
    for name, value in measure(corner_name, codes).items():
        if not math.isfinite(value):
            raise SystemExit(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
