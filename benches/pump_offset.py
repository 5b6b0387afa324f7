"""PFD and pump offset at lock"""

import math
import re
import sys
import time

import measure as waveforms
import spice

CODES = (0, 12)
CENTRE = 0.325
CYCLES = 10
JUDGED = 4
# Release the preset at once and start the edges after 1 ns, since the deck starts at rest.
TPRESET = "1p"
TFIRST = "1n"
# A 1 ps step limit gives the net charge within 3 % of 0.5 ps (tt_25c, PDAC 0) in half the time.
TSTEP = "1p"

REST_PROBE = """pump and bias at rest
.include header.spice
.include cells.spice
Vsupply vdd 0 {{vdd}}
Vpump_supply pump_vdd 0 {{vdd}}
Vcontrol vctrl 0 {vctrl}
Ireference vdd iref 10u
Xhigh 0 vdd 0 high INVx2_ASAP7_75t_R
Xlow 0 vdd vdd low INVx2_ASAP7_75t_R
Xbias vdd 0 iref vctrl high vbp vbn vbpcp vbncp bias
Xpump pump_vdd 0 low high low high vbpcp vbncp {codes} low low low low vctrl high vctrl cp
.options itl1=1000
.control
op
print all
.endc
.end
"""
REST_NODE = re.compile(rf"(?m)^\s*(x(?:pump|bias)\.[\w.]+|vbpcp|vbncp|vbp|vbn|iref)\s*=\s*({spice.NUMBER})\s*$")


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


def rest_lines(text, code, vdd):
    """.ic lines that start the deck's pump, bias and static lines at rest, from the probe's print."""
    state = {name.lower(): float(value) for name, value in REST_NODE.findall(text)}
    if not any(name.startswith("xpump.") for name in state) or "vbpcp" not in state:
        raise spice.SimulationError("the pump's rest point printed no inner node")
    state |= {f"pdac{bit}": vdd * (code >> bit & 1) for bit in range(4)}
    state |= {"en": vdd, "acq": 0.0, "preset": 0.0, "gcal_low": 0.0,
              "up": 0.0, "upb": vdd, "dn": 0.0, "dnb": vdd}
    entries = [f"v({name})={value:.6g}" for name, value in sorted(state.items())]
    return [".ic " + " ".join(entries[k:k + 6]) for k in range(0, len(entries), 6)]


def cycle_charge(corner_name, code, vctrl=CENTRE):
    """Net charge (C) a REF cycle into VCTRL at one code, with REF and DIV edges together.

    The pump and bias start from their operating point with VCTRL held, because from a cold
    start the matching loop takes about 12 REF cycles to settle at tt_25c.
    """
    vdd = spice.corner(corner_name)["vdd"]
    folder = spice.prepare(spice.workdir(f"pump-offset-{code:02d}", corner_name), corner_name)
    codes = " ".join("high" if code >> bit & 1 else "low" for bit in (3, 2, 1, 0))
    probe = REST_PROBE.format(vctrl=f"{vctrl:.6f}", codes=codes)
    try:
        text, _ = spice.run(probe, folder, "rest", minutes=5)
    except spice.SimulationError as error:
        if "Transient op failed" not in str(error):
            raise

        # Shunt every node by 10 GOhm and try once more
        # At ff_m40c Newton finds no operating point of the pump without the shunts.
        log(f"{corner_name} code {code}: no operating point at rest, running again with 10 GOhm shunts")
        probe = probe.replace(".options itl1=1000", ".options itl1=1000 abstol=1e-10 vntol=1e-5 rshunt=1e10")
        text, _ = spice.run(probe, folder, "rest-shunted", minutes=5)
    bits = {f"pdac{bit}": code >> bit & 1 for bit in range(4)}
    text, _ = spice.bench("pump_offset.sp", folder, lines=rest_lines(text, code, vdd), cycles=CYCLES,
                          judged=JUDGED, vpre=f"{vctrl:.6f}", vstart=f"{vctrl:.6f}", tpreset=TPRESET,
                          tfirst=TFIRST, tstep=TSTEP, **bits)
    try:
        values = waveforms.require(spice.measures(text), ["q_net"], "pump_offset.sp")
    except waveforms.MeasureError as error:
        raise spice.SimulationError(f"pump_offset at {corner_name}: {error}") from error
    return waveforms._number("q_net", values["q_net"]) / JUDGED


def measure(corner_name, table, codes=CODES, vctrl=CENTRE):
    """Net charge a REF cycle and the static offset at each code, the pump table given in uA."""
    figures = {}
    for code in codes:
        started = time.time()
        charge = cycle_charge(corner_name, code, vctrl)
        figures[f"q_cycle_code{code:02d}_fc"] = charge * 1e15
        figures[f"offset_code{code:02d}_ps"] = static_offset_ps(charge, table[code] * 1e-6)
        log(f"{corner_name} code {code} at {vctrl:.4f} V: {charge * 1e15:.4f} fC a cycle, "
            f"{figures[f'offset_code{code:02d}_ps']:.2f} ps, {time.time() - started:.0f} s")
    return figures


if __name__ == "__main__":
    import cp

    corner_name = sys.argv[1] if len(sys.argv) > 1 else "tt_25c"
    codes = [int(code) for code in sys.argv[2].split(",")] if len(sys.argv) > 2 else CODES
    control = float(sys.argv[3]) if len(sys.argv) > 3 else CENTRE
    points, grids = cp.match_grid(corner_name)
    for name, value in measure(corner_name, cp.table_at(points, grids, control), codes, control).items():
        if not math.isfinite(value):
            raise SystemExit(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
