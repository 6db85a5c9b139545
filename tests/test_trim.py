# ==============================================================================
# tests/test_trim.py: trim code search and command line
# ==============================================================================

import math
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases" / "trim"
sys.path.insert(0, str(REPO))

from trim import (Codes, Correction, TrimError, correct_codes, find_all_codes,  # noqa: E402
                  find_codes, spice_text)

STEP = 0.65
STEP_LP = 0.66


def residual(vos, step, code):
    return vos + (code - 16) * step


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "trim", *map(str, arguments)],
                          cwd=REPO, capture_output=True, text=True, timeout=60)


# ------------------------------------------------------------------------------
# Known offsets
# ------------------------------------------------------------------------------

def test_known_synthetic_offsets():
    assert find_codes(4.55, -3.25, STEP, STEP) == (9, 21)


def test_zero_offset_gives_mid_code():
    assert find_codes(0.0, 0.0, STEP, STEP) == (16, 16)


@pytest.mark.parametrize("step", [STEP, -STEP, 0.3, -1.1, 0.05, 5.0])
def test_residual_within_half_step_over_span(step):
    magnitude = abs(step)
    for index in range(401):
        vos = magnitude * (-15.49 + 31.98 * index / 400)
        if step < 0:
            vos = -vos
        code_n, code_p = find_codes(vos, -vos, step, -step)
        assert 0 <= code_n <= 31 and 0 <= code_p <= 31
        assert abs(residual(vos, step, code_n)) <= magnitude / 2 + 1e-9
        assert abs(residual(-vos, -step, code_p)) <= magnitude / 2 + 1e-9


def test_span_ends_reach_code_limits():
    assert find_codes(16 * STEP, -15 * STEP, STEP, STEP) == (0, 31)
    assert find_codes(-15 * STEP, 16 * STEP, STEP, STEP) == (31, 0)


def test_exact_tie_goes_to_code_nearer_mid():
    assert find_codes(0.25, -0.25, 0.5, 0.5) == (16, 16)
    assert find_codes(1.25, -1.25, 0.5, 0.5) == (14, 18)
    assert find_codes(1.25, 1.25, 0.5, 0.5) == find_codes(1.25, 1.25, 0.5, 0.5)


# ------------------------------------------------------------------------------
# Signs and polarity
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("vos_n, vos_p, expected", [
    (2.6, 1.3, (12, 14)),
    (-2.6, -1.3, (20, 18)),
    (2.6, -1.3, (12, 18)),
    (-2.6, 1.3, (20, 14)),
])
def test_offset_signs(vos_n, vos_p, expected):
    assert find_codes(vos_n, vos_p, STEP, STEP) == expected


@pytest.mark.parametrize("vos", [4.55, -3.25, 0.4, -7.0, 9.1])
def test_reversed_polarity_gives_mirror_code(vos):
    code_n, code_p = find_codes(vos, vos, STEP, STEP)
    assert find_codes(vos, vos, -STEP, STEP) == (32 - code_n, code_p)
    assert find_codes(vos, vos, STEP, -STEP) == (code_n, 32 - code_p)


def test_reversed_polarity_known_code():
    assert find_codes(4.55, -3.25, -STEP, -STEP) == (23, 11)


def test_unequal_pairs_in_both_orders():
    assert find_codes(4.55, -1.3, STEP, STEP) == (9, 18)
    assert find_codes(-1.3, 4.55, STEP, STEP) == (18, 9)
    assert find_codes(1.0, 1.0, 0.5, 0.25) == (14, 12)
    assert find_codes(1.0, 1.0, 0.25, 0.5) == (12, 14)


# ------------------------------------------------------------------------------
# Both modes
# ------------------------------------------------------------------------------

def test_known_low_power_offsets():
    codes = find_all_codes(4.55, -3.25, STEP, STEP, 6.71, -1.82, STEP_LP, STEP)
    assert codes == (9, 21, 6, 19)
    assert codes.code_n_lp == 6 and codes.code_p_lp == 19


