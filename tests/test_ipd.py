"""Injection phase detector measurement tests"""

import numpy as np
import pytest

import ipd
from spice import SimulationError
from test_blocks import logic_wave

PS = 1e-12
VDD = 0.7


class FakeDetector:
    """Answers SLIP like the detector, from a window half-width in ps."""

    def __init__(self, window=17.47, slip_beyond=1):
        self.window, self.slip_beyond = window, slip_beyond
        self.calls = []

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


# Lock window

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


def test_detector_slip_reads_div_after_refd(monkeypatch):
    vectors = detector_vectors(500 * PS, 520 * PS, 1, ("refd", "div", "xdut.slip_now"))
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


def test_simulate_retries_a_failed_operating_point_with_noopiter(monkeypatch):
    bodies = []

    def bench(deck, folder, name, minutes, tstep_max, **parameters):
        raise SimulationError("run.sp: Error: Transient op failed, timestep too small")

    def run(body, folder, name, minutes):
        bodies.append(body)
        return "", "run.raw"

    monkeypatch.setattr(ipd.spice, "bench", bench)
    monkeypatch.setattr(ipd.spice, "run", run)
    monkeypatch.setattr(ipd.spice, "read_raw", lambda raw: {"raw": raw})
    assert ipd.simulate("ipd_early.sp", "folder", "run", code=7) == {"raw": "run.raw"}
    assert len(bodies) == 1
    assert ".options noopiter\n.end" in bodies[0]
    assert ".param code=7" in bodies[0]


def test_simulate_gives_up_after_a_second_failed_operating_point(monkeypatch):
    def fail(*arguments, **parameters):
        raise SimulationError("run.sp: Error: Transient op failed, timestep too small")

    monkeypatch.setattr(ipd.spice, "bench", fail)
    monkeypatch.setattr(ipd.spice, "run", fail)
    with pytest.raises(SimulationError, match="op failed"):
        ipd.simulate("ipd_early.sp", "folder", "run")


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



# Stage-0 and clock edges

def stage_record(refp, split, clock):
    time = np.arange(0.0, 1200 * PS, 0.5 * PS)
    rest = logic_wave(time, [split], [], VDD)
    return {"time": time,
            "v(refp)": logic_wave(time, [refp], [refp + 400 * PS], VDD),
            "v(p0)": VDD - rest, "v(n0)": rest,
            "v(xdut.clk)": logic_wave(time, [clock], [clock + 400 * PS], VDD)}


@pytest.mark.parametrize("split, clock", [(418.3, 447.9), (447.9, 418.3)])
def test_stage_edges_from_refp(split, clock):
    record = stage_record(400 * PS, split * PS, clock * PS)
    mux, sampler = ipd.stage_edges(record, VDD, 300 * PS)
    assert mux == pytest.approx(split - 400, abs=1e-3)
    assert sampler == pytest.approx(clock - 400, abs=1e-3)


def test_stage_edges_take_the_crossing_after_refp():
    record = stage_record(400 * PS, 418 * PS, 450 * PS)
    early = logic_wave(record["time"], [350 * PS, 418 * PS], [380 * PS], VDD)
    record["v(p0)"], record["v(n0)"] = VDD - early, early
    assert ipd.stage_edges(record, VDD, 300 * PS)[0] == pytest.approx(18.0, abs=1e-3)


@pytest.mark.parametrize("net", ["v(xdut.clk)", "v(refp)", "v(p0)"])
def test_stage_edges_refuse_a_missing_edge(net):
    record = stage_record(400 * PS, 418 * PS, 450 * PS)
    record[net] = np.full(record["time"].size, VDD if net == "v(p0)" else 0.0)
    if net == "v(p0)":
        record["v(n0)"] = np.zeros(record["time"].size)
    with pytest.raises(SimulationError, match="stage-0 edges"):
        ipd.stage_edges(record, VDD, 300 * PS)


def test_stage_edges_refuse_a_missing_net():
    record = stage_record(400 * PS, 418 * PS, 450 * PS)
    del record["v(n0)"]
    with pytest.raises(SimulationError, match="v\\(n0\\)"):
        ipd.stage_edges(record, VDD, 300 * PS)


# Split against SDLY

