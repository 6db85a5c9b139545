#!/usr/bin/env python3
# ==============================================================================
# gmid/gmid.py: gm/ID tables for the 5 V SKY130 MOSFETs
# ==============================================================================

import concurrent.futures
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

# ------------------------------------------------------------------------------
# Setup
# ------------------------------------------------------------------------------

REPO = Path(__file__).resolve().parent.parent
RUN_DIR = REPO / "build" / "gmid"
PLOT = REPO / "doc" / "gmid.png"

WIDTH = 10.0
LENGTHS = (0.5, 1.0, 2.0, 4.0, 8.0)
PAIR_LENGTH = 8.0
VGS_STEP = 0.01
PARALLEL_RUNS = 2

DEVICES = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
}

# In the kit's sf section the 5 V NMOS is fast and the PMOS slow (see the vth0
# and u0 shifts in its FET parameters), the reverse of the library header. The
# names follow the kit's sections, so read the VT column before taking sf_hot
# as slow NMOS.
# name        lib   VDD   temp
CORNERS = {
    "tt":      ("tt", 3.3,   27),
    "ss_cold": ("ss", 3.0,  -40),
    "ff_hot":  ("ff", 3.6,  125),
    "sf_hot":  ("sf", 3.0,  125),
    "fs_hot":  ("fs", 3.0,  125),
}

DEVICE_PARAMS = ("id", "gm", "gds", "cgg", "vdsat")
COLUMNS = ("vgs_v", "id_w_a_per_um", "gm_id_per_v", "gm_ro", "ft_hz", "vdsat_v")

# VT is taken at ID = ITH * W/L, with W and L in the same unit.
ITH = 100e-9


class SweepError(RuntimeError):
    pass


def length_tag(length):
    return "l" + f"{length:g}".replace(".", "p")


def vector(device, index, param):
    return f"@m.x{index}.m{DEVICES[device]}[{param}]"


# ------------------------------------------------------------------------------
# Deck and run
# ------------------------------------------------------------------------------

def write_deck(device, corner):
    lib, vdd, temp = CORNERS[corner]

    # PMOS runs at negative bias, source and body at ground
    sign = 1 if device == "nfet" else -1
    models = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    table = RUN_DIR / f"{device}_{corner}.dat"
    lines = [
        f"gm/ID sweep {device} {corner}",
        f".lib {models} {lib}",
        f".temp {temp}",
        f"vd d 0 {sign * vdd / 2:g}",
        "vg g 0 0",
    ]
    for index, length in enumerate(LENGTHS):
        lines.append(
            f"x{index} d g 0 0 {DEVICES[device]} w={WIDTH:g} l={length:g} "
            "ad=2.9 as=2.9 pd=20.58 ps=20.58"
        )

    saves = [vector(device, index, param)
             for index in range(len(LENGTHS)) for param in DEVICE_PARAMS]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(saves),
        f"dc vg 0 {sign * vdd:g} {sign * VGS_STEP:g}",
        f"wrdata {table} " + " ".join(saves),
        ".endc",
        ".end",
    ]
    deck = RUN_DIR / f"{device}_{corner}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, table


def run_sweep(device, corner):
    deck, table = write_deck(device, corner)
    table.unlink(missing_ok=True)
    log = deck.with_suffix(".log")
    try:
        with log.open("w") as stream:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=RUN_DIR,
                                    stdout=stream, stderr=subprocess.STDOUT)
    except OSError as error:
        raise SweepError(f"cannot run ngspice: {error}") from None
    if result.returncode != 0:
        raise SweepError(f"ngspice exited with {result.returncode} on {deck} (see {log})")
    if not table.exists():
        raise SweepError(f"ngspice wrote no table for {deck} (see {log})")
    return read_table(device, corner, table)


