#!/usr/bin/env python3
# ==============================================================================
# benches/model.py: fits the Verilog-A model and checks its UGF
# ==============================================================================

import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from printed import parse

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
OSDI = ROOT / "build" / "model" / "opamp_rrio.osdi"
GM_POINT = re.compile(r"^gm_point\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")

# fixture load, as in benches/model_ac.sp
LOAD_RESISTANCE = 50e3
LOAD_CAPACITANCE = 10e-12

# common-mode step of benches/model_gm.sp
GM_STEP_V = 0.01
OUTPUT_SHIFT_MAX_MV = 50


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


def transistor_includes(deck, with_macro=True):
    includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    if with_macro:
        includes.append(ROOT / "spice" / "opamp_rrio.spice")
    return includes + [BENCHES / deck]


def require(values, names, where):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{where}: not measured: " + ", ".join(missing))


def check_flag(values, name, where):
    if values.get(name) != 1:
        raise BenchError(f"{where}: {name} is not 1, an operating point or measure failed")


def read_trim(values, where):
    require(values, ("all_solved", "step_n_mv", "step_p_mv", "vos_n0_mv", "vos_p0_mv",
                     "end_shift_mv"), where)
    check_flag(values, "all_solved", where)
    if values["end_shift_mv"] > OUTPUT_SHIFT_MAX_MV:
        raise BenchError(f"{where}: the output left VDDA/2 by more than "
                         f"{OUTPUT_SHIFT_MAX_MV} mV at mid code")
    if values["step_n_mv"] <= 0 or values["step_p_mv"] <= 0:
        raise BenchError(f"{where}: a trim step is not positive")


def read_ac(values, where):
    names = ("all_solved", "all_found", "out_dev_mv", "ugf_mid_mhz", "ugf_low_mhz",
             "ugf_high_mhz", "gain_mid_db", "idd_mid_ua")
    require(values, names, where)
    check_flag(values, "all_solved", where)
    check_flag(values, "all_found", where)
    if values["out_dev_mv"] > OUTPUT_SHIFT_MAX_MV:
        raise BenchError(f"{where}: the output left VDDA/2 by more than "
                         f"{OUTPUT_SHIFT_MAX_MV} mV")


def read_gm(values, text, vdd):
    where = "model_gm"
    require(values, ("op_solved", "out_shift_mv", "gm2_us", "go2_us", "gm_points"), where)
    check_flag(values, "op_solved", where)
    if abs(values["out_shift_mv"]) > OUTPUT_SHIFT_MAX_MV:
        raise BenchError(f"{where}: the output left VDDA/2 by more than "
                         f"{OUTPUT_SHIFT_MAX_MV} mV")
    if values["gm2_us"] <= 0 or values["go2_us"] <= 0:
        raise BenchError(f"{where}: the output stage was not read")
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
    return points


def read_loop(path):
    loop = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 3:
            frequency, real, imaginary = (float(field) for field in fields)
            loop.append((frequency, complex(real, imaginary)))
    if len(loop) < 20:
        raise BenchError(f"{path.name}: no loop gain was written")
    return loop


# ------------------------------------------------------------------------------
# Model equations, as in model/opamp_rrio.va
# ------------------------------------------------------------------------------

def logistic(u):
    if u > 40:
        return 1.0
    if u < -40:
        return 0.0
    return 1.0 / (1.0 + math.exp(-u))


def handovers(p, vcm, vdd):
    on_n = logistic((vcm - p["v_low"]) / p["width_low"])
    off_p = logistic((vcm - (vdd - p["v_high"])) / p["width_high"])
    return on_n, off_p


def pair_gm(p, vcm, vdd):
    on_n, off_p = handovers(p, vcm, vdd)
    gm_n = p["gm_n_mid"] * on_n + (p["gm_n_end"] - p["gm_n_mid"]) * off_p
    gm_p = p["gm_p_mid"] * (1 - off_p) + (p["gm_p_end"] - p["gm_p_mid"]) * (1 - on_n)
    return gm_n, gm_p, on_n, off_p


