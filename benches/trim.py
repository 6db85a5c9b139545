#!/usr/bin/env python3
# ==============================================================================
# benches/trim.py: runs the trim deck for one mismatch sample
# ==============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from printed import parse

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "trim.sp"

OUTPUT_SHIFT_MAX_MV = 50
REPEAT_TOLERANCE_MV = 1e-3

# The deck presets every result to -1e9. No offset, step or shift of the
# amplifier comes near 1e6 mV, so a value that large was never measured.
IMPOSSIBLE_MV = 1e6

# Trim reference current over its nominal value, at every operating point.
# The bounds are those of the row trim_reference_start, since a 10 % error
# would use the whole step-drift budget. A reference that has not started
# reads about 0.15 to 0.3.
# At tt the reference reads 0.992 (125 C) to 1.001 (27 C) without mismatch,
# and 0.988 to 1.003 over the first three samples. The block bench gives V0
# a sigma of 0.41 % over 25 seeds.
TREF_RATIO_MIN = 0.9
TREF_RATIO_MAX = 1.1

# A point is one pair at its own end in one mode, low power where it ends in _lp
POINTS = ("n", "p", "n_lp", "p_lp")
MODES = ("", "_lp")

MEASURED = (tuple(f"nominal_step_{point}_mv" for point in POINTS)
            + tuple(f"untrimmed_{point}_mv" for point in POINTS)
            + tuple(f"out_shift_{point}_mv" for point in POINTS))
FIRST_PASS = ("code_n_lp_first", "code_p_lp_first",
              "trimmed_n_lp_first_mv", "trimmed_p_lp_first_mv")
TRIMMED = (tuple(f"code_{point}" for point in POINTS)
           + FIRST_PASS
           + ("step_n_lp_sample_mv", "step_p_lp_sample_mv")
           + tuple(f"{kind}_{point}_mv" for kind in ("trimmed", "cold", "hot", "cross")
                   for point in POINTS)
           + ("sweep_span_mv", "repeat_n_mv"))
STEPS = tuple(f"nominal_step_{point}_{end}_mv" for point in POINTS for end in ("cold", "hot"))

TEMPERATURES = ("27", "m40", "125")
BEFORE_TRIM = tuple(f"mid_{point}" for point in POINTS)
FIRST_TRIM = ("first_n_lp", "first_p_lp")
AFTER_TRIM = (tuple(f"{kind}_{point}" for kind in ("trimmed", "cross", "cold", "hot")
                    for point in POINTS)
              + ("repeat_n",))
SOLVED = re.compile(r"op_(\w+)_solved")


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Session
# ------------------------------------------------------------------------------

def run_session(directory):
    top = directory / "trim_top.sp"
    top.write_text("* trim of one mismatch sample\n"
                   ".control\n"
                   f"set trim_dir = \"{directory.resolve()}\"\n"
                   ".endc\n"
                   f".include {os.environ['SIGNOFF_HEADER']}\n"
                   f".include {os.environ['SIGNOFF_NETLIST']}\n"
                   f".include {ROOT / 'spice' / 'opamp_rrio.spice'}\n"
                   f".include {DECK}\n")
    for name in ("codes.cir", "corrected.cir"):
        (directory / name).unlink(missing_ok=True)
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run(["ngspice", "-b", top.name], cwd=directory, env=environment,
                            capture_output=True, text=True)
    (directory / "trim_run.log").write_text(result.stdout + result.stderr)
    return result.returncode, parse(result.stdout), result.stdout + result.stderr


# ------------------------------------------------------------------------------
# Operating points
# ------------------------------------------------------------------------------

def expected_points(mismatch, accepted=2):
    """Operating points of one session, in which the trim routine accepted
    the sample on its first `accepted` calls. A mismatch sample takes its DAC
    steps at 27 C alone, and a refusal ends the session."""
    temperatures = TEMPERATURES[:1] if mismatch else TEMPERATURES
    points = [f"code{code}_{point}_{celsius}"
              for code in (0, 31) for celsius in temperatures for point in POINTS]
    points += BEFORE_TRIM
    if accepted >= 1:
        points += FIRST_TRIM
    if accepted >= 2:
        points += AFTER_TRIM
    return points


def accepted_calls(values, message):
    """Calls of the trim routine that accepted the sample. The deck prints
    the codes of the first call before it makes the second."""
    if message is None:
        return 2
    return 1 if "code_n" in values else 0


def point_fault(values, point):
    solved = values.get(f"op_{point}_solved")
    shift = values.get(f"op_{point}_shift_mv")
    ratio = values.get(f"op_{point}_tref_ratio")
    if solved is None:
        return "missing"
    if solved != 1:
        return "not solved"
    if shift is None or ratio is None:
        return "solved, but its output or trim reference was not read"
    problems = []
    if abs(shift) > OUTPUT_SHIFT_MAX_MV:
        problems.append(f"output {shift:.6g} mV from VDDA/2, more than {OUTPUT_SHIFT_MAX_MV} mV")
    if not TREF_RATIO_MIN <= ratio <= TREF_RATIO_MAX:
        problems.append(f"trim reference at {ratio:.6g} of its nominal current, "
                        f"outside {TREF_RATIO_MIN} to {TREF_RATIO_MAX}")
    return "; ".join(problems) or None