class FakeSampler:
    """EARLY of a sampler whose clock moves by lsb a code and which flips at a given delay."""

    def __init__(self, flip=50.9, first=44.0, lsb=1.25, mux=18.3):
        self.flip, self.first, self.lsb, self.mux = flip, first, lsb, mux
        self.codes = []

    def __call__(self, code):
        self.codes.append(code)
        clock = self.first + code * self.lsb
        return ipd.Sample(int(clock < self.flip), self.mux, clock)


@pytest.mark.parametrize("flip, code", [(50.9, 6), (44.5, 1), (82.7, 31), (63.0, 16)])
def test_split_code_finds_the_first_code_that_reads_late(flip, code):
    sampler = FakeSampler(flip=flip)
    found, below, at = ipd.split_code(sampler)
    assert found == code
    assert below.bit == 1 and at.bit == 0
    assert below.clock_ps == pytest.approx(44.0 + (code - 1) * 1.25)
    assert at.clock_ps == pytest.approx(44.0 + code * 1.25)
    assert len(sampler.codes) <= 7


@pytest.mark.parametrize("flip", [43.0, 90.0])
def test_split_code_refuses_a_split_outside_the_range(flip):
    sampler = FakeSampler(flip=flip)
    assert ipd.split_code(sampler) is None
    assert sampler.codes == [0, 31]


def test_split_code_refuses_a_swapped_sign():
    def swapped(code):
        return ipd.Sample(int(code > 10), 18.0, 44.0 + code)

    assert ipd.split_code(swapped) is None


# Fine split from the edge knob

def knob_sampler(threshold, gain=0.03, mux=18.3):
    """EARLY turns to 1 once the knob has delayed the edge past a threshold (ps)."""
    def sample(knob):
        delay = mux + gain * knob
        return ipd.Sample(int(delay > threshold), delay, 52.0)
    return sample


@pytest.mark.parametrize("threshold", [18.9, 19.6, 20.7])
def test_flip_edge_finds_the_edge_delay(threshold):
    flip = ipd.flip_edge(knob_sampler(threshold), 100.0)
    assert flip == pytest.approx(threshold, abs=ipd.EDGE_RESOLUTION_PS)


@pytest.mark.parametrize("threshold", [18.0, 22.0])
def test_flip_edge_refuses_a_flip_outside_the_span(threshold):
    assert ipd.flip_edge(knob_sampler(threshold), 100.0) is None


def test_flip_edge_refuses_a_knob_that_speeds_the_edge():
    def sample(knob):
        return ipd.Sample(int(knob > 50), 18.3 - 0.03 * knob, 52.0)

    with pytest.raises(SimulationError, match="knob"):
        ipd.flip_edge(sample, 100.0)


# Split figures

def test_split_figures_interpolate_inside_the_lsb():
    found = (6, ipd.Sample(1, 18.30, 50.50), ipd.Sample(0, 18.30, 51.75))
    figures = ipd.split_figures("early_on", found, 18.75)
    assert figures["early_on_code"] == 6
    assert figures["early_on_delay_ps"] == pytest.approx(51.30)
    assert figures["early_on_below_ps"] == pytest.approx(50.50)
    assert figures["early_on_at_ps"] == pytest.approx(51.75)
    assert figures["early_on_mux_ps"] == pytest.approx(18.30)
    assert figures["early_on_sampler_ps"] == pytest.approx(33.00)
    assert figures["early_on_ok"] == 1.0


def test_split_figures_flag_a_flip_beyond_the_lsb():
    found = (6, ipd.Sample(1, 18.30, 50.50), ipd.Sample(0, 18.30, 51.75))
    assert ipd.split_figures("early_on", found, 20.0)["early_on_ok"] == 0.0


@pytest.mark.parametrize("found, flip", [(None, 18.75), ((6, None, None), None)])
def test_split_figures_without_a_split(found, flip):
    figures = ipd.split_figures("early_off", found, flip)
    assert figures["early_off_ok"] == 0.0
    assert np.isnan(figures["early_off_code"]) and np.isnan(figures["early_off_delay_ps"])


class FakeDetector2:
    """Samples of a sampler that flips 33 ps after the stage-0 edge."""

    def __init__(self):
        self.calls = []

    def sample(self, inject, code, skew=0.0, shift_mv=0.0):
        self.calls.append((inject, code, skew, shift_mv))
        mux = 18.3 + 0.03 * shift_mv + skew + (0.0 if inject else 0.4)
        clock = 44.0 + 1.25 * code
        return ipd.Sample(int(clock - mux < 33.0), mux, clock)


