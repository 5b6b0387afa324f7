"""Bench schedule tests"""

import importlib
import importlib.util

import run


def test_benches_start_longest_first():
    assert run.longest_first({"pfd": 1, "ring": 6, "cp": 5}) == ["ring", "cp", "pfd"]
    assert run.longest_first({"ring": 6, "pfd": 1, "cp": 5}) == ["ring", "cp", "pfd"]
    assert run.longest_first(run.BLOCK_MINUTES)[0] == "ring"


def test_every_block_bench_exists():
    for minutes in (run.MODEL_MINUTES, run.BLOCK_MINUTES, run.CHECK_MINUTES):
        for name in minutes:
            assert importlib.util.find_spec(name) is not None, name


def test_blocks_run_what_the_model_reads_but_the_detector():
    assert set(run.MODEL_MINUTES) - set(run.BLOCK_MINUTES) == {"ipd"}
    assert run.BLOCK_MINUTES["ring"] > run.MODEL_MINUTES["ring"]


def test_named_keeps_row_figures_and_prefixes_the_rest():
    assert run.named("ring", "fmax_ghz") == "fmax_ghz"
    assert run.named("prescale", "count_error_worst") == "prescale_count_error_worst"
    assert run.named("noise", "noise_ring_ps") == "noise_ring_ps"


def test_cpu_report_sums_each_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    runs = [(str(tmp_path / "cp-match"), "cp_match", 5.0, 6.0), (str(tmp_path / "cp-pulse"), "cp_pulse", 7.0, 7.0),
            (str(tmp_path / "ring-tune"), "sweep01", 20.0, 21.0)]
    run.cpu_report("tt_25c", runs, tmp_path / "cpu.csv")
    lines = (tmp_path / "cpu.csv").read_text().splitlines()
    assert lines[0] == "folder,deck,cpu_s,wall_s,runs"
    assert lines[1] == "ring-tune,sweep#,20.0,21.0,1"
    printed = capsys.readouterr().err
    assert "# cpu ring: 20 s in 1 ngspice runs" in printed
    assert "# cpu cp: 12 s in 2 ngspice runs" in printed
    assert "# cpu all: 32 s" in printed


def test_every_block_entry_exists():
    for minutes, entries in ((run.MODEL_MINUTES, run.BLOCK_ENTRY), (run.BLOCK_MINUTES, run.BLOCK_ENTRY),
                             (run.CHECK_MINUTES, run.CHECK_ENTRY)):
        for name in minutes:
            module = importlib.import_module(name)
            assert callable(getattr(module, entries.get(name, "measure"))), name
        assert set(entries) <= set(minutes)


def test_the_ring_part_can_leave_out_its_held_droop():
    import inspect

    import ring

    assert inspect.signature(ring.model_figures).parameters["droop"].default is True


def test_gather_refuses_a_figure_from_two_benches():
    from concurrent.futures import Future

    import pytest
    import spice

    first, second = Future(), Future()
    first.set_result({"cp_icp_up_ua": 10.0})
    second.set_result({"cp_icp_up_ua": 11.0})
    collected = {}
    run.gather([first], collected)
    assert collected == {"cp_icp_up_ua": 10.0}
    with pytest.raises(spice.SimulationError, match="two benches"):
        run.gather([second], collected)


def test_noise_runs_start_on_the_band_table(monkeypatch):
    from concurrent.futures import Future

    seen = {}
    fake = type("Noise", (), {"transistor_runs": staticmethod(lambda corner, figures: seen.update(figures) or "runs")})
    monkeypatch.setattr(run.importlib, "import_module", lambda name: fake)
    table, ring_job = Future(), Future()
    table.set_result({"ring_band05_lo_ghz": 4.1})
    assert run.noise_runs("tt_25c", table, ring_job) == "runs"
    assert seen == {"ring_band05_lo_ghz": 4.1}


def test_noise_runs_fail_when_the_ring_part_ends_without_a_table():
    from concurrent.futures import Future

    import pytest
    import spice

    table, ring_job = Future(), Future()
    ring_job.set_result({"ring_fmax_ghz": 9.0})
    with pytest.raises(spice.SimulationError, match="without a band table"):
        run.noise_runs("tt_25c", table, ring_job)
    failed = Future()
    failed.set_exception(spice.SimulationError("band table: out of order"))
    with pytest.raises(spice.SimulationError, match="out of order"):
        run.noise_runs("tt_25c", Future(), failed)
