# ==============================================================================
# trim/codes.py: trim code search for the offset DACs
# ==============================================================================

import math
import numbers
import re
from pathlib import Path

CODE_MIN = 0
CODE_MID = 16
CODE_MAX = 31

STEP_MIN_MV = 0.05
STEP_MAX_MV = 5.0

NAMES = ("vos_n_mv", "vos_p_mv", "step_n_mv", "step_p_mv")

LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class TrimError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Code search
# ------------------------------------------------------------------------------

def check_number(name, value):
    if value is None:
        raise TrimError(f"{name} is missing (None)")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TrimError(f"{name} = {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise TrimError(f"{name} = {value} is not finite")
    return value


def check_step(name, step):
    step = check_number(name, step)
    if step == 0:
        raise TrimError(f"{name} = 0 mV, the DAC step must not be zero")
    if not STEP_MIN_MV <= abs(step) <= STEP_MAX_MV:
        raise TrimError(f"{name} = {step:g} mV is implausible, the step magnitude "
                        f"must lie between {STEP_MIN_MV:g} and {STEP_MAX_MV:g} mV")
    return step


def residual(vos, step, code):
    return vos + (code - CODE_MID) * step


def pair_code(pair, name, vos, step):
    # Compare the two codes around the exact solution directly, because
    # round() on vos/step can land on the wrong side of a tie once the
    # division has rounded. A remaining tie goes to the code nearer mid code.
    ideal = CODE_MID - vos / step
    candidates = (math.floor(ideal), math.floor(ideal) + 1)
    code = min(candidates, key=lambda candidate: (abs(residual(vos, step, candidate)),
                                                  abs(candidate - CODE_MID)))

    if not CODE_MIN <= code <= CODE_MAX:
        ends = sorted((-residual(0.0, step, CODE_MAX), -residual(0.0, step, CODE_MIN)))
        raise TrimError(f"{pair} pair offset {name} = {vos:g} mV is "
                        f"outside the trim span of {ends[0]:g} to {ends[1]:g} mV "
                        f"(needs code {code}, codes run {CODE_MIN} to {CODE_MAX})")
    return code


def find_codes(vos_n_mv, vos_p_mv, step_n_mv, step_p_mv):
    vos_n = check_number("vos_n_mv", vos_n_mv)
    vos_p = check_number("vos_p_mv", vos_p_mv)
    step_n = check_step("step_n_mv", step_n_mv)
    step_p = check_step("step_p_mv", step_p_mv)
    return (pair_code("NMOS", "vos_n_mv", vos_n, step_n),
            pair_code("PMOS", "vos_p_mv", vos_p, step_p))


# ------------------------------------------------------------------------------
# Measurement file
# ------------------------------------------------------------------------------

def read_measured(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TrimError(f"cannot read {path}: {error}") from None

    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise TrimError(f"{path}, line {number}: cannot parse {line.strip()!r}")
        name, value = match.group(1).lower(), match.group(2)
        if name not in NAMES:
            continue
        if name in found:
            raise TrimError(f"{path}, line {number}: {name} is given twice "
                            f"(first on line {found[name][0]})")
        found[name] = (number, value)

    values = {}
    for name in NAMES:
        if name not in found:
            raise TrimError(f"{path}: {name} is missing")
        number, value = found[name]
        try:
            values[name] = float(value)
        except ValueError:
            raise TrimError(f"{path}, line {number}: {name} = {value!r} "
                            "is not a number") from None
    return values


def spice_text(code_n, code_p):
    return ("* trim codes\n"
            ".control\n"
            f"let code_n = {code_n}\n"
            f"let code_p = {code_p}\n"
            ".endc\n"
            ".end\n")