def test_each_mode_uses_its_own_values():
    normal = find_codes(2.6, 1.3, STEP, STEP)
    low_power = find_codes(-5.2, 3.9, STEP_LP, 0.3)
    assert find_all_codes(2.6, 1.3, STEP, STEP, -5.2, 3.9, STEP_LP, 0.3) == normal + low_power
    assert find_all_codes(-5.2, 3.9, STEP_LP, 0.3, 2.6, 1.3, STEP, STEP) == low_power + normal


def test_equal_modes_give_equal_codes():
    codes = find_all_codes(4.55, -3.25, STEP, STEP, 4.55, -3.25, STEP, STEP)
    assert codes.code_n == codes.code_n_lp == 9
    assert codes.code_p == codes.code_p_lp == 21


def test_summing_share_doubled_in_low_power():
    # The pair share stays and the summing share doubles when the pair gm
    # halves, so the two modes need different codes.
    pair_n, summing_n, pair_p, summing_p = 1.3, 1.95, -0.65, -1.3
    codes = find_all_codes(pair_n + summing_n, pair_p + summing_p, STEP, STEP,
                           pair_n + 2 * summing_n, pair_p + 2 * summing_p, STEP, STEP)
    assert codes == (11, 19, 8, 21)


@pytest.mark.parametrize("vos_n_lp, vos_p_lp, expected", [
    (6.71, -1.82, (6, 19)),
    (-6.71, 1.82, (26, 13)),
    (6.71, 1.82, (6, 13)),
    (-6.71, -1.82, (26, 19)),
])
def test_low_power_offset_signs(vos_n_lp, vos_p_lp, expected):
    codes = find_all_codes(4.55, -3.25, STEP, STEP, vos_n_lp, vos_p_lp, STEP_LP, STEP)
    assert codes[:2] == (9, 21)
    assert codes[2:] == expected


def test_low_power_swapped_pairs():
    assert find_all_codes(-1.3, 4.55, STEP, STEP, -1.82, 6.71, STEP, STEP_LP) == (18, 9, 19, 6)


@pytest.mark.parametrize("vos", [6.71, -1.82, 0.4, -7.0, 9.1])
def test_low_power_reversed_polarity_gives_mirror_code(vos):
    codes = find_all_codes(0.0, 0.0, STEP, STEP, vos, vos, STEP_LP, STEP)
    reversed_n = find_all_codes(0.0, 0.0, STEP, STEP, vos, vos, -STEP_LP, STEP)
    reversed_p = find_all_codes(0.0, 0.0, STEP, STEP, vos, vos, STEP_LP, -STEP)
    assert reversed_n == (16, 16, 32 - codes.code_n_lp, codes.code_p_lp)
    assert reversed_p == (16, 16, codes.code_n_lp, 32 - codes.code_p_lp)


@pytest.mark.parametrize("zero", [15.5, 16.0, 16.5])
@pytest.mark.parametrize("step", [STEP, -STEP_LP])
def test_code_zero_anywhere(zero, step):
    # A linear DAC whose zero lies at code 15.5, 16 or 16.5. The routine sees
    # only the offset at mid code, and must still find the best code.
    for index in range(301):
        vos_zero = abs(step) * (-14.4 + 28.8 * index / 300)
        offsets = [vos_zero + (code - zero) * step for code in range(32)]
        best = min(abs(offset) for offset in offsets)
        codes = find_all_codes(offsets[16], -offsets[16], step, -step,
                               offsets[16], offsets[16], step, step)
        for code in codes:
            assert abs(offsets[code]) == pytest.approx(best, abs=1e-9)
            assert abs(offsets[code]) <= abs(step) / 2 + 1e-9


def test_spice_text_holds_four_codes():
    assert spice_text(Codes(9, 21, 6, 19)) == (
        "* trim codes\n"
        ".control\n"
        "let code_n = 9\n"
        "let code_p = 21\n"
        "let code_n_lp = 6\n"
        "let code_p_lp = 19\n"
        ".endc\n"
        ".end\n"
    )


# ------------------------------------------------------------------------------
# Low-power correction
# ------------------------------------------------------------------------------

