#!/usr/bin/env python3
# ==============================================================================
# area.py: area estimate of opamp_rrio per block
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent.parent

# Drawn area over summed device area for the blocks that are not drawn yet,
# an allowance for spacing, wells, guard rings and local routing. The drawn
# input core reads about 8.6 with its routing channels, and the script prints
# its ratio with the table.
LAYOUT_FACTOR = 4.0

# footprint of the kit's fixed PNP cell, from its GDS (um)
PNP_SIDE = {"sky130_fd_pr__pnp_05v5_W3p40L3p40": 6.7}

# body widths of the fixed-width poly resistors (um)
RESISTOR_WIDTH = {
    "sky130_fd_pr__res_high_po_0p69": 0.69,
    "sky130_fd_pr__res_high_po_5p73": 5.73,
}

DRAWN = {"input_core": ROOT / "build" / "gds" / "input_core.gds"}

# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------


def logical_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def value(text, params):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1].strip()
    if text in params:
        return params[text]
    return float(text)


def parameters(words):
    found = {}
    for word in words:
        if "=" in word:
            key, text = word.split("=", 1)
            found[key.lower()] = text
    return found


def device_area(model, fields, params):
    """Area of one instance in um2, with its kind, or None for a subcircuit."""
    copies = value(fields.get("m", fields.get("mult", "1")), params)
    if "fet_" in model:
        width = value(fields["w"], params)
        length = value(fields["l"], params)
        return "mos", width * length * copies
    if model.startswith("sky130_fd_pr__res_"):
        width = RESISTOR_WIDTH.get(model)
        if width is None:
            width = value(fields["w"], params)
        return "resistor", width * value(fields["l"], params) * copies
    if model.startswith("sky130_fd_pr__cap_mim"):
        width = value(fields["w"], params)
        length = value(fields["l"], params)
        return "mim", width * length * copies
    if model in PNP_SIDE:
        return "pnp", PNP_SIDE[model] ** 2 * copies
    if model.startswith("sky130_fd_pr__"):
        raise ValueError(f"no area rule for {model}")
    return None


def blocks(paths):
    """Summed device area of every subcircuit, by kind."""
    found = {}
    for path in paths:
        name = None
        params = {}
        for line in logical_lines(path):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                name = words[1]
                params = {}
                found[name] = {"mos": 0.0, "resistor": 0.0, "mim": 0.0, "pnp": 0.0}
            elif head == ".ends":
                name = None
            elif head == ".param" and name:
                for key, text in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                    params[key] = value(text, params)
            elif name and head.startswith("x"):
                positional = [word for word in words if "=" not in word]
                result = device_area(positional[-1], parameters(words), params)
                if result:
                    kind, area = result
                    found[name][kind] += area
    return {name: kinds for name, kinds in found.items() if sum(kinds.values()) > 0}


def drawn_area(path, cell):
    library = gdstk.read_gds(str(path))
    tops = [top for top in library.top_level() if top.name == cell]
    if not tops:
        raise ValueError(f"{path} has no top cell {cell}")
    (x0, y0), (x1, y1) = tops[0].bounding_box()
    return (x1 - x0) * (y1 - y0), x1 - x0, y1 - y0


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------


def main():
    parser = argparse.ArgumentParser(description="area estimate of opamp_rrio per block")
    parser.add_argument("--spice", type=Path, default=ROOT / "spice")
    parser.add_argument("--out", type=Path, help="also write the table here")
    args = parser.parse_args()

    sums = blocks(sorted(args.spice.glob("*.spice")))
    rows = []
    ratios = []
    for name in sorted(sums):
        kinds = sums[name]
        devices = sum(kinds.values())
        if name in DRAWN:
            area, width, height = drawn_area(DRAWN[name], name)
            how = f"GDS bounding box {width:.1f} x {height:.1f} um"
            ratios.append(f"{name} drawn over summed device area = {area / devices:.2f}")
        else:
            area = LAYOUT_FACTOR * devices
            how = f"{LAYOUT_FACTOR:g} x summed device area"
        rows.append((name, kinds, devices, area, how))

    lines = [
        f"layout factor = {LAYOUT_FACTOR:g}",
        *ratios,
        "",
        f"{'block':<16} {'mos_um2':>10} {'res_um2':>10} {'mim_um2':>10} {'pnp_um2':>10}"
        f" {'devices_um2':>12} {'area_um2':>10}  basis",
    ]
    for name, kinds, devices, area, how in rows:
        lines.append(
            f"{name:<16} {kinds['mos']:>10.0f} {kinds['resistor']:>10.0f} {kinds['mim']:>10.0f}"
            f" {kinds['pnp']:>10.0f} {devices:>12.0f} {area:>10.0f}  {how}"
        )
    total = sum(row[3] for row in rows)
    lines.append("")
    for name, _, _, area, _ in rows:
        lines.append(f"area_{name}_um2 = {area:.0f}")
    lines.append(f"area_total_um2 = {total:.0f}")
    lines.append(f"area_total_mm2 = {total / 1e6:.4f}")
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.out:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
