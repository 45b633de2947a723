# ---------------------------------------------------------------------------
# flow.py : netlist to Liberty, Verilog and report
# ---------------------------------------------------------------------------
"""The pipeline of architecture section 1, run over a sample of cells."""

from __future__ import annotations

import json
import math
import os
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import arcs, conditions, decks, modelblock, netlist, recognition, simulation, tables, views
from .data import Cell, CellModel, ErsaError, to_dict

PACKAGE = Path(__file__).parent
DEFAULT_SAMPLE = PACKAGE / "samples" / "ci.txt"
KIT_NETLIST = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SIZING_LOADS = [0.0005 * 2.0 ** step for step in range(11)]     # 0.5 fF to 512 fF
SIZING_SETTLE_NS = 40.0


# ---------------------------------------------------------------------------
# Sample
# ---------------------------------------------------------------------------

@dataclass
class Entry:
    cell:    str
    netlist: str
    outputs: list[str] = field(default_factory=list)


def read_sample(path: Path) -> list[Entry]:
    """Cells of a sample file: `CELL NETLIST [OUTPUT ...]`, NETLIST `kit` for the kit's."""
    entries = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) < 2:
            raise ErsaError(f"{path}:{number}: expected 'CELL NETLIST', got {line.strip()!r}")
        source = words[1]
        if source == "kit":
            root = os.environ.get("PDK_ROOT")
            if not root:
                raise ErsaError("PDK_ROOT is not set; it must hold sky130A")
            source = str(Path(root) / KIT_NETLIST)
        if not Path(source).is_file():
            raise ErsaError(f"{path}:{number}: netlist {source} not found")
        entries.append(Entry(words[0], source, words[2:]))
    if not entries:
        raise ErsaError(f"{path}: no cell listed")
    names = [entry.cell for entry in entries]
    for name in names:
        if names.count(name) > 1:
            raise ErsaError(f"{path}: cell {name} listed twice")
    return entries


# ---------------------------------------------------------------------------
# Own load axis
# ---------------------------------------------------------------------------

def crossing_load(loads: list[float], slews: list[float], limit: float) -> float:
    """Load at which the output slew reaches LIMIT, log-log interpolated."""
    for (load_0, slew_0), (load_1, slew_1) in zip(zip(loads, slews), zip(loads[1:], slews[1:])):
        if slew_0 <= limit <= slew_1:
            share = (math.log(limit) - math.log(slew_0)) / (math.log(slew_1) - math.log(slew_0))
            return math.exp(math.log(load_0) + share * (math.log(load_1) - math.log(load_0)))
    raise ErsaError(f"output slew {slews[0]:.4g} to {slews[-1]:.4g} ns over loads "
                    f"{loads[0]:g} to {loads[-1]:g} pF never reaches {limit:g} ns")


def own_load_axes(jobs_by_cell: dict[str, list], build: str) -> dict[str, float]:
    """Largest load of each own cell, the least over its arcs and edges."""
    everything = [job for jobs in jobs_by_cell.values() for job, _ in jobs]
    results = iter(simulation.run_decks(everything, build, label="sizing "))
    maximum = {}
    for name, jobs in jobs_by_cell.items():
        limits = []
        for job, task in jobs:
            values = tables.point_results(job, next(results), task.conditions)
            loads = [load for _, load in job.meta["points"]]
            for kind in ("rise_transition", "fall_transition"):
                slews = [values[point][kind] for point in job.meta["points"]]
                limits.append(crossing_load(loads, slews, task.conditions.default_max_transition))
        maximum[name] = min(limits)
    return maximum


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def commit() -> str:
    try:
        result = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True,
                                text=True, cwd=PACKAGE.parent)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, cwd=PACKAGE.parent).stdout.strip()
    except OSError:
        return "unknown"
    if result.returncode != 0:
        return "unknown"
    return result.stdout.strip() + ("+changes" if dirty else "")


@dataclass
class Outcome:
    models:     list[CellModel]
    misses:     list[dict]
    tasks:      list[tables.Task]
    seconds:    float
    references: dict[str, tuple[float, float]] = field(default_factory=dict)


