"""Random-jitter budget tests"""

import re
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
    line = bench.pump_line(text, 8)
    assert line.split()[1:-1] == ["vdd", "0", "high", "low", "high", "low", "vbpcp", "vbncp",
                                  "low", "low", "vpre", "high", "vctrl", "high", "low"]
    with pytest.raises(spice.SimulationError):
        bench.subckt_ports(text, "pfd")


def test_pump_line_sets_each_code_bit():
    print("bench: PDAC pins follow the code, most significant first or last")
    text = ".subckt cp VDD VSS UP UPB DN DNB VBPCP VBNCP PDAC3 PDAC2 PDAC1 PDAC0 GCALUP GCALDN\n+ ACQ PRESET VPRE EN VCTRL\n"
    pins = bench.pump_line(text, 6).split()[9:13]
    assert pins == ["low", "high", "high", "low"]
    assert bench.pump_line(text, 9).split()[9:13] == ["high", "low", "low", "high"]
    reordered = text.replace("PDAC3 PDAC2 PDAC1 PDAC0", "PDAC0 PDAC1 PDAC2 PDAC3")
    assert bench.pump_line(reordered, 6).split()[9:13] == ["low", "high", "high", "low"][::-1]
    five = text.replace("PDAC3 PDAC2", "PDAC4 PDAC3 PDAC2")
    assert bench.pump_line(five, 17).split()[9:14] == ["high", "low", "low", "low", "high"]
    for code in (16, -1, 2.0, True, None):
        with pytest.raises(spice.SimulationError):
            bench.pump_line(text, code)
    with pytest.raises(spice.SimulationError):
        bench.pump_line(".subckt cp VDD VSS UP\n", 0)


def test_probe_cell_brings_out_internal_nets():
    print("bench: a probe copy of a cell with two internal nets as ports")
    text = ("* cells\n.subckt inv2 VDD VSS IN\n+ OUT\nNa mid IN VSS VSS nmos_lvt nfin=1\n"
            "Nb OUT mid VSS VSS nmos_lvt nfin=1\nCw mid VSS 1f\n.ends inv2\n.subckt other A\n.ends\n")
    cell = bench.probe_cell(text, "inv2", ("mid",))
    lines = cell.strip().split("\n")
    assert lines[0] == ".subckt inv2_probe VDD VSS IN OUT mid"
    assert lines[-1] == ".ends inv2_probe"
    assert "Nb OUT mid VSS VSS nmos_lvt nfin=1" in lines
    assert ".subckt other" not in cell
    with pytest.raises(spice.SimulationError):
        bench.probe_cell(text, "inv2", ("nowhere",))
    with pytest.raises(spice.SimulationError):
        bench.probe_cell(text, "missing", ("mid",))


def test_probe_cell_of_the_reference_path_has_every_port():
    print("bench: the reference path carries every net the edge deck holds")
    text = (ROOT / "circuits" / "refpath.sp").read_text()
    cell = bench.probe_cell(text, "refpath", bench.REFPATH_PORTS)
    ports = cell.split("\n", 1)[0].split()[2:]
    assert ports[:12] == ["VDD", "VSS", "REFIN", "T5", "T4", "T3", "T2", "T1", "T0", "REFP", "REFN", "REFD"]
    assert ports[12:] == list(bench.REFPATH_PORTS)
    deck = (ROOT / "benches" / "noise_edge_circuit.sp").read_text()
    instance = re.search(r"(?m)^Xrefpath (.*(?:\n\+.*)*)", deck)[1].replace("\n+", " ").split()
    assert instance[-1] == "refpath_probe"
    assert len(instance) - 1 == len(ports)
    assert [net.lower() for net in instance[12:-1]] == [port.lower() for port in bench.REFPATH_PORTS]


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


# Driven edges

