# ==============================================================================
# tests/test_trim_bench.py: figures of the trim bench wrapper
# ==============================================================================

import importlib.util
import math
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases" / "trim_bench"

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
        "nominal_step_n_lp_mv": 0.66, "nominal_step_p_lp_mv": 0.65,
        "untrimmed_n_mv": -4.2, "untrimmed_p_mv": 1.3,
        "untrimmed_n_lp_mv": -6.1, "untrimmed_p_lp_mv": 2.4,
        "out_shift_n_mv": 4.2, "out_shift_p_mv": -1.3,
        "out_shift_n_lp_mv": 6.1, "out_shift_p_lp_mv": -2.4,
        "code_n": 22, "code_p": 14, "code_n_lp": 25, "code_p_lp": 12,
        "code_n_lp_first": 24, "code_p_lp_first": 13,
        "trimmed_n_lp_first_mv": -0.5, "trimmed_p_lp_first_mv": 0.375,
        "step_n_lp_sample_mv": 0.7, "step_p_lp_sample_mv": 0.675,
        "trimmed_n_mv": -0.3, "trimmed_p_mv": 0.1,
        "trimmed_n_lp_mv": 0.2, "trimmed_p_lp_mv": -0.45,
        "sweep_span_mv": 3.3,
        "cold_n_mv": -0.9, "cold_p_mv": 0.4, "hot_n_mv": 1.1, "hot_p_mv": -0.2,
        "cold_n_lp_mv": 0.7, "cold_p_lp_mv": -1.6, "hot_n_lp_mv": -0.8, "hot_p_lp_mv": 0.5,
        "cross_n_mv": 1.7, "cross_p_mv": -0.9,
        "cross_n_lp_mv": -2.2, "cross_p_lp_mv": 1.0,
        "repeat_n_mv": -4.2,
    }
    values.update(changes)
    return values


def points(mismatch=False, accepted=2, **changes):
    values = {}
    for point in bench.expected_points(mismatch, accepted):
        values[f"op_{point}_solved"] = 1.0
        values[f"op_{point}_shift_mv"] = 0.2
        values[f"op_{point}_tref_ratio"] = 1.001
    values.update(changes)
    return values


def session(monkeypatch, tmp_path, status, values, log, seed=""):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    monkeypatch.setattr(bench, "run_session", lambda directory: (status, values, log))


def steps(n_cold=0.65, n_hot=0.65, p_cold=0.65, p_hot=0.65, lp=None):
    values = {
        "nominal_step_n_mv": 0.65, "nominal_step_p_mv": 0.65,
        "nominal_step_n_cold_mv": n_cold, "nominal_step_n_hot_mv": n_hot,
        "nominal_step_p_cold_mv": p_cold, "nominal_step_p_hot_mv": p_hot,
        "nominal_step_n_lp_mv": 0.66, "nominal_step_p_lp_mv": 0.65,
        "nominal_step_n_lp_cold_mv": 0.66, "nominal_step_n_lp_hot_mv": 0.66,
        "nominal_step_p_lp_cold_mv": 0.65, "nominal_step_p_lp_hot_mv": 0.65,
    }
    values.update(lp or {})
    return values


# ------------------------------------------------------------------------------
# Offset figures
# ------------------------------------------------------------------------------

def test_known_figures():
    results = bench.figures(sample(), 3.3)
    assert results["vos_untrimmed_mv"] == pytest.approx(4.2)
    assert results["vos_trimmed_mv"] == pytest.approx(0.3)
    assert results["vos_temperature_mv"] == pytest.approx(1.1)
    assert results["cmrr_db"] == pytest.approx(60.0)


def test_known_low_power_figures():
    results = bench.figures(sample(), 3.3)
    assert results["vos_untrimmed_lp_mv"] == pytest.approx(6.1)
    assert results["vos_trimmed_lp_mv"] == pytest.approx(0.45)
    assert results["vos_temperature_lp_mv"] == pytest.approx(1.6)