def loop_gain(p, frequency):
    s = 2j * math.pi * frequency
    gx = 1 / p["r1"] + s * p["c1"]
    go = 1 / p["r2"] + 1 / LOAD_RESISTANCE + s * LOAD_CAPACITANCE
    miller = s * p["cc"] / (1 + s * p["cc"] * p["rz"])
    return p["gm_mid"] * (p["gm2"] - miller) / (go * gx + miller * (go + gx + p["gm2"]))


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def grid_search(cost, first, second, rounds=3):
    """Coarse-to-fine search of two parameters, each given as (low, high, count)."""
    best = None
    for _ in range(rounds):
        (low_a, high_a, count_a), (low_b, high_b, count_b) = first, second
        for i in range(count_a):
            a = low_a + (high_a - low_a) * i / (count_a - 1)
            for j in range(count_b):
                b = low_b + (high_b - low_b) * j / (count_b - 1)
                value = cost(a, b)
                if best is None or value < best[0]:
                    best = (value, a, b)
        span_a = 2 * (high_a - low_a) / (count_a - 1)
        span_b = 2 * (high_b - low_b) / (count_b - 1)
        first = (best[1] - span_a, best[1] + span_a, count_a)
        second = (best[2] - span_b, best[2] + span_b, count_b)
    return best[1], best[2]


def peak_factor(p, on_n, off_p):
    return 1 + 4 * p["peak_low"] * on_n * (1 - on_n) + 4 * p["peak_high"] * off_p * (1 - off_p)


def solve_plateaus(p, ends, vdd):
    """Plateau levels that give each pair's measured gm at 0 V, VDDA/2 and VDDA."""
    measured = {}
    for name, (vcm, gm, share) in ends.items():
        on_n, off_p = handovers(p, vcm, vdd)
        scale = gm / peak_factor(p, on_n, off_p)
        measured[name] = (share * scale, (1 - share) * scale, on_n, off_p)

    # gm_n = gm_n_mid (on_n - off_p) + gm_n_end off_p
    n_mid, _, on_mid, off_mid = measured["mid"]
    n_end, _, on_end, off_end = measured["vdda"]
    determinant = (on_mid - off_mid) * off_end - (on_end - off_end) * off_mid
    if abs(determinant) < 1e-3:
        raise BenchError("the NMOS pair's plateaus cannot be separated")
    p["gm_n_mid"] = (n_mid * off_end - n_end * off_mid) / determinant
    p["gm_n_end"] = ((on_mid - off_mid) * n_end - (on_end - off_end) * n_mid) / determinant

    # gm_p = gm_p_mid (on_n - off_p) + gm_p_end (1 - on_n)
    _, p_mid, on_mid, off_mid = measured["mid"]
    _, p_end, on_end, off_end = measured["vssa"]
    determinant = (on_mid - off_mid) * (1 - on_end) - (on_end - off_end) * (1 - on_mid)
    if abs(determinant) < 1e-3:
        raise BenchError("the PMOS pair's plateaus cannot be separated")
    p["gm_p_mid"] = (p_mid * (1 - on_end) - p_end * (1 - on_mid)) / determinant
    p["gm_p_end"] = ((on_mid - off_mid) * p_end - (on_end - off_end) * p_mid) / determinant

    if min(p["gm_p_end"], p["gm_n_end"], p["gm_n_mid"], p["gm_p_mid"]) <= 0:
        raise BenchError("a pair shows no gm at its plateau")


def fit_handover(p, subset, position_name, width_name, vdd):
    """Position and width of one handover from the NMOS share around it."""
    def cost(position, log_width):
        trial = dict(p, **{position_name: position, width_name: math.exp(log_width)})
        error = 0.0
        for vcm, _, share in subset:
            gm_n, gm_p, _, _ = pair_gm(trial, vcm, vdd)
            error += (gm_n / (gm_n + gm_p) - share) ** 2
        return error

    position, log_width = grid_search(cost, (0.0, vdd / 2, 34),
                                      (math.log(0.005), math.log(0.5), 12))
    p[position_name], p[width_name] = position, math.exp(log_width)


