"""Injection phase detector measurement tests"""

import numpy as np
import pytest

import ipd
from spice import SimulationError
from test_blocks import logic_wave

PS = 1e-12
VDD = 0.7


class FakeDetector:
    """Answers like the detector, from a trip point and a window half-width in ps."""

    def __init__(self, trip=-0.36, window=17.47, early_sign=1, slip_beyond=1):
        self.trip, self.window = trip, window
        self.early_sign, self.slip_beyond = early_sign, slip_beyond
        self.calls = []

    def early(self, chop, offset):
        self.calls.append(("early", chop, offset))
        skew = offset + 0.01
        bit = int(skew < self.trip) if self.early_sign > 0 else int(skew > self.trip)
        return skew, bit

    def slip(self, skew):
        self.calls.append(("slip", skew))
        if self.window + 4 < abs(skew) < self.window + 6:
            return skew, self.slip_beyond
        return skew, int(abs(skew) > self.window)


# Logic levels

@pytest.mark.parametrize("value, bit", [(0.69, 1), (0.01, 0), (0.6, 1), (0.1, 0)])
def test_level_bit_reads_the_rail(value, bit):
    assert ipd.level_bit(np.array([0.35, value]), VDD, "EARLY") == bit


@pytest.mark.parametrize("wave", [np.array([0.0, 0.35]), np.array([]), np.array([0.0, np.nan]),
                                  None])
def test_level_bit_refuses_an_undecided_output(wave):
    with pytest.raises(SimulationError, match="EARLY"):
        ipd.level_bit(wave, VDD, "EARLY")


# Edge skew

def skew_record(first, others, after=0.0):
    time = np.arange(0.0, 1500 * PS, 0.5 * PS)
    first = np.atleast_1d(first)
    others = np.atleast_1d(others)
    return {"time": time, "v(refp)": logic_wave(time, first, first + 300 * PS, VDD),
            "v(fbp)": logic_wave(time, others, others + 100 * PS, VDD)}


@pytest.mark.parametrize("others, expected", [([790, 990, 1200], 10.0),
                                              ([800, 1007, 1200], -7.0)])
def test_edge_skew_against_the_nearest_edge(others, expected):
    record = skew_record(1000 * PS, np.array(others) * PS)
    skew = ipd.edge_skew(record, VDD, "refp", "fbp", 500 * PS)
    assert skew == pytest.approx(expected * PS, abs=1e-16)


def test_edge_skew_ignores_edges_before_the_start():
    record = skew_record(np.array([300, 1000]) * PS, np.array([290, 1004]) * PS)
    assert ipd.edge_skew(record, VDD, "refp", "fbp", 500 * PS) == pytest.approx(-4 * PS)


def test_edge_skew_refuses_a_missing_edge():
    record = skew_record(np.array([300]) * PS, np.array([290, 1004]) * PS)
    with pytest.raises(SimulationError, match="no REFP or FBP edge"):
        ipd.edge_skew(record, VDD, "refp", "fbp", 500 * PS)


def test_edge_skew_refuses_a_flat_net():
    record = skew_record(1000 * PS, 990 * PS)
    record["v(fbp)"] = np.zeros(record["time"].size)
    with pytest.raises(SimulationError, match="FBP"):
        ipd.edge_skew(record, VDD, "refp", "fbp", 500 * PS)


def test_edge_skew_refuses_a_missing_net():
    record = skew_record(1000 * PS, 990 * PS)
    del record["v(fbp)"]
    with pytest.raises(SimulationError, match="fbp"):
        ipd.edge_skew(record, VDD, "refp", "fbp", 500 * PS)


# Bisection

@pytest.mark.parametrize("trip", [-0.36, 4.2, -7.9])
def test_early_trip_finds_the_trip_point(trip):
    result, sign_ok = ipd.early_trip(FakeDetector(trip=trip), 0)
    assert sign_ok == 1
    assert result == pytest.approx(trip, abs=ipd.RESOLUTION_PS)


def test_early_trip_refuses_a_swapped_sign():
    detector = FakeDetector(early_sign=-1)
    result, sign_ok = ipd.early_trip(detector, 1)
    assert sign_ok == 0 and np.isnan(result)
    assert len(detector.calls) == 2


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("window", [17.47, 11.0, 38.0])
def test_slip_edge_finds_the_window(sign, window):
    detector = FakeDetector(window=window)
    edge, ok = ipd.slip_edge(detector, sign)
    assert ok == 1
    assert edge == pytest.approx(window, abs=ipd.RESOLUTION_PS)
    assert all(np.sign(call[1]) == sign for call in detector.calls)


def test_slip_edge_catches_a_window_that_closes_again():
    edge, ok = ipd.slip_edge(FakeDetector(slip_beyond=0), 1)
    assert edge == pytest.approx(17.47, abs=ipd.RESOLUTION_PS)
    assert ok == 0


@pytest.mark.parametrize("window", [5.0, 45.0])
def test_slip_edge_refuses_a_window_outside_the_span(window):
    edge, ok = ipd.slip_edge(FakeDetector(window=window), 1)
    assert ok == 0 and np.isnan(edge)


# Rising edges after a start

def test_rising_keeps_the_edges_after_the_start():
    time = np.arange(0.0, 1000 * PS, 0.5 * PS)
    wave = logic_wave(time, np.array([200, 700]) * PS, np.array([400, 900]) * PS, VDD)
    assert ipd.rising(time, wave, VDD / 2, 300 * PS) == pytest.approx([700 * PS], abs=1e-16)
    assert ipd.rising(time, wave, VDD / 2, 800 * PS).size == 0