def test_cross_figures_keep_their_mode():
    results = bench.figures(sample(), 3.3)
    assert results["vos_cross_mv"] == pytest.approx(1.7)
    assert results["vos_cross_lp_mv"] == pytest.approx(2.2)


def test_modes_do_not_mix():
    results = bench.figures(sample(trimmed_p_lp_mv=-0.49, cold_n_lp_mv=1.9), 3.3)
    assert results["vos_trimmed_mv"] == pytest.approx(0.3)
    assert results["vos_temperature_mv"] == pytest.approx(1.1)
    assert results["vos_trimmed_lp_mv"] == pytest.approx(0.49)
    assert results["vos_temperature_lp_mv"] == pytest.approx(1.9)


@pytest.mark.parametrize("first, second", [(-0.3, 0.1), (0.1, -0.3)])
def test_trimmed_worst_in_both_orders(first, second):
    results = bench.figures(sample(trimmed_n_mv=first, trimmed_p_mv=second), 3.3)
    assert results["vos_trimmed_mv"] == pytest.approx(0.3)


@pytest.mark.parametrize("first, second", [(-0.45, 0.2), (0.2, -0.45)])
def test_trimmed_low_power_worst_in_both_orders(first, second):
    results = bench.figures(sample(trimmed_n_lp_mv=first, trimmed_p_lp_mv=second), 3.3)
    assert results["vos_trimmed_lp_mv"] == pytest.approx(0.45)


@pytest.mark.parametrize("name", ["trimmed_p_mv", "repeat_n_mv", "code_n", "sweep_span_mv",
                                  "trimmed_p_lp_mv", "hot_n_lp_mv", "untrimmed_n_lp_mv",
                                  "nominal_step_p_lp_mv", "code_p_lp", "cross_n_mv",
                                  "cross_p_lp_mv", "code_n_lp_first", "code_p_lp_first",
                                  "trimmed_n_lp_first_mv", "trimmed_p_lp_first_mv",
                                  "step_n_lp_sample_mv", "step_p_lp_sample_mv"])
def test_missing_figure_fails(name):
    values = sample()
    del values[name]
    with pytest.raises(bench.BenchError, match=name):
        bench.figures(values, 3.3)


@pytest.mark.parametrize("name", ["out_shift_p_mv", "out_shift_n_lp_mv"])
def test_output_off_mid_supply_fails(name):
    with pytest.raises(bench.BenchError, match="50 mV"):
        bench.figures(sample(**{name: 51}), 3.3)


def test_changed_draw_fails():
    with pytest.raises(bench.BenchError, match="mismatch draw"):
        bench.figures(sample(repeat_n_mv=-4.1), 3.3)


def kept_codes():
    return sample(code_n_lp_first=25, code_p_lp_first=12,
                  trimmed_n_lp_first_mv=0.2, trimmed_p_lp_first_mv=-0.45)


@pytest.mark.parametrize("pair", ["n", "p"])
def test_kept_low_power_codes_read_twice_alike(pair):
    values = kept_codes()
    assert bench.figures(values, 3.3)["vos_trimmed_lp_mv"] == pytest.approx(0.45)
    values[f"trimmed_{pair}_lp_first_mv"] += 0.01
    with pytest.raises(bench.BenchError, match=f"trimmed_{pair}_lp_mv changed.*mismatch draw"):
        bench.figures(values, 3.3)


def test_other_pair_moved_may_read_apart():
    # NMOS code moved, so the PMOS point is not the same operating point
    values = kept_codes() | {"code_n_lp_first": 24, "trimmed_p_lp_first_mv": -0.39}
    assert bench.figures(values, 3.3)["vos_trimmed_lp_mv"] == pytest.approx(0.45)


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


def test_step_drift_low_power_known_answer():
    values = steps(n_cold=0.611, lp={"nominal_step_p_lp_cold_mv": 0.624,
                                     "nominal_step_n_lp_hot_mv": 0.6732})
    assert bench.step_drift_pct(values) == pytest.approx(6.0)
    assert bench.step_drift_pct(values, "_lp") == pytest.approx(4.0)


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