def fit_peaks(p, points, vdd):
    """Handover peaks, least squares on the relative gm excess."""
    sums = [0.0] * 5
    for vcm, gm, _ in points:
        gm_n, gm_p, on_n, off_p = pair_gm(p, vcm, vdd)
        bump_low = 4 * on_n * (1 - on_n)
        bump_high = 4 * off_p * (1 - off_p)
        excess = gm / (gm_n + gm_p) - 1
        sums[0] += bump_low * bump_low
        sums[1] += bump_low * bump_high
        sums[2] += bump_high * bump_high
        sums[3] += bump_low * excess
        sums[4] += bump_high * excess
    determinant = sums[0] * sums[2] - sums[1] ** 2
    if determinant <= 0:
        raise BenchError("the handover peaks cannot be separated")
    p["peak_low"] = max(0.0, (sums[3] * sums[2] - sums[4] * sums[1]) / determinant)
    p["peak_high"] = max(0.0, (sums[4] * sums[0] - sums[3] * sums[1]) / determinant)


def fit_pairs(p, points, vdd):
    middle = min(points, key=lambda point: abs(point[0] - vdd / 2))
    ends = {"vssa": points[0], "mid": middle, "vdda": points[-1]}
    lower = [point for point in points if point[0] < vdd / 2]
    upper = [point for point in points if point[0] >= vdd / 2]
    p["gm_mid"] = middle[1]

    # start from distant handovers, then refine each part in turn
    p.update(v_low=vdd / 4, v_high=vdd / 4, width_low=0.05, width_high=0.05,
             peak_low=0.0, peak_high=0.0)
    solve_plateaus(p, ends, vdd)
    for _ in range(3):
        fit_handover(p, lower, "v_low", "width_low", vdd)
        fit_handover(p, upper, "v_high", "width_high", vdd)
        fit_peaks(p, points, vdd)
        solve_plateaus(p, ends, vdd)


def ugf_error_pct(behaviour, reference):
    """Worst relative UGF error of the model at 0 V, VDDA/2 and VDDA, in %."""
    errors = []
    for end in ("low", "mid", "high"):
        name = f"ugf_{end}_mhz"
        if reference[name] <= 0 or behaviour[name] <= 0:
            raise BenchError(f"{name} is not positive")
        errors.append(100 * abs(behaviour[name] / reference[name] - 1))
    return max(errors)


def crossing(loop):
    for (f_a, h_a), (f_b, h_b) in zip(loop, loop[1:]):
        if abs(h_a) >= 1 > abs(h_b):
            share = math.log(abs(h_a)) / (math.log(abs(h_a)) - math.log(abs(h_b)))
            return math.exp(math.log(f_a) + share * (math.log(f_b) - math.log(f_a)))
    raise BenchError("the loop gain does not cross unity")


def fit_loop(p, loop):
    """r1 from the DC gain, cc from the unity-gain crossing, c1 and rz from the
    loop gain around it."""
    frequency, gain = loop[0]
    dc_gain = 1 / (1 / gain).real
    r_out = 1 / (1 / p["r2"] + 1 / LOAD_RESISTANCE)
    p["r1"] = dc_gain / (p["gm_mid"] * p["gm2"] * r_out)

    ugf = crossing(loop)
    band = [(f, h) for f, h in loop if ugf / 10 <= f <= 2 * ugf]

    def miller_capacitor(trial):
        cc = p["gm_mid"] / (2 * math.pi * ugf)
        for _ in range(6):
            cc *= abs(loop_gain(dict(trial, cc=cc), ugf))
        return cc

    def cost(log_c1, rz):
        trial = dict(p, c1=math.exp(log_c1), rz=rz)
        trial["cc"] = miller_capacitor(trial)
        return sum(abs(cmath.log(loop_gain(trial, f) / h)) ** 2 for f, h in band)

    log_c1, rz = grid_search(cost, (math.log(10e-15), math.log(10e-12), 16),
                             (1.0, 20e3, 16))
    p["c1"], p["rz"] = math.exp(log_c1), rz
    p["cc"] = miller_capacitor(p)
    p["dc_gain"] = dc_gain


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


