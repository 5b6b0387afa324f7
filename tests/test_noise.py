"""Random-jitter budget tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import noise as bench  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402
from model import noise  # noqa: E402

PERIOD = 213e-12
F_REF = 312.5e6


def synthetic_edges(shifts, kicks, drift=0.0, classes=4, cycles=120):
    """Edges of a clean oscillator with a slow drift and a step at each kick."""
    edges, labels = [], []
    for label in range(classes):
        n = np.arange(cycles)
        ideal = label * PERIOD / classes + n * PERIOD
        times = 1e-9 + ideal + drift * ideal ** 2 / 1e-9
        for kick, shift in zip(kicks, shifts):
            times = np.where(times > kick, times - shift, times)
        edges.append(times)
        labels += [f"c{label}"] * cycles
    return np.concatenate(edges), np.array(labels)


# Kick response

def test_kick_shifts_recovers_unequal_shifts_of_both_signs():
    print("kick shifts: four kicks of unequal size and sign")
    kicks = 1e-9 + PERIOD * np.array([10.3, 30.7, 55.1, 80.9])
    shifts = np.array([1.5e-12, -0.4e-12, 3.0e-12, -2.2e-12])
    edges, labels = synthetic_edges(shifts, kicks, drift=1e-6)
    fit = noise.kick_shifts(edges, labels, kicks, PERIOD, PERIOD)
    assert fit["shifts"] == pytest.approx(shifts, abs=1e-16)
    assert fit["period"] == pytest.approx(PERIOD, rel=1e-3)


def test_kick_shifts_catches_a_factor_of_two():
    print("kick shifts: doubled kicks give doubled shifts")
    kicks = 1e-9 + PERIOD * np.array([20.2, 60.6])
    single = noise.kick_shifts(*synthetic_edges([1e-12, -1e-12], kicks), kicks, PERIOD, PERIOD)
    double = noise.kick_shifts(*synthetic_edges([2e-12, -2e-12], kicks), kicks, PERIOD, PERIOD)
    assert double["shifts"] == pytest.approx(2 * single["shifts"], rel=1e-6)
    assert double["shifts"][0] > 0 > double["shifts"][1]


def test_kick_shifts_ignores_glitches_inside_the_settling_time():
    print("kick shifts: extra crossings right after a kick are dropped")
    kicks = 1e-9 + PERIOD * np.array([20.2, 60.6])
    edges, labels = synthetic_edges([1e-12, 0.5e-12], kicks)
    edges = np.concatenate([edges, [kicks[0] + 2e-12, kicks[0] + 3e-12]])
    labels = np.concatenate([labels, ["c0", "c0"]])
    fit = noise.kick_shifts(edges, labels, kicks, PERIOD, PERIOD)
    assert fit["shifts"] == pytest.approx([1e-12, 0.5e-12], abs=1e-16)


def test_kick_shifts_refuses_bad_input():
    print("kick shifts: missing, garbled and unusable input")
    kicks = 1e-9 + PERIOD * np.array([20.2])
    edges, labels = synthetic_edges([1e-12], kicks)
    with pytest.raises(MeasureError):
        noise.kick_shifts(None, labels, kicks, PERIOD, PERIOD)
    with pytest.raises(MeasureError):
        noise.kick_shifts(edges, labels[:-1], kicks, PERIOD, PERIOD)
    with pytest.raises(MeasureError):
        noise.kick_shifts(edges, labels, [0.0], PERIOD, PERIOD)
    with pytest.raises(MeasureError):
        noise.kick_shifts(edges, labels, kicks, "fast", PERIOD)
    garbled = edges.copy()
    garbled[5] = np.nan
    with pytest.raises(MeasureError):
        noise.kick_shifts(garbled, labels, kicks, PERIOD, PERIOD)
    # a kick too close to the next leaves it no settled edge before it
    with pytest.raises(MeasureError):
        noise.kick_shifts(edges, labels, np.array([kicks[0], kicks[0] + 0.2 * PERIOD]), PERIOD, PERIOD)


def test_isf_of_a_sine_response():
    print("isf: sine kick response with an offset")
    phases = np.arange(24) / 24
    charge = 0.5e-15
    amplitude, offset = 2e-12, 0.5e-12
    shifts = amplitude * np.sin(2 * np.pi * phases) + offset
    found = noise.isf(phases[::-1], shifts[::-1], charge, PERIOD)
    scale = 2 * np.pi / PERIOD / charge
    assert found["h_dc"] == pytest.approx(offset * scale, rel=1e-9)
    assert found["h_rms"] == pytest.approx(np.sqrt(offset ** 2 + amplitude ** 2 / 2) * scale, rel=1e-9)
    doubled = noise.isf(phases, 2 * shifts, charge, PERIOD)
    assert doubled["h_rms"] == pytest.approx(2 * found["h_rms"], rel=1e-9)


def test_isf_refuses_bad_phases():
    print("isf: phases outside the cycle, repeats and missing input")
    with pytest.raises(MeasureError):
        noise.isf([0.1, 0.5, 1.2], [1, 2, 3], 1e-15, PERIOD)
    with pytest.raises(MeasureError):
        noise.isf([0.1, 0.1, 0.5], [1, 2, 3], 1e-15, PERIOD)
    with pytest.raises(MeasureError):
        noise.isf([0.1, 0.2, 0.5], None, 1e-15, PERIOD)
    with pytest.raises(MeasureError):
        noise.isf([0.1, 0.2, 0.5], [1, 2, 3], 0.0, PERIOD)


# Free-running phase noise

def test_ltv_phase_noise_of_a_constant_and_a_sine_isf():
    print("ltv: constant ISF sees white and flicker, a sine sees white only")
    freq = np.array([1e4, 1e6])
    phases = np.arange(16) / 16
    white, flicker = 1e-24, 1e-18
    constant = noise.ltv_phase_noise(freq, phases, np.full(16, 3e12), phases, np.full(16, white),
                                     np.full(16, flicker))
    expected = ((3e12) ** 2 * (white + flicker / freq)) / (2 * np.pi * freq) ** 2
    assert constant == pytest.approx(expected, rel=1e-9)
    sine = noise.ltv_phase_noise(freq, phases, 3e12 * np.sin(2 * np.pi * phases), phases,
                                 np.full(16, white), np.full(16, flicker))
    assert sine == pytest.approx((3e12) ** 2 / 2 * white / (2 * np.pi * freq) ** 2, rel=1e-6)


def test_ltv_phase_noise_weighs_noise_where_the_isf_is():
    print("ltv: noise that lines up with the ISF counts, noise beside it does not")
    freq = np.array([1e6, 2e6])
    phases = np.arange(8) / 8
    h = np.where(phases < 0.5, 1e12, 0.0)
    inside = noise.ltv_phase_noise(freq, phases, h, phases, np.where(phases < 0.5, 1e-24, 0.0), np.zeros(8))
    outside = noise.ltv_phase_noise(freq, phases, h, phases, np.where(phases < 0.5, 0.0, 1e-24), np.zeros(8))
    assert inside[0] > 10 * outside[0]


def test_ltv_refuses_negative_or_mismatched_noise():
    print("ltv: negative and mismatched densities")
    phases = np.arange(4) / 4
    with pytest.raises(MeasureError):
        noise.ltv_phase_noise([1e6, 2e6], phases, np.ones(4), phases, -np.ones(4), np.zeros(4))
    with pytest.raises(MeasureError):
        noise.ltv_phase_noise([1e6, 2e6], phases, np.ones(4), phases, np.ones(3), np.zeros(4))
    with pytest.raises(MeasureError):
        noise.ltv_phase_noise([2e6, 1e6], phases, np.ones(4), phases, np.ones(4), np.zeros(4))


def test_cycle_jitter_closed_form():
    print("cycle jitter: S_phi = W/(2 pi f)^2 against sigma^2 = W/(8 pi^2 f0^3)")
    f0, sigma = 4.6875e9, 50e-15
    white = 8 * np.pi ** 2 * f0 ** 3 * sigma ** 2
    assert noise.cycle_jitter(white, f0) == pytest.approx(sigma, rel=1e-12)
    assert noise.cycle_jitter(4 * white, f0) == pytest.approx(2 * sigma, rel=1e-12)
    with pytest.raises(MeasureError):
        noise.cycle_jitter(-1.0, f0)


# Injection and loop

def test_reset_transfer_plateau_of_white_fm():
    print("reset: white FM held to a plateau of W T^2/3 below the REF rate")
    white = 1e3
    freq = np.array([F_REF / 1000, F_REF / 500])

    def free(f):
        return white / (2 * np.pi * f) ** 2

    out = noise.reset_transfer(freq, free, F_REF)
    assert out == pytest.approx(np.full(2, white / F_REF ** 2 / 3), rel=2e-3)


def test_tracking_highpass_limits():
    print("tracking loop: (2 pi f T/g)^2 at low offsets and (2/(2-g))^2 at f_ref/2")
    gain = 0.2
    low = noise.tracking_highpass([1e3, 2e3], gain, F_REF)
    assert low[0] == pytest.approx((2 * np.pi * 1e3 / F_REF / gain) ** 2, rel=1e-3)
    assert low[1] == pytest.approx(4 * low[0], rel=1e-3)
    half = noise.tracking_highpass([F_REF / 2 - 1, F_REF / 2], gain, F_REF)
    assert half[1] == pytest.approx((2 / (2 - gain)) ** 2, rel=1e-6)
    with pytest.raises(MeasureError):
        noise.tracking_highpass([1e3, 2e3], 2.5, F_REF)


def test_held_and_edge_jitter_integrate_to_their_variance():
    print("held and edge jitter: the whole band gives sigma^2")
    sigma = 300e-15
    freq = np.logspace(2, np.log10(F_REF * 5000), 20000)
    held = noise.integrate(freq, noise.held_jitter(freq, sigma, F_REF) + 1e-300, freq[0], freq[-1])
    assert held == pytest.approx(sigma ** 2, rel=0.01)
    f0 = 4.6875e9
    edge = noise.edge_jitter([1.0, f0 / 2], sigma, f0)
    assert noise.integrate([1.0, f0 / 2], edge, 1.0, f0 / 2) == pytest.approx(sigma ** 2, rel=1e-6)


# Integration

def test_integrate_power_laws_against_closed_forms():
    print("integrate: 1/f^2, 1/f and flat against their closed forms")
    freq = np.logspace(4, np.log10(156.25e6), 40)
    low, high = 1e4, 156.25e6
    assert noise.integrate(freq, 1e-2 / freq ** 2, low, high) == pytest.approx(1e-2 * (1 / low - 1 / high), rel=1e-9)
    assert noise.integrate(freq, 3e-9 / freq, low, high) == pytest.approx(3e-9 * np.log(high / low), rel=1e-9)
    assert noise.integrate(freq, np.full(40, 2e-15), 1e5, 1e7) == pytest.approx(2e-15 * (1e7 - 1e5), rel=1e-9)
    assert noise.integrate(freq, 2e-2 / freq ** 2, low, high) == pytest.approx(2e-2 * (1 / low - 1 / high), rel=1e-9)


def test_integrate_refuses_bad_grids():
    print("integrate: band outside the grid, negative density, garbled values")
    freq = np.logspace(4, 8, 10)
    with pytest.raises(MeasureError):
        noise.integrate(freq, np.ones(10), 1e3, 1e8)
    with pytest.raises(MeasureError):
        noise.integrate(freq, -np.ones(10), 1e4, 1e8)
    with pytest.raises(MeasureError):
        noise.integrate(freq, ["a"] * 10, 1e4, 1e8)
    with pytest.raises(MeasureError):
        noise.integrate(freq, np.ones(9), 1e4, 1e8)


def test_rj_ps_adds_sources_in_rss():
    print("rj: 3 ps and 4 ps give 5 ps, in either order")
    f0 = 4.6875e9
    freq = np.array([1e4, 1e8])
    for first, second in ((3.0, 4.0), (4.0, 3.0)):
        sources = {}
        for name, value in (("a", first), ("b", second)):
            variance = (value * 1e-12 * 2 * np.pi * f0) ** 2
            sources[name] = np.full(2, variance / (1e8 - 1e4))
        figures = noise.rj_ps(freq, sources, f0, 1e4, 1e8)
        assert figures["a"] == pytest.approx(first, rel=1e-9)
        assert figures["b"] == pytest.approx(second, rel=1e-9)
        assert figures["total"] == pytest.approx(5.0, rel=1e-9)
    with pytest.raises(MeasureError):
        noise.rj_ps(freq, {}, f0, 1e4, 1e8)


def test_control_paths_scale_with_gain():
    print("control: doubling K_f quadruples the phase noise")
    freq = np.array([1e5, 1e6])
    once = noise.vc_phase_noise(freq, np.full(2, 1e-24), 275e-15, 2.0, 4.6875e9)
    twice = noise.vc_phase_noise(freq, np.full(2, 1e-24), 275e-15, 4.0, 4.6875e9)
    assert twice == pytest.approx(4 * once, rel=1e-12)
    assert once[0] / once[1] == pytest.approx(1e4, rel=1e-9)
    volts = noise.voltage_phase_noise(freq, np.full(2, 1e-16), 2.0, 4.6875e9)
    assert volts[0] == pytest.approx((2.0 * 4.6875e9) ** 2 * 1e-16 / 1e10, rel=1e-12)
    with pytest.raises(MeasureError):
        noise.voltage_phase_noise(freq, None, 2.0, 4.6875e9)


# Bench helpers

def test_group_of_sorts_devices_by_block():
    print("bench: devices sorted into budget groups by instance path")
    assert bench.group_of("n.xring.xstage0.nheadpa") == "mux"
    assert bench.group_of("n.xring.xstage2.ninvpp") == "stage"
    assert bench.group_of("n.xbias.nvi") == "bias"
    assert bench.group_of("n.xcp.nup_big") == "cp"
    assert bench.group_of("n.xlpf.nbypass_n") == "lpf"
    assert bench.group_of("n.xclkbuf.nfirstn") == "clkbuf"


def test_ports_and_pump_levels():
    print("bench: subcircuit ports and the pump's static levels")
    text = ".subckt cp VDD VSS UP UPB DN DNB VBPCP VBNCP\n+ ACQ PRESET VPRE EN VCTRL PDAC3 PDAC0\n"
    assert bench.subckt_ports(text, "cp")[-3:] == ["VCTRL", "PDAC3", "PDAC0"]
    line = bench.pump_line(text)
    assert line.split()[1:-1] == ["vdd", "0", "high", "low", "high", "low", "vbpcp", "vbncp",
                                  "low", "low", "vpre", "high", "vctrl", "high", "low"]
    with pytest.raises(spice.SimulationError):
        bench.subckt_ports(text, "pfd")


def test_read_noise_refuses_a_missing_file(tmp_path):
    print("bench: a noise file that was never written fails")
    with pytest.raises(spice.SimulationError):
        bench.read_noise(tmp_path / "missing.raw")


def test_clkbuf_jitter_against_a_box_response():
    print("bench: buffer jitter of a box-shaped response")
    offsets = np.linspace(-40e-12, 0, 41)
    h = np.full(41, 1e3 / 1e-15 * 1e-15)
    white = np.full(41, 2e-22)
    kicks = {"clkbuf": {"offsets": offsets, "h": h}}
    sigma = bench.clkbuf_jitter(kicks, {"clkbuf": np.column_stack([white, np.zeros(41)])})
    assert sigma == pytest.approx(np.sqrt(1e-22 * 1e6 * 40e-12), rel=1e-9)


def test_quadratic_lock_on_a_known_parabola():
    print("bench: lock point and K_f on a known parabola")
    volts = np.array([0.25, 0.325, 0.40])
    frequencies = 4e9 + 8e9 * (volts - 0.3) - 6e9 * (volts - 0.3) ** 2
    target = 4e9 + 8e9 * 0.05 - 6e9 * 0.05 ** 2
    control, gain = bench.quadratic_lock(target, volts, frequencies)
    assert control == pytest.approx(0.35, abs=1e-9)
    assert gain == pytest.approx((8e9 - 12e9 * 0.05) / target, rel=1e-9)
    with pytest.raises(MeasureError):
        bench.quadratic_lock(6e9, volts, frequencies)
    with pytest.raises(MeasureError):
        bench.quadratic_lock(target, volts, frequencies[::-1])
    with pytest.raises(MeasureError):
        bench.quadratic_lock(target, volts[:2], frequencies[:2])


def test_feeding_node_picks_the_larger_share_in_either_order():
    print("bench: each device goes to the node it feeds most")
    fed = {"p1": {"n.xring.xstage1.ninvpp": 4e-24, "n.xring.xstage1.ninvnp": 1e-27},
           "n1": {"n.xring.xstage1.ninvpp": 1e-27, "n.xring.xstage1.ninvnp": 3e-24}}
    owner = bench.feeding_node(fed)
    assert owner == {"n.xring.xstage1.ninvpp": "p1", "n.xring.xstage1.ninvnp": "n1"}
    swapped = bench.feeding_node(dict(reversed(list(fed.items()))))
    assert swapped == owner
    with pytest.raises(spice.SimulationError):
        bench.feeding_node({})


def test_device_density_splits_white_and_flicker():
    print("bench: white at the spot frequency, flicker scaled to 1 Hz")
    freq = np.array([1e4, 4.7e9])
    flicker = 2e-20 / freq
    total = flicker + 3e-24
    white, corner = bench.device_density(freq, (total, flicker), 4.7e9)
    assert white == pytest.approx(3e-24, rel=1e-9)
    assert corner == pytest.approx(2e-20, rel=1e-9)


def test_decision_jitter_gathers_cycles():
    print("decision: REF jitter plus N ring cycles, in rss")
    assert noise.decision_jitter(0.3e-12, 0.4e-12, 15) == pytest.approx(np.sqrt(0.16 + 15 * 0.09) * 1e-12, rel=1e-12)
    assert noise.decision_jitter(0.6e-12, 0.0, 4) == pytest.approx(1.2e-12, rel=1e-12)
    with pytest.raises(MeasureError):
        noise.decision_jitter(0.3e-12, 0.4e-12, 0)
    with pytest.raises(MeasureError):
        noise.decision_jitter(None, 0.4e-12, 15)


def test_kick_source_carries_its_charge():
    print("bench: each PWL kick integrates to its charge")
    line = bench.kick_source("p1", "p1", [1e-9, 2e-9], 0.5e-15)
    words = line[line.index("pwl(") + 4:line.rindex(")")].split()
    points = np.array(words, dtype=float).reshape(-1, 2)
    assert np.trapezoid(points[:, 1], points[:, 0]) == pytest.approx(2 * 0.5e-15, rel=1e-9)
    assert line.startswith("Ikick_p1 0 p1 ")


def test_differential_edges_of_a_four_stage_sine():
    print("bench: eight crossing classes of a four-stage differential sine")
    time_s = np.linspace(0, 10 * PERIOD, 20001)
    vectors = {"time": time_s}
    for stage in range(4):
        phase = 2 * np.pi * (time_s / PERIOD - stage / 8)
        vectors[f"v(p{stage})"] = 0.35 + 0.3 * np.sin(phase)
        vectors[f"v(n{stage})"] = 0.35 - 0.3 * np.sin(phase)
    edges, classes = bench.differential_edges(vectors)
    assert sorted(set(classes)) == [f"{stage}{edge}" for stage in range(4) for edge in ("fall", "rise")]
    rises = np.sort(edges[classes == "1rise"])
    assert np.diff(rises) == pytest.approx(np.full(rises.size - 1, PERIOD), rel=1e-6)
    assert rises[0] == pytest.approx(PERIOD / 8, rel=1e-4)