def test_step_drift_missing_low_power_fails():
    values = steps()
    del values["nominal_step_n_lp_cold_mv"]
    assert bench.step_drift_pct(values) == pytest.approx(0.0)
    with pytest.raises(bench.BenchError, match="nominal_step_n_lp_cold_mv"):
        bench.step_drift_pct(values, "_lp")


def test_nominal_run_without_low_power_steps_fails(monkeypatch, tmp_path, capsys):
    values = sample() | steps() | points()
    del values["nominal_step_p_lp_hot_mv"]
    session(monkeypatch, tmp_path, 0, values, "code_n = 22\n")
    assert bench.main() == 1
    output = capsys.readouterr()
    assert "nominal_step_p_lp_hot_mv" in output.err
    assert "trim_step_drift" not in output.out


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
    measured.update(points(accepted=0))
    session(monkeypatch, tmp_path, 1, measured,
            "untrimmed_n_mv = -4.2\n"
            "trim: error: NMOS pair offset vos_n_mv = 12 mV is outside the trim span\n"
            "ERROR: fatal error in ngspice, exit(1)\n")
    assert bench.main() == 1
    output = capsys.readouterr()
    assert "untrimmed_n_mv = -4.2" in output.out
    assert "vos_trimmed_mv" not in output.out
    assert "outside the trim span" in output.err


def test_refused_correction_prints_first_pass_and_fails(monkeypatch, tmp_path, capsys):
    values = {name: sample()[name] for name in bench.MEASURED + bench.FIRST_PASS}
    values.update(code_n=22, code_p=14)
    values.update(points(mismatch=True, accepted=1))
    session(monkeypatch, tmp_path, 1, values,
            "code_n = 22\n"
            "trim: error: NMOS pair offset trimmed_n_lp_mv = -0.9 mV is outside the trim "
            "span of 0 to 18.6 mV (needs code 32, codes run 0 to 31)\n"
            "ERROR: fatal error in ngspice, exit(1)\n", seed="5")
    assert bench.main() == 1
    output = capsys.readouterr()
    assert "untrimmed_n_lp_mv = -6.1" in output.out
    assert "code_n_lp_first = 24" in output.out
    assert "trimmed_n_lp_first_mv = -0.5" in output.out
    assert "op_failed = 0" in output.out
    assert "trimmed_n_lp_mv" in output.err
    for name in ("vos_", "code_n_lp =", "step_n_lp_sample_mv"):
        assert name not in output.out


def test_accepted_calls():
    assert bench.accepted_calls({"code_n": 22.0}, None) == 2
    assert bench.accepted_calls({"code_n": 22.0}, "trim: error: x") == 1
    assert bench.accepted_calls({"untrimmed_n_mv": -4.2}, "trim: error: x") == 0


def test_failed_session_without_refusal_fails(monkeypatch, tmp_path, capsys):
    session(monkeypatch, tmp_path, 1, sample() | points(), "Error: singular matrix\n")
    assert bench.main() == 1
    assert "ngspice exited with 1" in capsys.readouterr().err


def test_accepted_sample_prints_figures(monkeypatch, tmp_path, capsys):
    values = sample()
    values.update(steps(n_hot=0.676, lp={"nominal_step_p_lp_cold_mv": 0.637}))
    values.update(points(op_hot_p_tref_ratio=0.992))
    session(monkeypatch, tmp_path, 0, values, "code_n = 22\n")
    assert bench.main() == 0
    output = capsys.readouterr().out
    assert "vos_trimmed_mv = 0.3\n" in output
    assert "vos_trimmed_lp_mv = 0.45\n" in output
    assert "vos_temperature_lp_mv = 1.6\n" in output
    assert "vos_untrimmed_lp_mv = 6.1\n" in output
    assert "vos_cross_mv = 1.7\n" in output
    assert "vos_cross_lp_mv = 2.2\n" in output
    assert "code_p_lp = 12\n" in output
    assert "untrimmed_p_lp_mv = 2.4\n" in output
    assert "trim_step_drift_pct = 4\n" in output
    assert "trim_step_drift_lp_pct = 2\n" in output
    assert math.isclose(float(output.split("cmrr_db = ")[1].split()[0]), 60.0)
    assert "op_failed = 0" in output
    assert "tref_ratio_min = 0.992" in output


