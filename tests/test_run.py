"""Block bench schedule tests"""

import importlib
import importlib.util

import run


def test_block_benches_start_longest_first():
    minutes = [run.BLOCK_MINUTES[name] for name in run.BLOCK_BENCHES]
    assert minutes == sorted(minutes, reverse=True)
    assert run.BLOCK_BENCHES[0] == max(run.BLOCK_MINUTES, key=run.BLOCK_MINUTES.get)


def test_every_block_bench_runs_once_and_exists():
    assert sorted(run.BLOCK_BENCHES) == sorted(set(run.BLOCK_MINUTES))
    for name in run.BLOCK_BENCHES:
        assert importlib.util.find_spec(name) is not None, name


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
    for name in run.BLOCK_BENCHES:
        module = importlib.import_module(name)
        assert callable(getattr(module, run.BLOCK_ENTRY.get(name, "measure"))), name
    assert set(run.BLOCK_ENTRY) <= set(run.BLOCK_BENCHES)


def test_check_benches_exist_apart_from_the_model_inputs():
    assert not set(run.CHECK_MINUTES) & set(run.BLOCK_MINUTES)
    for name in run.CHECK_MINUTES:
        assert callable(getattr(importlib.import_module(name), "measure")), name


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
