"""Divider count and power tests"""

import numpy as np
import pytest

import divider
import measure
from spice import SimulationError
from test_blocks import logic_wave

PS = 1e-12
T = 1 / 4.6875e9
VDD = 0.7


def divider_record(divisor=8, cycles=28, skip=None, current=-40e-6, silent=False):
    """P2 at T, and MOUT high for one cycle every divisor cycles (one interval longer at skip)."""
    time = np.arange(0.0, cycles * T, 0.5 * PS)
    clock = T / 4 + T * np.arange(cycles - 1)
    starts, position = [], 1
    while position + 1 < cycles - 1:
        starts.append(position)
        position += divisor + (1 if len(starts) == skip else 0)
    rises = clock[starts] + 25 * PS
    mout = np.zeros(time.size) if silent else logic_wave(time, rises, rises + T, VDD)
    return {"time": time, "v(p2)": logic_wave(time, clock, clock + T / 2, VDD), "v(mout)": mout,
            "i(vdut)": np.full(time.size, current)}


# Code bits

@pytest.mark.parametrize("code, bits", [(0, (0, 0, 0)), (4, (1, 0, 0)), (1, (0, 0, 1)),
                                        (6, (1, 1, 0)), (7, (1, 1, 1))])
def test_code_bits_msb_first(code, bits):
    assert tuple(divider.code_bits(code).values()) == bits
    assert list(divider.code_bits(code)) == ["nsel2", "nsel1", "nsel0"]


@pytest.mark.parametrize("code", [8, -1, 2.5, True, "7", None])
def test_code_bits_refuse_a_bad_code(code):
    with pytest.raises(SimulationError, match="code"):
        divider.code_bits(code)


# Count rule

def test_counts_right_on_an_exact_division():
    clock = T * np.arange(40)
    assert divider.counts_right(T * np.array([0.5, 8.5, 16.5]), clock, T, 8)


@pytest.mark.parametrize("edges", [[0.5, 9.5, 17.5], [0.5, 8.5, 17.5]])
def test_counts_right_catches_one_long_interval(edges):
    assert not divider.counts_right(T * np.array(edges), T * np.arange(40), T, 8)


def test_counts_right_catches_a_drifting_span():
    edges = T * np.array([0.5, 8.56, 16.5])
    assert not divider.counts_right(edges, T * np.arange(40), T, 8)


def test_counts_right_needs_two_intervals():
    assert not divider.counts_right(T * np.array([0.5, 8.5]), T * np.arange(40), T, 8)


# Count record

@pytest.mark.parametrize("divisor", [8, 15])
def test_count_figures_of_a_clean_record(divisor):
    right, counts, power = divider.count_figures(divider_record(divisor, 4 * divisor), VDD, T,
                                                 divisor)
    assert right
    assert counts == [divisor] * (len(counts)) and len(counts) >= 2
    assert power == pytest.approx(VDD * 40e-6, rel=1e-6)


@pytest.mark.parametrize("skip", [1, 2])
def test_count_figures_catch_a_swallowed_cycle(skip):
    right, counts, _ = divider.count_figures(divider_record(skip=skip), VDD, T, 8)
    assert not right
    assert counts[skip - 1] == 9


def test_count_figures_check_the_divisor():
    right, _, _ = divider.count_figures(divider_record(8), VDD, T, 9)
    assert not right


def test_count_figures_read_a_silent_output_as_a_miscount():
    right, counts, power = divider.count_figures(divider_record(silent=True), VDD, T, 8)
    assert not right and counts == [] and np.isnan(power)


def test_count_figures_refuse_a_dead_clock():
    record = divider_record()
    record["v(p2)"] = np.zeros(record["time"].size)
    with pytest.raises(measure.MeasureError, match="no rise edge"):
        divider.count_figures(record, VDD, T, 8)


def test_count_figures_refuse_a_missing_vector():
    record = divider_record()
    del record["i(vdut)"]
    with pytest.raises(measure.MeasureError, match=r"i\(vdut\)"):
        divider.count_figures(record, VDD, T, 8)


# Speed sweep against the ring's fmax

def test_speed_figures_keep_the_last_step_before_a_miscount():
    ring_hz = 10.2e9
    passed = [(step * ring_hz, step < 1.3) for step in divider.SPEED_STEPS]
    figures = divider.speed_figures(ring_hz, passed)
    assert figures["div_fmax_ghz"] == pytest.approx(1.25 * 10.2)
    assert figures["div_ring_fmax_ghz"] == pytest.approx(10.2)
    assert figures["div_speed_ratio"] == pytest.approx(1.25)
    assert figures["div_speed_ok"] == 1.0


