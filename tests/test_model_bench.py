# ==============================================================================
# tests/test_model_bench.py: figures of the model bench
# ==============================================================================

import importlib.util
import math
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent

# The bench scripts import their sibling modules, as they do when run from
# benches/. Appended, so that the trim package still comes first.
sys.path.append(str(REPO / "benches"))

SPEC = importlib.util.spec_from_file_location("model_bench", REPO / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def ugfs(low, mid, high):
    return {"ugf_low_mhz": low, "ugf_mid_mhz": mid, "ugf_high_mhz": high}


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

def test_error_is_the_worst_end():
    reference = ugfs(5.0, 6.0, 6.0)
    assert bench.ugf_error_pct(ugfs(5.5, 6.0, 6.3), reference) == pytest.approx(10.0)
    assert bench.ugf_error_pct(ugfs(5.1, 6.0, 4.8), reference) == pytest.approx(20.0)


def test_error_counts_both_signs():
    reference = ugfs(4.0, 4.0, 4.0)
    assert bench.ugf_error_pct(ugfs(4.0, 3.0, 4.0), reference) == pytest.approx(25.0)
    assert bench.ugf_error_pct(ugfs(4.0, 5.0, 4.0), reference) == pytest.approx(25.0)


def test_error_is_against_the_transistors():
    # a factor of two either way must not read the same
    assert bench.ugf_error_pct(ugfs(8, 8, 8), ugfs(4, 4, 4)) == pytest.approx(100.0)
    assert bench.ugf_error_pct(ugfs(4, 4, 4), ugfs(8, 8, 8)) == pytest.approx(50.0)


def test_missing_or_dead_ugf_fails():
    with pytest.raises(KeyError):
        bench.ugf_error_pct({"ugf_low_mhz": 5.0, "ugf_mid_mhz": 5.0}, ugfs(5, 5, 5))
    with pytest.raises(bench.BenchError):
        bench.ugf_error_pct(ugfs(5, 5, 5), ugfs(5, 0, 5))


# ------------------------------------------------------------------------------
# Unity crossing of a loop gain
# ------------------------------------------------------------------------------

def integrator(unity_hz, frequencies):
    return [(f, complex(0, -unity_hz / f)) for f in frequencies]


def test_crossing_of_an_integrator():
    frequencies = [10 ** (5 + k / 20) for k in range(60)]
    assert bench.crossing(integrator(4.2e6, frequencies)) == pytest.approx(4.2e6, rel=1e-9)


def test_loop_that_never_crosses_fails():
    frequencies = [10 ** (3 + k / 20) for k in range(40)]
    with pytest.raises(bench.BenchError):
        bench.crossing(integrator(1e9, frequencies))


# ------------------------------------------------------------------------------
# Printed values
# ------------------------------------------------------------------------------

def test_parse_keeps_numbers_only():
    text = "ugf_mid_mhz = 5.9\nstep_n_mv = nan\nnoise line\nout_dev_mv = 0.06\n"
    assert bench.parse(text) == {"ugf_mid_mhz": 5.9, "out_dev_mv": 0.06}


def test_missing_figure_fails():
    with pytest.raises(bench.BenchError):
        bench.require({"step_n_mv": 0.65}, ("step_n_mv", "step_p_mv"), "model_trim")


def test_short_loop_file_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("1e5 1.0 0.0\n")
    with pytest.raises(bench.BenchError):
        bench.read_loop(path)
    path.write_text("garbled\n")
    with pytest.raises(bench.BenchError):
        bench.read_loop(path)