def test_edge_terms_of_a_box_response():
    print("edge: white and flicker terms of a box-shaped response")
    times = np.linspace(0, 20e-12, 21)
    h = np.full(21, 2e15)
    white = np.full(21, 4e-24)
    flicker = np.full(21, 9e-20)
    variance, flicker_part = noise.edge_terms(times, h, white, flicker)
    assert variance == pytest.approx(4e30 * 2e-24 * 20e-12, rel=1e-9)
    assert flicker_part == pytest.approx((2e15 * 3e-10 * 20e-12) ** 2, rel=1e-9)
    doubled = noise.edge_terms(times, 2 * h, white, flicker)
    assert doubled[0] == pytest.approx(4 * variance, rel=1e-9)
    assert doubled[1] == pytest.approx(4 * flicker_part, rel=1e-9)
    # a response of both signs cancels for flicker but not for white noise
    signed = noise.edge_terms(times, np.where(times < 10e-12, 2e15, -2e15), white, flicker)
    assert signed[0] == pytest.approx(variance, rel=1e-9)
    assert signed[1] < 0.05 * flicker_part


def test_edge_terms_refuse_bad_input():
    print("edge: missing, garbled, negative and unordered input")
    times = np.linspace(0, 20e-12, 5)
    ones = np.ones(5)
    with pytest.raises(MeasureError):
        noise.edge_terms(None, ones, ones, ones)
    with pytest.raises(MeasureError):
        noise.edge_terms(times, ones[:4], ones, ones)
    with pytest.raises(MeasureError):
        noise.edge_terms(times, ones, -ones, ones)
    with pytest.raises(MeasureError):
        noise.edge_terms(times[::-1], ones, ones, ones)
    with pytest.raises(MeasureError):
        noise.edge_terms(times, [1, 2, "x", 4, 5], ones, ones)


def test_reference_edges_limits():
    print("reference edges: held above the loop, half of a slow offset below it")
    f0 = 4.6875e9
    sigma = 0.2e-12
    radians = (2 * np.pi * f0) ** 2
    low = np.array([1e3, 2e3])
    # a slow offset of either edge moves the output by half of it
    for injected, refd in (((sigma ** 2, 0.0), (0.0, 0.0)), ((0.0, 0.0), (sigma ** 2, 0.0))):
        found = noise.reference_edges(low, injected, refd, 0.2, F_REF, f0)
        held = 2 * sigma ** 2 / F_REF * radians
        assert found[0] == pytest.approx(held / 4, rel=1e-3)
    # far above the loop's bandwidth the injected edge is held whole and REFD hardly counts
    high = np.array([0.3 * F_REF, 0.31 * F_REF])
    found = noise.reference_edges(high, (sigma ** 2, 0.0), (0.0, 0.0), 0.01, F_REF, f0)
    held = radians * noise.held_jitter(high, sigma, F_REF)
    assert found == pytest.approx(held, rel=0.02)
    refd_only = noise.reference_edges(high, (0.0, 0.0), (sigma ** 2, 0.0), 0.01, F_REF, f0)
    assert np.all(refd_only < 1e-3 * held)
    # flicker of either edge: (2 pi f0)^2 F / (4 f) at low offsets
    flicker = noise.reference_edges(low, (0.0, 1e-26), (0.0, 0.0), 0.2, F_REF, f0)
    assert flicker == pytest.approx(radians * 1e-26 / (4 * low), rel=1e-3)
    # a wider loop follows REFD further up
    narrow = noise.reference_edges([5e6, 6e6], (0.0, 0.0), (sigma ** 2, 0.0), 0.1, F_REF, f0)
    wide = noise.reference_edges([5e6, 6e6], (0.0, 0.0), (sigma ** 2, 0.0), 0.4, F_REF, f0)
    assert np.all(wide > narrow)
    with pytest.raises(MeasureError):
        noise.reference_edges(low, (-1.0, 0.0), (0.0, 0.0), 0.2, F_REF, f0)
    with pytest.raises(MeasureError):
        noise.reference_edges(low, (1.0,), (0.0, 0.0), 0.2, F_REF, f0)
    with pytest.raises(MeasureError):
        noise.reference_edges(low, (0.0, 0.0), None, 0.2, F_REF, f0)
    with pytest.raises(MeasureError):
        noise.reference_edges(low, (0.0, 0.0), (0.0, 0.0), 2.5, F_REF, f0)


