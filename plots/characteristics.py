#!/usr/bin/env python3
# ==============================================================================
# characteristics.py: datasheet table from a sign-off run
# ==============================================================================
"""Types out the electrical characteristics table from a run's values.csv.

Each row of the configurations gets its limit, its least, typical and greatest
figure over the corners (over the samples for mismatch rows, typical then
being the median) and the corner or sample where it is worst.
"""

import argparse
import csv
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# rows run on the model, every other row on the extracted core
MODEL_ROWS = {"model_agreement", "model_agreement_lp"}


class TableError(RuntimeError):
    pass


def read_rows(config):
    """[[spec]] rows of a configuration and of the files it includes."""
    data = tomllib.loads(config.read_text())
    rows = []
    include = data.get("include")
    if include:
        rows += read_rows(ROOT / include)
    rows += data.get("spec", [])
    return rows


def read_values(path):
    if not path.exists():
        raise TableError(f"{path} is missing; run signoff first")
    values = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, ValueError):
                raise TableError(f"{path}: unreadable value in {record}") from None
            values.setdefault(record["row"], []).append((record["where"], value,
                                                         record["unit"]))
    return values


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']}")
    if "max" in row:
        parts.append(f"<= {row['max']}")
    text = ", ".join(parts) or "reported"
    if row.get("stretch"):
        text += ", stretch"
    return text


def worst(row, points):
    """Where the figure comes closest to its limit; the greatest if it has none."""
    if "min" in row and "max" not in row:
        return min(points, key=lambda point: point[1])
    if "min" in row and "max" in row:
        middle = (row["min"] + row["max"]) / 2
        return max(points, key=lambda point: abs(point[1] - middle))
    return max(points, key=lambda point: point[1])


def typical(points):
    # a row run at other parameters names them after the corner, as "tt lp=1"
    for where, value, _ in points:
        corner, *settings = where.split()
        if corner == "tt" and all("=" in setting for setting in settings):
            return value
    return statistics.median(value for _, value, _ in points)


def number(value):
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


def table(configs, runs):
    lines = ["| Row | Condition | Limit | Min | Typ | Max | Unit | Worst at | From |",
             "|---|---|---|---|---|---|---|---|---|"]
    for config, run in zip(configs, runs):
        values = read_values(run / "spec" / "values.csv")
        for row in read_rows(config):
            points = values.get(row["name"])
            if not points:
                raise TableError(f"{run}: no figure of {row['name']}")
            least = min(value for _, value, _ in points)
            greatest = max(value for _, value, _ in points)
            where, _, unit = worst(row, points)
            source = "model and extracted core" if row["name"] in MODEL_ROWS else "extracted core"
            lines.append(f"| `{row['name']}` | {row.get('about', '')} | {limit_text(row)} | "
                         f"{number(least)} | {number(typical(points))} | {number(greatest)} | "
                         f"{unit} | {where} | {source} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", nargs="+", required=True, type=Path)
    parser.add_argument("--run", nargs="+", required=True, type=Path,
                        help="signoff run folders, one for each configuration")
    arguments = parser.parse_args()
    if len(arguments.config) != len(arguments.run):
        print("characteristics.py: give one run folder for each configuration", file=sys.stderr)
        return 2
    try:
        print(table(arguments.config, arguments.run))
    except TableError as error:
        print(f"characteristics.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
