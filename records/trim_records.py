# ==============================================================================
# records/trim_records.py: offset and trim over synthetic parts
# ==============================================================================

import argparse
import re
import sys
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from records.common import (BENCHES, RecordError, model_includes, param_file,  # noqa: E402
                            run_ngspice, run_stamp, sample_figures, spread, worst_index,
                            write_raw)
from trim.codes import CODE_MAX, CODE_MID, CODE_MIN, TrimError, find_codes  # noqa: E402

SEED = 20261225
PARTS = 10000
LIMIT_MV = 0.5
OUTPUT_SHIFT_MAX_MV = 50
PERCENTILES = (50, 90, 99, 99.9, 100)
PART = re.compile(r"^part\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


# ------------------------------------------------------------------------------
# Measured spreads
# ------------------------------------------------------------------------------

def nominal_steps(trim_samples):
    """Steps the trim bench hands the routine, the same in every sample."""
    steps = []
    for name in ("nominal_step_n_mv", "nominal_step_p_mv"):
        values = trim_samples[name]
        if np.ptp(values) > 1e-9:
            raise RecordError(f"{name} differs between the trim bench's samples")
        steps.append(float(values[0]))
    return steps


def draw_parts(rng, count, offset_n, offset_p, step_n, step_p):
    """Untrimmed offsets and actual steps in mV, each given as (mean, sigma)."""
    return {name: rng.normal(mean, sigma, count) for name, (mean, sigma) in
            (("vos_n0", offset_n), ("vos_p0", offset_p), ("step_n", step_n), ("step_p", step_p))}


# ------------------------------------------------------------------------------
# Model sessions
# ------------------------------------------------------------------------------

def read_parts(text, count):
    rows = {}
    for line in text.splitlines():
        match = PART.match(line)
        if match:
            rows[int(match.group(1))] = [float(field) for field in match.groups()[1:]]
    if sorted(rows) != list(range(count)):
        raise RecordError(f"{len(rows)} of {count} parts reported")
    table = np.array([rows[index] for index in range(count)])
    if not np.all(np.isfinite(table)):
        raise RecordError("a part's figure is not a number")

    vos_n, vos_p, shift_n, shift_p, solved_n, solved_p = table.T
    failed = np.flatnonzero((solved_n != 1) | (solved_p != 1))
    if failed.size:
        raise RecordError(f"{failed.size} parts without an operating point, first {failed[0]}")
    shifted = np.flatnonzero(np.maximum(abs(shift_n), abs(shift_p)) > OUTPUT_SHIFT_MAX_MV)
    if shifted.size:
        raise RecordError(f"{shifted.size} parts whose output left VDDA/2 by more than "
                          f"{OUTPUT_SHIFT_MAX_MV} mV, first {shifted[0]}")
    return vos_n, vos_p


def model_offsets(folder, name, params, parts, code_n, code_p):
    columns = {key: 1e-3 * parts[key] for key in ("vos_n0", "vos_p0", "step_n", "step_p")}
    columns.update(code_n=code_n, code_p=code_p)
    folder.mkdir(parents=True, exist_ok=True)
    write_raw(folder / "parts.raw", "parts", columns)
    text, elapsed = run_ngspice(folder, name, model_includes(params)
                                + [BENCHES / "records_trim.sp"])
    return read_parts(text, len(code_n)) + (elapsed,)


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

def clipped_code(vos, step):
    return int(min(max(round(CODE_MID - vos / step), CODE_MIN), CODE_MAX))


def trim_codes(vos_n, vos_p, step_n, step_p):
    """Codes of every part, clipped where the routine finds no code in range."""
    codes_n, codes_p, clipped = [], [], []
    for index, (offset_n, offset_p) in enumerate(zip(vos_n, vos_p)):
        try:
            code_n, code_p = find_codes(float(offset_n), float(offset_p), step_n, step_p)
        except TrimError as error:
            if "outside the trim span" not in str(error):
                raise
            code_n, code_p = clipped_code(offset_n, step_n), clipped_code(offset_p, step_p)
            clipped.append(index)
        codes_n.append(code_n)
        codes_p.append(code_p)
    return np.array(codes_n), np.array(codes_p), clipped


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def summary(trimmed_n, trimmed_p, limit=LIMIT_MV):
    worst = np.maximum(np.abs(trimmed_n), np.abs(trimmed_p))
    return {
        "yield_pct": 100 * float(np.mean(worst <= limit)),
        "failing": int(np.sum(worst > limit)),
        "percentiles_mv": {p: float(np.percentile(worst, p)) for p in PERCENTILES},
        "worst": worst_index(worst),
    }


def plot(path, untrimmed, trimmed, limit):
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 2.8), dpi=100)
    for axis, values, title in ((axes[0], untrimmed, "mid code"), (axes[1], trimmed, "trimmed")):
        axis.hist(values, bins=80, color="tab:blue")
        axis.set_title(f"worst of both ends, {title}", fontsize=9)
        axis.set_xlabel("|offset| (mV)", fontsize=9)
        axis.tick_params(labelsize=8)
    axes[1].axvline(limit, color="tab:red", linewidth=1)
    axes[0].set_ylabel("parts", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Offset and trim records over synthetic parts.")
    parser.add_argument("--trim-run", required=True, help="signoff run holding spec/trim")
    parser.add_argument("--model-run", required=True, help="run holding spec/model/tt")
    parser.add_argument("--step-run", required=True, help="model bench run with mismatch")
    parser.add_argument("--parts", type=int, default=PARTS)
    parser.add_argument("--out", required=True)
    parser.add_argument("--doc", help="folder for records_trim.png")
    arguments = parser.parse_args(argv)
    stamp = run_stamp()
    start = time.monotonic()
    out = Path(arguments.out)

    # measured spreads
    trim_samples = sample_figures(Path(arguments.trim_run) / "spec" / "trim",
                                  ("untrimmed_n_mv", "untrimmed_p_mv",
                                   "nominal_step_n_mv", "nominal_step_p_mv"))
    step_samples = sample_figures(Path(arguments.step_run) / "spec" / "model",
                                  ("step_n_mv", "step_p_mv"))
    nominal_n, nominal_p = nominal_steps(trim_samples)
    spreads = {
        "vos_n0": spread(trim_samples["untrimmed_n_mv"]),
        "vos_p0": spread(trim_samples["untrimmed_p_mv"]),
        "step_n": spread(step_samples["step_n_mv"]),
        "step_p": spread(step_samples["step_p_mv"]),
    }
    correlation = float(np.corrcoef(trim_samples["untrimmed_n_mv"],
                                    trim_samples["untrimmed_p_mv"])[0, 1])
    parts = draw_parts(np.random.default_rng(SEED), arguments.parts, spreads["vos_n0"],
                       spreads["vos_p0"], spreads["step_n"], spreads["step_p"])

    # mid code, trim routine, trimmed
    params = param_file(arguments.model_run, "tt")
    mid = np.full(arguments.parts, CODE_MID)
    untrimmed_n, untrimmed_p, time_mid = model_offsets(out / "mid_code", "mid_code", params,
                                                       parts, mid, mid)
    codes_n, codes_p, clipped = trim_codes(untrimmed_n, untrimmed_p, nominal_n, nominal_p)
    trimmed_n, trimmed_p, time_trimmed = model_offsets(out / "trimmed", "trimmed", params,
                                                       parts, codes_n, codes_p)

    # figures
    result = summary(trimmed_n, trimmed_p)
    worst = result["worst"]
    untrimmed = np.maximum(np.abs(untrimmed_n), np.abs(untrimmed_p))
    lines = [f"commit = {stamp['commit']}", f"started = {stamp['started']}",
             f"seed = {SEED}", f"parts = {arguments.parts}", f"parameters = {params}",
             f"nominal_step_n_mv = {nominal_n:.6g}", f"nominal_step_p_mv = {nominal_p:.6g}"]
    for name, (mean, sigma) in spreads.items():
        lines += [f"{name}_mean_mv = {mean:.6g}", f"{name}_sigma_mv = {sigma:.6g}"]
    lines += [f"untrimmed_correlation = {correlation:.4f}",
              f"untrimmed_sigma_n_mv = {np.std(untrimmed_n, ddof=1):.6g}",
              f"untrimmed_sigma_p_mv = {np.std(untrimmed_p, ddof=1):.6g}",
              f"untrimmed_max_mv = {untrimmed.max():.6g}",
              f"yield_pct = {result['yield_pct']:.4f}",
              f"failing_parts = {result['failing']}"]
    lines += [f"trimmed_p{p:g}_mv = {value:.6g}" for p, value in result["percentiles_mv"].items()]
    lines += [f"trimmed_sigma_n_mv = {np.std(trimmed_n, ddof=1):.6g}",
              f"trimmed_sigma_p_mv = {np.std(trimmed_p, ddof=1):.6g}",
              f"worst_part = {worst}",
              f"worst_vos_n0_mv = {parts['vos_n0'][worst]:.6g}",
              f"worst_vos_p0_mv = {parts['vos_p0'][worst]:.6g}",
              f"worst_step_n_mv = {parts['step_n'][worst]:.6g}",
              f"worst_step_p_mv = {parts['step_p'][worst]:.6g}",
              f"worst_untrimmed_n_mv = {untrimmed_n[worst]:.6g}",
              f"worst_untrimmed_p_mv = {untrimmed_p[worst]:.6g}",
              f"worst_code_n = {codes_n[worst]}", f"worst_code_p = {codes_p[worst]}",
              f"worst_trimmed_n_mv = {trimmed_n[worst]:.6g}",
              f"worst_trimmed_p_mv = {trimmed_p[worst]:.6g}",
              f"clipped_parts = {len(clipped)}"]
    for index in clipped:
        lines.append(f"clipped {index}: untrimmed {untrimmed_n[index]:.4f} / "
                     f"{untrimmed_p[index]:.4f} mV, codes {codes_n[index]} / {codes_p[index]}, "
                     f"trimmed {trimmed_n[index]:.4f} / {trimmed_p[index]:.4f} mV")
    lines += [f"session_mid_code_s = {time_mid:.1f}", f"session_trimmed_s = {time_trimmed:.1f}",
              f"elapsed_s = {time.monotonic() - start:.1f}"]

    text = "\n".join(lines) + "\n"
    (out / "records_trim.txt").write_text(text)
    np.savetxt(out / "parts.csv",
               np.column_stack([parts["vos_n0"], parts["vos_p0"], parts["step_n"],
                                parts["step_p"], untrimmed_n, untrimmed_p, codes_n, codes_p,
                                trimmed_n, trimmed_p]),
               delimiter=",", fmt="%.6g",
               header="vos_n0_mv,vos_p0_mv,step_n_mv,step_p_mv,untrimmed_n_mv,untrimmed_p_mv,"
                      "code_n,code_p,trimmed_n_mv,trimmed_p_mv")
    if arguments.doc:
        plot(Path(arguments.doc) / "records_trim.png", untrimmed,
             np.maximum(np.abs(trimmed_n), np.abs(trimmed_p)), LIMIT_MV)
    print(text, end="")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, OSError, ValueError) as error:
        print(f"records-trim: {error}", file=sys.stderr)
        sys.exit(1)
