"""Block bench schedule tests"""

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