@pytest.mark.parametrize("inject, shift_mv, mux", [(1, 0.0, 18.3), (1, 25.0, 19.05),
                                                   (1, -25.0, 17.55), (0, 0.0, 18.7)])
def test_early_split_moves_with_the_edge(inject, shift_mv, mux):
    detector = FakeDetector2()
    figures = ipd.early_split(detector, inject, shift_mv)
    assert figures["x_delay_ps"] == pytest.approx(mux + 33.0, abs=ipd.EDGE_RESOLUTION_PS)
    assert figures["x_code"] == np.ceil((mux + 33.0 - 44.0) / 1.25)
    assert figures["x_ok"] == 1.0
    assert all(call[0] == inject for call in detector.calls)
    if inject:
        assert all(call[2] == 0.0 for call in detector.calls)
    else:
        assert all(call[3] == shift_mv for call in detector.calls)


def test_case_names():
    assert ipd.case_name(1, 0.0) == "early_on"
    assert ipd.case_name(1, 25.0) == "early_on_p25"
    assert ipd.case_name(0, -25.0) == "early_off_m25"


# Detector runs

def decided(record, side="v(xdut.outn)"):
    """Sampler outputs high in reset, one of them falling after the clock."""
    time = record["time"]
    record["v(xdut.outp)"] = np.full(time.size, VDD)
    record["v(xdut.outn)"] = np.full(time.size, VDD)
    record[side] = logic_wave(time, [], [460 * PS], VDD) if side else record["v(xdut.outn)"]
    return record


def test_detector_sample_reads_and_caches(monkeypatch):
    record = decided(stage_record(400 * PS, 418.3 * PS, 450 * PS))
    record["v(xdut.q)"] = np.full(record["time"].size, VDD)
    runs = []

    def simulate(deck, folder, name, **parameters):
        runs.append(parameters)
        return record

    monkeypatch.setattr(ipd, "simulate", simulate)
    detector = ipd.Detector("folder", VDD, "test")
    sample = detector.sample(1, 7, shift_mv=25.0)
    assert sample == (1, pytest.approx(18.3, abs=1e-3), pytest.approx(50.0, abs=1e-3))
    assert runs[0]["code"] == 7 and runs[0]["inject"] == 1 and runs[0]["refshift"] == "0.02500"
    assert detector.sample(1, 7, shift_mv=25.0) is sample
    assert len(runs) == 1


def test_detector_sample_refuses_an_undecided_early(monkeypatch):
    record = decided(stage_record(400 * PS, 418.3 * PS, 450 * PS), "v(xdut.outp)")
    record["v(xdut.q)"] = np.full(record["time"].size, VDD / 2)
    monkeypatch.setattr(ipd, "simulate", lambda *arguments, **parameters: record)
    with pytest.raises(SimulationError, match="EARLY"):
        ipd.Detector("folder", VDD, "test").sample(0, 3)


def test_fired_sees_either_output(monkeypatch):
    for side in ("v(xdut.outp)", "v(xdut.outn)"):
        ipd.fired(decided(stage_record(400 * PS, 418 * PS, 450 * PS), side), VDD, "run", 200 * PS)


def test_fired_refuses_a_sampler_that_never_decides(monkeypatch):
    record = decided(stage_record(400 * PS, 418 * PS, 450 * PS), None)
    record["v(xdut.q)"] = np.zeros(record["time"].size)
    monkeypatch.setattr(ipd, "simulate", lambda *arguments, **parameters: record)
    with pytest.raises(SimulationError, match="did not decide"):
        ipd.Detector("folder", VDD, "test").sample(1, 3)


def test_fired_refuses_a_missing_output():
    record = decided(stage_record(400 * PS, 418 * PS, 450 * PS))
    del record["v(xdut.outp)"]
    with pytest.raises(SimulationError, match="outp"):
        ipd.fired(record, VDD, "run", 200 * PS)


# Mux threshold shift

MUX_CELLS = ("Nrefpp OUTP REFP refpup VDD pmos_lvt nfin=8\n"
             "Nrefpn OUTP REFP refpdn VSS nmos_lvt nfin=8\n"
             "Nrefnp OUTN REFN refnup VDD pmos_lvt nfin=8\n"
             "Nrefnn OUTN REFN refndn VSS nmos_lvt nfin=8\n")


