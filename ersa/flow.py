# ---------------------------------------------------------------------------
# flow.py : netlist to Liberty, Verilog and report
# ---------------------------------------------------------------------------
"""The pipeline of architecture section 1, run over a sample of cells."""

from __future__ import annotations

import dataclasses
import json
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import (arcs, conditions, decks, histograms, modelblock, montecarlo, netlist, outputs, recognition,
               sensitivity, simulation, tables, views)
from .data import Cell, CellModel, ErsaError

PACKAGE = Path(__file__).parent
DEFAULT_SAMPLE = PACKAGE / "samples" / "ci.txt"
DEFAULT_SCOPE  = PACKAGE / "samples" / "sigma_ci.txt"
DEFAULT_BETWEEN = PACKAGE / "samples" / "sigma_between_ci.txt"
KIT_NETLIST = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SHARE_FLOOR_NS    = 0.010  # report: sigma over nominal only for entries of this size or more
SIZING_LOADS      = [0.0005 * 2.0 ** step for step in range(11)]     # 0.5 fF to 512 fF
SIZING_GROWTH     = 16.0   # an extended sweep reaches this many times further
SIZING_EXTENSIONS = 2
HISTOGRAM_STEMS   = ("interpolation", "montecarlo")     # PNG names of a run, after the library's name


# ---------------------------------------------------------------------------
# Sample
# ---------------------------------------------------------------------------

@dataclass
class Entry:
    cell:    str
    netlist: str
    outputs: list[str] = field(default_factory=list)


def default_scope(sample: Path) -> str:
    """Sigma scope of a run that names none: the CI scope for the CI sample, else none."""
    if Path(sample).resolve() == DEFAULT_SAMPLE.resolve():
        return str(DEFAULT_SCOPE)
    return sensitivity.SCOPE_NONE


def default_between(sample: Path) -> str:
    """Points off the sigma points of a run that names none: the CI file for the CI sample, else none."""
    if Path(sample).resolve() == DEFAULT_SAMPLE.resolve():
        return str(DEFAULT_BETWEEN)
    return "none"


def read_sample(path: Path) -> list[Entry]:
    """Cells of a sample file: `CELL NETLIST [OUTPUT ...]`, NETLIST `kit` for the kit's."""
    if not Path(path).is_file():
        raise ErsaError(f"sample file {path} not found")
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
    if slews[0] > limit:
        raise ErsaError(f"output slew is already {slews[0]:.4g} ns at {loads[0]:g} pF, "
                        f"past {limit:g} ns")
    for (load_0, slew_0), (load_1, slew_1) in zip(zip(loads, slews), zip(loads[1:], slews[1:])):
        if slew_0 <= limit <= slew_1:
            share = (math.log(limit) - math.log(slew_0)) / (math.log(slew_1) - math.log(slew_0))
            return math.exp(math.log(load_0) + share * (math.log(load_1) - math.log(load_0)))
    raise ErsaError(f"output slew {slews[0]:.4g} to {slews[-1]:.4g} ns over loads "
                    f"{loads[0]:g} to {loads[-1]:g} pF never reaches {limit:g} ns")