def read_table(device, corner, table):
    _, vdd, _ = CORNERS[corner]
    with table.open() as stream:
        header = stream.readline().split()
    data = np.loadtxt(table, skiprows=1, ndmin=2)
    points = int(round(vdd / VGS_STEP)) + 1
    if data.shape != (points, len(header)):
        raise SweepError(f"{table}: expected {points} rows of {len(header)} values, "
                         f"got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{table}: non-finite values")
    columns = dict(zip(header, data.T))

    curves = {}
    for index, length in enumerate(LENGTHS):
        values = {}
        for param in DEVICE_PARAMS:
            name = vector(device, index, param)
            if name not in columns:
                raise SweepError(f"{table}: vector {name} missing")
            values[param] = np.abs(columns[name])
        drain_current = values["id"]
        if np.any(drain_current <= 0) or np.any(values["cgg"] <= 0):
            raise SweepError(f"{table}: zero drain current or gate capacitance")
        curves[length] = {
            "vgs_v": np.abs(data[:, 0]),
            "id_w_a_per_um": drain_current / WIDTH,
            "gm_id_per_v": values["gm"] / drain_current,
            "gm_ro": values["gm"] / values["gds"],
            "ft_hz": values["gm"] / (2 * math.pi * values["cgg"]),
            "vdsat_v": values["vdsat"],
        }
    return curves


def write_csv(device, corner, length, curve):
    path = RUN_DIR / f"{device}_{corner}_{length_tag(length)}.csv"
    table = np.column_stack([curve[name] for name in COLUMNS])
    np.savetxt(path, table, delimiter=",", header=",".join(COLUMNS),
               comments="", fmt="%.6e")


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

def at_gm_id(curve, target):
    # Search from strong inversion down, because gm/ID can dip again near
    # VGS = 0 where leakage sets the current.
    ratio = curve["gm_id_per_v"]
    above = np.nonzero(ratio >= target)[0]
    if len(above) == 0 or above[-1] == len(ratio) - 1:
        return math.nan, math.nan
    low, high = above[-1], above[-1] + 1
    fraction = (ratio[low] - target) / (ratio[low] - ratio[high])
    log_current = np.log(curve["id_w_a_per_um"][[low, high]])
    current = math.exp(log_current[0] + fraction * (log_current[1] - log_current[0]))
    vgs = curve["vgs_v"][low] + fraction * (curve["vgs_v"][high] - curve["vgs_v"][low])
    return current, vgs


def threshold(curve, length):
    log_current = np.log(curve["id_w_a_per_um"])
    target = math.log(ITH / length)
    above = np.nonzero(log_current >= target)[0]
    if len(above) == 0 or above[0] == 0:
        return math.nan
    high = above[0]
    low = high - 1
    fraction = (target - log_current[low]) / (log_current[high] - log_current[low])
    return curve["vgs_v"][low] + fraction * (curve["vgs_v"][high] - curve["vgs_v"][low])


def per_square(curve, length, target):
    """Drain current of one square (W = L) at a gm/ID target, in A."""
    current, _ = at_gm_id(curve, target)
    return current * length


def print_pair_sizing(results):
    # A pair device at I_D stays at or below a gm/ID target while its W/L is
    # at most I_D over the current of one square at that target.
    length = PAIR_LENGTH
    print(f"Pair sizing at L = {length:g} um: current of one square (W = L) at gm/ID = 8 and 10")
    print()
    print(f"{'device':7} {'corner':8} {'temp':>5} {'I@8':>8} {'I@10':>8}")
    print(f"{'':7} {'':8} {'(C)':>5} {'(uA)':>8} {'(uA)':>8}")
    for device in DEVICES:
        for corner, (_, _, temp) in CORNERS.items():
            curve = results[device, corner][length]
            print(f"{device:7} {corner:8} {temp:5d}"
                  f" {per_square(curve, length, 8.0) * 1e6:8.3f}"
                  f" {per_square(curve, length, 10.0) * 1e6:8.3f}")


