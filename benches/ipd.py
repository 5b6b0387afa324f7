"""Injection phase detector bench"""

import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure as waveforms  # noqa: E402
import spice  # noqa: E402

STEPS = ("2p", "1p")
EARLY_SPAN_PS = 10.0
SLIP_SPAN_PS = (10.0, 40.0)
RESOLUTION_PS = 0.1
MARGIN_PS = 5.0


def report(message):
    print(f"# ipd: {message}", file=sys.stderr, flush=True)


def rising(times, wave, level, after):
    """Rising crossings of a level after a given time."""
    edges = waveforms.crossings(times, wave, level, "rise")
    return edges[edges > after]


def edge_skew(vectors, vdd, early, late, after):
    """Time of the first rising edge of one net against the nearest rising edge of another."""
    try:
        waveforms.require(vectors, ["time", f"v({early})", f"v({late})"], "the run")
        times = vectors["time"]
        first = rising(times, vectors[f"v({early})"], vdd / 2, after)
        other = rising(times, vectors[f"v({late})"], vdd / 2, after)
    except waveforms.MeasureError as error:
        raise spice.SimulationError(f"{early.upper()} against {late.upper()}: {error}") from error
    if first.size == 0 or other.size == 0:
        raise spice.SimulationError(f"no {early.upper()} or {late.upper()} edge after {after:g} s")
    return first[0] - waveforms.nearest(other, first[0])


def level_bit(wave, vdd, name):
    """A logic output read at the end of a run, which must sit near a rail."""
    try:
        value = float(wave[-1])
    except (IndexError, TypeError, ValueError):
        raise spice.SimulationError(f"{name} has no final value") from None
    if abs(value) < 0.2 * vdd:
        return 0
    if abs(value - vdd) < 0.2 * vdd:
        return 1
    raise spice.SimulationError(f"{name} undecided at {value:.3f} V")


def simulate(deck, folder, name, **params):
    """Run a deck, retrying once with a finer step where the kit cells stall it."""
    for step in STEPS:
        try:
            text, raw = spice.bench(deck, folder, name, minutes=10, tstep_max=step, **params)
            return spice.read_raw(raw)
        except spice.SimulationError as error:
            if "Timestep too small" not in str(error) or step == STEPS[-1]:
                raise
            report(f"{name}: time step too small at {step}, retrying finer")


class Detector:
    def __init__(self, folder, vdd, tag):
        self.folder = folder
        self.tag = tag
        self.vdd = vdd
        self.runs = 0

    def early(self, chop, offset):
        """EARLY and the measured REFP-to-FBP skew (ps) for one REF edge."""
        self.runs += 1
        name = f"{self.tag}_early{chop}_{self.runs}"
        vectors = simulate("ipd_early.sp", self.folder, name, chop=chop, offset=f"{offset:.4f}")
        skew = edge_skew(vectors, self.vdd, "refp", "fbp", 0.5e-9) * 1e12
        bit = level_bit(vectors["v(early)"], self.vdd, f"{name} EARLY")
        report(f"{name}: REF {skew:+.2f} ps against FB, EARLY = {bit}")
        return skew, bit

    def slip(self, skew):
        """SLIP and the measured DIV-to-REFD skew (ps) for one pair of edges."""
        self.runs += 1
        name = f"{self.tag}_slip_{self.runs}"
        vectors = simulate("ipd_slip.sp", self.folder, name, skew=f"{skew:.4f}")
        measured = -edge_skew(vectors, self.vdd, "refd", "div", 0.2e-9) * 1e12
        bit = level_bit(vectors["v(slip)"], self.vdd, f"{name} SLIP")
        report(f"{name}: DIV {measured:+.2f} ps after REFD, SLIP = {bit}")
        return measured, bit


def early_trip(detector, chop):
    """Sign check at both ends of the span, then the trip point by bisection."""
    low_skew, low_bit = detector.early(chop, -EARLY_SPAN_PS)
    high_skew, high_bit = detector.early(chop, EARLY_SPAN_PS)
    sign_ok = low_bit == 1 and high_bit == 0
    if not sign_ok:
        report(f"CHOP = {chop}: EARLY reads {low_bit} early and {high_bit} late")
        return float("nan"), 0
    low, high = -EARLY_SPAN_PS, EARLY_SPAN_PS
    while high - low > RESOLUTION_PS:
        middle = (low + high) / 2
        skew, bit = detector.early(chop, middle)
        if bit:
            low, low_skew = middle, skew
        else:
            high, high_skew = middle, skew
    return (low_skew + high_skew) / 2, 1


def slip_edge(detector, sign):
    """The window edge on one side (ps), and whether SLIP is clear inside and set beyond it."""
    inner, outer = SLIP_SPAN_PS
    inner_skew, inner_bit = detector.slip(sign * inner)
    outer_skew, outer_bit = detector.slip(sign * outer)
    if inner_bit != 0 or outer_bit != 1:
        report(f"side {sign:+d}: SLIP reads {inner_bit} at {inner} ps and {outer_bit} at {outer} ps")
        return float("nan"), 0
    while outer - inner > RESOLUTION_PS:
        middle = (inner + outer) / 2
        skew, bit = detector.slip(sign * middle)
        if bit:
            outer, outer_skew = middle, skew
        else:
            inner, inner_skew = middle, skew
    edge = abs(inner_skew + outer_skew) / 2
    _, beyond = detector.slip(sign * (edge + MARGIN_PS))
    return edge, int(beyond == 1)