def test_shift_edge_devices_adds_the_shift(tmp_path):
    (tmp_path / "cells.spice").write_text(MUX_CELLS)
    ipd.shift_edge_devices(tmp_path)
    lines = (tmp_path / "cells.spice").read_text().splitlines()
    assert lines[0] == ".param refshift=0"
    assert lines[1] == "Nrefpp OUTP REFP refpup VDD pmos_lvt nfin=8"
    assert lines[2] == "Nrefpn OUTP REFP refpdn VSS nmos_lvt nfin=8 delvtrand={-refshift}"
    assert lines[3] == "Nrefnp OUTN REFN refnup VDD pmos_lvt nfin=8 delvtrand={-refshift}"
    assert lines[4] == "Nrefnn OUTN REFN refndn VSS nmos_lvt nfin=8"


def test_shift_edge_devices_follows_an_include(tmp_path):
    (tmp_path / "given.spice").write_text(MUX_CELLS)
    (tmp_path / "cells.spice").write_text(f'.include "{tmp_path / "given.spice"}"\n')
    ipd.shift_edge_devices(tmp_path)
    assert "Nrefpn OUTP REFP refpdn VSS nmos_lvt nfin=8 delvtrand={-refshift}" in \
        (tmp_path / "cells.spice").read_text()


def test_shift_edge_devices_refuses_cells_without_a_device(tmp_path):
    (tmp_path / "cells.spice").write_text(MUX_CELLS.replace("Nrefnp", "Nother"))
    with pytest.raises(SimulationError, match="Nrefnp"):
        ipd.shift_edge_devices(tmp_path)


# Sampler delay sweep

def test_sdly_figures_known_steps():
    steps = np.full(31, 1.25)
    steps[15], steps[20] = 1.10, 1.40
    delays = 44.0 + np.concatenate([[0.0], np.cumsum(steps)])
    figures = ipd.sdly_figures(delays)
    assert figures["sdly_lsb_min_ps"] == pytest.approx(1.10)
    assert figures["sdly_lsb_max_ps"] == pytest.approx(1.40)
    assert figures["sdly_lsb_mean_ps"] == pytest.approx((delays[-1] - 44.0) / 31)
    assert figures["sdly_monotonic"] == 1.0
    swapped = 44.0 + np.concatenate([[0.0], np.cumsum(steps[::-1])])
    assert ipd.sdly_figures(swapped)["sdly_lsb_max_ps"] == pytest.approx(1.40)
    assert ipd.sdly_figures(swapped)["sdly_lsb_min_ps"] == pytest.approx(1.10)


def test_sdly_figures_catch_a_step_back():
    delays = 44.0 + 1.25 * np.arange(32.0)
    delays[16] = delays[15] - 0.2
    assert ipd.sdly_figures(delays)["sdly_monotonic"] == 0.0


@pytest.mark.parametrize("delays", [44.0 + np.arange(31.0), np.array([44.0] * 31 + [np.nan])])
def test_sdly_figures_refuse_a_short_or_broken_sweep(delays):
    with pytest.raises(ipd.waveforms.MeasureError, match="32 codes"):
        ipd.sdly_figures(delays)


def test_code_delays_pair_each_refp_edge():
    time = np.arange(0.0, 2000 * PS, 0.5 * PS)
    refp = np.array([400.0, 900.0, 1400.0]) * PS
    clock = refp + np.array([44.0, 45.3, 46.5]) * PS
    record = {"time": time, "v(refp)": logic_wave(time, refp, refp + 250 * PS, VDD),
              "v(xdut.clk)": logic_wave(time, clock, clock + 250 * PS, VDD)}
    assert ipd.code_delays(record, VDD) == pytest.approx([44.0, 45.3, 46.5], abs=1e-3)


def test_code_delays_refuse_a_missing_clock():
    time = np.arange(0.0, 1000 * PS, 0.5 * PS)
    record = {"time": time, "v(refp)": logic_wave(time, [400 * PS], [650 * PS], VDD),
              "v(xdut.clk)": np.zeros(time.size)}
    with pytest.raises(SimulationError, match="code sweep"):
        ipd.code_delays(record, VDD)


def sweep_record(steps):
    time = np.arange(0.0, 17000 * PS, 0.5 * PS)
    refp = (400.0 + 500.0 * np.arange(32)) * PS
    clock = refp + (40.0 + np.concatenate([[0.0], np.cumsum(steps)])) * PS
    return {"time": time, "v(refp)": logic_wave(time, refp, refp + 250 * PS, VDD),
            "v(xdut.clk)": logic_wave(time, clock, clock + 250 * PS, VDD)}


