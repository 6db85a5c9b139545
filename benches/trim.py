#!/usr/bin/env python3
# ==============================================================================
# benches/trim.py: runs the trim deck for one mismatch sample
# ==============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

from printed import parse

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "trim.sp"

OUTPUT_SHIFT_MAX_MV = 50
REPEAT_TOLERANCE_MV = 1e-3

MEASURED = ("nominal_step_n_mv", "nominal_step_p_mv", "untrimmed_n_mv", "untrimmed_p_mv",
            "out_shift_n_mv", "out_shift_p_mv")
TRIMMED = ("code_n", "code_p", "trimmed_n_mv", "trimmed_p_mv", "sweep_span_mv",
           "cold_n_mv", "cold_p_mv", "hot_n_mv", "hot_p_mv", "repeat_n_mv")
STEPS = ("nominal_step_n_cold_mv", "nominal_step_p_cold_mv",
         "nominal_step_n_hot_mv", "nominal_step_p_hot_mv")


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Session
# ------------------------------------------------------------------------------

def run_session(directory):
    top = directory / "trim_top.sp"
    top.write_text("* trim of one mismatch sample\n"
                   f".include {os.environ['SIGNOFF_HEADER']}\n"
                   f".include {os.environ['SIGNOFF_NETLIST']}\n"
                   f".include {ROOT / 'spice' / 'opamp_rrio.spice'}\n"
                   f".include {DECK}\n")
    (directory / "codes.cir").unlink(missing_ok=True)
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run(["ngspice", "-b", top.name], cwd=directory, env=environment,
                            capture_output=True, text=True)
    (directory / "trim_run.log").write_text(result.stdout + result.stderr)
    return result.returncode, parse(result.stdout), result.stdout + result.stderr


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def require(values, names):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError("not measured: " + ", ".join(missing))


def step_drift_pct(values):
    """Worst change of a DAC step at -40 C or 125 C against its 27 C value."""
    require(values, ("nominal_step_n_mv", "nominal_step_p_mv") + STEPS)
    worst = 0.0
    for pair in ("n", "p"):
        reference = values[f"nominal_step_{pair}_mv"]
        if reference == 0:
            raise BenchError(f"the 27 C step of the {pair.upper()}MOS DAC is zero")
        for end in ("cold", "hot"):
            change = 100 * abs(values[f"nominal_step_{pair}_{end}_mv"] / reference - 1)
            worst = max(worst, change)
    return worst


def figures(values, vdd):
    require(values, MEASURED + TRIMMED)
    if max(abs(values["out_shift_n_mv"]), abs(values["out_shift_p_mv"])) > OUTPUT_SHIFT_MAX_MV:
        raise BenchError(f"the output left VDDA/2 by more than {OUTPUT_SHIFT_MAX_MV} mV")
    if abs(values["repeat_n_mv"] - values["untrimmed_n_mv"]) > REPEAT_TOLERANCE_MV:
        raise BenchError("the mid-code offset changed between resets, so the "
                         "sample did not keep one mismatch draw")
    if vdd <= 0:
        raise BenchError(f"supply {vdd} V is not positive")
    span = max(values["sweep_span_mv"], 1e-6)
    return {
        "vos_untrimmed_mv": max(abs(values["untrimmed_n_mv"]), abs(values["untrimmed_p_mv"])),
        "vos_trimmed_mv": max(abs(values["trimmed_n_mv"]), abs(values["trimmed_p_mv"])),
        "vos_temperature_mv": max(abs(values[name]) for name in
                                  ("cold_n_mv", "cold_p_mv", "hot_n_mv", "hot_p_mv")),
        "cmrr_db": 20 * math.log10(1000 * vdd / span),
    }


def report(values, names):
    for name in names:
        if name in values:
            print(f"{name} = {values[name]:.6g}")


def refusal(log):
    for line in log.splitlines():
        if line.startswith("trim: error"):
            return line
    return None


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    status, values, log = run_session(directory)
    report(values, MEASURED)

    # a refused sample still shows its offsets, then fails
    message = refusal(log)
    if message:
        print(f"trim bench: the trim routine refused this sample: {message}", file=sys.stderr)
        return 1
    if status != 0:
        print(f"trim bench: ngspice exited with {status}", file=sys.stderr)
        return 1

    try:
        results = figures(values, float(os.environ["SIGNOFF_VDD"]))
        if all(name in values for name in STEPS):
            report(values, STEPS)
            results["trim_step_drift_pct"] = step_drift_pct(values)
    except (BenchError, KeyError, ValueError) as error:
        report(values, TRIMMED)
        print(f"trim bench: {error}", file=sys.stderr)
        return 1
    report(values, TRIMMED)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
