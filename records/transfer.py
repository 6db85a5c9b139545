# ==============================================================================
# records/transfer.py: follower and open-loop transfer of the model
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

from records.common import (BENCHES, CORNERS, RecordError, model_includes,  # noqa: E402
                            param_file, read_params, run_ngspice, run_stamp)

BAND_V = 0.2
FOLLOWER_ERROR_MV = 1.0

# Near the rails the operating points scatter by a few uV, within ngspice's
# default tolerances, so the open loop is taken as monotonic to 10 uV.
MONOTONIC_V = 1e-5
COMMON_MODES = ("0 V", "VDDA/2", "VDDA")
FOLLOWER = re.compile(r"^follower\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
FOLLOWER_POINTS = re.compile(r"^follower_points\s*=\s*(\d+)\s*$", re.M)
OPEN_LOOP = re.compile(r"^open_loop\s+(\d+)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
POINTS = re.compile(r"^open_loop_points\s*=\s*(\d+)\s*$", re.M)


# ------------------------------------------------------------------------------
# Follower
# ------------------------------------------------------------------------------

def read_follower(text):
    """Input and output of the follower at each operating point."""
    match = FOLLOWER_POINTS.search(text)
    if not match:
        raise RecordError("the follower sweep did not finish")
    points = {}
    for line in text.splitlines():
        match_point = FOLLOWER.match(line)
        if match_point:
            vin, error_mv, solved = (float(field) for field in match_point.groups()[1:])
            if solved != 1:
                raise RecordError(f"no follower operating point at {vin:g} V")
            points[int(match_point.group(1))] = (vin, vin + 1e-3 * error_mv)
    count = int(match.group(1))
    if sorted(points) != list(range(count)):
        raise RecordError(f"{len(points)} of {count} follower points")
    return np.array([points[index] for index in range(count)]).T


def follower_figures(source, output, vdd):
    """Worst error inside the band, output limits and the span within 1 mV."""
    error_mv = 1000 * (output - source)
    band = (output > BAND_V) & (output < vdd - BAND_V)
    if not band.any():
        raise RecordError(f"the output never entered {BAND_V} V to VDDA - {BAND_V} V")

    # span within 1 mV around mid-supply
    centre = int(np.argmin(np.abs(source - vdd / 2)))
    outside = np.abs(error_mv) > FOLLOWER_ERROR_MV
    if outside[centre]:
        raise RecordError(f"the follower error exceeds {FOLLOWER_ERROR_MV} mV at VDDA/2")
    below = np.flatnonzero(outside[:centre])
    above = np.flatnonzero(outside[centre:])
    low = below[-1] + 1 if below.size else 0
    high = centre + above[0] - 1 if above.size else len(source) - 1
    return {
        "error_band_mv": float(np.max(np.abs(error_mv[band]))),
        "out_low_mv": 1000 * float(output[np.argmin(source)]),
        "out_high_mv": 1000 * float(vdd - output[np.argmax(source)]),
        "input_low_mv": 1000 * float(source[low]),
        "input_high_mv": 1000 * float(vdd - source[high]),
    }


# ------------------------------------------------------------------------------
# Open loop
# ------------------------------------------------------------------------------

def read_open_loop(text):
    """Differential input and output at each common mode, in sweep order."""
    match = POINTS.search(text)
    if not match:
        raise RecordError("the open-loop sweep did not finish")
    points = int(match.group(1))
    sweeps = {index: {} for index in range(len(COMMON_MODES))}
    for line in text.splitlines():
        match = OPEN_LOOP.match(line)
        if not match:
            continue
        index, point = int(match.group(1)), int(match.group(2))
        vid, out, solved = (float(field) for field in match.groups()[3:])
        if solved != 1:
            raise RecordError(f"no operating point at {COMMON_MODES[index]}, point {point}")
        sweeps[index][point] = (vid, out)

    result = []
    for index, sweep in sweeps.items():
        if sorted(sweep) != list(range(points)):
            raise RecordError(f"{len(sweep)} of {points} points at {COMMON_MODES[index]}")
        result.append(np.array([sweep[point] for point in range(points)]).T)
    return result


def open_loop_figures(vid, out, vdd):
    """Gain and offset where the output crosses VDDA/2, and the output limits."""
    above = np.flatnonzero(out >= vdd / 2)
    if above.size == 0 or above[0] == 0 or above[0] == len(out) - 1:
        raise RecordError("the output does not cross VDDA/2 inside the sweep")
    if np.any(np.diff(out) < -MONOTONIC_V):
        raise RecordError("the output falls where the differential input rises")
    k = above[0]
    gain = (out[k + 1] - out[k - 1]) / (vid[k + 1] - vid[k - 1])
    offset = vid[k - 1] + (vdd / 2 - out[k - 1]) * (vid[k] - vid[k - 1]) / (out[k] - out[k - 1])
    linear = np.flatnonzero((out > BAND_V) & (out < vdd - BAND_V))
    return {
        "gain_db": 20 * float(np.log10(gain)),
        "offset_uv": 1e6 * float(offset),
        "out_low_mv": 1000 * float(out.min()),
        "out_high_mv": 1000 * float(vdd - out.max()),
        "band_uv": 1e6 * float(vid[linear[-1]] - vid[linear[0]]),
    }


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def plot(path, follower, open_loop_tt, vdd_tt):
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 2.8), dpi=100)
    for corner, (source, output) in follower.items():
        axes[0].plot(source, 1000 * (output - source), linewidth=1, label=corner)
    axes[0].set_ylim(-1, 1)
    axes[0].set_xlabel("input (V)", fontsize=9)
    axes[0].set_ylabel("follower error (mV)", fontsize=9)
    axes[0].legend(fontsize=7)
    for (vid, out), label in zip(open_loop_tt, COMMON_MODES):
        axes[1].plot(1e6 * vid, out, linewidth=1, label=f"Vcm {label}")
    axes[1].set_xlim(-100, 100)
    axes[1].set_ylim(0, vdd_tt)
    axes[1].set_xlabel("differential input (uV), tt", fontsize=9)
    axes[1].set_ylabel("output (V)", fontsize=9)
    axes[1].legend(fontsize=7)
    for axis in axes:
        axis.tick_params(labelsize=8)
        axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="DC transfer records of the model.")
    parser.add_argument("--model-run", required=True, help="run holding spec/model/CORNER")
    parser.add_argument("--out", required=True)
    parser.add_argument("--doc", help="folder for records_transfer.png")
    arguments = parser.parse_args(argv)
    stamp = run_stamp()
    start = time.monotonic()
    out = Path(arguments.out)

    lines = [f"commit = {stamp['commit']}", f"started = {stamp['started']}"]
    follower, open_loop = {}, {}
    for corner in CORNERS:
        params = param_file(arguments.model_run, corner)
        vdd = read_params(params)["vdd"]
        folder = out / corner
        text, elapsed = run_ngspice(folder, "transfer", model_includes(params)
                                    + [BENCHES / "records_transfer.sp"])
        try:
            follower[corner] = read_follower(text)
            open_loop[corner] = read_open_loop(text)
        except RecordError as error:
            raise RecordError(f"{corner}: {error}") from None

        lines.append(f"{corner}: parameters {params}, vdd {vdd:g} V, session {elapsed:.1f} s")
        try:
            figures = follower_figures(*follower[corner], vdd)
            sweeps = [open_loop_figures(vid, output, vdd) for vid, output in open_loop[corner]]
        except RecordError as error:
            raise RecordError(f"{corner}: {error}") from None
        lines.append(f"{corner} follower: " + ", ".join(f"{name} {value:.4g}"
                                                        for name, value in figures.items()))
        for figures, label in zip(sweeps, COMMON_MODES):
            lines.append(f"{corner} open loop at {label}: "
                         + ", ".join(f"{name} {value:.4g}" for name, value in figures.items()))
    lines.append(f"elapsed_s = {time.monotonic() - start:.1f}")

    text = "\n".join(lines) + "\n"
    (out / "records_transfer.txt").write_text(text)
    if arguments.doc:
        plot(Path(arguments.doc) / "records_transfer.png", follower, open_loop["tt"],
             read_params(param_file(arguments.model_run, "tt"))["vdd"])
    print(text, end="")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, OSError, ValueError) as error:
        print(f"records-transfer: {error}", file=sys.stderr)
        sys.exit(1)
