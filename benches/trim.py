#!/usr/bin/env python3
# ==============================================================================
# benches/trim.py: offset trim of one mismatch sample
# ==============================================================================
# One ngspice session measures both ends at mid code, finds the codes through
# the trim routine, and measures again over temperature and common mode.

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

FIXTURE = """
.include {header}
.include {netlist}

.param code_n = 16 code_p = 16
vdd   vdda  0     {{vdd}}
vmid  mid   0     {{vdd/2}}
vcm   cm    0     {{vdd/2}}
rsp   cm    inp   1k
xdut  vdda  0 inp inn out tp4 tp3 tp2 tp1 tp0 tn4 tn3 tn2 tn1 tn0 opamp_rrio
rl    out   mid   50k
cl    out   0     10p

* output held at VDDA/2 by a shift of (Vcm - VDDA/2) in the feedback path
esh   fb    out   cm    mid   1
rsn   fb    inn   1k

* code pins
vtn4  tn4   0     {{vdd*floor(code_n/16)}}
vtn3  tn3   0     {{vdd*(floor(code_n/8)-2*floor(code_n/16))}}
vtn2  tn2   0     {{vdd*(floor(code_n/4)-2*floor(code_n/8))}}
vtn1  tn1   0     {{vdd*(floor(code_n/2)-2*floor(code_n/4))}}
vtn0  tn0   0     {{vdd*(code_n-2*floor(code_n/2))}}
vtp4  tp4   0     {{vdd*floor(code_p/16)}}
vtp3  tp3   0     {{vdd*(floor(code_p/8)-2*floor(code_p/16))}}
vtp2  tp2   0     {{vdd*(floor(code_p/4)-2*floor(code_p/8))}}
vtp1  tp1   0     {{vdd*(floor(code_p/2)-2*floor(code_p/4))}}
vtp0  tp0   0     {{vdd*(code_p-2*floor(code_p/2))}}
"""

CONTROL = """
.control
set num_threads=1
let vsup = @vdd[dc]
let cm_n = vsup
let cm_p = 0

* results live in the const plot, so that every later plot can read them
let nominal_n0 = vector(1)
let nominal_p0 = vector(1)
let nominal_n31 = vector(1)
let nominal_p31 = vector(1)
let vos_n = vector(1)
let vos_p = vector(1)
let out_n = vector(1)
let out_p = vector(1)
let found_n = vector(1)
let found_p = vector(1)
let trimmed_n = vector(1)
let trimmed_p = vector(1)
let vos_span = vector(1)
let cold_n = vector(1)
let cold_p = vector(1)
let hot_n = vector(1)
let hot_p = vector(1)
let repeat_n = vector(1)
let step_n = vector(1)
let step_p = vector(1)

* nominal steps, typical process without mismatch
alterparam MC_MM_SWITCH = 0
reset
alter vcm dc = $&cm_n
op
let nominal_n0[0] = 1000*(v(inp) - v(inn))
alter vcm dc = $&cm_p
op
let nominal_p0[0] = 1000*(v(inp) - v(inn))
alterparam code_n = 31
alterparam code_p = 31
reset
alter vcm dc = $&cm_n
op
let nominal_n31[0] = 1000*(v(inp) - v(inn))
alter vcm dc = $&cm_p
op
let nominal_p31[0] = 1000*(v(inp) - v(inn))
let step_n[0] = (nominal_n31 - nominal_n0)/15
let step_p[0] = (nominal_p31 - nominal_p0)/15
echo "nominal_step_n_mv = $&step_n"
echo "nominal_step_p_mv = $&step_p"

* this sample at mid code
alterparam MC_MM_SWITCH = {mismatch}
alterparam code_n = 16
alterparam code_p = 16
reset
alter vcm dc = $&cm_n
op
let vos_n[0] = 1000*(v(inp) - v(inn))
let out_n[0] = 1000*(v(out) - vsup/2)
alter vcm dc = $&cm_p
op
let vos_p[0] = 1000*(v(inp) - v(inn))
let out_p[0] = 1000*(v(out) - vsup/2)
echo "untrimmed_n_mv = $&vos_n"
echo "untrimmed_p_mv = $&vos_p"
echo "out_shift_n_mv = $&out_n"
echo "out_shift_p_mv = $&out_p"

* trim routine
echo "vos_n_mv = $&vos_n" > measured.txt
echo "vos_p_mv = $&vos_p" >> measured.txt
echo "step_n_mv = $&step_n" >> measured.txt
echo "step_p_mv = $&step_p" >> measured.txt
shell python3 -m trim --measured measured.txt --spice codes.cir
source codes.cir
setcirc 2
let found_n[0] = code_n
let found_p[0] = code_p
echo "code_n = $&found_n"
echo "code_p = $&found_p"
alterparam code_n = $&found_n
alterparam code_p = $&found_p
reset

* trimmed, 27 C
alter vcm dc = $&cm_n
op
let trimmed_n[0] = 1000*(v(inp) - v(inn))
alter vcm dc = $&cm_p
op
let trimmed_p[0] = 1000*(v(inp) - v(inn))
echo "trimmed_n_mv = $&trimmed_n"
echo "trimmed_p_mv = $&trimmed_p"

* common-mode sweep, 27 C
let cm_step = vsup/166
dc vcm 0 $&vsup $&cm_step
let vos_sweep = 1000*(v(inp) - v(inn))
let vos_span[0] = vecmax(vos_sweep) - vecmin(vos_sweep)
echo "sweep_span_mv = $&vos_span"

* codes held over temperature
option temp = -40
alter vcm dc = $&cm_n
op
let cold_n[0] = 1000*(v(inp) - v(inn))
alter vcm dc = $&cm_p
op
let cold_p[0] = 1000*(v(inp) - v(inn))
option temp = 125
alter vcm dc = $&cm_n
op
let hot_n[0] = 1000*(v(inp) - v(inn))
alter vcm dc = $&cm_p
op
let hot_p[0] = 1000*(v(inp) - v(inn))
echo "cold_n_mv = $&cold_n"
echo "cold_p_mv = $&cold_p"
echo "hot_n_mv = $&hot_n"
echo "hot_p_mv = $&hot_p"

* same draw kept
option temp = 27
alterparam code_n = 16
alterparam code_p = 16
reset
alter vcm dc = $&cm_n
op
let repeat_n[0] = 1000*(v(inp) - v(inn))
echo "repeat_n_mv = $&repeat_n"
.endc
.end
"""