def trip_figures(prefix, first, second):
    """Trip points for CHOP = 0 and 1, their mean, half their difference and the sign check."""
    (trip0, sign0), (trip1, sign1) = first, second
    return {
        f"{prefix}_trip0_ps": trip0,
        f"{prefix}_trip1_ps": trip1,
        f"{prefix}_trip_ps": (trip0 + trip1) / 2,
        f"{prefix}_offset_ps": (trip0 - trip1) / 2,
        f"{prefix}_sign_ok": float(sign0 and sign1),
    }


def side(folder, vdd, chop, sign):
    detector = Detector(folder, vdd, "side" + "pn"[sign < 0])
    trip, sign_ok = early_trip(detector, chop)
    edge, edge_ok = slip_edge(detector, sign)
    return trip, sign_ok, edge, edge_ok


def measure(corner_name):
    started = time.time()
    folder = spice.prepare(spice.workdir("ipd-detector", corner_name), corner_name)
    vdd = float(spice.corner(corner_name)["vdd"])
    report(f"{corner_name} in {folder}")

    # run both CHOP values and both window sides two at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        first = pool.submit(side, folder, vdd, 0, +1)
        second = pool.submit(side, folder, vdd, 1, -1)
        trip0, sign0, edge_pos, pos_ok = first.result()
        trip1, sign1, edge_neg, neg_ok = second.result()

    figures = trip_figures("early", (trip0, sign0), (trip1, sign1))
    figures |= {
        "slip_w_pos_ps": edge_pos,
        "slip_w_neg_ps": edge_neg,
        "slip_ok": float(pos_ok and neg_ok),
    }
    figures = {name: float(value) for name, value in figures.items()}
    report(f"{corner_name} done in {time.time() - started:.0f} s")
    return figures


def shift_input(folder, millivolts):
    """Rewrite the folder's cells with a gate source on one sampler input device."""
    cells = Path(folder) / "cells.spice"
    text = cells.read_text()
    included = re.match(r'\.include "(.+)"\s*$', text.strip())
    if included:
        text = Path(included[1]).read_text()
    text, found = re.subn(r"(?im)^(NINP\s+\S+\s+)(\S+)(.*)$",
                          rf"\1\2_shift\3\nVinput_shift \2_shift \2 {millivolts}m", text, count=1)
    if not found:
        raise spice.SimulationError("no sampler input device NINP in the cells")
    cells.write_text(text)


def sampler_offset(corner_name, millivolts):
    """Trip points with one sampler input device offset by a gate source."""
    started = time.time()
    folder = spice.prepare(spice.workdir(f"ipd-shift{millivolts:g}mv", corner_name), corner_name)
    shift_input(folder, millivolts)
    vdd = float(spice.corner(corner_name)["vdd"])
    report(f"{corner_name} with {millivolts:g} mV on the sampler input, in {folder}")

    # find both trip points at once
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda chop: early_trip(Detector(folder, vdd, "shift"), chop), (0, 1)))
    report(f"done in {time.time() - started:.0f} s")
    return trip_figures("shift", *results)


def mux_figures(values):
    """Edges and delay of the REF path copy, and the delay shift of the offset copy, in ps."""
    names = ("edge_in_ps", "edge_out_ps", "delay_nominal", "delay_shifted")
    waveforms.require(values, names, "ipd_mux_offset.sp")
    return {
        "mux_edge_in_ps": values["edge_in_ps"] * 1e12,
        "mux_edge_out_ps": values["edge_out_ps"] * 1e12,
        "mux_delay_ps": values["delay_nominal"] * 1e12,
        "mux_shift_ps": (values["delay_shifted"] - values["delay_nominal"]) * 1e12,
    }


def mux_offset(corner_name, millivolts=50.0):
    """Delay shift of a mux-like starved REF path with one input device offset."""
    folder = spice.prepare(spice.workdir("ipd-mux", corner_name), corner_name)
    text, _ = spice.bench("ipd_mux_offset.sp", folder, "mux_offset", minutes=10,
                          shift=f"{millivolts / 1000:g}")
    try:
        figures = mux_figures(spice.measures(text))
    except waveforms.MeasureError as error:
        raise spice.SimulationError(str(error)) from error
    report(f"{corner_name}: {millivolts:g} mV moves the REF path by {figures['mux_shift_ps']:.2f} ps")
    return figures


if __name__ == "__main__":
    arguments = [argument for argument in sys.argv[1:] if not argument.startswith("--")]
    corner_name = arguments[0] if arguments else os.environ.get("SIGNOFF_CORNER", "tt_25c")
    if "--cases" in sys.argv:
        figures = mux_offset(corner_name) | sampler_offset(corner_name, 25.0)
    else:
        figures = measure(corner_name)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
