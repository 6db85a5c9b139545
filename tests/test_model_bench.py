# ==============================================================================
# tests/test_model_bench.py: fits and figures of the model bench
# ==============================================================================

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parent.parent

# The bench scripts import their sibling modules, as they do when run from
# benches/. Appended, so that the trim package still comes first.
sys.path.append(str(REPO / "benches"))

SPEC = importlib.util.spec_from_file_location("model_bench", REPO / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 3.3


def ugfs(low, mid, high):
    return {"ugf_low_mhz": low, "ugf_mid_mhz": mid, "ugf_high_mhz": high}


def sweep():
    decades = math.log10(bench.SWEEP_STOP_HZ / bench.SWEEP_START_HZ)
    count = round(bench.SWEEP_PER_DECADE * decades) + 1
    return np.logspace(math.log10(bench.SWEEP_START_HZ), math.log10(bench.SWEEP_STOP_HZ), count)


def write_response(path, frequency, values):
    path.write_text("".join(f" {f:.10e}  {v.real:.10e}  {v.imag:.10e} \n"
                            for f, v in zip(frequency, values)))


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
# Compensation network
# ------------------------------------------------------------------------------

def test_series_rc_and_shunt_c():
    frequency = sweep()
    s = 2j * np.pi * frequency
    admittance = s * 0.26e-12 + s * 3.7e-12 / (1 + s * 3.7e-12 * 3.6e3)
    fit = bench.fit_compensation(frequency, admittance)
    assert fit["cc"] == pytest.approx(3.7e-12, rel=1e-4)
    assert fit["rz"] == pytest.approx(3.6e3, rel=1e-4)
    assert fit["c_in"] == pytest.approx(0.26e-12, rel=1e-3)
    assert fit["rms_pct"] < 1e-3


def test_control_loop_leaves_cc_alone():
    frequency = sweep()
    s = 2j * np.pi * frequency
    admittance = (s * 0.47e-12 + s * 2.7e-12 / (1 + s * 2.7e-12 * 7.3e3)
                  - s * 0.6e-12 / (1 + s / (2 * np.pi * 8.7e3)))
    fit = bench.fit_compensation(frequency, admittance)
    assert fit["cc"] == pytest.approx(2.7e-12, rel=1e-3)
    assert fit["rz"] == pytest.approx(7.3e3, rel=1e-3)
    assert fit["c_loop"] == pytest.approx(0.6e-12, rel=1e-2)
    assert fit["f_loop"] == pytest.approx(8.7e3, rel=1e-2)
    assert fit["rms_pct"] < 0.1


def test_doubled_capacitor_shows():
    frequency = sweep()
    s = 2j * np.pi * frequency
    admittance = s * 0.26e-12 + s * 7.4e-12 / (1 + s * 7.4e-12 * 3.6e3)
    assert bench.fit_compensation(frequency, admittance)["cc"] == pytest.approx(7.4e-12, rel=1e-4)


def test_plain_capacitor_fails():
    frequency = sweep()
    with pytest.raises(bench.BenchError):
        bench.fit_compensation(frequency, -2j * np.pi * frequency * 4e-12)


def test_shunt_resistor_is_not_a_miller_branch():
    frequency = sweep()
    admittance = 1 / 3.6e3 + 2j * np.pi * frequency * 4e-12
    with pytest.raises(bench.BenchError):
        bench.fit_compensation(frequency, admittance)


# ------------------------------------------------------------------------------
# Output stage and node x
# ------------------------------------------------------------------------------

def test_stage_gains_of_a_known_stage():
    frequency = sweep()
    s = 2j * np.pi * frequency
    branch = bench.miller_branch(frequency, 3.7e-12, 3.6e3)
    forward = -1.14e-3 + branch
    output = 1 / 94e3 + s * 0.2e-12 + branch
    gm2, r2 = bench.stage_gains(forward, output)
    assert gm2 == pytest.approx(1.14e-3, rel=1e-6)
    assert r2 == pytest.approx(94e3, rel=1e-6)


def test_stage_that_does_not_invert_fails():
    frequency = sweep()
    branch = bench.miller_branch(frequency, 3.7e-12, 3.6e3)
    with pytest.raises(bench.BenchError):
        bench.stage_gains(1.14e-3 + branch, 1 / 94e3 + branch)
    with pytest.raises(bench.BenchError):
        bench.stage_gains(-1.14e-3 + branch, -1 / 94e3 + branch)


def test_node_x_less_the_branch():
    frequency = sweep()
    s = 2j * np.pi * frequency
    admittance = 1 / 36e6 + s * 0.4e-12 + bench.miller_branch(frequency, 3.7e-12, 3.6e3)
    r1, c1, rms = bench.fit_node_x(frequency, admittance, 3.7e-12, 3.6e3)
    assert r1 == pytest.approx(36e6, rel=1e-6)
    assert c1 == pytest.approx(0.4e-12, rel=1e-6)
    assert rms < 1e-6


def test_node_x_without_its_capacitance_fails():
    frequency = sweep()
    admittance = 1 / 36e6 + bench.miller_branch(frequency, 3.7e-12, 3.6e3)
    with pytest.raises(bench.BenchError):
        bench.fit_node_x(frequency, admittance, 4.0e-12, 3.6e3)


# ------------------------------------------------------------------------------
# Pair gm over the common mode
# ------------------------------------------------------------------------------

PAIRS = {"gm_n_mid": 70e-6, "gm_p_mid": 65e-6, "gm_n_end": 135e-6, "gm_p_end": 130e-6,
         "v_low": 1.10, "v_high": 1.33, "width_low": 0.065, "width_high": 0.068,
         "peak_low": 0.10, "peak_high": 0.12}


def pair_points(p):
    vcm = np.linspace(0, VDD, round(VDD / bench.GM_STEP_V) + 1)
    gm_n, gm_p, peak = bench.pair_gm(p, vcm, VDD)
    return list(zip(vcm, (gm_n + gm_p) * peak, gm_n / (gm_n + gm_p)))


def test_pair_fit_finds_a_known_curve():
    fit = bench.fit_pairs(pair_points(PAIRS), VDD)
    for name in ("gm_n_mid", "gm_p_mid", "gm_n_end", "gm_p_end", "width_low", "width_high"):
        assert fit[name] == pytest.approx(PAIRS[name], rel=1e-3), name
    for name in ("v_low", "v_high"):
        assert fit[name] == pytest.approx(PAIRS[name], abs=1e-3), name
    for name in ("peak_low", "peak_high"):
        assert fit[name] == pytest.approx(PAIRS[name], abs=1e-3), name
    assert fit["fit_max_pct"] < 0.01


def test_pair_fit_keeps_the_pairs_apart():
    # swapped plateaus must come back swapped
    swapped = dict(PAIRS, gm_n_end=PAIRS["gm_p_end"], gm_p_end=PAIRS["gm_n_end"] * 1.5)
    fit = bench.fit_pairs(pair_points(swapped), VDD)
    assert fit["gm_n_end"] == pytest.approx(swapped["gm_n_end"], rel=1e-3)
    assert fit["gm_p_end"] == pytest.approx(swapped["gm_p_end"], rel=1e-3)


def test_pair_fit_of_low_power_curve():
    # smaller gm, earlier handovers and lower peaks, as with lp high at tt
    low_power = dict(PAIRS, gm_n_mid=15.7e-6, gm_p_mid=16.1e-6, gm_n_end=28.7e-6,
                     gm_p_end=30.4e-6, v_low=0.94, v_high=1.16, width_low=0.064,
                     width_high=0.061, peak_low=0.076, peak_high=0.074)
    fit = bench.fit_pairs(pair_points(low_power), VDD)
    for name in ("gm_n_mid", "gm_p_mid", "gm_n_end", "gm_p_end"):
        assert fit[name] == pytest.approx(low_power[name], rel=1e-3), name
    assert fit["fit_max_pct"] < 0.01


def test_pair_fit_keeps_a_flat_handover():
    flat = dict(PAIRS, peak_low=0.0)
    assert bench.fit_pairs(pair_points(flat), VDD)["peak_low"] == pytest.approx(0, abs=1e-3)


def test_handover_at_the_end_of_the_range_fails():
    # The plateau at the lower end never shows, so v_low runs onto its bound.
    points = [(vcm, PAIRS["gm_p_end"] * (1.2 if vcm < 0.3 else 1.0), 0.5 if vcm >= 0.3 else 0.0)
              for vcm, _, _ in pair_points(PAIRS)]
    with pytest.raises(bench.BenchError):
        bench.fit_pairs(points, VDD)


def test_solver_that_does_not_converge_fails(monkeypatch):
    stopped = bench.optimize.OptimizeResult(
        x=np.array([1.0]), cost=0.5, success=False, active_mask=np.array([0]),
        message="The maximum number of function evaluations is exceeded.")
    monkeypatch.setattr(bench.optimize, "least_squares", lambda *args, **kwargs: stopped)
    with pytest.raises(bench.BenchError, match="did not converge"):
        bench.solve(lambda x: x, [0.0])


def test_solver_that_ends_on_nan_fails(monkeypatch):
    lost = bench.optimize.OptimizeResult(x=np.array([np.nan]), cost=np.nan, success=True,
                                         active_mask=np.array([0]), message="")
    monkeypatch.setattr(bench.optimize, "least_squares", lambda *args, **kwargs: lost)
    with pytest.raises(bench.BenchError):
        bench.solve(lambda x: x, [0.0])


def test_pair_fit_without_an_nmos_pair_fails():
    points = [(vcm, gm, 0.0) for vcm, gm, _ in pair_points(PAIRS)]
    with pytest.raises(bench.BenchError):
        bench.fit_pairs(points, VDD)


def gm_text(points, count=None):
    lines = ["op_solved = 1", "out_shift_mv = 0.01", "bias_ua = 10.4", "idd_ua = 314",
             f"gm_points = {len(points) if count is None else count}"]
    lines += [f"gm_point {k} {vcm} {gm} {share}" for k, (vcm, gm, share) in enumerate(points)]
    return "\n".join(lines) + "\n"


def test_gm_sweep_reads_back():
    points = pair_points(PAIRS)
    text = gm_text(points)
    assert len(bench.read_gm(bench.parse(text), text, VDD)) == len(points)


def test_short_or_garbled_gm_sweep_fails():
    points = pair_points(PAIRS)
    text = gm_text(points[:-1])
    with pytest.raises(bench.BenchError):
        bench.read_gm(bench.parse(text), text, VDD)
    text = gm_text(points).replace("gm_point 7 ", "gm_point 7 nan ")
    with pytest.raises(bench.BenchError):
        bench.read_gm(bench.parse(text), text, VDD)
    text = gm_text(points).replace("op_solved = 1", "op_solved = 0")
    with pytest.raises(bench.BenchError):
        bench.read_gm(bench.parse(text), text, VDD)


# ------------------------------------------------------------------------------
# Frequency responses
# ------------------------------------------------------------------------------

def test_response_reads_back(tmp_path):
    frequency = sweep()
    values = 1e-6 + 2j * np.pi * frequency * 1e-12
    path = tmp_path / "stage_x.txt"
    write_response(path, frequency, values)
    read_frequency, read_values = bench.read_response(path)
    assert read_frequency == pytest.approx(frequency, rel=1e-9)
    assert read_values == pytest.approx(values, rel=1e-9)


def test_missing_short_or_garbled_response_fails(tmp_path):
    frequency = sweep()
    values = 1e-6 + 2j * np.pi * frequency * 1e-12
    path = tmp_path / "stage_x.txt"
    with pytest.raises(bench.BenchError):
        bench.read_response(path)
    write_response(path, frequency[:-1], values[:-1])
    with pytest.raises(bench.BenchError):
        bench.read_response(path)
    write_response(path, frequency * 10, values)
    with pytest.raises(bench.BenchError):
        bench.read_response(path)
    write_response(path, frequency, values)
    path.write_text(path.read_text().replace(" 1.0000000000e-06", " garbled", 1))
    with pytest.raises(bench.BenchError):
        bench.read_response(path)


# ------------------------------------------------------------------------------
# Printed values
# ------------------------------------------------------------------------------

def test_parse_keeps_numbers_only():
    text = "ugf_mid_mhz = 5.9\nstep_n_mv = nan\nnoise line\nout_dev_mv = 0.06\n"
    assert bench.parse(text) == {"ugf_mid_mhz": 5.9, "out_dev_mv": 0.06}


def test_missing_figure_fails():
    with pytest.raises(bench.BenchError):
        bench.require({"step_n_mv": 0.65}, ("step_n_mv", "step_p_mv"), "model_trim")


# ------------------------------------------------------------------------------
# Low-power mode
# ------------------------------------------------------------------------------

def test_mode_from_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_LP", raising=False)
    assert bench.low_power_mode() is False
    monkeypatch.setenv("SIGNOFF_LP", "1.0")
    assert bench.low_power_mode() is True
    monkeypatch.setenv("SIGNOFF_LP", "0")
    assert bench.low_power_mode() is False
    monkeypatch.setenv("SIGNOFF_LP", "0.5")
    with pytest.raises(bench.BenchError):
        bench.low_power_mode()


@pytest.mark.parametrize("deck", ["model_gm.sp", "model_stage.sp", "model_ac.sp",
                                  "model_trim.sp"])
def test_decks_are_set_for_the_mode(tmp_path, deck):
    high = bench.deck_in_mode(tmp_path / "high", deck, True).read_text()
    assert ".param lp = 1\n" in high and ".param lp = 0" not in high
    low = bench.deck_in_mode(tmp_path / "low", deck, False).read_text()
    assert low == (bench.BENCHES / deck).read_text()


def test_deck_without_its_mode_line_fails(tmp_path, monkeypatch):
    (tmp_path / "plain.sp").write_text("* plain\nvdd vdda 0 3.3\n.end\n")
    monkeypatch.setattr(bench, "BENCHES", tmp_path)
    with pytest.raises(bench.BenchError):
        bench.deck_in_mode(tmp_path / "run", "plain.sp", True)


def test_bias_window_follows_the_mode():
    values = {"bias_ua": 2.6}
    bench.check_bias(values, ("bias_ua",), "model_gm", low_power=True)
    bench.check_bias(values, ("bias_ua",), "model_gm")
    values = {"bias_ua": 1.0}
    bench.check_bias(values, ("bias_ua",), "model_gm", low_power=True)
    with pytest.raises(bench.BenchError):
        bench.check_bias(values, ("bias_ua",), "model_gm")
    with pytest.raises(bench.BenchError):
        bench.check_bias({"bias_ua": 12.0}, ("bias_ua",), "model_gm", low_power=True)


def fitted_set(scale):
    return {name: scale * (index + 1) for index, name in enumerate(bench.PARAMETERS)}


def read_parameter_file(path):
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == ".param":
            values[fields[1]] = float(fields[3])
    return values


@pytest.mark.parametrize("low_power", [False, True])
def test_parameter_file_holds_both_sets(tmp_path, low_power):
    path = tmp_path / "model_params.inc"
    bench.write_parameters(path, fitted_set(1e-3), "tt", VDD, low_power)
    values = read_parameter_file(path)
    defaults = bench.model_defaults()
    fitted, other = ("_lp", "") if low_power else ("", "_lp")
    assert values["vdd"] == VDD
    for name, value in fitted_set(1e-3).items():
        assert values[name + fitted] == pytest.approx(value, rel=1e-5)
        assert values[name + other] == pytest.approx(defaults[name + other], rel=1e-5)


def test_model_card_passes_every_parameter():
    card = (bench.BENCHES / "model_dut.sp").read_text()
    for name in bench.PARAMETERS:
        for full in (name, name + "_lp"):
            assert f" {full:<13} = {{{full}}}" in card, full
    assert set(bench.model_defaults()) >= {name + "_lp" for name in bench.PARAMETERS}
