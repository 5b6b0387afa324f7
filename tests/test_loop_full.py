"""Loop-full argument tests"""

import pytest

import lock
import loop


def test_ratio_defaults_to_fifteen():
    assert lock.ratio_argument(["--full", "tt_25c"]) == 15


@pytest.mark.parametrize("given, ratio", [("--n=8", 8), ("--n=15", 15), ("--n=11", 11)])
def test_ratio_is_read(given, ratio):
    assert lock.ratio_argument(["--full", given, "ff_m40c"]) == ratio


@pytest.mark.parametrize("given", ["--n=7", "--n=16", "--n=eight", "--n="])
def test_ratio_refuses_a_bad_value(given):
    with pytest.raises(SystemExit):
        lock.ratio_argument(["--full", given])


def test_divided_by_swaps_and_restores_the_ratio(monkeypatch):
    seen = {}
    monkeypatch.setattr(loop, "write_core", lambda folder, band, ratio=15, **rest: seen.update(ratio=ratio))
    with lock.divided_by(8):
        assert loop.NDIV == 8
        loop.write_core("folder", "11111")
        assert seen["ratio"] == 8
        loop.write_core("folder", "11111", ratio=12)
        assert seen["ratio"] == 12
    assert loop.NDIV == 15
    loop.write_core("folder", "11111")
    assert seen["ratio"] == 15


def test_divided_by_restores_after_a_failure():
    with pytest.raises(RuntimeError):
        with lock.divided_by(8):
            raise RuntimeError("run failed")
    assert loop.NDIV == 15