def ring_table(corner_name="tt_25c"):
    """Ring figures of three bands about each lock point, curves made up for the test."""
    figures = {"ring_lock_band": 10.0}
    for band in range(8, 13):
        base = 5.9 - 0.12 * band
        figures.update({f"ring_band{band:02d}_lo_ghz": base - 0.9, f"ring_band{band:02d}_preset_ghz": base,
                        f"ring_band{band:02d}_hi_ghz": base + 0.5})
    for band in range(28, 32):
        base = 2.9 - 0.03 * (band - 28)
        figures.update({f"ring_band{band:02d}_lo_ghz": base - 0.6, f"ring_band{band:02d}_preset_ghz": base,
                        f"ring_band{band:02d}_hi_ghz": base + 0.3})
    return figures


def test_operating_points_follow_band_search():
    print("bench: lock bands, VCTRL and K_f at N = 8 and 15 from the ring's table")
    corner = spice.corner("tt_25c")
    figures = ring_table()
    points = bench.operating_points(figures, corner)
    assert set(points) == {8, 15}
    assert points[15]["band"] == 10
    curve = np.polyfit([0.2, 0.325, 0.45], [figures[f"ring_band10_{k}_ghz"] * 1e9 for k in ("lo", "preset", "hi")], 2)
    assert np.polyval(curve, points[15]["vctrl"]) == pytest.approx(15 * F_REF, rel=1e-9)
    assert points[15]["kf"] == pytest.approx(np.polyval(np.polyder(curve), points[15]["vctrl"]) / (15 * F_REF), rel=1e-9)
    assert points[8]["band"] in range(28, 32)
    del figures["ring_band10_hi_ghz"]
    with pytest.raises(MeasureError):
        bench.operating_points(figures, corner)


def test_same_point_needs_the_band_and_vctrl():
    print("bench: transistor runs are reused only at the model's band and VCTRL")
    ran = {"band": 16, "vctrl": 0.3286}
    assert bench.same_point(ran, {"band": 16, "vctrl": 0.3286 + 0.5e-3})
    assert not bench.same_point(ran, {"band": 17, "vctrl": 0.3286})
    assert not bench.same_point(ran, {"band": 16, "vctrl": 0.3286 + 5e-3})
    assert not bench.same_point(ran, {"band": 16, "vctrl": 0.3286 - 5e-3})


def test_edge_schedule_pairs_the_two_paths():
    print("bench: one net of each path a kicked cycle, unkicked cycles between")
    nets = bench.SHARED_NODES + bench.INJECTED_NODES + bench.REFD_NODES
    crossing = {net: 10e-12 * (index + 1) for index, net in enumerate(nets)}
    width = {net: 4e-12 for net in nets}
    plan, cycles = bench.edge_schedule(crossing, width)
    count = len(bench.EDGE_OFFSETS)
    assert len(plan) == count * (len(bench.SHARED_NODES) + len(bench.INJECTED_NODES))
    used = [cycle for cycle, _ in plan]
    assert len(set(used)) == len(used) and max(used) < cycles
    assert all(cycle % bench.UNKICKED_EVERY for cycle in used)
    for cycle, group in plan:
        names = [net for net, _ in group]
        if names[0] in bench.SHARED_NODES:
            assert names == [names[0]]
        else:
            assert names[0] in bench.INJECTED_NODES and names[1] in bench.REFD_NODES
    times = sorted(at for _, group in plan for net, at in group if net == "lineb")
    expected = crossing["lineb"] + 4e-12 * np.array(bench.EDGE_OFFSETS)
    assert times == pytest.approx(sorted(expected), abs=1e-18)


