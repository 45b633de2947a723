# ---------------------------------------------------------------------------
# multiplicity_tt_mm.py : kit mismatch spread against ERSA's sigma
# ---------------------------------------------------------------------------
"""Generator of reports/multiplicity_tt_mm.txt.

Each device of tests/cases/variation/multiplicity.spice is placed COPIES
times in one deck under the kit's tt_mm section, with the instance
parameters of its X line as written.  Every copy draws its own AGAUSS, so
the spread of delvto and of the drain current over the copies is the
kit's mismatch at that multiplicity.  The report sets it beside ERSA's
mismatch sigma, and beside the sigma that the product of m and mult would
give.

    taskset -c 2-7 python3 reports/multiplicity_tt_mm.py [--copies 2000]
"""

from __future__ import annotations

import argparse
import dataclasses
import math
import sys
from pathlib import Path

import numpy

from ersa import simulation
from ersa.modelblock import combined_root
from ersa.netlist import read_cell
from ersa.simulation import Job
from ersa.variation import mismatch_sigma, mismatch_sigmas

ROOT     = Path(__file__).resolve().parent.parent
NETLIST  = ROOT / "tests" / "cases" / "variation" / "multiplicity.spice"
CELL     = "multiplicity_inv"
REPORT   = ROOT / "reports" / "multiplicity_tt_mm.txt"
SUPPLY   = 1.8          # V, on gate and drain
STEP     = 0.001        # V, delvto step of the slope
SEED     = 20           # ngspice's .option seed of the first deck, one more for each next deck


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def instance_parameters(lines: list[str], device) -> str:
    """The fields after the model name on DEVICE's X line, as written."""
    fields = lines[device.line - 1].split()
    if not fields or fields[0].lower() != f"x{device.name}".lower() or device.model not in fields[5].lower():
        raise SystemExit(f"{NETLIST}:{device.line}: not the one-line X line of {device.name}")
    return " ".join(fields[6:])