def test_sdly_sweep_reads_the_code_steps(monkeypatch):
    steps = np.full(31, 1.05)
    steps[7] = 1.20
    monkeypatch.setattr(ipd, "simulate", lambda *arguments, **parameters: sweep_record(steps))
    figures = ipd.sdly_sweep("folder", VDD)
    assert figures["sdly_lsb_max_ps"] == pytest.approx(1.20, abs=1e-3)
    assert figures["sdly_lsb_min_ps"] == pytest.approx(1.05, abs=1e-3)
    assert figures["sdly_monotonic"] == 1.0


def test_sdly_sweep_refuses_a_short_sweep(monkeypatch):
    record = sweep_record(np.full(31, 1.05))
    record["v(refp)"][record["time"] > 15000 * PS] = 0.0
    monkeypatch.setattr(ipd, "simulate", lambda *arguments, **parameters: record)
    with pytest.raises(SimulationError, match="32 codes"):
        ipd.sdly_sweep("folder", VDD)


def test_cases_shift_the_mux_with_injection_on_only():
    assert sorted(shift for inject, shift in ipd.CASES if inject) == sorted(ipd.OFFSETS_MV)
    assert [shift for inject, shift in ipd.CASES if not inject] == [0.0]
    assert len({ipd.case_name(*case) for case in ipd.CASES}) == len(ipd.CASES)


# Lock points

@pytest.mark.parametrize("band, bits", [(21, (1, 0, 1, 0, 1)), (10, (0, 1, 0, 1, 0)), (16, (0, 0, 0, 0, 1))])
def test_point_params_put_the_band_lsb_on_bit0(band, bits):
    params = ipd.point_params(band, 0.3206, 15)
    assert tuple(params[f"bit{k}"] for k in range(5)) == bits
    assert params["control"] == "0.3206" and params["divide"] == 15


@pytest.mark.parametrize("band, control, divide", [(32, 0.32, 15), (-1, 0.32, 8), (True, 0.32, 8),
                                                   (5.0, 0.32, 8), (5, float("nan"), 8),
                                                   (5, 1.3, 8), (5, 0.32, 7), (5, 0.32, 16)])
def test_point_params_refuse_a_bad_point(band, control, divide):
    with pytest.raises(SimulationError):
        ipd.point_params(band, control, divide)


def test_lock_points_cover_every_corner_at_both_ratios():
    for corner in ("tt_25c", "ss_125c", "ff_m40c"):
        points = ipd.lock_points(corner)
        assert set(points) == set(ipd.DIVIDES)
        for band, control in points.values():
            ipd.point_params(band, control, 8)
    with pytest.raises(SimulationError, match="nokit"):
        ipd.lock_points("nokit_25c")


# Room in SDLY's range

def test_range_margins_known_answer():
    figures = {"n8_early_on_code": 27.0, "n8_early_on_delay_ps": 84.1}
    margins = ipd.range_margins("n8_early_on", figures, 49.5, 86.4)
    assert margins["n8_early_on_below_margin_ps"] == pytest.approx(34.6)
    assert margins["n8_early_on_above_margin_ps"] == pytest.approx(2.3)
    assert margins["n8_early_on_below_codes"] == 26
    assert margins["n8_early_on_above_codes"] == 4


def test_range_margins_of_a_missing_split_are_nan():
    figures = {"n8_early_on_code": float("nan"), "n8_early_on_delay_ps": float("nan")}
    margins = ipd.range_margins("n8_early_on", figures, 49.5, 86.4)
    assert all(np.isnan(value) for value in margins.values())


@pytest.mark.parametrize("low, high", [(86.4, 49.5), (float("nan"), 86.4)])
def test_range_margins_refuse_a_bad_range(low, high):
    figures = {"n8_early_on_code": 27.0, "n8_early_on_delay_ps": 84.1}
    with pytest.raises(SimulationError, match="range"):
        ipd.range_margins("n8_early_on", figures, low, high)


def margins(n15, n8):
    return {"n15_early_on_below_margin_ps": n15[0], "n15_early_on_above_margin_ps": n15[1],
            "n8_early_on_below_margin_ps": n8[0], "n8_early_on_above_margin_ps": n8[1]}


