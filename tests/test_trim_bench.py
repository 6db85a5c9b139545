# ==============================================================================
# tests/test_trim_bench.py: figures of the trim bench wrapper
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

# benches/trim.py shares its name with the trim package, so load it by path
SPEC = importlib.util.spec_from_file_location("trim_bench", REPO / "benches" / "trim.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def sample(**changes):
    values = {
        "nominal_step_n_mv": 0.65, "nominal_step_p_mv": 0.65,
        "untrimmed_n_mv": -4.2, "untrimmed_p_mv": 1.3,
        "out_shift_n_mv": 4.2, "out_shift_p_mv": -1.3,
        "code_n": 22, "code_p": 14,
        "trimmed_n_mv": -0.3, "trimmed_p_mv": 0.1,
        "sweep_span_mv": 3.3,
        "cold_n_mv": -0.9, "cold_p_mv": 0.4, "hot_n_mv": 1.1, "hot_p_mv": -0.2,
        "repeat_n_mv": -4.2,
    }
    values.update(changes)
    return values


def steps(n_cold=0.65, n_hot=0.65, p_cold=0.65, p_hot=0.65):
    return {
        "nominal_step_n_mv": 0.65, "nominal_step_p_mv": 0.65,
        "nominal_step_n_cold_mv": n_cold, "nominal_step_n_hot_mv": n_hot,
        "nominal_step_p_cold_mv": p_cold, "nominal_step_p_hot_mv": p_hot,
    }


# ------------------------------------------------------------------------------
# Offset figures
# ------------------------------------------------------------------------------

def test_known_figures():
    results = bench.figures(sample(), 3.3)
    assert results["vos_untrimmed_mv"] == pytest.approx(4.2)
    assert results["vos_trimmed_mv"] == pytest.approx(0.3)
    assert results["vos_temperature_mv"] == pytest.approx(1.1)
    assert results["cmrr_db"] == pytest.approx(60.0)


@pytest.mark.parametrize("first, second", [(-0.3, 0.1), (0.1, -0.3)])
def test_trimmed_worst_in_both_orders(first, second):
    results = bench.figures(sample(trimmed_n_mv=first, trimmed_p_mv=second), 3.3)
    assert results["vos_trimmed_mv"] == pytest.approx(0.3)


@pytest.mark.parametrize("name", ["trimmed_p_mv", "repeat_n_mv", "code_n", "sweep_span_mv"])
def test_missing_figure_fails(name):
    values = sample()
    del values[name]
    with pytest.raises(bench.BenchError, match=name):
        bench.figures(values, 3.3)


def test_output_off_mid_supply_fails():
    with pytest.raises(bench.BenchError, match="50 mV"):
        bench.figures(sample(out_shift_p_mv=51), 3.3)


def test_changed_draw_fails():
    with pytest.raises(bench.BenchError, match="mismatch draw"):
        bench.figures(sample(repeat_n_mv=-4.1), 3.3)


# ------------------------------------------------------------------------------
# Step drift
# ------------------------------------------------------------------------------

def test_step_drift_known_answer():
    assert bench.step_drift_pct(steps(n_cold=0.637, n_hot=0.676)) == pytest.approx(4.0)


@pytest.mark.parametrize("changes", [
    {"n_cold": 0.611, "p_hot": 0.663},
    {"p_hot": 0.611, "n_cold": 0.663},
    {"n_hot": 0.689, "p_cold": 0.637},
    {"p_cold": 0.689, "n_hot": 0.637},
])
def test_step_drift_worst_in_both_orders(changes):
    assert bench.step_drift_pct(steps(**changes)) == pytest.approx(6.0)


def test_step_drift_missing_temperature_fails():
    values = steps()
    del values["nominal_step_p_hot_mv"]
    with pytest.raises(bench.BenchError, match="nominal_step_p_hot_mv"):
        bench.step_drift_pct(values)


def test_step_drift_zero_step_fails():
    values = steps()
    values["nominal_step_n_mv"] = 0.0
    with pytest.raises(bench.BenchError, match="zero"):
        bench.step_drift_pct(values)


# ------------------------------------------------------------------------------
# Session output
# ------------------------------------------------------------------------------

def test_parse_skips_garbled_lines():
    text = ("nominal_step_n_mv = 0.651\n"
            "untrimmed_n_mv = \n"
            "cold_n_mv = nan\n"
            "Error: &nominal_p: no such variable.\n"
            "hot_n_mv = 1.2e-1 extra\n"
            "code_n = 18\n")
    assert bench.parse(text) == {"nominal_step_n_mv": 0.651, "code_n": 18.0}


def test_garbled_session_cannot_give_figures():
    values = bench.parse("untrimmed_n_mv = -4.2\ntrimmed_n_mv = abc\n")
    with pytest.raises(bench.BenchError, match="not measured"):
        bench.figures(values, 3.3)


def test_refused_sample_prints_offsets_and_fails(monkeypatch, tmp_path, capsys):
    measured = {name: sample()[name] for name in bench.MEASURED}
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setattr(bench, "run_session", lambda directory: (
        1, measured, "untrimmed_n_mv = -4.2\n"
                     "trim: error: NMOS pair offset vos_n_mv = 12 mV is outside the trim span\n"
                     "ERROR: fatal error in ngspice, exit(1)\n"))
    assert bench.main() == 1
    output = capsys.readouterr()
    assert "untrimmed_n_mv = -4.2" in output.out
    assert "vos_trimmed_mv" not in output.out
    assert "outside the trim span" in output.err


def test_failed_session_without_refusal_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setattr(bench, "run_session", lambda directory: (1, sample(), "Error: singular matrix\n"))
    assert bench.main() == 1
    assert "ngspice exited with 1" in capsys.readouterr().err


def test_accepted_sample_prints_figures(monkeypatch, tmp_path, capsys):
    values = sample()
    values.update(steps(n_hot=0.676))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setattr(bench, "run_session", lambda directory: (0, values, "code_n = 22\n"))
    assert bench.main() == 0
    output = capsys.readouterr().out
    assert "vos_trimmed_mv = 0.3" in output
    assert "trim_step_drift_pct = 4" in output
    assert math.isclose(float(output.split("cmrr_db = ")[1].split()[0]), 60.0)