NOMINAL_LP = 0.652


def two_passes(vos_mid, nominal, true_step):
    """First and corrected code of a linear DAC whose own step is true_step,
    with the NMOS pair at vos_mid and the PMOS pair mirrored."""
    first = find_all_codes(0.0, 0.0, STEP, STEP, vos_mid, -vos_mid, nominal, -nominal)
    trimmed_n = residual(vos_mid, true_step, first.code_n_lp)
    trimmed_p = residual(-vos_mid, -true_step, first.code_p_lp)
    corrected = correct_codes(vos_mid, -vos_mid, nominal, -nominal,
                              first.code_n_lp, first.code_p_lp, trimmed_n, trimmed_p)
    return first, trimmed_n, corrected


def test_known_step_error_kept_code():
    # 10 codes at 0.60 mV leave -0.2 mV, and code 27 would leave +0.4 mV
    first, trimmed, corrected = two_passes(-6.2, NOMINAL_LP, 0.60)
    assert (first.code_n_lp, first.code_p_lp) == (26, 26)
    assert trimmed == pytest.approx(-0.2)
    assert corrected == (26, 26, pytest.approx(0.60), pytest.approx(-0.60))


def test_known_step_error_moved_code():
    first, trimmed, corrected = two_passes(-8.5, NOMINAL_LP, 0.60)
    assert (first.code_n_lp, first.code_p_lp) == (29, 29)
    assert trimmed == pytest.approx(-0.7)
    assert (corrected.code_n_lp, corrected.code_p_lp) == (30, 30)
    assert residual(-8.5, 0.60, corrected.code_n_lp) == pytest.approx(-0.1)


@pytest.mark.parametrize("error", [-0.08, -0.04, 0.04, 0.08])
@pytest.mark.parametrize("nominal", [NOMINAL_LP, -NOMINAL_LP])
def test_corrected_code_is_best_code(error, nominal):
    true_step = nominal * (1 + error)
    for index in range(241):
        vos_mid = abs(nominal) * (-14.0 + 28.0 * index / 240)
        first, _, corrected = two_passes(vos_mid, nominal, true_step)
        offsets = [residual(vos_mid, true_step, code) for code in range(32)]
        best = min(abs(offset) for offset in offsets)
        remaining = abs(offsets[corrected.code_n_lp])

        # code 16 is only held to the nominal half step, as the first pass
        if first.code_n_lp == 16:
            assert corrected.step_n_lp_sample_mv == nominal
            assert remaining <= abs(nominal) / 2 + 1e-9
            continue
        assert corrected.step_n_lp_sample_mv == pytest.approx(true_step)
        assert remaining == pytest.approx(best, abs=1e-9)
        assert remaining <= abs(true_step) / 2 + 1e-9


def test_mid_code_takes_nominal_step():
    # At code 16 the two points are one, so the nominal step stands
    first, trimmed, corrected = two_passes(0.2, NOMINAL_LP, 0.60)
    assert (first.code_n_lp, first.code_p_lp) == (16, 16)
    assert trimmed == pytest.approx(0.2)
    assert corrected == (16, 16, NOMINAL_LP, -NOMINAL_LP)


def test_mid_code_moves_on_nominal_step():
    corrected = correct_codes(0.2, -0.2, NOMINAL_LP, NOMINAL_LP, 16, 16, 0.4, -0.4)
    assert corrected == (15, 17, NOMINAL_LP, NOMINAL_LP)


def test_correction_reaches_code_0():
    first, trimmed, corrected = two_passes(9.8, NOMINAL_LP, 0.62)
    assert first.code_n_lp == 1
    assert trimmed == pytest.approx(0.5)
    assert (corrected.code_n_lp, corrected.code_p_lp) == (0, 0)


def test_correction_beyond_code_31_is_refused():
    with pytest.raises(TrimError) as error:
        two_passes(-9.9, NOMINAL_LP, 0.60)
    for word in ["NMOS", "trimmed_n_lp_mv", "-0.9 mV", "0 to 18.6 mV", "codes run 0 to 31"]:
        assert word in str(error.value)