def test_edge_delays_after_each_reference_rise():
    print("bench: injected and REFD delays measured from the REF rise")
    time_s = np.linspace(0, 4e-9, 40001)
    rises = np.array([1e-9, 2e-9, 3e-9])
    vdd = 0.7

    def step(at, rising):
        level = np.zeros_like(time_s)
        for start in at:
            level += np.clip((time_s - start) / 10e-12 + 0.5, 0, 1) * (1 if rising else -1)
            level -= np.clip((time_s - start - 0.5e-9) / 10e-12 + 0.5, 0, 1) * (1 if rising else -1)
        return vdd * (level if rising else 1 + level)

    vectors = {"time": time_s, "v(outp)": step(rises + 30e-12, False), "v(outn)": step(rises + 30e-12, True),
               "v(refd)": step(rises + np.array([60e-12, 62e-12, 58e-12]), True)}
    delays = bench.edge_delays(vectors, vdd, rises)
    assert delays["injected"] == pytest.approx([30e-12] * 3, abs=1e-14)
    assert delays["refd"] == pytest.approx([60e-12, 62e-12, 58e-12], abs=1e-14)
    vectors["v(refd)"] = np.zeros_like(time_s)
    with pytest.raises(spice.SimulationError):
        bench.edge_delays(vectors, vdd, rises)
    vectors["v(refd)"] = step(rises[:2] + 60e-12, True)
    with pytest.raises(spice.SimulationError):
        bench.edge_delays(vectors, vdd, rises)


def test_edge_budget_weighs_each_device_by_its_net():
    print("bench: edge budget of two devices on nets of unequal response")
    times = np.linspace(0, 40e-12, 9)
    response = {"balanceb": {"times": [10e-12, 15e-12, 20e-12], "h": [1e15, 1e15, 1e15], "output": "injected"},
                "lineb": {"times": [20e-12, 25e-12, 30e-12], "h": [3e15, 3e15, 3e15], "output": "refd"}}
    sums = [{"n.xrefpath.nbalanceon": (2e-24, 0.0), "n.xrefpath.nlinebn": (2e-24, 0.0)} for _ in times]
    owner = {"n.xrefpath.nbalanceon": "balanceb", "n.xrefpath.nlinebn": "lineb"}
    found = bench.edge_budget({"times": times, "response": response, "sums": sums, "owner": owner})
    injected = found[("refpath", "injected")][0]
    refd = found[("refpath", "refd")][0]
    assert refd == pytest.approx(9 * injected, rel=1e-9)
    swapped = {"n.xrefpath.nbalanceon": "lineb", "n.xrefpath.nlinebn": "balanceb"}
    again = bench.edge_budget({"times": times, "response": response, "sums": sums, "owner": swapped})
    assert again[("refpath", "refd")][0] == pytest.approx(refd, rel=1e-9)
    del owner["n.xrefpath.nlinebn"]
    with pytest.raises(spice.SimulationError):
        bench.edge_budget({"times": times, "response": response, "sums": sums, "owner": owner})


# Control voltage and bias

def test_control_terms_gate_the_pump_and_refer_the_filter():
    print("bench: pump noise gated by its duty, filter noise as a voltage on VCTRL")
    freq = np.array([1e3, 1e4, 1e7, 1e10])
    pump_flicker = 1e-20 / freq
    filter_current = 4e-27 * (freq / 1e7) ** 2
    devices = {"n.xcp.nup": (pump_flicker + 2e-24, pump_flicker),
               "r.xlpf.r1": (filter_current, np.zeros(4)),
               "n.xbias.nvi": (np.full(4, 1.0), np.zeros(4))}
    terms = bench.control_terms((freq, devices), 275e-15, 0.0125)
    assert terms["pump"][0] == pytest.approx(0.0125 * 2e-24, rel=1e-6)
    assert terms["pump"][1] == pytest.approx(0.0125 ** 2 * 1e-20, rel=1e-6)
    omega = 2 * np.pi * 1e7 * 275e-15
    assert terms["filter"][0] == pytest.approx(4e-27 / omega ** 2, rel=1e-6)
    assert terms["filter"][1] == 0.0
    doubled = bench.control_terms((freq, devices), 275e-15, 0.025)
    assert doubled["pump"][0] == pytest.approx(2 * terms["pump"][0], rel=1e-9)
    assert doubled["pump"][1] == pytest.approx(4 * terms["pump"][1], rel=1e-9)


