#!/usr/bin/env python3
# ==============================================================================
# plots.py: datasheet plots from the bench logs
# ==============================================================================
"""Draws the datasheet plots from a signoff run folder and the plot benches."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from benches.printed import parse  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_hot")
ROW = re.compile(r"^(\d+)\t(.*)$")
SAMPLE = re.compile(r"^tt_sample_(\d+)$")
DPI = 110


class PlotError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def read(path):
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    text = path.read_text(errors="replace")
    for line in text.splitlines():
        if line.startswith("ERROR"):
            raise PlotError(f"{path}: the bench reported '{line.strip()}'")
    return text


def figures(path):
    return parse(read(path))


def figure(values, name, path):
    if name not in values:
        raise PlotError(f"{path}: no figure {name}")
    return values[name]


def table(path, names):
    """Columns of an ngspice print, joined over its pages and column blocks."""
    columns = {}
    header = None
    for number, line in enumerate(read(path).splitlines(), 1):
        if line.startswith("Index "):
            header = line.split()[1:]
            for name in header:
                columns.setdefault(name, {})
            continue
        if header is None or line.startswith("---"):
            continue
        match = ROW.match(line)
        if not match:
            header = None
            continue
        fields = match.group(2).split()
        if len(fields) != len(header):
            raise PlotError(f"{path}:{number}: {len(fields)} values under {len(header)} columns")
        for name, field in zip(header, fields):
            try:
                columns[name][int(match.group(1))] = float(field)
            except ValueError:
                raise PlotError(f"{path}:{number}: '{field}' is not a number") from None

    result = {}
    for name in names:
        rows = columns.get(name)
        if not rows:
            raise PlotError(f"{path}: no printed column {name}")
        if sorted(rows) != list(range(len(rows))):
            raise PlotError(f"{path}: rows of {name} are not 0 to {len(rows) - 1}")
        result[name] = np.array([rows[index] for index in range(len(rows))])
        if not np.all(np.isfinite(result[name])):
            raise PlotError(f"{path}: {name} holds a value that is not finite")
    if len({len(values) for values in result.values()}) > 1:
        raise PlotError(f"{path}: the columns {', '.join(names)} differ in length")
    return result


def core(folder):
    """Which input core a run simulated, from the head of its cells file."""
    head = read(folder / "cells.spice")[:2000]
    return "extracted core" if "input_core, extracted by" in head else "schematic core"


def source(paths, root):
    kinds = sorted({core(path.parent) for path in paths})
    return f"{' and '.join(kinds)}, {root}"


def save(figure_, path):
    figure_.savefig(path, dpi=DPI)
    plt.close(figure_)
    print(f"plots.py: wrote {path} ({path.stat().st_size / 1000:.0f} kB)")


# ------------------------------------------------------------------------------
# UGF and phase margin against common mode
# ------------------------------------------------------------------------------

def ugf_pm_cm(run, output):
    logs = [run / "spec" / "ac_cm" / corner / "run.log" for corner in CORNERS]
    figure_, (top, bottom) = plt.subplots(2, 1, figsize=(5.6, 5.2), sharex=True)
    for corner, log in zip(CORNERS, logs):
        data = table(log, ("cm_v", "ugf_v", "pm_v"))
        top.plot(data["cm_v"], data["ugf_v"] / 1e6, label=corner)
        bottom.plot(data["cm_v"], data["pm_v"], label=corner)
    top.set_ylabel("unity-gain frequency (MHz)")
    bottom.set_ylabel("phase margin (deg)")
    bottom.set_xlabel("input common mode (V)")
    figure_.legend(*top.get_legend_handles_labels(), fontsize=7, ncol=5, frameon=False,
                   loc="upper center", bbox_to_anchor=(0.5, 0.95))
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure_.suptitle("Loop gain over the common-mode range", fontsize=10)
    figure_.text(0.5, 0.01, f"ac_cm, {source(logs, run)}/spec/ac_cm/CORNER/run.log",
                 ha="center", fontsize=6.5)
    figure_.tight_layout(rect=(0, 0.03, 1, 0.94))
    save(figure_, output)


# ------------------------------------------------------------------------------
# Offset before and after trim
# ------------------------------------------------------------------------------

def samples(run):
    folder = run / "spec" / "trim"
    numbers = sorted(int(match.group(1)) for match in
                     (SAMPLE.match(path.name) for path in folder.glob("tt_sample_*")) if match)
    if not numbers:
        raise PlotError(f"{folder}: no mismatch samples")
    if numbers != list(range(1, len(numbers) + 1)):
        raise PlotError(f"{folder}: samples are not numbered 1 to {len(numbers)}")
    return [folder / f"tt_sample_{number}" / "command.log" for number in numbers]


def offset_trim(run, output):
    logs = samples(run)
    ends = (("0 V, PMOS pair", "p"), ("VDDA, NMOS pair", "n"))
    values = {}
    for log in logs:
        printed = figures(log)
        for _, pair in ends:
            for state in ("untrimmed", "trimmed"):
                name = f"{state}_{pair}_mv"
                values.setdefault(name, []).append(figure(printed, name, log))

    figure_, panels = plt.subplots(1, 2, figsize=(5.6, 3.6), sharey=True)
    spread = np.linspace(-0.12, 0.12, len(logs))
    for axes, (title, pair) in zip(panels, ends):
        before = np.array(values[f"untrimmed_{pair}_mv"])
        after = np.array(values[f"trimmed_{pair}_mv"])
        for offset, first, second in zip(spread, before, after):
            axes.plot([offset, 1 + offset], [first, second], color="0.8", linewidth=0.6,
                      zorder=1)
        axes.scatter(spread, before, s=12, color="C3", zorder=2)
        axes.scatter(1 + spread, after, s=12, color="C0", zorder=2)
        axes.set_xticks([0, 1])
        axes.set_xticklabels([f"mid code\nsigma {before.std(ddof=1):.2f} mV",
                              f"trimmed\nsigma {after.std(ddof=1):.2f} mV"], fontsize=7)
        axes.set_xlim(-0.5, 1.5)
        axes.set_title(f"common mode {title}", fontsize=8)
        axes.axhline(0, color="0.5", linewidth=0.6)
        axes.grid(axis="y", alpha=0.3)
    panels[0].set_ylabel("input offset (mV)")
    figure_.suptitle(f"Offset at 27 C over {len(logs)} mismatch samples", fontsize=10)
    figure_.text(0.5, 0.01, f"trim, {source(logs, run)}/spec/trim/tt_sample_N/command.log",
                 ha="center", fontsize=6.5)
    figure_.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure_, output)


# ------------------------------------------------------------------------------
# Open-loop gain and phase
# ------------------------------------------------------------------------------

def open_loop(plots, output):
    folder = plots / "bode" / "spec" / "bode"
    logs = [folder / corner / "run.log" for corner in CORNERS if (folder / corner).is_dir()]
    if not logs:
        raise PlotError(f"{folder}: no corner ran")
    figure_, (top, bottom) = plt.subplots(2, 1, figsize=(5.6, 5.2), sharex=True)
    for log in logs:
        data = table(log, ("frequency", "gain_db", "phase_deg"))
        printed = figures(log)
        label = (f"{log.parent.name}, {figure(printed, 'ugf_mhz', log):.2f} MHz, "
                 f"{figure(printed, 'pm_deg', log):.1f} deg")
        top.semilogx(data["frequency"], data["gain_db"], label=label)
        bottom.semilogx(data["frequency"], data["phase_deg"], label=label)
    top.set_ylabel("gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.legend(fontsize=6.5, title="corner, UGF, phase margin", title_fontsize=6.5)
    for axes in (top, bottom):
        axes.grid(alpha=0.3, which="both")
    figure_.suptitle("Open-loop gain and phase, input common mode VDDA/2", fontsize=10)
    figure_.text(0.5, 0.01, f"bode, {source(logs, plots)}/bode/spec/bode/CORNER/run.log",
                 ha="center", fontsize=6.5)
    figure_.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure_, output)


# ------------------------------------------------------------------------------
# Follower step
# ------------------------------------------------------------------------------

def follower_step(plots, output):
    log = plots / "step" / "spec" / "step" / "tt" / "run.log"
    figure_, panels = plt.subplots(1, 2, figsize=(5.6, 3.4), sharey=True)
    for axes, edge in zip(panels, ("up", "down")):
        names = (f"time_{edge}", f"input_{edge}", f"output_{edge}")
        data = table(log, names)
        time = data[names[0]] * 1e6
        axes.plot(time, data[names[1]], color="0.6", label="input")
        axes.plot(time, data[names[2]], color="C0", label="output")
        axes.set_title(f"step {edge}", fontsize=8)
        axes.set_xlabel("time (us)")
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("voltage (V)")
    panels[0].legend(fontsize=7)
    figure_.suptitle("Unity-gain follower, 1 V steps around VDDA/2, tt", fontsize=10)
    figure_.text(0.5, 0.01, f"step, {source([log], plots)}/step/spec/step/tt/run.log",
                 ha="center", fontsize=6.5)
    figure_.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure_, output)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/opamp_rrio", type=Path,
                        help="signoff run folder with the ac_cm and trim logs")
    parser.add_argument("--plots", default="build/plots", type=Path,
                        help="folder of the bode and step runs")
    parser.add_argument("--doc", default="doc", type=Path)
    args = parser.parse_args()

    try:
        if not (args.run / "spec").is_dir():
            raise PlotError(f"{args.run}: no signoff run folder, which 'make signoff' writes")
        ugf_pm_cm(args.run, args.doc / "ugf_pm_cm.png")
        offset_trim(args.run, args.doc / "offset_trim.png")
        open_loop(args.plots, args.doc / "open_loop.png")
        follower_step(args.plots, args.doc / "follower_step.png")
    except PlotError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