# ------------------------------------------------------------------------------
# Presets and span
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["trimmed_n_mv", "hot_p_mv", "untrimmed_p_mv", "repeat_n_mv",
                                  "sweep_span_mv", "trimmed_p_lp_mv", "cold_n_lp_mv",
                                  "untrimmed_n_lp_mv", "cross_p_mv", "cross_n_lp_mv",
                                  "trimmed_p_lp_first_mv", "step_n_lp_sample_mv",
                                  "code_n_lp_first"])
def test_preset_value_fails(name):
    with pytest.raises(bench.BenchError, match=f"preset.*{name}"):
        bench.figures(sample(**{name: -1e9}), 3.3)


def test_preset_step_fails():
    values = steps()
    values["nominal_step_p_cold_mv"] = -1e9
    with pytest.raises(bench.BenchError, match="preset.*nominal_step_p_cold_mv"):
        bench.step_drift_pct(values)


@pytest.mark.parametrize("span", [0.0, -0.08])
def test_span_not_positive_fails(span):
    with pytest.raises(bench.BenchError, match="not positive"):
        bench.figures(sample(sweep_span_mv=span), 3.3)


# ------------------------------------------------------------------------------
# Operating points
# ------------------------------------------------------------------------------

def test_expected_points():
    nominal = bench.expected_points(mismatch=False)
    mismatch = bench.expected_points(mismatch=True)
    assert len(nominal) == 47
    assert mismatch == ["code0_n_27", "code0_p_27", "code0_n_lp_27", "code0_p_lp_27",
                        "code31_n_27", "code31_p_27", "code31_n_lp_27", "code31_p_lp_27",
                        "mid_n", "mid_p", "mid_n_lp", "mid_p_lp", "first_n_lp", "first_p_lp",
                        "trimmed_n", "trimmed_p", "trimmed_n_lp", "trimmed_p_lp",
                        "cross_n", "cross_p", "cross_n_lp", "cross_p_lp",
                        "cold_n", "cold_p", "cold_n_lp", "cold_p_lp",
                        "hot_n", "hot_p", "hot_n_lp", "hot_p_lp", "repeat_n"]
    assert set(mismatch) < set(nominal)
    assert "code31_p_m40" in nominal and "code0_n_lp_125" in nominal
    assert bench.expected_points(mismatch=True, accepted=0)[-1] == "mid_p_lp"
    assert bench.expected_points(mismatch=True, accepted=1)[-3:] == ["mid_p_lp", "first_n_lp",
                                                                     "first_p_lp"]


def test_good_points_pass():
    values = points(op_code0_n_m40_tref_ratio=0.9992, op_code31_p_125_tref_ratio=0.9924,
                    op_cold_n_tref_ratio=0.9991, op_hot_p_shift_mv=-49.9)
    faults, lowest = bench.check_points(values, bench.expected_points(mismatch=False))
    assert faults == {}
    assert lowest == pytest.approx(0.9924)


@pytest.mark.parametrize("first, second", [(0.95, 1.02), (1.02, 0.95)])
def test_lowest_ratio_in_both_orders(first, second):
    values = points(mismatch=True, op_mid_n_tref_ratio=first, op_repeat_n_tref_ratio=second)
    faults, lowest = bench.check_points(values, bench.expected_points(mismatch=True))
    assert faults == {}
    assert lowest == pytest.approx(0.95)


def test_missing_point_fails():
    values = points()
    del values["op_code31_p_m40_solved"]
    faults, _ = bench.check_points(values, bench.expected_points(mismatch=False))
    assert faults == {"code31_p_m40": "missing"}