def mismatch_switch():
    # The sample's own setting, so a run without mismatch stays without it
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    match = re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", header, re.M | re.I)
    if not match:
        raise RuntimeError("the header sets no MC_MM_SWITCH")
    return match.group(1)


def run_session(directory):
    deck = directory / "trim_run.sp"
    deck.write_text("* trim of one mismatch sample\n"
                    + FIXTURE.format(header=os.environ["SIGNOFF_HEADER"],
                                     netlist=os.environ["SIGNOFF_NETLIST"])
                    + CONTROL.replace("{mismatch}", mismatch_switch()))
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, env=environment,
                            capture_output=True, text=True)
    (directory / "trim_run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}")
    values = {}
    for line in result.stdout.splitlines():
        match = LINE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

NEEDED = ("nominal_step_n_mv", "nominal_step_p_mv", "untrimmed_n_mv", "untrimmed_p_mv",
          "out_shift_n_mv", "out_shift_p_mv", "code_n", "code_p", "trimmed_n_mv",
          "trimmed_p_mv", "sweep_span_mv", "cold_n_mv", "cold_p_mv", "hot_n_mv", "hot_p_mv",
          "repeat_n_mv")


def figures(values, vdd):
    missing = [name for name in NEEDED if name not in values]
    if missing:
        raise RuntimeError("not measured: " + ", ".join(missing))
    if max(abs(values["out_shift_n_mv"]), abs(values["out_shift_p_mv"])) > 50:
        raise RuntimeError("the output left VDDA/2 by more than 50 mV")
    if abs(values["repeat_n_mv"] - values["untrimmed_n_mv"]) > 1e-3:
        raise RuntimeError("the mid-code offset changed between resets, so the "
                           "sample did not keep one mismatch draw")
    span = max(values["sweep_span_mv"], 1e-6)
    return {
        "vos_untrimmed_mv": max(abs(values["untrimmed_n_mv"]), abs(values["untrimmed_p_mv"])),
        "vos_trimmed_mv": max(abs(values["trimmed_n_mv"]), abs(values["trimmed_p_mv"])),
        "vos_temperature_mv": max(abs(values[name]) for name in
                                  ("cold_n_mv", "cold_p_mv", "hot_n_mv", "hot_p_mv")),
        "cmrr_db": 20 * __import__("math").log10(1000 * vdd / span),
    }


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    try:
        values = run_session(directory)
        results = figures(values, float(os.environ["SIGNOFF_VDD"]))
    except (RuntimeError, KeyError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        return 1
    for name in NEEDED:
        print(f"{name} = {values[name]:.6g}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