@pytest.mark.parametrize("n15, n8, worst", [((8.1, 34.7), (29.8, 3.2), 3.2),
                                            ((3.2, 34.7), (29.8, 8.1), 3.2),
                                            ((8.1, 34.7), (29.8, -1.5), -1.5)])
def test_worst_margin_in_either_order(n15, n8, worst):
    assert ipd.worst_margin(margins(n15, n8)) == pytest.approx(worst)


def test_worst_margin_of_a_missing_split_is_nan():
    assert np.isnan(ipd.worst_margin(margins((8.1, 34.7), (float("nan"), float("nan")))))
    with pytest.raises(KeyError):
        ipd.worst_margin({"n15_early_on_below_margin_ps": 8.1})


class PointDetector:
    """A detector at one lock point whose mux delay grows with the band."""

    made = []

    def __init__(self, folder, vdd, tag, point=None):
        self.point = point
        self.mux = 25.0 + point["bit4"] * 24.0
        PointDetector.made.append(self)

    def sample(self, inject, code, skew=0.0, shift_mv=0.0):
        mux = self.mux + 0.03 * shift_mv + skew
        clock = 50.0 + 1.2 * code
        return ipd.Sample(int(clock - mux < 33.0), mux, clock)


@pytest.mark.parametrize("divide, band, code", [(15, 10, 7), (8, 31, 27)])
def test_lock_split_at_a_lock_point(monkeypatch, divide, band, code):
    monkeypatch.setattr(ipd, "Detector", PointDetector)
    figures = ipd.lock_split("folder", VDD, divide, band, 0.32, [(1, 0.0)])
    point = PointDetector.made[-1].point
    assert point["divide"] == divide and point["control"] == "0.3200"
    assert figures[f"n{divide}_early_on_code"] == code
    mux = 25.0 + (band >> 4) * 24.0
    assert figures[f"n{divide}_early_on_delay_ps"] == pytest.approx(mux + 33.0, abs=0.1)
    assert figures[f"n{divide}_sdly_lo_ps"] == pytest.approx(50.0)
    assert figures[f"n{divide}_sdly_hi_ps"] == pytest.approx(50.0 + 1.2 * 31)
    assert figures[f"n{divide}_early_on_below_margin_ps"] == pytest.approx(mux + 33.0 - 50.0, abs=0.1)
    assert figures[f"n{divide}_early_on_above_codes"] == 31 - code


def test_lock_split_reads_a_split_beyond_the_range_as_nan(monkeypatch):
    class SlowDetector(PointDetector):
        def __init__(self, *arguments, **parameters):
            super().__init__(*arguments, **parameters)
            self.mux = 60.0

    monkeypatch.setattr(ipd, "Detector", SlowDetector)
    figures = ipd.lock_split("folder", VDD, 8, 31, 0.31, [(1, 0.0)])
    assert np.isnan(figures["n8_early_on_code"])
    assert np.isnan(figures["n8_early_on_above_margin_ps"])
    assert figures["n8_early_on_ok"] == 0.0


def stub_detector(monkeypatch, lock_split):
    """Replace the detector's simulations so that measure() runs on lock_split's rooms alone."""
    monkeypatch.setattr(ipd, "lock_split", lock_split)
    monkeypatch.setattr(ipd, "sdly_sweep", lambda folder, vdd: {})
    monkeypatch.setattr(ipd, "shift_edge_devices", lambda folder: None)
    monkeypatch.setattr(ipd.spice, "prepare", lambda folder, corner: folder)
    monkeypatch.setattr(ipd.spice, "workdir", lambda name, corner: "folder")
    monkeypatch.setattr(ipd, "slip_edge", lambda detector, sign: (17.0, 1))
    monkeypatch.setattr(ipd, "retime_check", lambda folder, vdd, point, period: {"retime_ok": 1.0})


def test_measure_runs_every_case_at_n15_and_injection_on_at_n8(monkeypatch):
    calls = []

    def lock_split(folder, vdd, divide, band, control, cases, fine):
        calls.append((divide, band, control, list(cases), fine))
        room = {15: (8.0, 30.0), 8: (25.0, 4.5)}[divide]
        return {f"n{divide}_early_on_below_margin_ps": room[0],
                f"n{divide}_early_on_above_margin_ps": room[1]}

    stub_detector(monkeypatch, lock_split)
    figures = ipd.measure("ss_125c")
    assert calls == [(15, 5, 0.3414, ipd.CASES, True), (8, 21, 0.3300, [(1, 0.0)], False)]
    assert figures["sdly_margin_ps"] == pytest.approx(4.5)
    assert figures["sdly_split_inside"] == 1.0
    assert figures["slip_ok"] == 1.0
    assert figures["retime_ok"] == 1.0


