# ==============================================================================
# trim/codes.py: trim code search for the offset DACs
# ==============================================================================

import math
import numbers
import re
from collections import namedtuple
from pathlib import Path

CODE_MIN = 0
CODE_MID = 16
CODE_MAX = 31

STEP_MIN_MV = 0.05
STEP_MAX_MV = 5.0

PAIR_NAMES = {"n": "NMOS", "p": "PMOS"}

# name suffix of each bias mode, normal first
MODES = ("", "_lp")

NAMES = tuple(f"{quantity}_{pair}{mode}_mv"
              for mode in MODES for quantity in ("vos", "step") for pair in ("n", "p"))

# low-power codes of the first pass and the offsets measured on them
FIRST_PASS_NAMES = ("code_n_lp", "code_p_lp", "trimmed_n_lp_mv", "trimmed_p_lp_mv")

LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")

Codes = namedtuple("Codes", ("code_n", "code_p", "code_n_lp", "code_p_lp"))
Correction = namedtuple("Correction", ("code_n_lp", "code_p_lp",
                                       "step_n_lp_sample_mv", "step_p_lp_sample_mv"))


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


def check_code(name, code):
    code = check_number(name, code)
    if code != int(code) or not CODE_MIN <= code <= CODE_MAX:
        raise TrimError(f"{name} = {code:g} is not a code from {CODE_MIN} to {CODE_MAX}")
    return int(code)


def residual(vos, step, code, reference=CODE_MID):
    return vos + (code - reference) * step


def pair_code(pair, name, vos, step, reference=CODE_MID):
    # Compare the two codes around the exact solution directly, because
    # round() on vos/step can land on the wrong side of a tie once the
    # division has rounded. A remaining tie goes to the code nearer mid code.
    ideal = reference - vos / step
    candidates = (math.floor(ideal), math.floor(ideal) + 1)
    code = min(candidates, key=lambda candidate: (abs(residual(vos, step, candidate, reference)),
                                                  abs(candidate - CODE_MID)))

    if not CODE_MIN <= code <= CODE_MAX:
        # subtracted from 0.0, so that an end at zero never prints as -0
        ends = sorted((0.0 - residual(0.0, step, CODE_MAX, reference),
                       0.0 - residual(0.0, step, CODE_MIN, reference)))
        raise TrimError(f"{pair} pair offset {name} = {vos:g} mV is "
                        f"outside the trim span of {ends[0]:g} to {ends[1]:g} mV "
                        f"(needs code {code}, codes run {CODE_MIN} to {CODE_MAX})")
    return code


def mode_codes(mode, vos_n, vos_p, step_n, step_p):
    vos_n = check_number(f"vos_n{mode}_mv", vos_n)
    vos_p = check_number(f"vos_p{mode}_mv", vos_p)
    step_n = check_step(f"step_n{mode}_mv", step_n)
    step_p = check_step(f"step_p{mode}_mv", step_p)
    return (pair_code("NMOS", f"vos_n{mode}_mv", vos_n, step_n),
            pair_code("PMOS", f"vos_p{mode}_mv", vos_p, step_p))


def find_codes(vos_n_mv, vos_p_mv, step_n_mv, step_p_mv):
    """Codes of both pairs in one bias mode."""
    return mode_codes("", vos_n_mv, vos_p_mv, step_n_mv, step_p_mv)


def find_all_codes(vos_n_mv, vos_p_mv, step_n_mv, step_p_mv,
                   vos_n_lp_mv, vos_p_lp_mv, step_n_lp_mv, step_p_lp_mv):
    """Codes of both pairs in normal and in low-power mode, each mode from
    its own offsets and steps."""
    normal = mode_codes("", vos_n_mv, vos_p_mv, step_n_mv, step_p_mv)
    low_power = mode_codes("_lp", vos_n_lp_mv, vos_p_lp_mv, step_n_lp_mv, step_p_lp_mv)
    return Codes(*normal, *low_power)


# ------------------------------------------------------------------------------
# Low-power correction
# ------------------------------------------------------------------------------

def sample_step(pair, vos_mid, vos_code, code, nominal):
    # Code 16 has no second point, so the nominal step stands. A sample step
    # that fails the plausibility checks is refused rather than replaced by
    # the nominal step, because it means one of the two points is wrong.
    name = f"step_{pair}_lp_sample_mv"
    if code == CODE_MID:
        return nominal
    step = check_step(name, (vos_code - vos_mid) / (code - CODE_MID))
    if (step > 0) != (nominal > 0):
        raise TrimError(f"{name} = {step:g} mV from codes {CODE_MID} and {code} has the "
                        f"opposite sign of the nominal step {nominal:g} mV")
    return step


def pair_correction(pair, vos_mid, nominal, code, trimmed):
    step = sample_step(pair, vos_mid, trimmed, code, nominal)
    corrected = pair_code(PAIR_NAMES[pair], f"trimmed_{pair}_lp_mv", trimmed, step,
                          reference=code)
    return corrected, step


def correct_codes(vos_n_lp_mv, vos_p_lp_mv, step_n_lp_mv, step_p_lp_mv,
                  code_n_lp, code_p_lp, trimmed_n_lp_mv, trimmed_p_lp_mv):
    """Low-power codes corrected on the sample's own step, from the mid-code
    offsets, the nominal steps, the first codes and the offsets on them."""
    vos_n = check_number("vos_n_lp_mv", vos_n_lp_mv)
    vos_p = check_number("vos_p_lp_mv", vos_p_lp_mv)
    nominal_n = check_step("step_n_lp_mv", step_n_lp_mv)
    nominal_p = check_step("step_p_lp_mv", step_p_lp_mv)
    code_n = check_code("code_n_lp", code_n_lp)
    code_p = check_code("code_p_lp", code_p_lp)
    trimmed_n = check_number("trimmed_n_lp_mv", trimmed_n_lp_mv)
    trimmed_p = check_number("trimmed_p_lp_mv", trimmed_p_lp_mv)

    corrected_n, step_n = pair_correction("n", vos_n, nominal_n, code_n, trimmed_n)
    corrected_p, step_p = pair_correction("p", vos_p, nominal_p, code_p, trimmed_p)
    return Correction(corrected_n, corrected_p, step_n, step_p)


def check_first_pass(codes, first_pass):
    """The codes the bench applied must be the routine's own first codes."""
    for name in ("code_n_lp", "code_p_lp"):
        applied = check_code(name, first_pass[name])
        if applied != getattr(codes, name):
            raise TrimError(f"{name} = {applied} was measured, but the first pass "
                            f"selects code {getattr(codes, name)}")


# ------------------------------------------------------------------------------
# Measurement file
# ------------------------------------------------------------------------------

def read_measured(path):
    return read_values(path, NAMES)


def read_first_pass(path):
    return read_values(path, FIRST_PASS_NAMES)


def read_values(path, names):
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
        if name not in names:
            continue
        if name in found:
            raise TrimError(f"{path}, line {number}: {name} is given twice "
                            f"(first on line {found[name][0]})")
        found[name] = (number, value)

    values = {}
    for name in names:
        if name not in found:
            raise TrimError(f"{path}: {name} is missing")
        number, value = found[name]
        try:
            values[name] = float(value)
        except ValueError:
            raise TrimError(f"{path}, line {number}: {name} = {value!r} "
                            "is not a number") from None
    return values


def spice_text(codes, title="trim codes"):
    lines = [f"let {name} = {value:.9g}\n" for name, value in codes._asdict().items()]
    return f"* {title}\n.control\n" + "".join(lines) + ".endc\n.end\n"