def own_load_limits(tasks_by_cell: dict[str, list[tables.Task]], build: str) -> dict[str, float | str]:
    """Largest load of each own cell, or the reason it has none.

    Each group is measured at the middle slew over loads doubling from
    0.5 fF.  For an output edge that has not reached default_max_transition
    at the heaviest load, a sweep from that load to SIZING_GROWTH times it
    follows, at most SIZING_EXTENSIONS times.  The cell's limit is the least
    over its groups and both edges.
    """
    probes = []
    for name, tasks in tasks_by_cell.items():
        for task in tasks:
            middle = task.slews[len(task.slews) // 2]
            probes.append((name, dataclasses.replace(
                task, slews=[middle], loads=[SIZING_LOADS[0], SIZING_LOADS[-1]], charge=None,
                measured={}, rounds=[], worst={}, unseen={}, failed="", errors=[])))

    limits: dict[str, list[float]] = {name: [] for name in tasks_by_cell}
    failures: dict[str, str] = {}
    # A three-state output driven to one level only has one output edge.
    edges = {id(probe): [kind for kind in tables.TRANSITION_KINDS if kind in probe.kinds] for _, probe in probes}
    open_probes = probes
    for attempt in range(SIZING_EXTENSIONS + 1):
        tables.settle([probe for _, probe in open_probes], build)
        sweeps = {id(probe): [(probe.slews[0], load) for load in doubling(probe.loads[0], probe.loads[-1])]
                  for _, probe in open_probes}
        tables.measure([(probe, sweeps[id(probe)]) for _, probe in open_probes], build, "sizing")
        extended = []
        for name, probe in open_probes:
            if probe.failed:
                failures.setdefault(name, f"sizing of {probe.name}: {probe.failed}")
                continue
            loads = [load for _, load in sweeps[id(probe)]]
            limit = probe.conditions.default_max_transition
            short = []
            for kind in edges[id(probe)]:
                slews = [probe.value(point, kind) for point in sweeps[id(probe)]]
                if slews[-1] < limit:
                    short.append(kind)
                    continue
                try:
                    limits[name].append(crossing_load(loads, slews, limit))
                except ErsaError as error:
                    failures.setdefault(name, f"sizing of {probe.name}: {error}")
            if short:
                edges[id(probe)] = short
                probe.loads = [probe.loads[-1], probe.loads[-1] * SIZING_GROWTH]
                extended.append((name, probe))
        open_probes = extended
        if not open_probes:
            break
    for name, probe in open_probes:
        failures.setdefault(name, f"sizing of {probe.name}: output slew stays under "
                                  f"{probe.conditions.default_max_transition:g} ns up to "
                                  f"{probe.loads[0] * 1000:g} fF")
    return {name: failures.get(name) or min(limits[name]) for name in tasks_by_cell}


def doubling(first: float, last: float) -> list[float]:
    loads = [first]
    while loads[-1] * 2 <= last * (1 + 1e-9):
        loads.append(loads[-1] * 2)
    return loads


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
    scope:      str = sensitivity.SCOPE_NONE
    sigma:      list[tables.Task] = field(default_factory=list)      # groups in the sigma scope
    method:     str = montecarlo.SENSITIVITY
    montecarlo: montecarlo.Outcome | None = None


@dataclass
class Prepared:
    """Stages 1 to 4 of every cell of a sample, with its model block and netlist."""
    cells:      dict[str, Cell]
    functions:  dict[str, list]
    groups:     dict[str, list]
    conditions: dict[str, object]
    blocks:     dict[str, Path]
    netlists:   dict[str, Path]


def prepare(entries: list[Entry], corner: str, build: str) -> Prepared:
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
    return Prepared(cells, functions, groups, conditions_by_cell, blocks, netlists)


def reference_point(condition) -> tuple[float, float] | None:
    """Middle of a cell's first grid: input capacitance and specify delays.

    Input capacitance is the largest over every group and side state of the
    pin there, since a pass-gate input loads its driver more in some states
    than in others.
    """
    slews, loads = condition.slew_axis, condition.load_axis
    return (slews[len(slews) // 2], loads[len(loads) // 2]) if loads else None


@dataclass
class Nominal:
    """Stages 1 to 7 of a sample: every group's tables, and the cells that got a load axis."""
    prepared: Prepared
    tasks:    list[tables.Task]
    ready:    list[str]
    misses:   list[dict]


def nominal(entries: list[Entry], corner: str, build: str) -> Nominal:
    """Stages 1 to 7 of every cell of a sample: own load axes, then the refined tables."""
    prepared = prepare(entries, corner, build)
    cells, functions, groups = prepared.cells, prepared.functions, prepared.groups
    conditions_by_cell, blocks, netlists = prepared.conditions, prepared.blocks, prepared.netlists

    def make_tasks(name: str) -> list[tables.Task]:
        cell, condition = cells[name], conditions_by_cell[name]
        slews, loads = condition.slew_axis, condition.load_axis
        middle = reference_point(condition)
        by_output = {function.output: function for function in functions[name]}
        made = []
        for group in groups[name]:
            disable = group.timing_type == "three_state_disable"
            made.append(tables.Task(cell, group, condition, blocks[name], netlists[name],
                                    list(slews), list(loads), charge=None if disable else middle,
                                    driven=arcs.driven_levels(cell, by_output[group.pin], group)))
        return made

    def sizing_tasks(name: str) -> list[tables.Task]:
        """The combinational groups, whose output edges set the load axis."""
        made = make_tasks(name)
        plain = [task for task in made if task.group.timing_type == "combinational"]
        return plain or [task for task in made if not task.disable]

    # Own load axes
    misses = []
    sizing = {name: sizing_tasks(name) for name, condition in conditions_by_cell.items() if not condition.load_axis}
    for name, limit in own_load_limits(sizing, build).items():
        if isinstance(limit, str):
            misses.append({"cell": name, "corner": corner, "group": "load axis", "reason": limit})
            continue
        conditions_by_cell[name].load_axis = conditions.own_load_axis(limit)
        print(f"{name}: load axis to {limit * 1000:.1f} fF, where the output slew reaches "
              f"{conditions_by_cell[name].default_max_transition:g} ns", file=sys.stderr, flush=True)

    # Stage 7
    ready = [name for name in cells if conditions_by_cell[name].load_axis]
    tasks = [task for name in ready for task in make_tasks(name)]
    tables.characterise(tasks, build)
    return Nominal(prepared, tasks, ready, misses)


def characterise(entries: list[Entry], corner: str, build: str, scope: str = sensitivity.SCOPE_NONE,
                 method: str = montecarlo.SENSITIVITY, samples: int = montecarlo.SAMPLES,
                 seed: int = montecarlo.SEED, montecarlo_scope: str | None = None,
                 between: str | None = None) -> Outcome:
    """Stages 1 to 8 of every cell of a sample; SCOPE names the groups that get sigma.

    With METHOD sensitivity the sigma is equation (4), checked against
    Monte Carlo runs of SAMPLES samples at the compared points of the
    groups of MONTECARLO_SCOPE (by default SCOPE), each class of arcs by
    its groups there, and at the points that the file BETWEEN lists off
    the sigma points.  With METHOD montecarlo the sigma is that of the
    Monte Carlo runs at every sigma point of SCOPE.
    """
    montecarlo.check_run(method, samples, seed)

    # Points off the sigma points, read before any deck runs and used where a run checks sensitivity sigma
    between_rows = None
    if between is not None:
        between_rows = (between, montecarlo.read_between(Path(between)))
        names = {entry.cell for entry in entries}
        for row in between_rows[1]:
            if row.cell not in names:
                raise ErsaError(f"{between}:{row.line}: cell {row.cell} is not in the sample")

    # Playback of a sensitivity sigma runs at tt only, so another corner is refused before any deck runs
    if method == montecarlo.SENSITIVITY and scope != sensitivity.SCOPE_NONE:
        from . import playback
        playback.check_process(conditions.parse_corner(corner)[0])

    started = time.monotonic()
    found = nominal(entries, corner, build)
    prepared, all_tasks, ready, misses = found.prepared, found.tasks, found.ready, found.misses
    cells, functions = prepared.cells, prepared.functions
    conditions_by_cell, blocks, netlists = prepared.conditions, prepared.blocks, prepared.netlists

    # Stage 8, sigma by sensitivity, checked against Monte Carlo
    sigma_tasks = sensitivity.in_scope(all_tasks, scope)
    process = corner.split("_", 1)[0]
    if method == montecarlo.SENSITIVITY:
        sensitivity.characterise([task for task in sigma_tasks if task.converged and not task.failed], build,
                                 process, lambda ready: play_back(ready, prepared, process, build, corner))
        play_back([task for task in sigma_tasks if task.sigma and not task.sigma_failed], prepared, process,
                  build, corner)
        judged = sigma_tasks if montecarlo_scope is None else sensitivity.in_scope(all_tasks, montecarlo_scope)
        checked = montecarlo.judge_run(sigma_tasks, process, build, samples, seed, judged, between_rows)
    else:
        checked = montecarlo.sigma_run(sigma_tasks, process, build, samples, seed)
    for task in sigma_tasks:
        if task.sigma_failed and not task.failed:
            group = task.group
            misses.append({"cell": task.cell.name, "corner": corner,
                           "group": f"{group.related_pin}->{group.pin} {group.timing_type} {group.timing_sense} sigma",
                           "reason": f"no LVF sigma written: {task.sigma_failed}"})

    # Three-state pins with the driver off
    pins, pin_failures = tables.pin_capacitance(
        {name: cells[name] for name in ready}, {name: functions[name] for name in ready},
        {name: conditions_by_cell[name] for name in ready},
        {name: reference_point(conditions_by_cell[name])[0] for name in ready},
        blocks, netlists, build)

    # Models and misses
    models = []
    for name in ready:
        cell = cells[name]
        tasks = [task for task in all_tasks if task.cell.name == name]
        failed = [task for task in tasks if task.failed or not task.converged]
        if name in pin_failures:
            misses.append({"cell": name, "corner": corner, "group": "three-state pin capacitance",
                           "reason": pin_failures[name]})
            continue
        if failed:
            for task in failed:
                misses.append({"cell": name, "corner": corner, "group": task.name,
                               "reason": task.failed or "refinement did not converge",
                               "worst": task.worst, "unseen": task.unseen})
            continue
        capacitance = {}
        for task in tasks:
            measured = task.capacitance()
            if measured is None:
                continue
            known = capacitance.setdefault(task.group.related_pin, measured)
            capacitance[task.group.related_pin] = {edge: max(known[edge], measured[edge]) for edge in measured}
        missing = sorted(set(cell.inputs) - set(capacitance))
        if missing:
            raise ErsaError(f"{name}: no capacitance measured for input(s) {', '.join(missing)}")
        capacitance.update(pins.get(name, {}))
        models.append(CellModel(cell, functions[name], [task.tables() for task in tasks],
                                capacitance, conditions.cell_area(cell)))
    return Outcome(models, misses, all_tasks, time.monotonic() - started,
                   {name: reference_point(conditions_by_cell[name]) for name in cells}, scope, sigma_tasks, method, checked)


def play_back(tasks: list[tables.Task], prepared: Prepared, process: str, build: str, corner: str) -> None:
    """Leave out of the views the sigma of every group whose linear model misses its playback.

    The run plays back the model that it is about to save, with the seed
    and draws of `ersa playback`, so that a written sigma model has passed
    the check that the command later makes on the saved file.  A group
    that misses keeps its sensitivities, which the saved model holds as
    left out.
    """
    if not tasks:
        return
    from . import playback
    document = json.loads(sensitivity_text(tasks, "run", "", "", corner))
    _, failures = playback.play(document, prepared, process, build, playback.DEFAULT_DRAWS, playback.DEFAULT_SEED)
    for task in tasks:
        group = task.group
        miss = failures.get((task.cell.name, group.related_pin, group.pin, group.timing_type, group.timing_sense))
        if miss is not None:
            task.sigma_failed = f"the linear model misses its playback: {miss}"


# ---------------------------------------------------------------------------
# Views and report
# ---------------------------------------------------------------------------

def write_outputs(outcome: Outcome, corner: str, out: Path, library: str, command: str,
                  build: Path | None = None) -> dict:
    """Write the Liberty, Verilog, JSON summary and report of a run as one set in OUT.

    A run in which no cell passed has no Liberty, so it leaves the earlier
    set in OUT as it was and keeps its own summary and report in
    BUILD/failed (build by default).
    """
    if not views.LIBRARY_NAME.match(library):
        raise ErsaError(f"library name {library!r} is not a plain name")
    revision = commit()
    sigma_name, model_name = f"{library}.sigma.csv", f"{library}.sensitivity.json"
    written = {model.cell.name for model in outcome.models}
    saved = [task for task in outcome.sigma if task.sensitivities and task.cell.name in written]
    sigma_written = [task for task in outcome.sigma
                     if task.sigma and not task.sigma_failed and task.cell.name in written]
    if sigma_written:
        sizes = sorted({f"{len(table.index_1)} x {len(table.index_2)}" for task in sigma_written
                        for table in task.sigma.values()})
        lvf = (f"LVF ocv_sigma tables hold mismatch sigma by sensitivity (equation (4) of Forzan and "
               f"Pandini) at {', '.join(sizes)} points of the {len(sigma_written)} group(s) of sigma scope "
               f"{Path(outcome.scope).name}, refined from {sensitivity.SIGMA_AXIS_POINTS} x "
               f"{sensitivity.SIGMA_AXIS_POINTS} until the model's sigma at each cell centre is read within "
               f"{sensitivity.CHECK_PCT:g} % or {sensitivity.CHECK_NS * 1000:g} ps; global sigma is in {sigma_name}")
    else:
        lvf = f"no LVF tables (sigma scope {Path(outcome.scope).name})"
    checked = outcome.montecarlo
    if sigma_written and outcome.method == montecarlo.MONTECARLO:
        lvf = (f"LVF ocv_sigma tables hold mismatch sigma by Monte Carlo at {sensitivity.SIGMA_AXIS_POINTS} x "
               f"{sensitivity.SIGMA_AXIS_POINTS} points of the {len(sigma_written)} group(s) of sigma scope "
               f"{Path(outcome.scope).name}; global sigma is in {sigma_name}")
    header = [f"command: {command}", f"commit: {revision}", f"corner: {corner}",
              f"simulator: {simulation.ngspice_version()}",
              "tables: NLDM from ERSA's own ngspice runs", lvf]
    if checked is not None:
        header.append(montecarlo.header_line(outcome.method, checked))
    failed = not outcome.models
    folder = Path(build or "build") / "failed" if failed else Path(out)
    summary_name, report_name = f"{library}.json", f"{library}.report.txt"
    files = outputs.OutputSet(folder, summary_name)
    paths = {}

    # Liberty and Verilog
    if not failed:
        corner_conditions = conditions_of(outcome, outcome.models[0].cell.name)
        paths["liberty"] = files.add(f"{library}.lib",
                                     views.liberty_text(library, corner_conditions, outcome.models, header))
    if sigma_written:
        paths["sigma"] = files.add(sigma_name, views.global_sigma_csv(outcome.models))
    if saved:
        paths["sensitivity"] = files.add(model_name, sensitivity_text(saved, outcome.scope, command, revision,
                                                                      corner))
    if checked is not None and checked.runs:
        paths["montecarlo"] = files.add(f"{library}.montecarlo.json", json.dumps(
            montecarlo.runs_document(checked.runs, checked.points, corner, command, revision)) + "\n")
    for model in outcome.models:
        delays, reference = specify_delays(model, outcome.references[model.cell.name])
        files.add(f"verilog/{model.cell.name}.v",
                  views.verilog_text(model.cell, model.functions, delays, reference))

    # Summary and report
    summary = {
        "command": command, "commit": revision, "corner": corner,
        "seconds": round(outcome.seconds, 1),
        "decks": simulation.TALLY.decks, "cached": simulation.TALLY.cached,
        "cpu_seconds": round(simulation.TALLY.cpu, 1),
        "retries": simulation.TALLY.retries, "retried": list(simulation.TALLY.retried),
        "cpu_by_cell": {name: round(value, 1) for name, value in simulation.TALLY.by_cell.items()},
        "cpu_by_kind": {kind: {"decks": len(values), "cpu_seconds": round(sum(values), 1)}
                        for kind, values in simulation.TALLY.by_kind.items()},
        "groups": [{"group": task.name, "converged": task.converged, "failed": task.failed,
                    "side_states": [state.when for state in task.states()],
                    "grid": [len(task.slews), len(task.loads)], "rounds": task.rounds,
                    "transition_ns": {f"{slew:g} ns, {load:g} pF": value
                                      for (slew, load), value in task.transition.items()},
                    "worst": task.worst, "unseen": task.unseen,
                    "steps_ps": {when: [[slew, load, step] for (slew, load), step in sorted(points.items())]
                                 for when, points in task.steps.items()}}
                   for task in outcome.tasks],
        "capacitance": {model.cell.name: model.capacitance for model in outcome.models},
        "misses": outcome.misses,
        "arcs": {model.cell.name: arcs.arc_report(model.cell, [t.group for t in model.timing])
                 for model in outcome.models},
        "files": sorted(files.names() + [summary_name, report_name]),
    }
    paths["summary"] = files.add(summary_name, json.dumps(summary, indent=1, default=str) + "\n")
    pictures = folder / "histograms"
    clear_histograms(pictures, library)
    paths["report"] = files.add(report_name, report_text(summary, outcome, pictures, library))
    files.commit()

    if failed:
        earlier = (f"the outputs of the earlier run in {out} are left as they were"
                   if (Path(out) / f"{library}.lib").exists() else f"nothing is written to {out}")
        print(f"ersa: no cell passed, so no Liberty is written; {earlier}, and this run's summary and "
              f"report are in {folder}", file=sys.stderr)
    return {kind: str(path) for kind, path in paths.items()}


def sensitivity_text(tasks: list[tables.Task], scope: str, command: str, revision: str, corner: str) -> str:
    """The saved linear model: every sensitivity of each of TASKS, as JSON.

    Each group says whether the views carry its sigma, and if not, why it
    was left out.  It keeps its first sigma points, from which the compared
    points of A5 come, and the sensitivities at its check points between
    the sigma points.
    """
    groups = []
    for task in tasks:
        group = task.group
        groups.append({"cell": task.cell.name, "netlist": task.cell.path, "related_pin": group.related_pin,
                       "pin": group.pin, "timing_type": group.timing_type, "timing_sense": group.timing_sense,
                       "written": not task.sigma_failed, "left_out": task.sigma_failed,
                       "variation": task.variation,
                       "base": dict(zip(("slews", "loads"), sensitivity.sigma_axes(task))),
                       "entries": [dataclasses.asdict(entry) for entry in task.sensitivities],
                       "checks": [dataclasses.asdict(entry) for entry in task.sigma_checks]})
    document = {"command": command, "commit": revision, "corner": corner, "scope": str(scope),
                "units": {"time": "ns", "load": "pF", "sensitivity": "ns per standard deviation",
                          "mismatch_v": "V, one standard deviation of delvto"},
                "groups": groups}
    return json.dumps(document, indent=1) + "\n"


def clear_histograms(folder: Path, library: str) -> None:
    """Remove the PNGs of LIBRARY's earlier run, so that the folder holds only those this run draws."""
    if not folder.is_dir():
        return
    pattern = re.compile(rf"{re.escape(library)}_(?:{'|'.join(HISTOGRAM_STEMS)})_[0-9]+\.png")
    for path in folder.iterdir():
        if pattern.fullmatch(path.name):
            path.unlink()


def interpolation_histograms(tasks: list[tables.Task]) -> list[histograms.Histogram]:
    """The interpolation error of every group in percent, at its confirmed centres and at its unseen points."""
    found = {"refine": histograms.Histogram("interpolation error at confirmed centres", "%"),
             "unseen": histograms.Histogram("interpolation error at unseen points", "%")}
    for task in tasks:
        for entry in task.errors:
            slew, load = entry.point
            found[entry.stage].add(entry.percent, f"{task.name} {entry.kind} at {slew:g} ns, {load * 1000:.4g} fF "
                                                  f"({entry.simulated * 1000:.2f} ps simulated)")
    return list(found.values())


def report_text(summary: dict, outcome: Outcome, folder: Path | None = None, library: str = "run") -> str:
    """Short committed report of one run; with FOLDER its histograms are drawn there as PNGs."""
    lines = [f"ERSA run report, corner {summary['corner']}",
             "",
             f"Command   {summary['command']}",
             f"Commit    {summary['commit']}",
             f"Simulator {simulation.ngspice_version()}",
             f"Decks     {summary['decks']} ({summary['cached']} from the cache), "
             f"{summary['cpu_seconds']:.0f} s of ngspice CPU, {summary['seconds']:.0f} s wall",
             f"Retries   {summary['retries']} after an ngspice crash"
             + (f" ({', '.join(summary['retried'])})" if summary["retried"] else ""),
             "",
             "1. Timing groups",
             "",
             "Each group's side states kept after the grid (of all), its final grid, its refinement",
             "rounds (centres probed / missed), the worst",
             "error of bilinear interpolation at the centres that confirmed it (bound 2.5 % or 1 ps)",
             "and at the unseen points of the A3 check (bound 5 % or 2 ps). A share of the bound",
             "above 1 is a miss.",
             ""]
    width = max((len(task.name) for task in outcome.tasks), default=10)

    def share(entries: dict, percent: float, floor_ns: float) -> str:
        worst = tables.bound_share(entries, percent, floor_ns)
        return "   -" if worst is None else f"{worst:4.2f}"

    lines.append(f"  {'group':<{width}}  state  sides  grid     rounds                  refine  unseen")
    for task in outcome.tasks:
        rounds = " ".join(f"{entry['probed']}/{entry['missed']}" for entry in task.rounds)
        state = "ok  " if task.converged and not task.failed else "MISS"
        sides = f"{len(task.states())}/{len(task.group.states)}"
        lines.append(f"  {task.name:<{width}}  {state}  {sides:<5}  {len(task.slews):2d} x {len(task.loads):2d}  "
                     f"{rounds:<22}  {share(task.worst, tables.REFINE_PCT, tables.REFINE_NS)}    "
                     f"{share(task.unseen.get('worst', {}), tables.UNSEEN_PCT, tables.UNSEEN_NS)}")
    lines += ["", "2. Input capacitance", "",
              "Charge from the input source over the swing at the reference point of each cell, the largest",
              "over the pin's groups and side states, in fF.", ""]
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
    lines += sigma_lines(outcome)
    number = 5 if outcome.sigma else 4
    if outcome.montecarlo is not None:
        lines += ["", f"{number}. Sigma by Monte Carlo", ""] + montecarlo.report_lines(
            outcome.montecarlo, outcome.method, folder, f"{library}_montecarlo")
        number += 1
    if outcome.misses:
        lines += ["", f"{number}. Left out of the library", ""]
        for miss in outcome.misses:
            lines.append(f"  {miss['cell']} {miss['group']}: {miss['reason']}")
        number += 1
    lines += ["", f"{number}. Histograms", "",
              "The interpolation error of every table of every group, (table - ngspice) / ngspice in percent,",
              "at each centre that confirmed a cell of the grid and at each unseen point of the A3 check,",
              "groups left out of the library included. A centre's error is taken against the grid of the",
              "round that confirmed it, which later insertions may refine, and a centre that missed is not",
              "among them, so that histogram lies within the refinement bound by its making. The unseen",
              "points are taken on the final grid. Each histogram is also drawn as a PNG in the",
              "histograms folder of the run's outputs, which is not committed.", ""]
    lines += histograms.shown(lambda: interpolation_histograms(outcome.tasks), folder, f"{library}_interpolation")
    return "\n".join(lines) + "\n"


def sigma_lines(outcome: Outcome) -> list[str]:
    """Report section of the sigma scope: sigma over nominal and the CPU against nominal."""
    if not outcome.sigma:
        return []
    if outcome.method == montecarlo.MONTECARLO:
        return montecarlo_table_lines(outcome)
    lines = ["", "4. Sigma by sensitivity", "",
             f"Groups of sigma scope {Path(outcome.scope).name}. For each group, its sigma points after",
             "refinement, the rounds, the check points between them and the worst check as a share of its",
             f"bound ({sensitivity.CHECK_PCT:g} % or {sensitivity.CHECK_NS * 1000:g} ps of the model's sigma), "
             "then the ngspice CPU of the group's",
             "sigma decks, perturbed and nominal at new points, against that of its table decks (first runs,",
             "cache hits not counted). For each table, the range over its sigma points of mismatch and global",
             "sigma in ps and as a share of the nominal entry (entries of 10 ps or more, since a delay near",
             "zero at a slow ramp gives no useful share). A group left out of the library is shown too, with",
             "the reason it was left out.",
             ""]
    by_group = simulation.TALLY.by_group
    for task in outcome.sigma:
        if task.failed or not task.sigma:
            lines.append(f"  {task.name}: no sigma, {task.failed or task.sigma_failed or 'not converged'}")
            continue
        perturbed = sum(seconds for (kind, group), seconds in by_group.items()
                        if group == task.name and sigma_kind(kind))
        nominal = sum(seconds for (kind, group), seconds in by_group.items()
                      if group == task.name and not sigma_kind(kind))
        ratio = f"{perturbed / nominal:5.1f} x" if nominal > 0 else "    -"
        lines.append(f"  {task.name}: {len(task.variation['global'])} global parameters, "
                     f"{len(task.variation['mismatch_v'])} devices, linearity at "
                     f"{task.variation['linearity']['share']:.2f} of its bound; CPU {perturbed:7.1f} s against "
                     f"{nominal:7.1f} s nominal ({ratio})")
        between = task.variation.get("between")
        first = next(iter(task.sigma.values()))
        if between:
            lines.append(f"    sigma points {len(first.index_1)} x {len(first.index_2)} after "
                         f"{len(between['rounds'])} round(s), {between['checks']} check points, worst check at "
                         f"{between['share']:.2f} of its bound: {between['where']}")
        if task.sigma_failed:
            lines.append(f"    left out of the library: {task.sigma_failed}")
        for kind in task.sigma:
            entries = [entry for entry in task.sensitivities if entry.kind == kind]
            mismatch = [sensitivity.root_sum(entry.mismatch) for entry in entries]
            global_ = [sensitivity.root_sum(entry.global_) for entry in entries]
            shares = lambda sigmas: [100 * sigma / abs(entry.nominal) for sigma, entry in zip(sigmas, entries)
                                     if abs(entry.nominal) >= SHARE_FLOOR_NS]
            mismatch_share, global_share = shares(mismatch), shares(global_)
            lines.append(f"    {kind:<16} mismatch {min(mismatch) * 1000:6.2f} to {max(mismatch) * 1000:6.2f} ps "
                         f"({min(mismatch_share, default=0):4.1f} to {max(mismatch_share, default=0):4.1f} %), "
                         f"global {min(global_) * 1000:6.2f} to {max(global_) * 1000:6.2f} ps "
                         f"({min(global_share, default=0):4.1f} to {max(global_share, default=0):4.1f} %)")
    return lines


def sigma_kind(kind: str) -> bool:
    """Deck kinds of the sigma stage: perturbed decks, check points and nominal runs at new points."""
    return kind.startswith(("sigma", "check"))


def montecarlo_table_lines(outcome: Outcome) -> list[str]:
    """Report section of a run whose LVF and global sigma come from Monte Carlo."""
    lines = ["", "4. Sigma tables by Monte Carlo", "",
             f"Groups of sigma scope {Path(outcome.scope).name}. For each table, the range over its sigma points",
             "of the mismatch and global sample sigma in ps, from the runs of the next section.", ""]
    for task in outcome.sigma:
        if task.failed or task.sigma_failed or not task.sigma:
            lines.append(f"  {task.name}: no sigma, {task.failed or task.sigma_failed or 'not converged'}")
            continue
        lines.append(f"  {task.name}")
        for kind, table in task.sigma.items():
            mismatch = [value for row in table.values for value in row]
            global_ = [value for row in task.global_sigma[kind].values for value in row]
            lines.append(f"    {kind:<16} mismatch {min(mismatch) * 1000:6.2f} to {max(mismatch) * 1000:6.2f} ps, "
                         f"global {min(global_) * 1000:6.2f} to {max(global_) * 1000:6.2f} ps")
    return lines


def specify_delays(model: CellModel, point: tuple[float, float]) -> tuple[list, str]:
    """Each group's delays at the reference grid point, as specify paths.

    The enable and disable groups of one pin make one three-state path.
    """
    slew, load = point

    def at(table) -> float:
        if table is None:
            return math.nan
        if slew not in table.index_1 or load not in table.index_2:
            raise ErsaError(f"{model.cell.name}: reference point {point} is not on the grid")
        return table.values[table.index_1.index(slew)][table.index_2.index(load)]

    delays, turning = [], {}
    for timing in model.timing:
        group = timing.group
        if group.timing_type == "combinational":
            delays.append(views.PathDelay(group.related_pin, group.pin, group.timing_sense,
                                          at(timing.cell_rise), at(timing.cell_fall)))
        else:
            turning.setdefault((group.related_pin, group.pin), {})[group.timing_type] = timing
    # A three-state pin whose side states give only one edge has no table for
    # the other, and Verilog has no path of fewer edges, so it gets no path.
    for (related, pin), found in turning.items():
        enable, disable = found.get("three_state_enable"), found.get("three_state_disable")
        if enable is None or disable is None:
            raise ErsaError(f"{model.cell.name}: {related} to {pin} has an enable or a disable group, not both")
        edges = (enable.cell_rise, enable.cell_fall, disable.cell_rise, disable.cell_fall)
        if any(table is None for table in edges):
            continue
        delays.append(views.PathDelay(related, pin, enable.group.timing_sense, at(enable.cell_rise),
                                      at(enable.cell_fall), (at(disable.cell_rise), at(disable.cell_fall))))
    reference = f"input transition {slew:g} ns and load {load:g} pF"
    return delays, reference


def conditions_of(outcome: Outcome, name: str):
    for task in outcome.tasks:
        if task.cell.name == name:
            return task.conditions
    raise ErsaError(f"no conditions for {name}")
