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
    # The record's stage 0 leaves its latched levels a quarter ring period before its first rise
    assert figures["first_edge_after_force_ps"] == pytest.approx(300 - 62.5, abs=2)
    assert figures["latched_split_mv"] == pytest.approx(0.0)
    assert figures["ring_ghz_after_release"] == pytest.approx(4.0, rel=1e-3)
    assert figures["cycles_after_release"] == pytest.approx(12 * NS * RING, abs=1)
    assert figures["sel_closed"] == 1.0
    assert figures["bias_drift_pct"] == pytest.approx(0.0)


@pytest.mark.parametrize("first_edge", [200 * PS, 700 * PS])
def test_startup_figures_time_the_first_edge(first_edge):
    figures = startup.startup_figures(startup_record(first_edge=first_edge), VDD, FREF)
    assert figures["first_edge_after_force_ps"] == pytest.approx(first_edge / PS - 62.5, abs=2)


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


@pytest.mark.parametrize("kick, latched", [(0.09, 1.0), (0.2, 0.0)])
def test_startup_figures_take_a_ref_kick_as_latched(kick, latched):
    record = startup_record()
    bump = np.where(np.abs(record["time"] - 4 * NS) < 20 * PS, kick, 0.0)
    record["v(p0)"] = record["v(p0)"] + bump
    figures = startup.startup_figures(record, VDD, FREF)
    assert figures["latched_before_force"] == latched
    assert figures["latched_split_mv"] == pytest.approx(kick * 1e3, abs=0.1)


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


# Power-up

def powerup_record(stop=5 * NS, sel_peak=0.05, sel_at=0.4 * NS, selb_dip=None, ring_from=1.5 * NS,
                   ring=RING, injen_at=None):
    """A ring that starts from power-up with SEL held low and SELB high once the supply is up."""
    time = np.arange(0.0, stop, 2 * PS)
    ramp = np.clip(time / startup.POWER_UP_RAMP, 0.0, 1.0) * VDD
    record = {"time": time, "v(vbn)": np.full(time.size, 0.3),
              "v(force)": np.zeros(time.size),
              "v(injen)": (logic_wave(time, [injen_at], [], VDD) if injen_at else np.zeros(time.size))}
    record["v(sel)"] = np.where(np.abs(time - sel_at) < 50 * PS, sel_peak, 0.0)
    record["v(selb)"] = ramp.copy()
    if selb_dip is not None:
        record["v(selb)"] = np.where(np.abs(time - selb_dip) < 20 * PS, 0.0, ramp)
    for stage in range(4):
        level = VDD if stage % 2 else 0.0
        if ring is None:
            record[f"v(p{stage})"] = np.full(time.size, level)
            record[f"v(n{stage})"] = np.full(time.size, VDD - level)
            continue
        rises = ring_from + stage / (4 * ring) + np.arange(0, stop, 1 / ring)
        wave = logic_wave(time, rises, rises + 0.5 / ring, VDD)
        held = time < ring_from
        record[f"v(p{stage})"] = np.where(held, level, wave)
        record[f"v(n{stage})"] = np.where(held, VDD - level, VDD - wave)
    return record


def test_powerup_figures_of_a_clean_start():
    figures = startup.powerup_figures(powerup_record(), VDD)
    assert figures["ok"] == 1.0 and figures["sel_closed"] == 1.0
    assert figures["sel_ramp_peak_mv"] == pytest.approx(50, abs=0.1)
    assert figures["sel_ramp_peak_ps"] == pytest.approx(350, abs=3)
    assert figures["sel_peak_mv"] == pytest.approx(0.0, abs=0.1)
    assert figures["selb_low_mv"] == pytest.approx(700, abs=0.1)
    assert figures["ring_ghz"] == pytest.approx(RING / 1e9, rel=1e-3)
    assert figures["min_stage_swing_pct"] == pytest.approx(200, abs=1)


def test_powerup_figures_report_but_do_not_judge_the_ramp():
    figures = startup.powerup_figures(powerup_record(sel_peak=0.3), VDD)
    assert figures["sel_closed"] == 1.0
    assert figures["sel_ramp_peak_mv"] == pytest.approx(300, abs=0.1)


@pytest.mark.parametrize("ring", [2.0e9, 6.0e9])
def test_powerup_figures_time_the_ring(ring):
    figures = startup.powerup_figures(powerup_record(ring=ring), VDD)
    assert figures["ring_ghz"] == pytest.approx(ring / 1e9, rel=1e-3)


def test_powerup_figures_catch_sel_opening():
    figures = startup.powerup_figures(powerup_record(sel_peak=0.6, sel_at=3 * NS), VDD)
    assert figures["ok"] == 0.0 and figures["sel_closed"] == 0.0
    assert figures["sel_peak_mv"] == pytest.approx(600, abs=0.1)


