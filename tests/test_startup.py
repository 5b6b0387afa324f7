"""Start-up figure tests"""

import numpy as np
import pytest

import measure
import startup
from test_blocks import logic_wave

PS = 1e-12
NS = 1e-9
VDD = 0.7
FREF = 312.5e6
RING = 4.0e9


def startup_record(force_at=6 * NS, release_at=40 * NS, stop=52 * NS, first_edge=300 * PS,
                   stays_latched=False, dead_stage=None, sel_stuck=False, drift=0.0):
    """A latched ring that FORCE starts; it runs at 4 GHz from the first edge onwards."""
    time = np.arange(0.0, stop, 2 * PS)
    record = {"time": time}
    record["v(force)"] = logic_wave(time, [force_at], [release_at], VDD)
    closes = [stop + NS] if sel_stuck else [release_at + 200 * PS]
    record["v(sel)"] = logic_wave(time, [force_at + 50 * PS], closes, VDD)
    record["v(vbn)"] = np.where(time < force_at, 0.30 * (1 + drift), 0.30)

    # Run every stage a quarter period after the one before it, or hold them all latched
    start = force_at + first_edge
    for stage in range(4):
        level = VDD if stage % 2 else 0.0
        if stays_latched or stage == dead_stage:
            record[f"v(p{stage})"] = np.full(time.size, level)
            record[f"v(n{stage})"] = np.full(time.size, level)
            continue
        rises = start + stage / (4 * RING) + np.arange(0, stop - start, 1 / RING)
        wave = logic_wave(time, rises, rises + 0.5 / RING, VDD)
        held = time < start + stage / (4 * RING) - 0.25 / RING
        record[f"v(p{stage})"] = np.where(held, level, wave)
        record[f"v(n{stage})"] = np.where(held, level, VDD - wave)
    return record


def test_startup_figures_of_a_clean_start():
    figures = startup.startup_figures(startup_record(), VDD, FREF)
    assert figures["startup_ok"] == 1.0
    assert figures["latched_before_force"] == 1.0
    assert figures["first_edge_after_force_ps"] == pytest.approx(300, abs=1)
    assert figures["ring_ghz_after_release"] == pytest.approx(4.0, rel=1e-3)
    assert figures["cycles_after_release"] == pytest.approx(12 * NS * RING, abs=1)
    assert figures["sel_closed"] == 1.0
    assert figures["bias_drift_pct"] == pytest.approx(0.0)


@pytest.mark.parametrize("first_edge", [200 * PS, 700 * PS])
def test_startup_figures_time_the_first_edge(first_edge):
    figures = startup.startup_figures(startup_record(first_edge=first_edge), VDD, FREF)
    assert figures["first_edge_after_force_ps"] == pytest.approx(first_edge / PS, abs=1)


@pytest.mark.parametrize("stage", [0, 3])
def test_startup_figures_catch_a_latched_stage(stage):
    record = startup_record(dead_stage=stage)
    if stage == 0:
        with pytest.raises(measure.MeasureError, match="no edge after FORCE"):
            startup.startup_figures(record, VDD, FREF)
    else:
        figures = startup.startup_figures(record, VDD, FREF)
        assert figures["startup_ok"] == 0.0
        assert figures["min_stage_swing_pct"] == pytest.approx(0.0)


def test_startup_figures_catch_sel_left_open():
    figures = startup.startup_figures(startup_record(sel_stuck=True), VDD, FREF)
    assert figures["startup_ok"] == 0.0 and figures["sel_closed"] == 0.0


def test_startup_figures_report_a_ring_running_before_force():
    record = startup_record(force_at=6 * NS, first_edge=-3 * NS)
    figures = startup.startup_figures(record, VDD, FREF)
    assert figures["latched_before_force"] == 0.0
    assert figures["startup_ok"] == 1.0


def test_startup_figures_report_bias_drift():
    figures = startup.startup_figures(startup_record(drift=0.05), VDD, FREF)
    assert figures["bias_drift_pct"] == pytest.approx(5.0)


def test_startup_figures_refuse_a_short_record():
    with pytest.raises(measure.MeasureError, match="two REF cycles"):
        startup.startup_figures(startup_record(stop=44 * NS), VDD, FREF)


def test_startup_figures_refuse_a_missing_force():
    record = startup_record()
    record["v(force)"] = np.zeros(record["time"].size)
    with pytest.raises(measure.MeasureError):
        startup.startup_figures(record, VDD, FREF)


def test_startup_figures_refuse_a_missing_net():
    record = startup_record()
    del record["v(n2)"]
    with pytest.raises(measure.MeasureError, match="v\\(n2\\)"):
        startup.startup_figures(record, VDD, FREF)


def test_startup_figures_of_the_short_run():
    period = 1 / FREF
    release = 6 * NS + startup.SHORT["hold_cycles"] * period
    stop = release + startup.SHORT["after_cycles"] * period
    figures = startup.startup_figures(startup_record(release_at=release, stop=stop), VDD, FREF)
    assert figures["startup_ok"] == 1.0
    assert figures["ring_ghz_after_release"] == pytest.approx(4.0, rel=1e-3)


def test_startup_full_run_holds_force_for_n_plus_two():
    assert startup.FULL["hold_cycles"] == 15 + 2
    assert startup.SHORT["hold_cycles"] < startup.FULL["hold_cycles"]