def print_summary(results):
    length = 1.0
    print(f"gm/ID summary at L = {length:g} um, W = {WIDTH:g} um, |VDS| = VDD/2")
    print(f"VT is |VGS| at ID = {ITH * 1e9:g} nA x W/L (constant-current definition)")
    print()
    print(f"{'device':7} {'corner':8} {'VDD':>4} {'temp':>5}"
          f" {'ID/W@7':>9} {'|VGS|@7':>8} {'ID/W@10':>9} {'|VGS|@10':>8} {'VT':>6}")
    print(f"{'':7} {'':8} {'(V)':>4} {'(C)':>5}"
          f" {'(uA/um)':>9} {'(V)':>8} {'(uA/um)':>9} {'(V)':>8} {'(V)':>6}")
    for device in DEVICES:
        for corner, (_, vdd, temp) in CORNERS.items():
            curve = results[device, corner][length]
            current_7, vgs_7 = at_gm_id(curve, 7.0)
            current_10, vgs_10 = at_gm_id(curve, 10.0)
            print(f"{device:7} {corner:8} {vdd:4.1f} {temp:5d}"
                  f" {current_7 * 1e6:9.3f} {vgs_7:8.3f}"
                  f" {current_10 * 1e6:9.3f} {vgs_10:8.3f}"
                  f" {threshold(curve, length):6.3f}")


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def plot(results):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(6, 4), dpi=100, sharey=True)
    for axis, (device, color) in zip(axes, (("nfet", "tab:blue"), ("pfet", "tab:red"))):
        for corner in CORNERS:
            if corner == "tt":
                continue
            curve = results[device, corner][1.0]
            axis.semilogx(curve["id_w_a_per_um"], curve["gm_id_per_v"],
                          color="0.55", linewidth=0.6)
        tt = results[device, "tt"]
        axis.semilogx(tt[1.0]["id_w_a_per_um"], tt[1.0]["gm_id_per_v"],
                      color=color, linewidth=1.6, label="tt, L = 1 um")
        axis.semilogx(tt[4.0]["id_w_a_per_um"], tt[4.0]["gm_id_per_v"],
                      color=color, linewidth=1.6, linestyle="--", label="tt, L = 4 um")
        axis.plot([], [], color="0.55", linewidth=0.6, label="corners, L = 1 um")
        axis.set_xlim(1e-11, 1e-3)
        axis.set_ylim(0, 35)
        axis.set_title(DEVICES[device].removeprefix("sky130_fd_pr__"), fontsize=9)
        axis.set_xlabel("ID/W (A/um)", fontsize=9)
        axis.tick_params(labelsize=8)
        axis.grid(True, which="major", linewidth=0.4)
        axis.legend(fontsize=7, loc="lower left")
    axes[0].set_ylabel("gm/ID (1/V)", fontsize=9)
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT, dpi=100)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    start = time.monotonic()
    if "PDK_ROOT" not in os.environ:
        print("gmid: error: PDK_ROOT is not set", file=sys.stderr)
        return 1
    RUN_DIR.mkdir(parents=True, exist_ok=True)

    # The kit expects ngbehavior=hsa, and ngspice takes it only from an init
    # file read before the deck.
    (RUN_DIR / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")

    jobs = [(device, corner) for device in DEVICES for corner in CORNERS]
    results = {}
    try:
        with concurrent.futures.ThreadPoolExecutor(PARALLEL_RUNS) as pool:
            futures = {job: pool.submit(run_sweep, *job) for job in jobs}
            for job, future in futures.items():
                results[job] = future.result()
    except SweepError as error:
        print(f"gmid: error: {error}", file=sys.stderr)
        return 1

    for (device, corner), curves in results.items():
        for length, curve in curves.items():
            write_csv(device, corner, length, curve)
    print_summary(results)
    print()
    print_pair_sizing(results)
    plot(results)

    print()
    print(f"wrote {len(jobs) * len(LENGTHS)} tables to {RUN_DIR.relative_to(REPO)}/ "
          f"and {PLOT.relative_to(REPO)} in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