def test_coarse_figures_place_the_split_mid_step():
    found = (27, ipd.Sample(1, 51.1, 82.9), ipd.Sample(0, 51.1, 84.1))
    figures = ipd.coarse_figures("n8_early_on", found)
    assert figures["n8_early_on_code"] == 27
    assert figures["n8_early_on_delay_ps"] == pytest.approx(83.5)
    assert figures["n8_early_on_mux_ps"] == pytest.approx(51.1)
    assert "n8_early_on_ok" not in figures
    assert all(np.isnan(value) for value in ipd.coarse_figures("n8_early_on", None).values())


def test_early_split_without_the_fine_position_skips_the_knob():
    detector = FakeDetector2()
    figures = ipd.early_split(detector, 1, 0.0, fine=False)
    assert figures["x_code"] == np.ceil((18.3 + 33.0 - 44.0) / 1.25)
    assert all(call[3] == 0.0 for call in detector.calls)
    assert len(detector.calls) <= 7


def test_sdly_sweep_starts_at_the_finer_step(monkeypatch):
    steps = []

    def bench(deck, folder, name, minutes, tstep_max, **parameters):
        steps.append(tstep_max)
        raise SimulationError("run.sp: Timestep too small")

    monkeypatch.setattr(ipd.spice, "bench", bench)
    with pytest.raises(SimulationError, match="Timestep"):
        ipd.sdly_sweep("folder", VDD)
    assert steps == ["1p"]


def test_measure_flags_a_split_outside_the_range(monkeypatch):
    def lock_split(folder, vdd, divide, band, control, cases, fine):
        room = {15: (8.0, 30.0), 8: (float("nan"), float("nan"))}[divide]
        return {f"n{divide}_early_on_below_margin_ps": room[0],
                f"n{divide}_early_on_above_margin_ps": room[1]}

    stub_detector(monkeypatch, lock_split)
    figures = ipd.measure("tt_25c")
    assert np.isnan(figures["sdly_margin_ps"])
    assert figures["sdly_split_inside"] == 0.0


# Retimed EARLY and SLIP

REF = 3200 * PS


def level_wave(time, start, changes):
    """A logic level that starts at start (0 or 1) and flips at each change, crossing half swing there."""
    corners_time, corners_value, level = [time[0]], [start * VDD], start
    for change in changes:
        corners_time += [change - 5 * PS, change + 5 * PS]
        corners_value += [level * VDD, (1 - level) * VDD]
        level = 1 - level
    corners_time.append(time[-1])
    corners_value.append(level * VDD)
    return np.interp(time, corners_time, corners_value)


def retime_record(early_at=(None, 1700), slip_at=(None, 1710), early_start=1, slip_start=0,
                  refd_lag=90, width=1600):
    """Two REF cycles from 300 ps: REFP, REFD refd_lag ps later and width ps wide, and EARLY and
    SLIP flipping at the given times (ps after each cycle's REFP edge, None for no change)."""
    time = np.arange(0.0, 5600 * PS, 0.5 * PS)
    edges = 300 * PS + REF * np.arange(2)
    record = {"time": time,
              "refp": logic_wave(time, edges, edges + REF / 2, VDD),
              "refd": logic_wave(time, edges + refd_lag * PS, edges + (refd_lag + width) * PS, VDD)}
    for name, moments, start in (("early", early_at, early_start), ("slip", slip_at, slip_start)):
        changes = [edge + moment * PS for edge, moment in zip(edges, moments) if moment is not None]
        record[name] = level_wave(time, start, changes)
    return record


def retime(record):
    return ipd.retime_figures(record["time"], record["refp"], record["refd"], record["early"],
                              record["slip"], VDD, REF)