def test_powerup_figures_catch_selb_falling_after_the_ramp():
    figures = startup.powerup_figures(powerup_record(selb_dip=3 * NS), VDD)
    assert figures["sel_closed"] == 0.0 and figures["selb_low_mv"] == pytest.approx(0.0, abs=0.1)


def test_powerup_figures_ignore_selb_during_the_ramp():
    assert startup.powerup_figures(powerup_record(selb_dip=0.3 * NS), VDD)["sel_closed"] == 1.0


def test_powerup_figures_catch_a_ring_that_never_runs():
    figures = startup.powerup_figures(powerup_record(ring=None), VDD)
    assert figures["ok"] == 0.0 and figures["ring_ghz"] == 0.0


def test_powerup_figures_catch_a_ring_that_starts_too_late():
    figures = startup.powerup_figures(powerup_record(ring_from=4.5 * NS), VDD)
    assert figures["ok"] == 0.0


def test_powerup_figures_refuse_inj_en_raised():
    with pytest.raises(measure.MeasureError, match="injen"):
        startup.powerup_figures(powerup_record(injen_at=2 * NS), VDD)


def test_powerup_figures_refuse_a_short_record():
    with pytest.raises(measure.MeasureError, match="too short"):
        startup.powerup_figures(powerup_record(stop=2.5 * NS), VDD)


def test_powerup_figures_refuse_a_missing_net():
    record = powerup_record()
    del record["v(selb)"]
    with pytest.raises(measure.MeasureError, match="selb"):
        startup.powerup_figures(record, VDD)


def test_powerup_runs_cover_the_slowest_and_fastest_band_at_both_window_ends():
    assert set(startup.POWER_UP_POINTS) == {("11111", 0.20), ("11111", 0.45), ("00000", 0.20),
                                            ("00000", 0.45)}
    assert startup.band_params("10010") == {"bit4": "1", "bit3": "0", "bit2": "0", "bit1": "1",
                                            "bit0": "0"}


def test_latched_runs_take_the_weakest_and_strongest_corner_of_the_window():
    assert startup.LATCHED_POINTS == [("11111", 0.20), ("00000", 0.45)]


@pytest.mark.parametrize("control, name", [(0.20, "11111_200mv"), (0.45, "11111_450mv"),
                                           (0.325, "11111_325mv")])
def test_point_names_carry_vctrl_in_millivolts(control, name):
    assert startup.point_name("11111", control) == name


def passing_figures():
    figures = {f"powerup_{startup.point_name(*point)}_ok": 1.0 for point in startup.POWER_UP_POINTS}
    for point in startup.LATCHED_POINTS:
        figures[f"latched_{startup.point_name(*point)}_startup_ok"] = 1.0
        figures[f"latched_{startup.point_name(*point)}_latched_before_force"] = 1.0
    return figures


def test_summary_passes_when_every_point_passes():
    assert startup.summary(passing_figures()) == {"powerup_ok": 1.0, "startup_ok": 1.0,
                                                  "latched_before_force": 1.0}


@pytest.mark.parametrize("point", startup.POWER_UP_POINTS)
def test_summary_fails_on_any_power_up_point(point):
    figures = passing_figures()
    figures[f"powerup_{startup.point_name(*point)}_ok"] = 0.0
    found = startup.summary(figures)
    assert found["powerup_ok"] == 0.0 and found["startup_ok"] == 1.0


@pytest.mark.parametrize("point", startup.LATCHED_POINTS)
def test_summary_fails_on_either_latched_point(point):
    for key in ("startup_ok", "latched_before_force"):
        figures = passing_figures()
        figures[f"latched_{startup.point_name(*point)}_{key}"] = 0.0
        found = startup.summary(figures)
        assert found[key] == 0.0 and found["powerup_ok"] == 1.0


def test_summary_refuses_a_missing_point():
    figures = passing_figures()
    del figures["powerup_11111_200mv_ok"]
    with pytest.raises(KeyError):
        startup.summary(figures)


def test_folder_cpu_adds_only_the_runs_of_its_own_folder():
    runs = [("/runs/tt/startup", "powerup_11111_200mv", 30.0, 31.0),
            ("/runs/tt/ipd-detector", "slip_slip_1", 5.0, 5.0),
            ("/runs/tt/startup/", "latched_11111_200mv", 100.0, 104.0)]
    assert startup.folder_cpu(runs, "/runs/tt/startup") == pytest.approx(130.0)
    assert startup.folder_cpu(list(reversed(runs)), "/runs/tt/startup") == pytest.approx(130.0)
    assert startup.folder_cpu(runs, "/runs/tt/prescale") == 0.0
