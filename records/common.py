# ==============================================================================
# records/common.py: logs, model sessions and statistics for the records
# ==============================================================================

import os
import re
import subprocess
import time
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from benches.printed import parse as parse_figures

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
OSDI = ROOT / "build" / "model" / "opamp_rrio.osdi"
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_hot")
SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")


class RecordError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def require(values, names, where):
    missing = [name for name in names if name not in values]
    if missing:
        raise RecordError(f"{where}: no figure " + ", ".join(missing))
    return [values[name] for name in names]


def sample_figures(bench_folder, names, corner="tt"):
    """Figures of every mismatch sample of one bench, in sample order."""
    bench_folder = Path(bench_folder)
    samples = []
    for folder in bench_folder.glob(f"{corner}_sample_*"):
        match = SAMPLE.match(folder.name)
        if match and match.group(1) == corner:
            samples.append((int(match.group(2)), folder))
    if len(samples) < 2:
        raise RecordError(f"{bench_folder}: {len(samples)} mismatch samples, at least 2 needed")

    rows = []
    for number, folder in sorted(samples):
        log = folder / "command.log"
        if not log.is_file():
            raise RecordError(f"{log}: missing")
        rows.append(require(parse_figures(log.read_text(errors="replace")), names, log))
    return {name: np.array(column) for name, column in zip(names, zip(*rows))}


def spread(values):
    """Mean and sample sigma."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise RecordError(f"a spread needs at least 2 finite values, got {values.size}")
    return float(values.mean()), float(values.std(ddof=1))


def worst_index(values):
    """Index of the largest magnitude, the first one on a tie."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise RecordError("no finite values to pick a worst from")
    return int(np.argmax(np.abs(values)))


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

def read_params(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == ".param" and fields[2] == "=":
            values[fields[1]] = float(fields[3])
    if "vdd" not in values:
        raise RecordError(f"{path}: no vdd")
    return values


def param_file(model_run, corner):
    path = Path(model_run) / "spec" / "model" / corner / "model_params.inc"
    if not path.is_file():
        raise RecordError(f"{path}: missing, run the model bench at {corner}")
    return path


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def write_raw(path, name, columns):
    """ASCII rawfile with one point per row, read by ngspice's load."""
    names = list(columns)
    table = np.column_stack([np.asarray(columns[key], dtype=float) for key in names])
    lines = [f"Title: {name}", "Date: none", f"Plotname: {name}", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {len(table)}", "Variables:",
             "\t0\tindex\tnotype"]
    lines += [f"\t{number}\t{key}\tnotype" for number, key in enumerate(names, start=1)]
    lines.append("Values:")
    for index, row in enumerate(table):
        lines.append(f" {index}\t{index}")
        lines += [f"\t{value:.12g}" for value in row]
    Path(path).write_text("\n".join(lines) + "\n")


def run_ngspice(folder, name, includes):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    top = folder / f"{name}_top.sp"
    top.write_text(f"* records, {name}\n" + "".join(f".include {path}\n" for path in includes))
    environment = dict(os.environ, MODEL_OSDI=str(OSDI))
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", top.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    elapsed = time.monotonic() - start
    (folder / f"{name}_run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RecordError(f"ngspice exited with {result.returncode} in {folder}/{name}")
    for line in (result.stdout + result.stderr).splitlines():
        if line.lstrip().lower().startswith("error"):
            raise RecordError(f"{folder}/{name}: ngspice reported '{line.strip()}'")
    return result.stdout, elapsed


def model_includes(params):
    if not OSDI.is_file():
        raise RecordError(f"{OSDI.relative_to(ROOT)} is missing, run make model")
    return [Path(params).resolve(), BENCHES / "model_dut.sp"]


# ------------------------------------------------------------------------------
# Run record
# ------------------------------------------------------------------------------

def run_stamp():
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        return result.stdout.strip() if result.returncode == 0 else "unknown"

    dirty = " (uncommitted changes)" if git("status", "--porcelain", "--untracked-files=no") else ""
    return {
        "commit": git("rev-parse", "--short=10", "HEAD") + dirty,
        "started": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC"),
    }