def test_correction_tie_goes_to_code_nearer_mid():
    # 1.25 mV left on a 0.5 mV step lies halfway between two codes
    assert correct_codes(2.25, -2.25, 0.5, 0.5, 14, 18, 1.25, -1.25)[:2] == (12, 20)
    assert correct_codes(-2.25, 2.25, 0.5, 0.5, 18, 14, -1.25, 1.25)[:2] == (20, 12)


GOOD_FIRST = {"vos_n_lp_mv": 6.71, "vos_p_lp_mv": -1.82, "step_n_lp_mv": 0.66,
              "step_p_lp_mv": 0.65, "code_n_lp": 6, "code_p_lp": 19,
              "trimmed_n_lp_mv": 0.61, "trimmed_p_lp_mv": 0.28}


def test_known_correction():
    assert correct_codes(**GOOD_FIRST) == (5, 19, pytest.approx(0.61), pytest.approx(0.70))


@pytest.mark.parametrize("name", sorted(GOOD_FIRST))
@pytest.mark.parametrize("value", [None, math.nan, math.inf, -math.inf, "0.61", True])
def test_correction_missing_or_non_finite_value(name, value):
    with pytest.raises(TrimError, match=name):
        correct_codes(**{**GOOD_FIRST, name: value})


@pytest.mark.parametrize("code", [-1, 32, 6.5, 1e9])
def test_correction_code_not_a_code(code):
    with pytest.raises(TrimError, match="code_n_lp .*is not a code"):
        correct_codes(**{**GOOD_FIRST, "code_n_lp": code})


@pytest.mark.parametrize("trimmed, words", [
    (-1e9, ["step_n_lp_sample_mv", "implausible"]),
    (6.71, ["step_n_lp_sample_mv", "must not be zero"]),
    (6.3, ["step_n_lp_sample_mv", "0.041 mV is implausible"]),
    (-60.0, ["step_n_lp_sample_mv", "implausible"]),
    (13.0, ["step_n_lp_sample_mv", "-0.629 mV", "opposite sign"]),
])
def test_implausible_sample_step_is_refused(trimmed, words):
    with pytest.raises(TrimError) as error:
        correct_codes(**{**GOOD_FIRST, "trimmed_n_lp_mv": trimmed})
    for word in words:
        assert word in str(error.value)


CORRECTED_SPICE = (
    "* corrected low-power trim codes\n"
    ".control\n"
    "let code_n_lp = 5\n"
    "let code_p_lp = 19\n"
    "let step_n_lp_sample_mv = 0.61\n"
    "let step_p_lp_sample_mv = 0.7\n"
    ".endc\n"
    ".end\n"
)


def test_spice_text_holds_corrected_codes():
    text = spice_text(Correction(5, 19, 0.61, 0.7), "corrected low-power trim codes")
    assert text == CORRECTED_SPICE


# ------------------------------------------------------------------------------
# Rejected inputs
# ------------------------------------------------------------------------------

GOOD = {"vos_n_mv": 4.55, "vos_p_mv": -3.25, "step_n_mv": STEP, "step_p_mv": STEP}


GOOD_BOTH = {**GOOD, "vos_n_lp_mv": 6.71, "vos_p_lp_mv": -1.82,
             "step_n_lp_mv": STEP_LP, "step_p_lp_mv": STEP}
LOW_POWER = ("vos_n_lp_mv", "vos_p_lp_mv", "step_n_lp_mv", "step_p_lp_mv")

# each routine with its valid inputs and the names it must check
ROUTINES = [(find_codes, GOOD, name) for name in sorted(GOOD)] + \
           [(find_all_codes, GOOD_BOTH, name) for name in LOW_POWER]
STEP_ROUTINES = [(find_codes, GOOD, name) for name in ("step_n_mv", "step_p_mv")] + \
                [(find_all_codes, GOOD_BOTH, name) for name in ("step_n_lp_mv", "step_p_lp_mv")]