@pytest.mark.parametrize("passes", [(True, True, False, True, True), (True, False, True, True, True)])
def test_speed_figures_stop_at_the_first_miscount(passes):
    ring_hz = 8.37e9
    passed = list(zip((step * ring_hz for step in divider.SPEED_STEPS), passes))
    figures = divider.speed_figures(ring_hz, passed)
    last = divider.SPEED_STEPS[passes.index(False) - 1]
    assert figures["div_speed_ratio"] == pytest.approx(last)
    assert figures["div_speed_ok"] == 0.0


def test_speed_figures_of_a_divider_that_fails_at_once():
    figures = divider.speed_figures(6.5e9, [(6.5e9, False)])
    assert figures["div_fmax_ghz"] == 0.0 and figures["div_speed_ok"] == 0.0


@pytest.mark.parametrize("ring_hz, passed", [(0.0, [(1e9, True)]), (float("nan"), [(1e9, True)]),
                                             (8e9, [])])
def test_speed_figures_refuse_a_missing_input(ring_hz, passed):
    with pytest.raises(SimulationError):
        divider.speed_figures(ring_hz, passed)


def test_ring_fmax_from_the_saved_table(tmp_path, monkeypatch):
    import ring

    table = [(4e9 - 50e6 * band, 6e9 - 80e6 * band, 10.2e9 - 90e6 * band) for band in range(32)]
    ring.write_bands(tmp_path / "ring_bands.csv", table, set())
    monkeypatch.setattr(ring, "saved_tables", lambda corner: [tmp_path / "ring_bands.csv"])
    fmax, source = divider.ring_fmax("ff_m40c")
    assert fmax == pytest.approx(10.2e9, rel=1e-4)
    assert source == tmp_path / "ring_bands.csv"


def test_full_fails_without_a_ring_run(tmp_path, monkeypatch):
    import ring

    monkeypatch.setattr(ring, "saved_tables", lambda corner: [tmp_path / "none.csv"])
    monkeypatch.setattr(divider, "counts", lambda *arguments: pytest.fail("ran before the check"))
    with pytest.raises(SimulationError, match="no ring bench run at ff_m40c"):
        divider.full("ff_m40c")


# Slow band

def band_record(width=1.0, offset=0.0):
    """The N = 8 record with N2 as P2's complement moved down by offset, and MOUT width periods wide."""
    record = divider_record(8, 28)
    time = record["time"]
    rises = measure.crossings(time, record["v(mout)"], VDD / 2, "rise")
    record["v(mout)"] = logic_wave(time, rises, rises + width * T, VDD)
    record["v(n2)"] = VDD - record["v(p2)"] - offset
    return record


def test_crossing_levels_of_a_complementary_pair():
    record = band_record(offset=0.14)
    levels = divider.crossing_levels(record["time"], record["v(p2)"], record["v(n2)"])
    assert levels.size >= 40
    assert levels == pytest.approx(np.full(levels.size, (VDD - 0.14) / 2), abs=1e-6)


def test_crossing_levels_refuse_a_pair_that_never_crosses():
    time = np.linspace(0.0, 1e-9, 100)
    with pytest.raises(measure.MeasureError, match="never cross"):
        divider.crossing_levels(time, np.full(100, 0.6), np.full(100, 0.1))


def test_band_figures_of_a_full_period_pulse():
    figures, counts = divider.band_figures(band_record(), VDD, T)
    assert counts == [8, 8, 8]
    assert figures["div_band_mout_periods"] == pytest.approx(1.0, abs=1e-3)
    assert figures["div_band_crossing_v"] == pytest.approx(VDD / 2, abs=1e-6)
    assert figures["div_band_count_ok"] == 1.0 and figures["div_band_ok"] == 1.0


def test_band_figures_fail_a_narrow_pulse_that_counts_right():
    figures, _ = divider.band_figures(band_record(width=0.1, offset=0.14), VDD, T)
    assert figures["div_band_count_ok"] == 1.0
    assert figures["div_band_mout_periods"] == pytest.approx(0.1, abs=1e-3)
    assert figures["div_band_crossing_v"] == pytest.approx(0.28, abs=1e-6)
    assert figures["div_band_ok"] == 0.0


def test_band_figures_fail_a_silent_output():
    record = band_record()
    record["v(mout)"] = np.zeros(record["time"].size)
    figures, counts = divider.band_figures(record, VDD, T)
    assert counts == [] and figures["div_band_ok"] == 0.0