def write_parameters(path, p, corner, vdd):
    lines = [f"* opamp_rrio model parameters, corner {corner}", f".param vdd        = {vdd:.6g}"]
    lines += [f".param {name:<10} = {p[name]:.6g}" for name in PARAMETERS]
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    transistors = directory / "transistors"
    model = directory / "model"

    # transistors
    trim, _ = run_session(transistors, "model_trim", transistor_includes("model_trim.sp"))
    read_trim(trim, "model_trim, transistors")
    gm_values, gm_text = run_session(transistors, "model_gm",
                                     transistor_includes("model_gm.sp", with_macro=False))
    points = read_gm(gm_values, gm_text, vdd)
    (transistors / "loop_mid.txt").unlink(missing_ok=True)
    reference, _ = run_session(transistors, "model_ac", transistor_includes("model_ac.sp"))
    read_ac(reference, "model_ac, transistors")
    loop = read_loop(transistors / "loop_mid.txt")

    # fit
    p = {
        "vos_n0": 1e-3 * trim["vos_n0_mv"],
        "vos_p0": 1e-3 * trim["vos_p0_mv"],
        "step_n": 1e-3 * trim["step_n_mv"],
        "step_p": 1e-3 * trim["step_p_mv"],
        "gm2": 1e-6 * gm_values["gm2_us"],
        "r2": 1e6 / gm_values["go2_us"],
        "idd": 1e-6 * reference["idd_mid_ua"],
    }
    fit_pairs(p, points, vdd)
    fit_loop(p, loop)
    write_parameters(directory / "model_params.inc", p, corner, vdd)

    # model
    if not OSDI.is_file():
        raise BenchError(f"{OSDI.relative_to(ROOT)} is missing, run make model")
    model_includes = [directory / "model_params.inc", BENCHES / "model_dut.sp"]
    model_trim, _ = run_session(model, "model_trim", model_includes + [BENCHES / "model_trim.sp"])
    read_trim(model_trim, "model_trim, model")
    behaviour, _ = run_session(model, "model_ac", model_includes + [BENCHES / "model_ac.sp"])
    read_ac(behaviour, "model_ac, model")

    error_pct = ugf_error_pct(behaviour, reference)

    pole_1, pole_2, zero = derived(p)
    gm_n, gm_p, _, _ = pair_gm(p, vdd / 2, vdd)
    share_mid = gm_n / (gm_n + gm_p)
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
        ("gm_mid_us", 1e6 * p["gm_mid"]),
        ("gm_n_end_us", 1e6 * p["gm_n_end"]),
        ("gm_p_end_us", 1e6 * p["gm_p_end"]),
        ("share_n_mid", share_mid),
        ("v_low_v", p["v_low"]),
        ("v_high_v", p["v_high"]),
        ("width_low_mv", 1e3 * p["width_low"]),
        ("width_high_mv", 1e3 * p["width_high"]),
        ("peak_low_pct", 100 * p["peak_low"]),
        ("peak_high_pct", 100 * p["peak_high"]),
        ("dc_gain_db", 20 * math.log10(p["dc_gain"])),
        ("model_gain_mid_db", behaviour["gain_mid_db"]),
        ("cc_pf", 1e12 * p["cc"]),
        ("c1_pf", 1e12 * p["c1"]),
        ("rz_kohm", 1e-3 * p["rz"]),
        ("gm2_us", 1e6 * p["gm2"]),
        ("r2_kohm", 1e-3 * p["r2"]),
        ("r1_mohm", 1e-6 * p["r1"]),
        ("pole_1_hz", pole_1),
        ("pole_2_mhz", 1e-6 * pole_2),
        ("zero_mhz", 1e-6 * zero),
        ("pm_mid_transistor_deg", reference.get("pm_mid_deg", float("nan"))),
        ("pm_mid_model_deg", behaviour.get("pm_mid_deg", float("nan"))),
        ("idd_ua", 1e6 * p["idd"]),
        ("ugf_error_pct", error_pct),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, KeyError, ValueError, OSError, ZeroDivisionError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