# Detector runs

def detector_vectors(first, second, bit, names):
    time = np.arange(0.0, 1500 * PS, 0.5 * PS)
    level = VDD * bit
    return {"time": time,
            f"v({names[0]})": logic_wave(time, [first], [first + 300 * PS], VDD),
            f"v({names[1]})": logic_wave(time, [second], [second + 100 * PS], VDD),
            f"v({names[2]})": np.full(time.size, level)}


def test_detector_early_reads_skew_and_bit(monkeypatch):
    vectors = detector_vectors(1000 * PS, 1003 * PS, 1, ("refp", "fbp", "early"))
    monkeypatch.setattr(ipd, "simulate", lambda *arguments, **parameters: vectors)
    skew, bit = ipd.Detector("folder", VDD, "test").early(0, -3.0)
    assert skew == pytest.approx(-3.0, abs=1e-6)
    assert bit == 1


def test_detector_slip_reads_div_after_refd(monkeypatch):
    vectors = detector_vectors(500 * PS, 520 * PS, 1, ("refd", "div", "slip"))
    monkeypatch.setattr(ipd, "simulate", lambda *arguments, **parameters: vectors)
    skew, bit = ipd.Detector("folder", VDD, "test").slip(20.0)
    assert skew == pytest.approx(20.0, abs=1e-6)
    assert bit == 1


def test_simulate_retries_once_with_a_finer_step(monkeypatch):
    steps = []

    def bench(deck, folder, name, minutes, tstep_max, **parameters):
        steps.append(tstep_max)
        if tstep_max == "2p":
            raise SimulationError("run.sp: Timestep too small")
        return "", "run.raw"

    monkeypatch.setattr(ipd.spice, "bench", bench)
    monkeypatch.setattr(ipd.spice, "read_raw", lambda raw: {"raw": raw})
    assert ipd.simulate("ipd_early.sp", "folder", "run") == {"raw": "run.raw"}
    assert steps == ["2p", "1p"]


@pytest.mark.parametrize("message, steps", [("Timestep too small", ["2p", "1p"]),
                                            ("no such command", ["2p"])])
def test_simulate_passes_on_other_failures(monkeypatch, message, steps):
    seen = []

    def bench(deck, folder, name, minutes, tstep_max, **parameters):
        seen.append(tstep_max)
        raise SimulationError(message)

    monkeypatch.setattr(ipd.spice, "bench", bench)
    with pytest.raises(SimulationError, match=message):
        ipd.simulate("ipd_early.sp", "folder", "run")
    assert seen == steps


# Sampler input offset

def test_shift_input_puts_a_source_on_the_gate(tmp_path):
    (tmp_path / "cells.spice").write_text("NINP a inp tail VSS nmos_slvt nfin=4\nNINM b inm tail "
                                          "VSS nmos_slvt nfin=4\n")
    ipd.shift_input(tmp_path, 25.0)
    lines = (tmp_path / "cells.spice").read_text().splitlines()
    assert lines[0] == "NINP a inp_shift tail VSS nmos_slvt nfin=4"
    assert lines[1] == "Vinput_shift inp_shift inp 25.0m"
    assert lines[2].startswith("NINM b inm ")


def test_shift_input_refuses_cells_without_the_device(tmp_path):
    (tmp_path / "cells.spice").write_text("NINM b inm tail VSS nmos_slvt nfin=4\n")
    with pytest.raises(SimulationError, match="NINP"):
        ipd.shift_input(tmp_path, 25.0)


# Figures

@pytest.mark.parametrize("first, second, offset", [(-0.12, -0.63, 0.255), (-0.63, -0.12, -0.255)])
def test_trip_figures_mean_and_half_difference(first, second, offset):
    figures = ipd.trip_figures("early", (first, 1), (second, 1))
    assert figures["early_trip0_ps"] == first
    assert figures["early_trip1_ps"] == second
    assert figures["early_trip_ps"] == pytest.approx(-0.375)
    assert figures["early_offset_ps"] == pytest.approx(offset)
    assert figures["early_sign_ok"] == 1.0


@pytest.mark.parametrize("signs", [(0, 1), (1, 0)])
def test_trip_figures_fail_the_sign_on_either_chop(signs):
    figures = ipd.trip_figures("shift", (-1.1, signs[0]), (0.8, signs[1]))
    assert figures["shift_sign_ok"] == 0.0


MUX = {"edge_in_ps": 25.0e-12, "edge_out_ps": 19.9e-12, "delay_nominal": 30.0e-12,
       "delay_shifted": 32.14e-12}


def test_mux_figures_scale_and_sign():
    figures = ipd.mux_figures(MUX)
    assert figures["mux_edge_in_ps"] == pytest.approx(25.0)
    assert figures["mux_edge_out_ps"] == pytest.approx(19.9)
    assert figures["mux_delay_ps"] == pytest.approx(30.0)
    assert figures["mux_shift_ps"] == pytest.approx(2.14)
    swapped = dict(MUX, delay_nominal=32.14e-12, delay_shifted=30.0e-12)
    assert ipd.mux_figures(swapped)["mux_shift_ps"] == pytest.approx(-2.14)


def test_mux_figures_refuse_a_missing_measure():
    values = dict(MUX)
    del values["delay_shifted"]
    with pytest.raises(ipd.waveforms.MeasureError, match="delay_shifted"):
        ipd.mux_figures(values)
