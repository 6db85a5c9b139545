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

from trim import TrimError, find_codes  # noqa: E402

STEP = 0.65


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
# Rejected inputs
# ------------------------------------------------------------------------------

GOOD = {"vos_n_mv": 4.55, "vos_p_mv": -3.25, "step_n_mv": STEP, "step_p_mv": STEP}


@pytest.mark.parametrize("name", sorted(GOOD))
@pytest.mark.parametrize("value", [None, math.nan, math.inf, -math.inf, "4.55"])
def test_missing_or_non_finite_value(name, value):
    with pytest.raises(TrimError, match=name):
        find_codes(**{**GOOD, name: value})


@pytest.mark.parametrize("name", ["step_n_mv", "step_p_mv"])
@pytest.mark.parametrize("step", [0.0, -0.0, 0.01, -0.049, 5.1, -20.0])
def test_implausible_step(name, step):
    with pytest.raises(TrimError, match=name):
        find_codes(**{**GOOD, name: step})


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


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, code_n, code_p", [
    ("nominal", 9, 21),
    ("reversed", 23, 21),
    ("swapped", 18, 9),
])
def test_cli_writes_codes(tmp_path, case, code_n, code_p):
    spice = tmp_path / "trim_codes.spice"
    result = run_cli("--measured", CASES / f"{case}.txt", "--spice", spice)
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"code_n = {code_n}\ncode_p = {code_p}\n"
    assert result.stderr == ""
    assert spice.read_text() == (
        "* trim codes\n"
        ".control\n"
        f"let code_n = {code_n}\n"
        f"let code_p = {code_p}\n"
        ".endc\n"
        ".end\n"
    )


def test_cli_without_spice_output():
    result = run_cli("--measured", CASES / "nominal.txt")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "code_n = 9\ncode_p = 21\n"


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