def check_points(values, points):
    """Faults by point, and the lowest reference ratio of the points read."""
    faults = {}
    for point in points:
        fault = point_fault(values, point)
        if fault:
            faults[point] = fault
    for name in values:
        match = SOLVED.fullmatch(name)
        if match and match.group(1) not in points:
            faults[match.group(1)] = "not expected in this run"
    ratios = [values[f"op_{point}_tref_ratio"] for point in points
              if values.get(f"op_{point}_solved") == 1 and f"op_{point}_tref_ratio" in values]
    return faults, min(ratios, default=None)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def require(values, names):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError("not measured: " + ", ".join(missing))
    preset = [name for name in names if abs(values[name]) >= IMPOSSIBLE_MV]
    if preset:
        raise BenchError("kept the deck's preset, so not measured: " + ", ".join(preset))


def step_drift_pct(values, mode=""):
    """Worst change of a DAC step at -40 C or 125 C against its 27 C value,
    in one mode."""
    pairs = [f"{pair}{mode}" for pair in ("n", "p")]
    require(values, [f"nominal_step_{point}_mv" for point in pairs]
            + [f"nominal_step_{point}_{end}_mv" for point in pairs for end in ("cold", "hot")])
    worst = 0.0
    for point in pairs:
        reference = values[f"nominal_step_{point}_mv"]
        if reference == 0:
            raise BenchError(f"the 27 C step nominal_step_{point}_mv is zero")
        for end in ("cold", "hot"):
            change = 100 * abs(values[f"nominal_step_{point}_{end}_mv"] / reference - 1)
            worst = max(worst, change)
    return worst


def worst_magnitude(values, names):
    return max(abs(values[name]) for name in names)


def figures(values, vdd):
    require(values, MEASURED + TRIMMED)
    shift = worst_magnitude(values, [f"out_shift_{point}_mv" for point in POINTS])
    if shift > OUTPUT_SHIFT_MAX_MV:
        raise BenchError(f"the output left VDDA/2 by more than {OUTPUT_SHIFT_MAX_MV} mV")
    if abs(values["repeat_n_mv"] - values["untrimmed_n_mv"]) > REPEAT_TOLERANCE_MV:
        raise BenchError("the mid-code offset changed between resets, so the "
                         "sample did not keep one mismatch draw")

    # Low-power codes that the correction kept were measured twice on one
    # draw. Both codes must be kept, because either DAC moves the offset at
    # the other pair's end by up to 0.06 mV a code.
    if all(values[f"code_{pair}_lp"] == values[f"code_{pair}_lp_first"] for pair in ("n", "p")):
        for pair in ("n", "p"):
            change = values[f"trimmed_{pair}_lp_mv"] - values[f"trimmed_{pair}_lp_first_mv"]
            if abs(change) > REPEAT_TOLERANCE_MV:
                raise BenchError(f"trimmed_{pair}_lp_mv changed by {change:.6g} mV on the "
                                 "kept codes, so the sample did not keep one mismatch draw")
    if vdd <= 0:
        raise BenchError(f"supply {vdd} V is not positive")
    span = values["sweep_span_mv"]
    if span <= 0:
        raise BenchError(f"the offset span over the common-mode ramp is {span:.6g} mV, "
                         "not positive")

    # the cross figures of a mode are taken on the other mode's codes
    results = {}
    for mode in MODES:
        pairs = (f"n{mode}", f"p{mode}")
        for kind in ("untrimmed", "trimmed", "cross"):
            names = [f"{kind}_{point}_mv" for point in pairs]
            results[f"vos_{kind}{mode}_mv"] = worst_magnitude(values, names)
        names = [f"{end}_{point}_mv" for end in ("cold", "hot") for point in pairs]
        results[f"vos_temperature{mode}_mv"] = worst_magnitude(values, names)
    results["cmrr_db"] = 20 * math.log10(1000 * vdd / span)
    return results


def report(values, names):
    for name in names:
        if name in values:
            print(f"{name} = {values[name]:.6g}")


def refusal(log):
    for line in log.splitlines():
        if line.startswith("trim: error"):
            return line
    return None


def judge(values, faults, message, status, steps=False):
    """Prints the figures of a clean session and returns the exit status.
    With steps, the session ran without mismatch and gives the step drift."""
    if faults:
        for point, fault in faults.items():
            print(f"trim bench: operating point {point}: {fault}", file=sys.stderr)
        print(f"trim bench: {len(faults)} operating points failed, no offset figures",
              file=sys.stderr)
        return 1
    report(values, MEASURED)

    # a refused sample still shows its offsets, then fails
    if message:
        report(values, FIRST_PASS)
        print(f"trim bench: the trim routine refused this sample: {message}", file=sys.stderr)
        return 1
    if status != 0:
        print(f"trim bench: ngspice exited with {status}", file=sys.stderr)
        return 1

    try:
        results = figures(values, float(os.environ["SIGNOFF_VDD"]))
        if steps:
            report(values, STEPS)
            results["trim_step_drift_pct"] = step_drift_pct(values)
            results["trim_step_drift_lp_pct"] = step_drift_pct(values, "_lp")
    except (BenchError, KeyError, ValueError) as error:
        report(values, TRIMMED)
        print(f"trim bench: {error}", file=sys.stderr)
        return 1
    report(values, TRIMMED)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    mismatch = os.environ["SIGNOFF_SEED"] != ""
    status, values, log = run_session(directory)
    message = refusal(log)

    points = expected_points(mismatch, accepted_calls(values, message))
    faults, lowest = check_points(values, points)
    result = judge(values, faults, message, status, steps=not mismatch)
    print(f"op_failed = {len(faults)}")
    if lowest is not None:
        print(f"tref_ratio_min = {lowest:.6g}")
    return result


if __name__ == "__main__":
    sys.exit(main())
