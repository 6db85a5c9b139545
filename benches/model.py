#!/usr/bin/env python3
# ==============================================================================
# benches/model.py: fits the Verilog-A model from block benches
# ==============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from printed import parse

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
OSDI = ROOT / "build" / "model" / "opamp_rrio.osdi"
MODEL_SOURCE = ROOT / "model" / "opamp_rrio.va"
GM_POINT = re.compile(r"^gm_point\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
MODE_LINE = re.compile(r"^\.param lp = 0$", re.MULTILINE)
DEFAULT = re.compile(r"^\s*parameter\s+real\s+(\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)

# fixture load, as in benches/model_ac.sp
LOAD_RESISTANCE = 50e3
LOAD_CAPACITANCE = 10e-12

# common-mode step of benches/model_gm.sp
GM_STEP_V = 0.01
OUTPUT_SHIFT_MAX_MV = 50

# Bias reference, 10 uA at tt and 21 uA at ff_hot. The window is wide because
# the check only has to catch a reference that did not start.
BIAS_MIN_UA = 2.5
BIAS_MAX_UA = 40

# With lp high the beta multiplier gives a quarter of every bias current.
LOW_POWER_BIAS_RATIO = 0.25

# ac sweeps of benches/model_gm.sp and benches/model_stage.sp, and the fitted band
SWEEP_START_HZ = 1e3
SWEEP_STOP_HZ = 1e9
SWEEP_PER_DECADE = 10
FIT_BAND_HZ = (1e3, 1e8)
FIT_RMS_MAX_PCT = 10
LOOP_START_HZ = 10e3

# bounds of the pair fit
WIDTH_RANGE_V = (1e-3, 1)
PEAK_MAX = 1


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Sessions
# ------------------------------------------------------------------------------

def run_session(directory, name, includes):
    directory.mkdir(exist_ok=True)
    top = directory / f"{name}_top.sp"
    top.write_text(f"* model bench, {directory.name}: {name}\n"
                   + "".join(f".include {path}\n" for path in includes))
    environment = dict(os.environ, MODEL_OSDI=str(OSDI))
    result = subprocess.run(["ngspice", "-b", top.name], cwd=directory, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (directory / f"{name}_run.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} in {directory.name}/{name}")
    return parse(result.stdout), result.stdout


def low_power_mode():
    """lp of the run, from signoff's --at lp=0|1, low when it is not given."""
    value = float(os.environ.get("SIGNOFF_LP", "0"))
    if value not in (0, 1):
        raise BenchError(f"lp = {value:g}, where the bench knows 0 and 1")
    return value == 1


def deck_in_mode(directory, deck, low_power):
    """Copy of a bench deck with its lp parameter set for the run."""
    text = (BENCHES / deck).read_text()
    if len(MODE_LINE.findall(text)) != 1:
        raise BenchError(f"{deck}: no single '.param lp = 0' line to set")
    directory.mkdir(exist_ok=True)
    path = directory / deck
    path.write_text(MODE_LINE.sub(f".param lp = {int(low_power)}", text))
    return path


def transistor_includes(deck, with_macro=True):
    includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    if with_macro:
        includes.append(ROOT / "spice" / "opamp_rrio.spice")
    return includes + [deck]


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def require(values, names, where):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{where}: not measured: " + ", ".join(missing))


def check_flag(values, name, where):
    if values.get(name) != 1:
        raise BenchError(f"{where}: {name} is not 1, an operating point or measure failed")


def check_shift(value, where):
    if abs(value) > OUTPUT_SHIFT_MAX_MV:
        raise BenchError(f"{where}: the output left VDDA/2 by more than "
                         f"{OUTPUT_SHIFT_MAX_MV} mV")


def check_bias(values, names, where, low_power=False):
    scale = LOW_POWER_BIAS_RATIO if low_power else 1
    low, high = scale * BIAS_MIN_UA, scale * BIAS_MAX_UA
    for name in names:
        if not low <= values[name] <= high:
            raise BenchError(f"{where}: bias reference at {values[name]:.3g} uA, outside "
                             f"{low:g} to {high:g} uA")


def read_trim(values, where):
    require(values, ("all_solved", "step_n_mv", "step_p_mv", "vos_n0_mv", "vos_p0_mv",
                     "end_shift_mv"), where)
    check_flag(values, "all_solved", where)
    check_shift(values["end_shift_mv"], where)
    if values["step_n_mv"] <= 0 or values["step_p_mv"] <= 0:
        raise BenchError(f"{where}: a trim step is not positive")


def read_ac(values, where):
    names = ("all_solved", "all_found", "out_dev_mv", "ugf_mid_mhz", "ugf_low_mhz",
             "ugf_high_mhz", "pm_mid_deg", "gain_mid_db")
    require(values, names, where)
    check_flag(values, "all_solved", where)
    check_flag(values, "all_found", where)
    check_shift(values["out_dev_mv"], where)


def read_gm(values, text, vdd, low_power=False):
    where = "model_gm"
    require(values, ("op_solved", "out_shift_mv", "bias_ua", "idd_ua", "gm_points"), where)
    check_flag(values, "op_solved", where)
    check_shift(values["out_shift_mv"], where)
    check_bias(values, ("bias_ua",), where, low_power)
    if values["idd_ua"] <= 0:
        raise BenchError(f"{where}: no supply current")
    points = []
    for line in text.splitlines():
        match = GM_POINT.match(line)
        if match:
            point = tuple(float(field) for field in match.groups()[1:])
            if not all(math.isfinite(field) for field in point):
                raise BenchError(f"{where}: point {match.group(1)} is not a number")
            points.append(point)

    # a sweep that stopped early leaves fewer points than its span
    expected = round(vdd / GM_STEP_V) + 1
    if len(points) != expected or values["gm_points"] != expected:
        raise BenchError(f"{where}: {len(points)} of {expected} sweep points")
    if abs(points[0][0]) > 1e-6 or abs(points[-1][0] - vdd) > 1e-6:
        raise BenchError(f"{where}: the sweep does not run from 0 V to VDDA")
    if min(point[1] for point in points) <= 0:
        raise BenchError(f"{where}: the core delivers no current into x")
    if not all(0 <= point[2] <= 1 for point in points):
        raise BenchError(f"{where}: an NMOS share lies outside 0 to 1")
    return points


def read_stage(values, low_power=False):
    where = "model_stage"
    require(values, ("stage_solved", "stage_out_shift_mv", "stage_bias_min_ua",
                     "stage_bias_max_ua"), where)
    check_flag(values, "stage_solved", where)
    check_shift(values["stage_out_shift_mv"], where)
    check_bias(values, ("stage_bias_min_ua", "stage_bias_max_ua"), where, low_power)


def read_response(path):
    """Frequency and complex value of one wrdata file of the ac sweep."""
    rows = []
    if path.is_file():
        for line in path.read_text().splitlines():
            fields = line.split()
            try:
                if len(fields) != 3:
                    raise ValueError
                rows.append([float(field) for field in fields])
            except ValueError:
                raise BenchError(f"{path.name}: unreadable line '{line.strip()}'") from None
    expected = round(SWEEP_PER_DECADE * math.log10(SWEEP_STOP_HZ / SWEEP_START_HZ)) + 1
    if len(rows) != expected:
        raise BenchError(f"{path.name}: {len(rows)} of {expected} frequencies")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: a value is not a number")
    frequency = data[:, 0]
    if (abs(frequency[0] / SWEEP_START_HZ - 1) > 1e-6
            or abs(frequency[-1] / SWEEP_STOP_HZ - 1) > 1e-6):
        raise BenchError(f"{path.name}: the sweep does not run from {SWEEP_START_HZ:g} Hz "
                         f"to {SWEEP_STOP_HZ:g} Hz")
    return frequency, data[:, 1] + 1j * data[:, 2]


# ------------------------------------------------------------------------------
# Model equations, as in model/opamp_rrio.va
# ------------------------------------------------------------------------------

def logistic(u):
    u = np.asarray(u, dtype=float)
    middle = 1 / (1 + np.exp(-np.clip(u, -40, 40)))
    return np.where(u > 40, 1.0, np.where(u < -40, 0.0, middle))


def pair_gm(p, vcm, vdd):
    on_n = logistic((vcm - p["v_low"]) / p["width_low"])
    off_p = logistic((vcm - (vdd - p["v_high"])) / p["width_high"])
    gm_n = p["gm_n_mid"] * on_n + (p["gm_n_end"] - p["gm_n_mid"]) * off_p
    gm_p = p["gm_p_mid"] * (1 - off_p) + (p["gm_p_end"] - p["gm_p_mid"]) * (1 - on_n)
    peak = 1 + 4 * p["peak_low"] * on_n * (1 - on_n) + 4 * p["peak_high"] * off_p * (1 - off_p)
    return gm_n, gm_p, peak


def total_gm(p, vcm, vdd):
    gm_n, gm_p, peak = pair_gm(p, vcm, vdd)
    return (gm_n + gm_p) * peak


def miller_branch(frequency, cc, rz):
    s = 2j * np.pi * np.asarray(frequency)
    return s * cc / (1 + s * cc * rz)


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def solve(residuals, start, bounds=(-np.inf, np.inf), where="the fit"):
    """scipy's trust-region least squares, failing unless it converged inside
    its bounds."""
    with np.errstate(all="ignore"):
        try:
            result = optimize.least_squares(residuals, start, bounds=bounds, method="trf",
                                            x_scale="jac", xtol=1e-12, ftol=1e-12,
                                            gtol=1e-12, max_nfev=2000)
        except ValueError as error:
            raise BenchError(f"{where}: {error}") from None
    if not result.success:
        raise BenchError(f"{where} did not converge: {result.message}")
    if not np.all(np.isfinite(result.x)) or not math.isfinite(result.cost):
        raise BenchError(f"{where} is not a number")
    return result.x, 2 * result.cost, result.active_mask


def control_loop(frequency, capacitance, corner):
    s = 2j * np.pi * np.asarray(frequency)
    return -s * capacitance / (1 + s / (2 * np.pi * corner))


def fit_compensation(frequency, admittance):
    """Input capacitance, Cc and Rz from the admittance at x with the output held,
    Y = s Cin + s Cc / (1 + s Cc Rz) - s Cl / (1 + s / wl), over the fitted band.

    The last term is the class-AB control loop of the output stage, which takes
    back part of the gate charge below its bandwidth (Cl and wl). It is fitted so
    that it does not bend Cc, and the model leaves it out, since it has faded
    long before the unity-gain frequency."""
    band = (frequency >= FIT_BAND_HZ[0]) & (frequency <= FIT_BAND_HZ[1])
    f, y = frequency[band], admittance[band]
    omega = 2 * np.pi * f

    # start from the branch alone at the top of the band and the sum at its foot
    total = y[0].imag / omega[0]
    if total <= 0 or y[-1].real <= 0:
        raise BenchError("model_stage: the admittance at x shows no Miller branch")
    start = [1e12 * 0.1 * total, 1e12 * 0.9 * total, 1e-3 / y[-1].real, 1e12 * 0.1 * total,
             1e-3 * LOOP_START_HZ]

    # pF, kOhm and kHz, none of them negative
    def residuals(x):
        c_in, cc, rz = 1e-12 * x[0], 1e-12 * x[1], 1e3 * x[2]
        model = (1j * omega * c_in + miller_branch(f, cc, rz)
                 + control_loop(f, 1e-12 * x[3], 1e3 * x[4]))
        error = (model - y) / abs(y)
        return np.concatenate([error.real, error.imag])

    x, cost, _ = solve(residuals, start, bounds=(0, np.inf), where="model_stage: the fit")
    c_in, cc, rz = 1e-12 * x[0], 1e-12 * x[1], 1e3 * x[2]
    if min(cc, rz) <= 0:
        raise BenchError("model_stage: the fitted Miller branch has no Cc or no Rz")
    rms = 100 * math.sqrt(cost / f.size)
    if not rms <= FIT_RMS_MAX_PCT:
        raise BenchError(f"model_stage: the fit misses the admittance at x by {rms:.3g} % rms")

    # a corner outside the band leaves Cc or Rz unmeasured
    corner = 1 / (2 * math.pi * cc * rz)
    if not FIT_BAND_HZ[0] < corner < FIT_BAND_HZ[1]:
        raise BenchError(f"model_stage: the Miller branch's corner, {corner:.3g} Hz, lies "
                         "outside the fitted band")
    return {"c_in": c_in, "cc": cc, "rz": rz, "c_loop": 1e-12 * x[3], "f_loop": 1e3 * x[4],
            "rms_pct": rms}


def stage_gains(forward, output):
    """gm2 from the current into the held output per volt at x, r2 from the output
    admittance with x held, both at the lowest frequency."""
    gm2 = -forward[0].real
    conductance = output[0].real
    if gm2 <= 0:
        raise BenchError("model_stage: the output stage does not invert")
    if conductance <= 0:
        raise BenchError("model_stage: the output conductance is not positive")
    return gm2, 1 / conductance


def fit_node_x(frequency, admittance, cc, rz):
    """r1 and c1 from the admittance at x less the Miller branch, each weighted by
    the measured magnitude."""
    band = (frequency >= FIT_BAND_HZ[0]) & (frequency <= FIT_BAND_HZ[1])
    f, y = frequency[band], admittance[band]
    omega = 2 * np.pi * f
    rest = y - miller_branch(f, cc, rz)
    weight = 1 / abs(y) ** 2
    conductance = np.sum(weight * rest.real) / np.sum(weight)
    capacitance = np.sum(weight * omega * rest.imag) / np.sum(weight * omega ** 2)
    if conductance <= 0:
        raise BenchError("model_gm: the conductance at x is not positive")
    if capacitance <= 0:
        raise BenchError("model_gm: the capacitance at x is not positive")
    fitted = conductance + 1j * omega * capacitance + miller_branch(f, cc, rz)
    rms = 100 * math.sqrt(np.mean(abs(fitted / y - 1) ** 2))
    if not rms <= FIT_RMS_MAX_PCT:
        raise BenchError(f"model_gm: the fit misses the admittance at x by {rms:.3g} % rms")
    return 1 / conductance, capacitance, rms


PAIR_NAMES = ("gm_n_mid", "gm_p_mid", "gm_n_end", "gm_p_end", "v_low", "v_high",
              "width_low", "width_high", "peak_low", "peak_high")


# fit vector: plateaus in uS, handovers and widths in V, relative peaks
def pair_parameters(x):
    return {
        "gm_n_mid": 1e-6 * float(x[0]), "gm_p_mid": 1e-6 * float(x[1]),
        "gm_n_end": 1e-6 * float(x[2]), "gm_p_end": 1e-6 * float(x[3]),
        "v_low": float(x[4]), "v_high": float(x[5]),
        "width_low": float(x[6]), "width_high": float(x[7]),
        "peak_low": float(x[8]), "peak_high": float(x[9]),
    }


def pair_bounds(vdd):
    lower = [0, 0, 0, 0, 0, 0, WIDTH_RANGE_V[0], WIDTH_RANGE_V[0], 0, 0]
    upper = [np.inf] * 4 + [vdd / 2, vdd / 2, WIDTH_RANGE_V[1], WIDTH_RANGE_V[1],
                            PEAK_MAX, PEAK_MAX]
    return np.array(lower, dtype=float), np.array(upper, dtype=float)


def pair_start(vcm, gm_n, gm_p, vdd):
    """Plateaus at 0 V, VDDA/2 and VDDA, and each handover where its pair reaches
    half of its mid-supply gm."""
    middle = int(np.argmin(abs(vcm - vdd / 2)))
    if min(gm_n[middle], gm_p[middle], gm_n[-1], gm_p[0]) <= 0:
        raise BenchError("model_gm: a pair shows no gm at its plateau")
    rising = np.nonzero(gm_n[:middle] >= gm_n[middle] / 2)[0]
    falling = np.nonzero(gm_p[middle:] >= gm_p[middle] / 2)[0]
    if rising.size == 0 or falling.size == 0:
        raise BenchError("model_gm: a handover lies outside the sweep")
    v_low = vcm[rising[0]]
    v_high = vdd - vcm[middle + falling[-1]]

    # the solver starts strictly inside its bounds
    lower, upper = pair_bounds(vdd)
    start = np.array([1e6 * gm_n[middle], 1e6 * gm_p[middle], 1e6 * gm_n[-1], 1e6 * gm_p[0],
                      v_low, v_high, 0.05, 0.05, 0.1, 0.1])
    margin = 1e-3 * np.where(np.isfinite(upper), upper - lower, 1.0)
    return np.clip(start, lower + margin, upper - margin)


def fit_pairs(points, vdd):
    """Least squares of the total gm and the NMOS share over the whole sweep."""
    vcm, gm, share = (np.array(column) for column in zip(*points))
    gm_n, gm_p = share * gm, (1 - share) * gm

    def residuals(x):
        gm_n_model, gm_p_model, peak = pair_gm(pair_parameters(x), vcm, vdd)
        total = (gm_n_model + gm_p_model) * peak
        return np.concatenate([total / gm - 1, gm_n_model / (gm_n_model + gm_p_model) - share])

    x, _, pinned = solve(residuals, pair_start(vcm, gm_n, gm_p, vdd), bounds=pair_bounds(vdd),
                         where="model_gm: the pair fit")
    p = pair_parameters(x)

    # A plateau, handover or width on its bound was not measured. A peak of
    # exactly zero is a pair handover without a bump, and is kept.
    if np.any(pinned[:4]):
        raise BenchError("model_gm: a fitted gm plateau is zero")
    if np.any(pinned[4:6]):
        raise BenchError("model_gm: a fitted handover lies outside its half of the range")
    if np.any(pinned[6:8]):
        raise BenchError("model_gm: a fitted handover width is out of range")
    if np.any(pinned[8:] > 0):
        raise BenchError("model_gm: a fitted handover peak is out of range")
    error = total_gm(p, vcm, vdd) / gm - 1
    p["fit_rms_pct"] = 100 * math.sqrt(np.mean(error ** 2))
    p["fit_max_pct"] = 100 * float(np.max(abs(error)))
    return p


def ugf_error_pct(behaviour, reference):
    """Worst relative UGF error of the model at 0 V, VDDA/2 and VDDA, in %."""
    errors = []
    for end in ("low", "mid", "high"):
        name = f"ugf_{end}_mhz"
        if reference[name] <= 0 or behaviour[name] <= 0:
            raise BenchError(f"{name} is not positive")
        errors.append(100 * abs(behaviour[name] / reference[name] - 1))
    return max(errors)


def derived(p):
    """Dominant pole, second pole and zero of the Miller stage, for the log."""
    r_out = 1 / (1 / p["r2"] + 1 / LOAD_RESISTANCE)
    cl = LOAD_CAPACITANCE
    pole_1 = 1 / (2 * math.pi * p["r1"] * p["gm2"] * r_out * p["cc"])
    pole_2 = p["gm2"] * p["cc"] / (2 * math.pi * (p["c1"] * (cl + p["cc"]) + p["cc"] * cl))
    # a negative zero lies in the right half-plane
    zero = 1 / (2 * math.pi * p["cc"] * (p["rz"] - 1 / p["gm2"]))
    return pole_1, pole_2, zero


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

PARAMETERS = ("gm_n_mid", "gm_p_mid", "gm_n_end", "gm_p_end", "v_low", "v_high",
              "width_low", "width_high", "peak_low", "peak_high", "vos_n0", "vos_p0",
              "step_n", "step_p", "r1", "c1", "cc", "rz", "gm2", "r2", "idd")


def model_defaults():
    return {name: float(value) for name, value in DEFAULT.findall(MODEL_SOURCE.read_text())}


def write_parameters(path, p, corner, vdd, low_power):
    """The fitted set under the names of the run's mode, and the other mode's
    set from the model's defaults, since model_dut.sp passes both."""
    fitted, other = ("_lp", "") if low_power else ("", "_lp")
    defaults = model_defaults()
    missing = [name + other for name in PARAMETERS if name + other not in defaults]
    if missing:
        raise BenchError(f"{MODEL_SOURCE.name} has no default for " + ", ".join(missing))
    mode = "lp high" if low_power else "lp low"
    lines = [f"* opamp_rrio model parameters, corner {corner}, fitted with {mode}",
             f".param vdd           = {vdd:.6g}"]
    lines += [f".param {name + fitted:<13} = {p[name]:.6g}" for name in PARAMETERS]
    lines.append(f"* other mode, defaults of {MODEL_SOURCE.name}, not fitted in this run")
    lines += [f".param {name + other:<13} = {defaults[name + other]:.6g}"
              for name in PARAMETERS]
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    low_power = low_power_mode()
    decks = directory / "decks"
    blocks = directory / "blocks"
    transistors = directory / "transistors"
    model = directory / "model"

    # block benches
    blocks.mkdir(exist_ok=True)
    for name in ("core_x.txt", "stage_x.txt", "stage_forward.txt", "stage_out.txt"):
        (blocks / name).unlink(missing_ok=True)
    deck = {name: deck_in_mode(decks, f"{name}.sp", low_power)
            for name in ("model_stage", "model_gm", "model_trim", "model_ac")}
    stage, _ = run_session(blocks, "model_stage",
                           transistor_includes(deck["model_stage"], with_macro=False))
    read_stage(stage, low_power)
    gm_values, gm_text = run_session(blocks, "model_gm",
                                     transistor_includes(deck["model_gm"], with_macro=False))
    points = read_gm(gm_values, gm_text, vdd, low_power)

    # macro on transistors, trim steps and offsets at mid code
    trim, _ = run_session(transistors, "model_trim", transistor_includes(deck["model_trim"]))
    read_trim(trim, "model_trim, transistors")

    # fit
    frequency, stage_x = read_response(blocks / "stage_x.txt")
    compensation = fit_compensation(frequency, stage_x)
    gm2, r2 = stage_gains(read_response(blocks / "stage_forward.txt")[1],
                          read_response(blocks / "stage_out.txt")[1])
    p = fit_pairs(points, vdd)
    p.update(cc=compensation["cc"], rz=compensation["rz"], gm2=gm2, r2=r2,
             vos_n0=1e-3 * trim["vos_n0_mv"], vos_p0=1e-3 * trim["vos_p0_mv"],
             step_n=1e-3 * trim["step_n_mv"], step_p=1e-3 * trim["step_p_mv"],
             idd=1e-6 * gm_values["idd_ua"])
    p["r1"], p["c1"], node_rms_pct = fit_node_x(*read_response(blocks / "core_x.txt"),
                                                p["cc"], p["rz"])
    write_parameters(directory / "model_params.inc", p, corner, vdd, low_power)

    # reference, the macro's loop on transistors
    reference, _ = run_session(transistors, "model_ac", transistor_includes(deck["model_ac"]))
    read_ac(reference, "model_ac, transistors")

    # model
    if not OSDI.is_file():
        raise BenchError(f"{OSDI.relative_to(ROOT)} is missing, run make model")
    model_includes = [directory / "model_params.inc", BENCHES / "model_dut.sp"]
    model_trim, _ = run_session(model, "model_trim", model_includes + [deck["model_trim"]])
    read_trim(model_trim, "model_trim, model")
    behaviour, _ = run_session(model, "model_ac", model_includes + [deck["model_ac"]])
    read_ac(behaviour, "model_ac, model")

    error_pct = ugf_error_pct(behaviour, reference)

    pole_1, pole_2, zero = derived(p)
    gm_n, gm_p, _ = pair_gm(p, vdd / 2, vdd)
    measured = {"low": points[0][1], "mid": points[len(points) // 2][1], "high": points[-1][1]}
    fitted = {"low": total_gm(p, 0.0, vdd), "mid": total_gm(p, points[len(points) // 2][0], vdd),
              "high": total_gm(p, vdd, vdd)}
    figures = [
        ("ugf_low_transistor_mhz", reference["ugf_low_mhz"]),
        ("ugf_low_model_mhz", behaviour["ugf_low_mhz"]),
        ("ugf_mid_transistor_mhz", reference["ugf_mid_mhz"]),
        ("ugf_mid_model_mhz", behaviour["ugf_mid_mhz"]),
        ("ugf_high_transistor_mhz", reference["ugf_high_mhz"]),
        ("ugf_high_model_mhz", behaviour["ugf_high_mhz"]),
        ("nominal_step_n_mv", trim["step_n_mv"]),
        ("nominal_step_p_mv", trim["step_p_mv"]),
        ("step_n_mv", model_trim["step_n_mv"]),
        ("step_p_mv", model_trim["step_p_mv"]),
        ("vos_n0_mv", model_trim["vos_n0_mv"]),
        ("vos_p0_mv", model_trim["vos_p0_mv"]),
        ("gm_low_core_us", 1e6 * measured["low"]),
        ("gm_low_fit_us", 1e6 * fitted["low"]),
        ("gm_mid_core_us", 1e6 * measured["mid"]),
        ("gm_mid_fit_us", 1e6 * fitted["mid"]),
        ("gm_high_core_us", 1e6 * measured["high"]),
        ("gm_high_fit_us", 1e6 * fitted["high"]),
        ("gm_fit_rms_pct", p["fit_rms_pct"]),
        ("gm_fit_max_pct", p["fit_max_pct"]),
        ("share_n_mid", float(gm_n / (gm_n + gm_p))),
        ("v_low_v", p["v_low"]),
        ("v_high_v", p["v_high"]),
        ("width_low_mv", 1e3 * p["width_low"]),
        ("width_high_mv", 1e3 * p["width_high"]),
        ("peak_low_pct", 100 * p["peak_low"]),
        ("peak_high_pct", 100 * p["peak_high"]),
        ("cc_pf", 1e12 * p["cc"]),
        ("rz_kohm", 1e-3 * p["rz"]),
        ("stage_c_in_pf", 1e12 * compensation["c_in"]),
        ("stage_loop_pf", 1e12 * compensation["c_loop"]),
        ("stage_loop_khz", 1e-3 * compensation["f_loop"]),
        ("stage_fit_rms_pct", compensation["rms_pct"]),
        ("c1_pf", 1e12 * p["c1"]),
        ("r1_mohm", 1e-6 * p["r1"]),
        ("node_x_fit_rms_pct", node_rms_pct),
        ("gm2_us", 1e6 * p["gm2"]),
        ("r2_kohm", 1e-3 * p["r2"]),
        ("pole_1_hz", pole_1),
        ("pole_2_mhz", 1e-6 * pole_2),
        ("zero_mhz", 1e-6 * zero),
        ("gain_mid_transistor_db", reference["gain_mid_db"]),
        ("gain_mid_model_db", behaviour["gain_mid_db"]),
        ("pm_mid_transistor_deg", reference["pm_mid_deg"]),
        ("pm_mid_model_deg", behaviour["pm_mid_deg"]),
        ("idd_ua", 1e6 * p["idd"]),
        ("ugf_error_pct", error_pct),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, KeyError, ValueError, OSError, ZeroDivisionError, OverflowError,
            np.linalg.LinAlgError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