def characterise(entries: list[Entry], corner: str, build: str) -> Outcome:
    started = time.monotonic()
    process = corner.split("_", 1)[0]
    build_path = Path(build)

    # Stages 1 to 4
    cells, groups, functions, conditions_by_cell = {}, {}, {}, {}
    for entry in entries:
        cell = netlist.read_cell(entry.netlist, entry.cell, entry.outputs or None)
        cells[cell.name] = cell
        functions[cell.name] = recognition.functions(cell)
        groups[cell.name] = arcs.timing_groups(cell, functions[cell.name])
        conditions_by_cell[cell.name] = conditions.conditions(corner, cell.name)
        print(f"{cell.name}: inputs {' '.join(cell.inputs)}, outputs {' '.join(cell.outputs)}, "
              f"{len(groups[cell.name])} timing group(s)", file=sys.stderr, flush=True)

    # Model blocks and netlists
    blocks, netlists = {}, {}
    for name, cell in cells.items():
        models = sorted({device.model for device in cell.devices})
        blocks[name] = modelblock.render(process, models, build_path / "models")
        netlists[name] = decks.netlist_for_deck(cell, build_path / "netlists")

    def reference(name: str) -> tuple[float, float] | None:
        """Middle of the cell's first grid: input capacitance and specify delays."""
        slews, loads = conditions_by_cell[name].slew_axis, conditions_by_cell[name].load_axis
        return (slews[len(slews) // 2], loads[len(loads) // 2]) if loads else None

    def make_tasks(name: str) -> list[tables.Task]:
        cell, condition = cells[name], conditions_by_cell[name]
        slews, loads = condition.slew_axis, condition.load_axis
        middle = reference(name)
        charged, made = set(), []
        for group in groups[name]:
            charge = None
            if group.related_pin not in charged and middle is not None:
                charge = middle
                charged.add(group.related_pin)
            made.append(tables.Task(cell, group, condition, blocks[name], netlists[name],
                                    list(slews), list(loads), charge=charge))
        return made

    # Own load axes
    sizing = {}
    for name, condition in conditions_by_cell.items():
        if condition.load_axis:
            continue
        slews = condition.slew_axis
        middle = slews[len(slews) // 2]
        sizing[name] = []
        for task in make_tasks(name):
            for arc in task.arcs():
                for job in decks.table_jobs(task.cell, arc, condition, [(middle, load) for load in SIZING_LOADS],
                                            task.block, task.netlist, settle_ns=SIZING_SETTLE_NS,
                                            kind="sizing"):
                    sizing[name].append((job, task))
    for name, maximum in own_load_axes(sizing, build).items():
        conditions_by_cell[name].load_axis = conditions.own_load_axis(maximum)
        print(f"{name}: load axis to {maximum * 1000:.1f} fF, where the output slew reaches "
              f"{conditions_by_cell[name].default_max_transition:g} ns", file=sys.stderr, flush=True)

    # Stage 7
    all_tasks = [task for name in cells for task in make_tasks(name)]
    tables.characterise(all_tasks, build)

    # Models and misses
    models, misses = [], []
    for name, cell in cells.items():
        tasks = [task for task in all_tasks if task.cell.name == name]
        failed = [task for task in tasks if not task.converged]
        if failed:
            for task in failed:
                misses.append({"cell": name, "corner": corner, "group": task.name, "worst": task.worst})
            continue
        capacitance = {}
        for task in tasks:
            measured = task.capacitance()
            if measured is not None:
                capacitance[task.group.related_pin] = measured
        missing = sorted(set(cell.inputs) - set(capacitance))
        if missing:
            raise ErsaError(f"{name}: no capacitance measured for input(s) {', '.join(missing)}")
        models.append(CellModel(cell, functions[name], [task.tables() for task in tasks],
                                capacitance, conditions.cell_area(cell)))
    return Outcome(models, misses, all_tasks, time.monotonic() - started,
                   {name: reference(name) for name in cells})


# ---------------------------------------------------------------------------
# Views and report
# ---------------------------------------------------------------------------

def write_outputs(outcome: Outcome, corner: str, out: Path, library: str, command: str) -> dict:
    out.mkdir(parents=True, exist_ok=True)
    (out / "verilog").mkdir(exist_ok=True)
    revision = commit()
    header = [f"command: {command}", f"commit: {revision}", f"corner: {corner}",
              f"simulator: {simulation.ngspice_version()}",
              "tables: NLDM from ERSA's own ngspice runs; no LVF tables in this release"]
    paths = {}
    if outcome.models:
        condition = outcome.models[0]
        library_path = out / f"{library}.lib"
        views.write_liberty(library_path, library, conditions_of(outcome, condition.cell.name),
                            outcome.models, header)
        paths["liberty"] = str(library_path)
    for model in outcome.models:
        delays, reference = specify_delays(model, outcome.references[model.cell.name])
        views.write_verilog(out / "verilog" / f"{model.cell.name}.v", model.cell, model.functions,
                            delays, reference)

    summary = {
        "command": command, "commit": revision, "corner": corner,
        "seconds": round(outcome.seconds, 1),
        "decks": simulation.TALLY.decks, "cached": simulation.TALLY.cached,
        "cpu_seconds": round(simulation.TALLY.cpu, 1),
        "cpu_by_cell": {name: round(value, 1) for name, value in simulation.TALLY.by_cell.items()},
        "cpu_by_kind": {kind: {"decks": len(values), "cpu_seconds": round(sum(values), 1)}
                        for kind, values in simulation.TALLY.by_kind.items()},
        "groups": [{"group": task.name, "converged": task.converged,
                    "grid": [len(task.slews), len(task.loads)], "rounds": task.rounds,
                    "worst": task.worst} for task in outcome.tasks],
        "capacitance": {model.cell.name: model.capacitance for model in outcome.models},
        "misses": outcome.misses,
        "arcs": {model.cell.name: arcs.arc_report(model.cell, [t.group for t in model.timing])
                 for model in outcome.models},
    }
    (out / f"{library}.json").write_text(json.dumps(summary, indent=1, default=str) + "\n")
    paths["summary"] = str(out / f"{library}.json")
    (out / f"{library}.report.txt").write_text(report_text(summary, outcome))
    paths["report"] = str(out / f"{library}.report.txt")
    return paths


def report_text(summary: dict, outcome: Outcome) -> str:
    """Short committed report of one run."""
    lines = [f"ERSA run report, corner {summary['corner']}",
             "",
             f"Command   {summary['command']}",
             f"Commit    {summary['commit']}",
             f"Simulator {simulation.ngspice_version()}",
             f"Decks     {summary['decks']} ({summary['cached']} from the cache), "
             f"{summary['cpu_seconds']:.0f} s of ngspice CPU, {summary['seconds']:.0f} s wall",
             "",
             "1. Timing groups",
             "",
             "Each group's final grid, its refinement rounds (centres probed / missed) and the worst",
             "error of bilinear interpolation at the probes that confirmed it, in ps and percent.",
             ""]
    width = max(len(task.name) for task in outcome.tasks)
    for task in outcome.tasks:
        rounds = " ".join(f"{entry['probed']}/{entry['missed']}" for entry in task.rounds)
        worst = max(task.worst.values(), key=lambda entry: entry["error_ns"], default=None)
        shown = f"{worst['error_ns'] * 1000:5.2f} ps {worst['error_pct']:5.2f} %" if worst else "none"
        state = "ok  " if task.converged else "MISS"
        lines.append(f"  {task.name:<{width}}  {state} {len(task.slews):2d} x {len(task.loads):2d}  "
                     f"rounds {rounds:<22} worst {shown}")
    lines += ["", "2. Input capacitance", "",
              "Charge from the input source over the swing, at the reference point of each cell, in fF.", ""]
    for model in outcome.models:
        for pin, value in model.capacitance.items():
            lines.append(f"  {model.cell.name:<28} {pin:<6} rise {value['rise'] * 1000:6.3f}  "
                         f"fall {value['fall'] * 1000:6.3f}")
    lines += ["", "3. Simulation time", "", "ngspice CPU seconds by cell and by kind of deck.", ""]
    for name, seconds in summary["cpu_by_cell"].items():
        lines.append(f"  {name:<28} {seconds:8.1f} s")
    for kind, entry in summary["cpu_by_kind"].items():
        per_deck = entry["cpu_seconds"] / entry["decks"] if entry["decks"] else 0.0
        lines.append(f"  {kind:<28} {entry['cpu_seconds']:8.1f} s in {entry['decks']:3d} decks, "
                     f"{per_deck:5.1f} s a deck")
    if outcome.misses:
        lines += ["", "4. Left out of the library", ""]
        for miss in outcome.misses:
            lines.append(f"  {miss['cell']} {miss['group']}: refinement did not converge")
    return "\n".join(lines) + "\n"


def specify_delays(model: CellModel, point: tuple[float, float]) -> tuple[list, str]:
    """Each combinational group's delays at the reference grid point."""
    slew, load = point
    delays = []
    for timing in model.timing:
        if timing.group.timing_type != "combinational":
            continue
        table = timing.cell_rise
        if slew not in table.index_1 or load not in table.index_2:
            raise ErsaError(f"{model.cell.name}: reference point {point} is not on the grid")
        i, j = table.index_1.index(slew), table.index_2.index(load)
        delays.append(views.PathDelay(timing.group.related_pin, timing.group.pin, timing.group.timing_sense,
                                      timing.cell_rise.values[i][j], timing.cell_fall.values[i][j]))
    reference = f"input transition {slew:g} ns and load {load:g} pF"
    return delays, reference


def conditions_of(outcome: Outcome, name: str):
    for task in outcome.tasks:
        if task.cell.name == name:
            return task.conditions
    raise ErsaError(f"no conditions for {name}")