def test_unsolved_point_fails():
    values = points(op_cold_n_solved=0)
    del values["op_cold_n_shift_mv"], values["op_cold_n_tref_ratio"]
    faults, lowest = bench.check_points(values, bench.expected_points(mismatch=False))
    assert faults == {"cold_n": "not solved"}
    assert lowest == pytest.approx(1.001)


def test_solved_point_without_readings_fails():
    values = points()
    del values["op_mid_p_tref_ratio"]
    faults, _ = bench.check_points(values, bench.expected_points(mismatch=False))
    assert list(faults) == ["mid_p"]


@pytest.mark.parametrize("shift", [50.1, -50.1])
def test_output_shift_over_50_mv_fails(shift):
    values = points(op_trimmed_p_shift_mv=shift)
    faults, _ = bench.check_points(values, bench.expected_points(mismatch=False))
    assert list(faults) == ["trimmed_p"]
    assert "50 mV" in faults["trimmed_p"]


@pytest.mark.parametrize("ratio", [0.15, 0.899, 1.101])
def test_reference_out_of_bounds_fails(ratio):
    values = points(op_hot_p_tref_ratio=ratio)
    faults, lowest = bench.check_points(values, bench.expected_points(mismatch=False))
    assert list(faults) == ["hot_p"]
    assert "trim reference" in faults["hot_p"]
    assert lowest == pytest.approx(min(ratio, 1.001))


def test_unexpected_point_fails():
    values = points(mismatch=True, op_code0_n_m40_solved=1)
    faults, _ = bench.check_points(values, bench.expected_points(mismatch=True))
    assert faults == {"code0_n_m40": "not expected in this run"}


def test_failed_point_gives_no_figures(monkeypatch, tmp_path, capsys):
    values = sample() | steps() | points(op_hot_n_solved=0)
    session(monkeypatch, tmp_path, 0, values, "op_hot_n_solved = 0\n")
    assert bench.main() == 1
    output = capsys.readouterr()
    assert "operating point hot_n: not solved" in output.err
    assert "op_failed = 1" in output.out
    for name in ("vos_", "cmrr_db", "trim_step_drift_pct", "untrimmed_n_mv", "hot_n_mv"):
        assert name not in output.out


@pytest.mark.parametrize("point", ["mid_p_lp", "trimmed_n_lp", "cross_p", "cross_n_lp",
                                   "hot_p_lp", "code31_n_lp_27", "first_n_lp", "first_p_lp"])
def test_failed_low_power_point_gives_no_figures(monkeypatch, tmp_path, capsys, point):
    values = sample() | points(mismatch=True, **{f"op_{point}_solved": 0})
    del values[f"op_{point}_shift_mv"], values[f"op_{point}_tref_ratio"]
    session(monkeypatch, tmp_path, 0, values, f"op_{point}_solved = 0\n", seed="3")
    assert bench.main() == 1
    output = capsys.readouterr()
    assert f"operating point {point}: not solved" in output.err
    assert "op_failed = 1" in output.out
    for name in ("vos_", "cmrr_db", "untrimmed_", "code_"):
        assert name not in output.out


@pytest.mark.parametrize("ratio", [0.517, 1.2])
def test_first_pass_reference_out_of_bounds_fails(monkeypatch, tmp_path, capsys, ratio):
    values = sample() | points(mismatch=True, op_first_p_lp_tref_ratio=ratio)
    session(monkeypatch, tmp_path, 0, values, "code_n = 22\n", seed="3")
    assert bench.main() == 1
    output = capsys.readouterr()
    assert "operating point first_p_lp: trim reference at" in output.err
    assert "op_failed = 1" in output.out
    assert "vos_trimmed_lp_mv" not in output.out