def deck(device, parameters: str, copies: int, seed: int) -> tuple[str, list[str]]:
    library = combined_root() / "sky130.lib.spice"
    lines = [f"* {copies} copies of X{device.name} ({parameters}) under tt_mm",
             f".lib {library} tt_mm",
             f".option seed={seed}",
             f"Vsupply supply 0 {SUPPLY}"]
    for index in range(copies):
        if device.kind == "n":
            lines += [f"Vsense{index} supply drain{index} 0",
                      f"Xcopy{index} drain{index} supply 0 0 {device.model} {parameters}"]
        else:
            lines += [f"Vsense{index} drain{index} 0 0",
                      f"Xcopy{index} drain{index} 0 supply supply {device.model} {parameters}"]

    # One operating point, then the slope of copy 0 by delvto steps.
    # Each op opens a plot of its own, so the drawn delvto is read back as op1's vector.
    path = f"@m.xcopy0.m{device.model}[delvto]"
    measures = []
    control = [".control", "op"]
    for index in range(copies):
        control += [f"let current{index} = abs(i(vsense{index}))",
                    f"let delvto{index} = @m.xcopy{index}.m{device.model}[delvto]"]
        measures += [f"current{index}", f"delvto{index}"]
    control += [f"print {' '.join(measures[start:start + 40])}" for start in range(0, len(measures), 40)]
    for label, sign in (("up", "+"), ("down", "-")):
        control += [f"alter {path} = op1.delvto0 {sign} {STEP}", "op",
                    f"let current_{label} = abs(i(vsense0))", f"print current_{label}"]
        measures.append(f"current_{label}")
    control += ["quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n", measures


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def figures(device, values: dict[str, float], copies: int) -> dict[str, float]:
    currents = numpy.array([values[f"current{index}"] for index in range(copies)])
    delvtos  = numpy.array([values[f"delvto{index}"] for index in range(copies)])
    slope    = (values["current_down"] - values["current_up"]) / (2 * STEP)
    return {"current":  currents.mean(),
            "spread":   currents.std(ddof=1) / currents.mean(),
            "delvto":   delvtos.std(ddof=1),
            "from_id":  currents.std(ddof=1) / abs(slope)}


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--copies", type=int, default=2000, help="copies of each device (default 2000)")
    parser.add_argument("--build", default="build/multiplicity", help="run folder")
    arguments = parser.parse_args()
    copies = arguments.copies

    cell = read_cell(str(NETLIST), CELL)
    lines = NETLIST.read_text().splitlines()
    sigmas = mismatch_sigmas(cell, "tt")
    rows = []
    for number, device in enumerate(cell.devices):
        parameters = instance_parameters(lines, device)
        text, measures = deck(device, parameters, copies, SEED + number)
        print(f"X{device.name}: {copies} copies", file=sys.stderr, flush=True)
        values = simulation.run_one(Job(f"multiplicity_{device.name}", text, measures), arguments.build)["values"]
        product = mismatch_sigma(dataclasses.replace(device, mult=device.mult * device.copies), "tt")
        rows.append((device, parameters, figures(device, values, copies), sigmas[device.name], product))

    # Ratios against the first device, which has no m= or mult=
    reference = rows[0][2]
    error = 1 / math.sqrt(2 * (copies - 1))
    out = [
        "ERSA multiplicity against the kit's tt_mm mismatch",
        "",
        f"Command   python3 reports/multiplicity_tt_mm.py --copies {copies}",
        f"Simulator {simulation.ngspice_version()}",
        f"Netlist   tests/cases/variation/multiplicity.spice, cell {CELL}",
        f"Decks     {copies} copies of each device under .lib sky130.lib.spice tt_mm, .option seed {SEED} "
        f"and up, gate and drain at {SUPPLY} V",
        "",
        "1. Spread over the copies",
        "",
        "Each copy draws its own AGAUSS. The spread of delvto is read from each copy's instance, and the",
        "sigma from the drain current is its standard deviation over the slope of copy 0 for a",
        f"{STEP * 1000:g} mV delvto step. A standard deviation of {copies} draws has a standard error of",
        f"{error * 100:.1f} %. Currents are per X line, so m copies carry m times the current.",
        "",
        "  device  m and mult              mean Id uA  Id/Id(N1)  Id spread %  delvto std mV  from Id mV"
        "  ERSA mV  m*mult rule mV",
    ]
    for device, parameters, found, sigma, product in rows:
        extra = " ".join(field for field in parameters.split() if field.split("=")[0].lower() in ("m", "mult"))
        out.append(f"  X{device.name:<6} {extra or '-':<22} {found['current'] * 1e6:11.2f} "
                   f"{found['current'] / reference['current']:10.3f} {found['spread'] * 100:12.3f} "
                   f"{found['delvto'] * 1000:14.2f} {found['from_id'] * 1000:11.2f} "
                   f"{sigma * 1000:8.2f} {product * 1000:15.2f}")
    out += [
        "",
        "2. Ratios to XN1",
        "",
        "The nfets share geometry and bias, so the ratio of their relative current spreads is the ratio",
        "of their threshold sigmas. The claimed ratio is ERSA's sigma over that of XN1.",
        "",
        "  device  Id spread ratio  delvto std ratio  ERSA ratio  m*mult rule ratio",
    ]
    for device, parameters, found, sigma, product in rows[1:]:
        if device.model != rows[0][0].model:
            continue
        out.append(f"  X{device.name:<6} {found['spread'] / reference['spread']:16.3f} "
                   f"{found['delvto'] / reference['delvto']:17.3f} {sigma / rows[0][3]:11.3f} "
                   f"{product / rows[0][4]:18.3f}")
    REPORT.write_text("\n".join(out) + "\n")
    print(f"wrote {REPORT.relative_to(ROOT)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