def test_bias_terms_keep_the_gain_resistor_apart():
    print("bench: R_G's noise counted on its own, bias devices with their flicker")
    freq = np.array([1e3, 1e4, 1e7, 1e10])
    devices = {"n.xbias.nvi": 1e-16 + 1e-12 / freq, "r.xbias.rgain": np.full(4, 3e-17)}
    terms = bench.bias_terms((freq, devices))
    assert terms["bias_rg"] == pytest.approx([3e-17, 0.0], abs=1e-30)
    assert terms["bias"][0] == pytest.approx(1e-16 + 1e-19, rel=1e-9)
    assert terms["bias"][1] == pytest.approx(1e-12 * (1 - 1e-3), rel=1e-6)
    with pytest.raises(spice.SimulationError):
        bench.bias_terms((freq, {"r.xbias.rgain": np.full(4, 3e-17)}))


def test_read_noise_keeps_resistors(tmp_path, monkeypatch):
    print("bench: resistor noise is read beside the transistors'")
    freq = np.array([1e4, 1e9])
    vectors = {"frequency": freq, "onoise_spectrum": np.sqrt(np.array([5e-24, 5e-24])),
               "onoise_n.xbias.nvi": np.sqrt([2e-24, 2e-24]), "onoise_n.xbias.nvi_1overf": np.sqrt([1e-24, 1e-27]),
               "onoise_n.xbias.nvi_id": np.sqrt([1e-24, 2e-24]),
               "onoise_r.xbias.rgain": np.sqrt([3e-24, 3e-24]), "onoise_r.xbias.rgain_1overf": np.zeros(2),
               "onoise_r.xbias.rgain_thermal": np.sqrt([3e-24, 3e-24])}
    path = tmp_path / "control.raw"
    path.write_text("")
    monkeypatch.setattr(spice, "read_raw", lambda _: vectors)
    _, devices = bench.read_noise(path)
    assert set(devices) == {"n.xbias.nvi", "r.xbias.rgain"}
    assert devices["r.xbias.rgain"][0] == pytest.approx([3e-24, 3e-24])
    vectors["onoise_spectrum"] = np.sqrt(np.array([1e-24, 1e-24]))
    with pytest.raises(spice.SimulationError):
        bench.read_noise(path)


def test_nodeset_lines_take_the_kick_run_levels():
    print("bench: start levels for a bias point from the kick run, held nets left out")
    vectors = {"time": np.array([0.0, 1e-9]), "v(xring.xstage1.headp)": np.array([0.5, 0.7]),
               "v(vbn)": np.array([0.3, 0.3]), "v(p0)": np.array([0.0, 0.7]),
               "v(xb4.x_pm_invx2_asap7_75t_r%a)": np.array([0.1, 0.1])}
    lines = bench.nodeset_lines(vectors, 0.5e-9, ("p0",))
    assert ".nodeset v(xring.xstage1.headp)=0.60000" in lines
    assert ".nodeset v(vbn)=0.30000" in lines
    assert len(lines) == 2


def test_model_hands_over_the_kept_band_and_its_code():
    print("model: calibrated point of each N for the noise budget")
    import behavioural
    from model import fit

    figures = ring_table()
    model = {"bands": fit.tuning_table(figures), "lock_band": 10, "fref": F_REF,
             "pump": {"up": np.arange(1, 17) * 1e-6, "down": np.arange(1, 17) * 1.1e-6,
                      "acquire": np.arange(1, 17) * 1e-7},
             "pfd_reset": 30e-12, "c1": 250e-15, "c2": 25e-15}
    kept = {n: behavioural.lock_band(model, n) for n in (8, 15)}
    cases = {(8, kept[8]): {"code": 3, "g": 0.21}, (15, kept[15]): {"code": 7, "g": 0.19},
             (15, kept[15] + 1): {"code": 2, "g": 0.5}}
    points = behavioural.lock_points(model, cases)
    assert points[15]["band"] == 10 and points[15]["code"] == 7 and points[15]["g"] == 0.19
    assert points[15]["icp_up"] == pytest.approx(8e-6) and points[15]["icp_down"] == pytest.approx(8.8e-6)
    assert points[8]["code"] == 3 and points[8]["icp_up"] == pytest.approx(4e-6)
    expected = bench.operating_points(figures, spice.corner("tt_25c"))
    for n in (8, 15):
        assert points[n]["band"] == expected[n]["band"]
        assert points[n]["vctrl"] == pytest.approx(expected[n]["vctrl"], abs=1e-12)
        assert points[n]["kf"] == pytest.approx(expected[n]["kf"], rel=1e-12)
    model["pump"]["shape"] = {"volts": [0.2, 0.325, 0.45], "ratio": [[2.0, 2.0, 2.0]] * 16}
    shaped = behavioural.lock_points(model, cases)
    assert shaped[15]["icp_up"] == pytest.approx(16e-6) and shaped[8]["icp_down"] == pytest.approx(8.8e-6)
    del cases[(8, kept[8])]
    with pytest.raises(KeyError):
        behavioural.lock_points(model, cases)