def test_sample_expects_its_own_points(monkeypatch, tmp_path, capsys):
    values = sample() | points(mismatch=True)
    session(monkeypatch, tmp_path, 0, values, "code_n = 22\n", seed="7")
    assert bench.main() == 0
    assert "op_failed = 0" in capsys.readouterr().out

    session(monkeypatch, tmp_path, 0, values, "code_n = 22\n", seed="")
    assert bench.main() == 1
    assert "code0_n_m40: missing" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Recorded sessions
# ------------------------------------------------------------------------------

FIGURES = ("vos_untrimmed_mv", "vos_trimmed_mv", "vos_temperature_mv", "cmrr_db",
           "trim_step_drift_pct", "cold_n_mv", "hot_p_mv", "vos_trimmed_lp_mv",
           "vos_temperature_lp_mv", "vos_cross_mv", "vos_cross_lp_mv", "trim_step_drift_lp_pct")


@pytest.mark.parametrize("name, point, fault", [
    ("failed_op_lp.log", "cold_n_lp", "not solved"),
    ("dead_reference_lp.log", "cold_p_lp", "trim reference at 0.516973 of its nominal current"),
])
def test_recorded_session_fails(name, point, fault, monkeypatch, tmp_path, capsys):
    # recorded before the low-power correction, so its two points are missing
    log = (CASES / name).read_text()
    session(monkeypatch, tmp_path, 0, bench.parse(log), log)
    assert bench.main() == 1
    output = capsys.readouterr()
    assert f"operating point {point}: {fault}" in output.err
    for missing in bench.FIRST_TRIM:
        assert f"operating point {missing}: missing" in output.err
    assert "op_failed = 3" in output.out
    for figure in FIGURES:
        assert figure not in output.out


def test_recorded_refusal_after_failed_low_power_point(monkeypatch, tmp_path, capsys):
    log = (CASES / "failed_mid_lp.log").read_text()
    assert "trim: error: PMOS pair offset vos_p_lp_mv = -1e+09 mV" in log
    session(monkeypatch, tmp_path, 1, bench.parse(log), log)
    assert bench.main() == 1
    output = capsys.readouterr()
    assert "operating point mid_p_lp: not solved" in output.err
    assert "op_failed = 1" in output.out
    for figure in FIGURES + ("untrimmed_p_lp_mv", "code_n"):
        assert figure not in output.out


def test_recorded_refusal_after_failed_correction_point(monkeypatch, tmp_path, capsys):
    log = (CASES / "failed_first_lp.log").read_text()
    assert "trim: error: NMOS pair offset trimmed_n_lp_mv = -1e+09 mV" in log
    session(monkeypatch, tmp_path, 1, bench.parse(log), log)
    assert bench.main() == 1
    output = capsys.readouterr()
    assert "operating point first_n_lp: not solved" in output.err
    assert "missing" not in output.err
    assert "op_failed = 1" in output.out
    for figure in FIGURES + ("untrimmed_n_lp_mv", "trimmed_n_lp_first_mv", "code_n_lp",
                             "step_n_lp_sample_mv"):
        assert figure not in output.out


@pytest.mark.parametrize("name, point, fault", [
    ("failed_op.log", "cold_n", "not solved"),
    ("dead_reference.log", "cold_p", "trim reference at 0.261981 of its nominal current"),
])
def test_session_without_low_power_points_fails(name, point, fault, monkeypatch, tmp_path,
                                                capsys):
    log = (CASES / name).read_text()
    values = bench.parse(log)
    session(monkeypatch, tmp_path, 0, values, log)
    assert bench.main() == 1
    output = capsys.readouterr()
    assert f"operating point {point}: {fault}" in output.err
    missing = [point for point in bench.expected_points(mismatch=False)
               if f"op_{point}_solved" not in values]
    assert len(missing) == 26
    assert {"cross_n", "cross_p", "mid_n_lp", "hot_p_lp", "first_n_lp"} <= set(missing)
    for point in missing:
        assert f"operating point {point}: missing" in output.err
    assert "op_failed = 27" in output.out
    for figure in FIGURES:
        assert figure not in output.out