@pytest.mark.parametrize("routine, good, name", ROUTINES)
@pytest.mark.parametrize("value", [None, math.nan, math.inf, -math.inf, "4.55", True])
def test_missing_or_non_finite_value(routine, good, name, value):
    with pytest.raises(TrimError, match=name):
        routine(**{**good, name: value})


@pytest.mark.parametrize("routine, good, name", STEP_ROUTINES)
@pytest.mark.parametrize("step", [0.0, -0.0, 0.01, -0.049, 5.1, -20.0])
def test_implausible_step(routine, good, name, step):
    with pytest.raises(TrimError, match=name):
        routine(**{**good, name: step})


def test_low_power_value_missing_from_call():
    values = dict(GOOD_BOTH)
    del values["vos_p_lp_mv"]
    with pytest.raises(TypeError, match="vos_p_lp_mv"):
        find_all_codes(**values)


def test_trim_error_is_value_error():
    assert issubclass(TrimError, ValueError)


@pytest.mark.parametrize("arguments, words", [
    ((12.0, 0.0, STEP, STEP), ["NMOS", "vos_n_mv", "12 mV", "-9.75 to 10.4 mV"]),
    ((-11.0, 0.0, STEP, STEP), ["NMOS", "vos_n_mv", "-11 mV"]),
    ((0.0, -11.0, STEP, STEP), ["PMOS", "vos_p_mv", "-11 mV", "-9.75 to 10.4 mV"]),
    ((0.0, 12.0, STEP, -STEP), ["PMOS", "vos_p_mv", "12 mV", "-10.4 to 9.75 mV"]),
])
def test_offset_outside_span(arguments, words):
    with pytest.raises(TrimError) as error:
        find_codes(*arguments)
    for word in words:
        assert word in str(error.value)


@pytest.mark.parametrize("arguments, words", [
    ((11.0, -1.82, STEP_LP, STEP), ["NMOS", "vos_n_lp_mv", "11 mV", "-9.9 to 10.56 mV"]),
    ((6.71, -10.5, STEP_LP, STEP), ["PMOS", "vos_p_lp_mv", "-10.5 mV", "-9.75 to 10.4 mV"]),
    ((6.71, -1e9, STEP_LP, STEP), ["PMOS", "vos_p_lp_mv", "-1e+09 mV"]),
])
def test_low_power_offset_outside_span(arguments, words):
    with pytest.raises(TrimError) as error:
        find_all_codes(4.55, -3.25, STEP, STEP, *arguments)
    for word in words:
        assert word in str(error.value)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, codes", [
    ("nominal", (9, 21, 6, 19)),
    ("reversed", (23, 21, 26, 19)),
    ("swapped", (18, 9, 19, 6)),
    ("lp_opposite_signs", (9, 21, 26, 13)),
])
def test_cli_writes_codes(tmp_path, case, codes):
    spice = tmp_path / "trim_codes.spice"
    result = run_cli("--measured", CASES / f"{case}.txt", "--spice", spice)
    assert result.returncode == 0, result.stderr
    code_n, code_p, code_n_lp, code_p_lp = codes
    assert result.stdout == (f"code_n = {code_n}\ncode_p = {code_p}\n"
                             f"code_n_lp = {code_n_lp}\ncode_p_lp = {code_p_lp}\n")
    assert result.stderr == ""
    assert spice.read_text() == (
        "* trim codes\n"
        ".control\n"
        f"let code_n = {code_n}\n"
        f"let code_p = {code_p}\n"
        f"let code_n_lp = {code_n_lp}\n"
        f"let code_p_lp = {code_p_lp}\n"
        ".endc\n"
        ".end\n"
    )


def test_cli_without_spice_output():
    result = run_cli("--measured", CASES / "nominal.txt")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "code_n = 9\ncode_p = 21\ncode_n_lp = 6\ncode_p_lp = 19\n"