def test_edge_schedule_of_the_mux_alone():
    print("bench: at the other N only the mux outputs are kicked")
    nets = bench.SHARED_NODES + bench.INJECTED_NODES + bench.REFD_NODES
    crossing = {net: 10e-12 for net in nets}
    width = {net: 4e-12 for net in nets}
    plan, cycles = bench.edge_schedule(crossing, width, full=False)
    kicked = sorted({net for _, group in plan for net, _ in group})
    assert kicked == sorted(bench.MUX_OUTPUTS)
    assert len(plan) == len(bench.MUX_OUTPUTS) * len(bench.EDGE_OFFSETS)
    assert all(len(group) == 1 for _, group in plan) and max(cycle for cycle, _ in plan) < cycles


def test_combine_names_every_source_and_scales_the_control_paths():
    print("bench: every source named; VCTRL paths scale with K_f squared, the others do not")
    corner = spice.corner("tt_25c")
    freq = np.array([1e3, 1e4, 1e7, 1e10])
    control = (freq, {"n.xcp.nup": (1e-20 / freq + 2e-24, 1e-20 / freq), "r.xlpf.r1": (4e-27 * (freq / 1e7) ** 2, 0 * freq)})
    bias = (freq, {"n.xbias.nvi": 1e-16 + 1e-12 / freq, "r.xbias.rgain": np.full(4, 3e-17)})
    edges = {("refpath", "injected"): (1e-25, 1e-28), ("refpath", "refd"): (1.5e-25, 1e-28),
             ("mux", "injected"): (3e-27, 0.0)}
    ring = {"stage": [5e5, 3e8], "mux": [2e5, 1e8]}
    results = {}
    for kf in (2.0, 4.0):
        point = {"g": 0.2, "kf": kf, "c1": 250e-15, "c2": 25e-15, "pfd_reset": 30e-12}
        _, sources, parts = bench.combine(corner, point, 4.6875e9, ring, control, bias, edges, 16e-15)
        assert set(sources) == set(bench.SOURCES)
        results[kf] = sources
    for name in ("pump", "filter", "bias", "bias_rg"):
        assert results[4.0][name] == pytest.approx(4 * results[2.0][name], rel=1e-9)
    for name in ("ring", "mux", "refpath", "clkbuf"):
        assert results[4.0][name] == pytest.approx(results[2.0][name], rel=1e-9)
    assert parts["bias_rg_white"] == pytest.approx(3e-17, rel=1e-9)
    assert np.all(results[2.0]["bias_rg"] > 0)


def test_spectra_table_round_trip(tmp_path):
    print("bench: the phase-noise table reads back as written, a garbled one fails")
    freq = np.array([1e4, 1e6, 1.5625e8])
    sources = {"ring": np.array([1e-9, 2e-11, 3e-14]), "pump": np.array([4e-8, 5e-12, 6e-16])}
    path = tmp_path / "phase_noise.csv"
    bench.write_spectra(path, freq, sources, "tt_25c", 15, {"band": 10, "code": 1})
    header, found_freq, found = bench.read_spectra(path)
    assert header.startswith("benches/run.py blocks tt_25c at ") and "N = 15, band 10, PDAC 1" in header
    assert found_freq == pytest.approx(freq, rel=1e-6)
    assert set(found) == {"ring", "pump"}
    assert found["pump"] == pytest.approx(sources["pump"], rel=1e-6)
    path.write_text(path.read_text().replace("5.000000e-12", "five"))
    with pytest.raises(MeasureError):
        bench.read_spectra(path)
    path.write_text("freq_hz,ring\n1,2\n")
    with pytest.raises(MeasureError):
        bench.read_spectra(path)