def test_retime_figures_of_a_clean_record():
    figures = retime(retime_record())
    assert figures["retime_early_code0"] == 1 and figures["retime_early_code31"] == 0
    assert figures["retime_slip_aligned"] == 0 and figures["retime_slip_late"] == 1
    assert figures["retime_early_settle_ps"] == pytest.approx(10.0, abs=0.01)
    assert figures["retime_slip_settle_ps"] == pytest.approx(20.0, abs=0.01)
    assert figures["retime_settle_min_ps"] == pytest.approx(10.0, abs=0.01)
    assert figures["retime_ok"] == 1


def test_retime_figures_time_a_change_in_each_cycle():
    figures = retime(retime_record(early_at=(1750, 1700), early_start=0))
    assert figures["retime_early_settle_ps"] == pytest.approx(60.0, abs=0.01)
    assert figures["retime_settle_min_ps"] == pytest.approx(10.0, abs=0.01)
    assert figures["retime_ok"] == 1


@pytest.mark.parametrize("early_at, slip_at", [((None, 150), (None, 1710)),
                                               ((None, 1700), (None, 140))])
def test_retime_figures_catch_a_change_before_refd_falls(early_at, slip_at):
    figures = retime(retime_record(early_at=early_at, slip_at=slip_at))
    assert figures["retime_settle_min_ps"] < -1000
    assert figures["retime_ok"] == 0


def test_retime_figures_catch_a_change_too_late():
    figures = retime(retime_record(early_start=0, early_at=(1690 + 900, 1700)))
    assert figures["retime_early_settle_ps"] == pytest.approx(900.0, abs=0.01)
    assert figures["retime_ok"] == 0


def test_retime_figures_catch_an_inverted_early():
    figures = retime(retime_record(early_start=0, early_at=(None, 1700)))
    assert figures["retime_early_code0"] == 0 and figures["retime_early_code31"] == 1
    assert figures["retime_ok"] == 0


def test_retime_figures_catch_an_inverted_slip():
    figures = retime(retime_record(slip_start=1))
    assert figures["retime_slip_aligned"] == 1 and figures["retime_slip_late"] == 0
    assert figures["retime_ok"] == 0


def test_retime_figures_refuse_two_changes_in_a_cycle():
    record = retime_record()
    time = record["time"]
    edge = 300 * PS + REF
    record["early"] = logic_wave(time, [edge + 1900 * PS], [edge + 1700 * PS], VDD)
    with pytest.raises(SimulationError, match="EARLY changes 2 times"):
        retime(record)


def test_retime_figures_refuse_an_output_that_never_changes():
    record = retime_record()
    record["slip"] = np.zeros(record["time"].size)
    with pytest.raises(SimulationError, match="SLIP changes 0 times"):
        retime(record)


def test_retime_figures_refuse_a_missing_refd_pulse():
    record = retime_record()
    record["refd"] = np.where(record["time"] > 2000 * PS, 0.0, record["refd"])
    with pytest.raises(SimulationError, match="REFD rises 1"):
        retime(record)


def test_retime_figures_refuse_a_garbled_output():
    record = retime_record()
    record["early"] = record["early"][:-5]
    with pytest.raises(SimulationError, match="EARLY"):
        retime(record)


def test_retime_figures_refuse_an_undecided_level():
    record = retime_record()
    record["early"] = np.where(record["time"] > 5500 * PS, 0.4 * VDD, record["early"])
    with pytest.raises(SimulationError, match="EARLY at the end"):
        retime(record)


def test_retime_check_reads_the_ports(monkeypatch):
    record = retime_record()
    vectors = {"time": record["time"], "v(refp)": record["refp"], "v(refd)": record["refd"],
               "v(early)": record["early"], "v(slip)": record["slip"]}
    runs = []

    def simulate(deck, folder, name, **parameters):
        runs.append((deck, parameters))
        return vectors

    monkeypatch.setattr(ipd, "simulate", simulate)
    figures = ipd.retime_check("folder", VDD, {"divide": 15}, REF)
    assert figures["retime_ok"] == 1
    assert runs[0][0] == "ipd_retime.sp"
    assert runs[0][1]["first"] == 0 and runs[0][1]["second"] == 31


def test_retime_check_refuses_a_missing_port(monkeypatch):
    record = retime_record()
    vectors = {"time": record["time"], "v(refp)": record["refp"], "v(refd)": record["refd"],
               "v(early)": record["early"]}
    monkeypatch.setattr(ipd, "simulate", lambda *arguments, **parameters: vectors)
    with pytest.raises(SimulationError, match="slip"):
        ipd.retime_check("folder", VDD, {"divide": 15}, REF)