@pytest.mark.parametrize("case, words", [
    ("nan", ["vos_p_mv", "nan"]),
    ("inf", ["step_n_mv", "inf"]),
    ("missing", ["step_p_mv", "missing"]),
    ("garbled", ["line 2", "vos_p_mv -3.25"]),
    ("duplicate", ["vos_n_mv", "twice"]),
    ("zero_step", ["step_p_mv", "zero"]),
    ("out_of_range", ["NMOS", "vos_n_mv", "12 mV"]),
    ("not_a_number", ["vos_n_mv", "4.55mV"]),
    ("no_such_file", ["no_such_file.txt"]),
    ("lp_missing", ["vos_p_lp_mv", "missing"]),
    ("lp_nan", ["step_n_lp_mv", "nan"]),
    ("lp_garbled", ["line 5", "vos_n_lp_mv = 6.71 mV"]),
    ("lp_not_a_number", ["vos_p_lp_mv", "-1,82"]),
    ("lp_duplicate", ["vos_p_lp_mv", "twice"]),
    ("lp_zero_step", ["step_p_lp_mv", "zero"]),
    ("lp_out_of_range", ["NMOS", "vos_n_lp_mv", "11 mV", "-9.9 to 10.56 mV"]),
    ("lp_preset", ["PMOS", "vos_p_lp_mv", "-1e+09 mV"]),
    ("normal_only", ["vos_n_lp_mv", "missing"]),
])
def test_cli_rejects_corrupt_measurement(tmp_path, case, words):
    spice = tmp_path / "trim_codes.spice"
    spice.write_text("* stale codes\n")
    result = run_cli("--measured", CASES / f"{case}.txt", "--spice", spice)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith("trim: error: ")
    assert result.stderr.count("\n") == 1
    for word in words:
        assert word in result.stderr
    assert not spice.exists()
    assert list(tmp_path.iterdir()) == []


def test_cli_requires_measured_file():
    result = run_cli()
    assert result.returncode == 2
    assert "trim: error:" in result.stderr


# ------------------------------------------------------------------------------
# Command line, low-power correction
# ------------------------------------------------------------------------------

def test_cli_writes_corrected_codes(tmp_path):
    spice = tmp_path / "corrected.cir"
    result = run_cli("--measured", CASES / "nominal.txt",
                     "--first-pass", CASES / "first_pass.txt", "--spice", spice)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert result.stdout == ("code_n_lp = 5\ncode_p_lp = 19\n"
                             "step_n_lp_sample_mv = 0.61\nstep_p_lp_sample_mv = 0.7\n")
    assert spice.read_text() == CORRECTED_SPICE


@pytest.mark.parametrize("measured, first_pass, words", [
    ("nominal", "first_pass_nan", ["trimmed_n_lp_mv", "nan"]),
    ("nominal", "first_pass_missing", ["trimmed_p_lp_mv", "missing"]),
    ("nominal", "first_pass_garbled", ["line 4", "trimmed_p_lp_mv 0.28"]),
    ("nominal", "first_pass_duplicate", ["trimmed_n_lp_mv", "twice"]),
    ("nominal", "first_pass_preset", ["step_n_lp_sample_mv", "1e+08 mV is implausible"]),
    ("nominal", "first_pass_other_code", ["code_n_lp = 7", "selects code 6"]),
    ("nominal", "first_pass_fraction", ["code_p_lp = 19.5", "not a code"]),
    ("nominal", "first_pass_opposite_step", ["step_p_lp_sample_mv", "opposite sign"]),
    ("nominal", "no_such_file", ["no_such_file.txt"]),
    ("lp_nan", "first_pass", ["step_n_lp_mv", "nan"]),
    ("garbled", "first_pass", ["line 2", "vos_p_mv -3.25"]),
])
def test_cli_rejects_corrupt_first_pass(tmp_path, measured, first_pass, words):
    spice = tmp_path / "corrected.cir"
    spice.write_text("* stale codes\n")
    result = run_cli("--measured", CASES / f"{measured}.txt",
                     "--first-pass", CASES / f"{first_pass}.txt", "--spice", spice)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith("trim: error: ")
    assert result.stderr.count("\n") == 1
    for word in words:
        assert word in result.stderr
    assert list(tmp_path.iterdir()) == []
