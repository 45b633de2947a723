# ---------------------------------------------------------------------------
# sensitivity.py : perturbed tables and equation (4)
# ---------------------------------------------------------------------------
"""Sigma by sensitivity, architecture section 9.

For each timing group in scope the slowest side state at each sigma point
is simulated with one parameter moved by plus and by minus one standard
deviation: each global parameter of the kit's process statistics that the
cell's devices read, through a rendered parameter file, and each device's
threshold, through `alter` of its delvto.  Half the difference of the two
runs is the entry's sensitivity in ns per standard deviation.  With
independent Gaussian parameters, equation (4) of Forzan and Pandini gives
sigma as the root sum of squares of the sensitivities, summed apart for
global parameters and for mismatch.

Global parameters move around the block that the renderer draws around,
the tt section at the corner's voltage and temperature, and mismatch
around the corner's own nominal block.  Where the two blocks differ, each
side state gets a second unperturbed deck on the tt block, the centre of
the global part's quadratic check.

The sigma points start as a few values of each base axis, spread from its
first to its last.  The LVF tables carry them as their own index, and a
timer reads them bilinearly, so the model's sigma is also simulated at a
check point, the centre of each cell of the sigma grid, and compared with
that reading.  A cell whose check misses is split at its centre in both
axes, and the new points are simulated, as the nominal grid is refined.
"""

from __future__ import annotations

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import tables, variation
from .data import ErsaError, Sensitivity, Table
from .decks import Arc, copy_names, disable_jobs, enable_jobs, table_jobs, with_control
from .simulation import DeckError, Job, run_decks
from .tables import Box, Point, Task, bound_ns, interpolate, interval, midpoint, point_results

SIGMA_AXIS_POINTS = 4      # values of each base axis that carry sigma first
LINEAR_PCT        = 10.0   # linearity bound, half of specification A5
LINEAR_NS         = 0.00025
CHECK_PCT         = 20.0   # table between its points against the model, specification A5
CHECK_NS          = 0.0005
SIGMA_ROUNDS      = 4      # rounds that may insert sigma points
MAX_SIGMA_POINTS  = 24     # a sigma axis that would grow past this leaves the group's sigma out
BETWEEN_MISS      = "sigma between the sigma points misses the A5 bound"
SCOPE_ALL         = "all"
SCOPE_NONE        = "none"


# ---------------------------------------------------------------------------
# Scope
# ---------------------------------------------------------------------------

@dataclass
class ScopeEntry:
    cell:    str
    related: str
    pin:     str
    timing:  str
    line:    int


def read_scope(path: Path) -> list[ScopeEntry]:
    """Groups whose sigma a run computes: `CELL RELATED_PIN PIN TIMING_TYPE` a line."""
    path = Path(path)
    if not path.is_file():
        raise ErsaError(f"sigma scope file {path} not found")
    entries = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 4:
            raise ErsaError(f"{path}:{number}: expected 'CELL RELATED_PIN PIN TIMING_TYPE', got {line.strip()!r}")
        entries.append(ScopeEntry(*words, number))
    if not entries:
        raise ErsaError(f"{path}: no group listed")
    return entries


def in_scope(tasks: list[Task], scope: str | Path, where: str = "") -> list[Task]:
    """The tasks that SCOPE names: every one, none, or those of a scope file.

    A file entry that matches no group of the run fails, so that a scope
    cannot shrink to nothing unnoticed.
    """
    if scope == SCOPE_ALL:
        return list(tasks)
    if scope == SCOPE_NONE:
        return []
    chosen = []
    for entry in read_scope(Path(scope)):
        found = [task for task in tasks
                 if (task.cell.name, task.group.related_pin, task.group.pin, task.group.timing_type)
                 == (entry.cell, entry.related, entry.pin, entry.timing)]
        if not found:
            raise ErsaError(f"{scope}:{entry.line}: no group {entry.related}->{entry.pin} {entry.timing} "
                            f"of {entry.cell} in this run{where}")
        chosen += [task for task in found if task not in chosen]
    return chosen


# ---------------------------------------------------------------------------
# Points and side states
# ---------------------------------------------------------------------------

def spread(axis: list[float], count: int = SIGMA_AXIS_POINTS) -> list[float]:
    """COUNT values of AXIS from its first to its last, evenly by position."""
    if not axis:
        raise ErsaError("an empty axis has no sigma points")
    if len(axis) <= count:
        return list(axis)
    picked = [axis[round(step * (len(axis) - 1) / (count - 1))] for step in range(count)]
    return list(dict.fromkeys(picked))


def sigma_axes(task: Task) -> tuple[list[float], list[float]]:
    """The first sigma points of a group, spread over its base axes.

    Refinement only adds points, so these stay on the written sigma axes,
    and the Monte Carlo comparison takes its compared points from them.
    """
    slews = spread(task.conditions.slew_axis)
    loads = spread(task.conditions.load_axis)
    missing = [value for value in slews if value not in task.slews] + \
              [value for value in loads if value not in task.loads]
    if missing:
        raise ErsaError(f"{task.name}: sigma points {missing} are not on the group's grid")
    return slews, loads


def slowest_states(task: Task, points: list[Point]) -> dict[str, dict[Point, list[str]]]:
    """For each kept side state, the points and kinds at which it is the slowest.

    A group without `when` holds the slowest state at every point, so that
    state's sigma is the group's.  Ties go to the first state in the
    group's order.
    """
    chosen: dict[str, dict[Point, list[str]]] = {}
    for point in points:
        for kind in task.kinds:
            best, value = None, -math.inf
            for state in task.states():
                if kind not in task.state_kinds(state):
                    continue
                measured = task.measured.get(state.when, {}).get(point)
                if measured is None or kind not in measured:
                    raise ErsaError(f"{task.name}: {kind} at {point} not measured in side state "
                                    f"{state.when or '1'}")
                if measured[kind] > value:
                    best, value = state.when, measured[kind]
            if best is None:
                raise ErsaError(f"{task.name}: no side state gives {kind}")
            chosen.setdefault(best, {}).setdefault(point, []).append(kind)
    return chosen


# ---------------------------------------------------------------------------
# Perturbed decks
# ---------------------------------------------------------------------------

@dataclass
class Variant:
    kind:  str          # "nominal", "global" or "mismatch"
    name:  str          # kit parameter or device name, "" for an unperturbed run
    sign:  int          # +1 or -1, 0 for an unperturbed run

    @property
    def label(self) -> str:
        if self.kind == "nominal":
            return "nominal"
        if self.sign == 0:
            return f"{self.kind} centre"
        return f"{self.name}{'+' if self.sign > 0 else '-'}"


NOMINAL_RUN   = ("nominal", "")
GLOBAL_CENTRE = ("global", "")      # unperturbed run on the block of the global draws


def perturbed_jobs(task: Task, arc: Arc, points: list[Point], variant: Variant, block: Path,
                   shift: float | None, label: str = "sigma") -> list[Job]:
    """Decks of ARC at POINTS under one VARIANT, of kind LABEL.

    They keep the nominal decks' settling and step bounds, so the two
    signs of a parameter differ in that parameter alone.
    """
    if task.disable:
        jobs = disable_jobs(task.cell, arc, task.conditions, points, block, task.netlist, kind=label)
    else:
        make = enable_jobs if arc.timing == "three_state_enable" else table_jobs
        jobs = make(task.cell, arc, task.conditions, points, block, task.netlist,
                    settle_ns=task.settle_ns, step_ps=task.step_ps, kind=label)
    perturbed = []
    for job in jobs:
        job.name = f"{job.name} {variant.label}"
        job.meta["group"] = task.name
        if variant.kind == "mismatch":
            copies = {name: {variant.name: shift} for name in copy_names(job.meta)}
            text, names = variation.alter_control(copies, task.cell)
            job = with_control(job, text, names)
            job.meta["shifts"] = copies
        perturbed.append(job)
    return perturbed


def variants(statistics: list, sigmas: dict[str, float], centred: bool = False) -> list[Variant]:
    """The unperturbed run, then each parameter at plus and minus one sigma.

    With CENTRED the global parameters get an unperturbed run of their own,
    on the block that they move around.
    """
    found = [Variant(*NOMINAL_RUN, 0)]
    if centred:
        found.append(Variant(*GLOBAL_CENTRE, 0))
    for statistic in statistics:
        found += [Variant("global", statistic.name, sign) for sign in (1, -1)]
    for device in sigmas:
        found += [Variant("mismatch", device, sign) for sign in (1, -1)]
    return found


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

@dataclass
class SigmaGrid:
    """The sigma points of one group as refinement grows them, and its check points."""
    statistics: list
    sigmas:     dict[str, float]
    models:     list[str]
    centre:     tuple[str, str]             # unperturbed run of the global part's quadratic check
    slews:      list[float]
    loads:      list[float]
    checks:     list[Point] = field(default_factory=list)
    confirmed:  list[Box] = field(default_factory=list)
    done:       set = field(default_factory=set)          # points whose perturbed runs are made
    rounds:     list[dict] = field(default_factory=list)
    converged:  bool = False

    def points(self) -> list[Point]:
        return [(slew, load) for slew in self.slews for load in self.loads]

    def cells(self) -> list[Box]:
        return [(s0, s1, c0, c1) for s0, s1 in zip(self.slews, self.slews[1:])
                for c0, c1 in zip(self.loads, self.loads[1:])]

    def open_cells(self) -> list[Box]:
        """Cells that no confirmed cell holds and that hold no check point."""
        return [box for box in self.cells() if not any(tables.inside(box, outer) for outer in self.confirmed)
                and not any(strictly_inside(point, box) for point in self.checks)]


def strictly_inside(point: Point, box: Box) -> bool:
    return box[0] < point[0] < box[1] and box[2] < point[1] < box[3]


def closed_inside(point: Point, box: Box) -> bool:
    return box[0] <= point[0] <= box[1] and box[2] <= point[1] <= box[3]


def characterise(tasks: list[Task], build: str, process: str, screen=None) -> None:
    """Sigma tables and sensitivities of every task, refined between their points.

    Each task gets `sigma`, `global_sigma`, `sensitivities` and
    `sigma_checks`.  The first sigma points are simulated first, and
    SCREEN, when given, is called with the groups whose linear model holds
    there, so that the playback can leave groups out before their grids
    grow.  A round then simulates the new sigma points and the centre of
    every cell that holds no check point and lies in no confirmed cell.
    At every check point so far the model's sigma, global and mismatch
    apart, is compared with the bilinear reading of the tables, within the
    A5 bound.  A cell whose checks all hold is confirmed, and a cell
    holding a check that misses is split at its centre in both axes.  The
    last round only confirms.  A deck that fails, a linear model that does
    not hold, or a check that still misses leaves the group's sigma out
    with the reason in `sigma_failed`; the nominal tables stand and the
    sensitivities stay on the task for the saved model.
    """
    build_path = Path(build)
    grids: dict[int, SigmaGrid] = {}
    for task in tasks:
        if task.failed or task.sigma_failed:
            continue
        try:
            models = sorted({device.model for device in task.cell.devices})
            statistics = variation.global_statistics(process, models)
            sigmas = variation.mismatch_sigmas(task.cell, process)
            slews, loads = sigma_axes(task)
            centred = variation.render_global(process, models, build_path / "models", {}) != task.block
        except ErsaError as error:
            task.sigma_failed = str(error)
            continue
        grids[id(task)] = SigmaGrid(statistics, sigmas, models, GLOBAL_CENTRE if centred else NOMINAL_RUN,
                                    slews, loads)
    measured: dict[int, dict] = {}

    # First sigma points
    ready = [task for task in tasks if id(task) in grids]
    perturb({id(task): (grids[id(task)].points(), []) for task in ready}, ready, grids, measured, build_path,
            process, "sigma", "")
    for task in ready:
        if not task.sigma_failed:
            grid = grids[id(task)]
            try:
                combine(task, grid.statistics, grid.sigmas, grid.slews, grid.loads,
                        slowest_states(task, grid.points()), measured.get(id(task), {}), grid.centre)
            except ErsaError as error:
                task.sigma_failed = str(error)
    if screen is not None:
        screen([task for task in ready if not task.sigma_failed])

    # Refinement between the sigma points
    for round_number in range(1, SIGMA_ROUNDS + 2):
        open_tasks = [task for task in ready if not task.sigma_failed and not grids[id(task)].converged]
        if not open_tasks:
            break
        last = round_number > SIGMA_ROUNDS
        wanted = {}
        for task in open_tasks:
            grid = grids[id(task)]
            centres = [tables.centre(box) for box in grid.open_cells()]
            grid.checks += centres
            wanted[id(task)] = ([point for point in grid.points() if point not in grid.done], centres)
        nominal_runs([(task, wanted[id(task)][0] + wanted[id(task)][1]) for task in open_tasks], build,
                     f"sigma-points{round_number}")
        perturb(wanted, open_tasks, grids, measured, build_path, process, f"sigma{round_number}",
                f"check{round_number}")
        for task in open_tasks:
            if not task.sigma_failed:
                refine_round(task, grids[id(task)], measured.get(id(task), {}), round_number, last)


def perturb(wanted: dict[int, tuple[list[Point], list[Point]]], tasks: list[Task], grids: dict[int, SigmaGrid],
            measured: dict[int, dict], build: Path, process: str, grid_label: str, check_label: str) -> None:
    """Perturbed decks of each task's new sigma points and check points, apart, in one pool."""
    jobs, owners = [], []
    for task in tasks:
        if task.sigma_failed:
            continue
        grid = grids[id(task)]
        points, centres = wanted[id(task)]
        for chosen, label in ((points, grid_label), (centres, check_label)):
            if not chosen:
                continue
            try:
                found = variant_jobs(task, grid, slowest_states(task, chosen), build, process, label)
            except ErsaError as error:
                task.sigma_failed = str(error)
                break
            jobs += [job for job, _ in found]
            owners += [(task, owner) for _, owner in found]
        grid.done.update(points + centres)
    print(f"sigma: {len(jobs)} perturbed deck(s) of kind {grid_label}" + (f" and {check_label}" if check_label else "")
          + f" for {len(tasks)} group(s)", file=sys.stderr, flush=True)
    results = run_decks(jobs, str(build), label="sigma ", keep_going=True)
    store_runs(jobs, results, owners, measured)


def refine_round(task: Task, grid: SigmaGrid, measured: dict, round_number: int, last: bool) -> None:
    """Tables and checks of one round, then the cells confirmed and the points inserted."""
    try:
        combine(task, grid.statistics, grid.sigmas, grid.slews, grid.loads, slowest_states(task, grid.points()),
                measured, grid.centre)
        checked = check(task, grid, measured)
    except ErsaError as error:
        task.sigma_failed = str(error)
        return
    missed = [result for result in checked if result.share > 1.0]
    missed_points = {result.point for result in missed}

    # A confirmed cell that now holds a miss, after a line was inserted through it, is open again
    grid.confirmed = [box for box in grid.confirmed if not any(closed_inside(point, box) for point in missed_points)]
    for box in grid.cells():
        inner = [point for point in grid.checks if strictly_inside(point, box)]
        if inner and not missed_points.intersection(inner) and box not in grid.confirmed:
            grid.confirmed.append(box)

    # A miss on a grid line reads along that line only, so only the other axis is split there
    add_slews, add_loads = set(), set()
    if not last:
        for point in sorted(missed_points):
            i, j = interval(grid.slews, point[0]), interval(grid.loads, point[1])
            if point[0] not in grid.slews:
                add_slews.add(midpoint(grid.slews[i], grid.slews[i + 1]))
            if point[1] not in grid.loads:
                add_loads.add(midpoint(grid.loads[j], grid.loads[j + 1]))
    grid.rounds.append({"round": round_number, "slews": len(grid.slews), "loads": len(grid.loads),
                        "checks": len(grid.checks), "missed": len(missed_points),
                        "insert_slews": sorted(add_slews), "insert_loads": sorted(add_loads)})
    worst = max(checked, key=lambda result: result.share)
    task.variation["between"] = {"share": round(worst.share, 4), "where": worst.text(),
                                 "checks": len(grid.checks), "rounds": grid.rounds}
    print(f"sigma round {round_number}: {task.name}: {len(grid.slews)} x {len(grid.loads)} points, "
          f"{len(missed_points)} of {len(grid.checks)} check points miss, worst {worst.share:.2f} of the bound",
          file=sys.stderr, flush=True)

    if not missed:
        grid.converged = True
    elif last:
        task.sigma_failed = (f"{BETWEEN_MISS} after {SIGMA_ROUNDS} rounds at {len(missed_points)} check "
                             f"point(s), worst {worst.text()}")
    else:
        slews, loads = sorted(set(grid.slews) | add_slews), sorted(set(grid.loads) | add_loads)
        if max(len(slews), len(loads)) > MAX_SIGMA_POINTS:
            task.sigma_failed = (f"{BETWEEN_MISS}, and splitting its cells would grow a sigma axis past "
                                 f"{MAX_SIGMA_POINTS} points; worst {worst.text()}")
            return
        grid.slews, grid.loads = slews, loads


def nominal_runs(tasks: list[tuple[Task, list[Point]]], build: str, label: str) -> None:
    """Nominal runs at new points, so that each point's slowest side state is known.

    A failed deck there leaves the group's sigma out, not its nominal tables.
    """
    before = {id(task): (task.failed, task.unsettled) for task, _ in tasks}
    tables.measure([(task, points) for task, points in tasks if points and not task.sigma_failed], build, label)
    for task, _ in tasks:
        failed, unsettled = before[id(task)]
        if task.failed != failed:
            task.sigma_failed = f"nominal run at a sigma or check point failed: {task.failed}"
            task.failed, task.unsettled = failed, unsettled


def variant_jobs(task: Task, grid: SigmaGrid, states: dict[str, dict[Point, list[str]]], build: Path,
                 process: str, label: str) -> list[tuple[Job, tuple[str, Variant]]]:
    """Every perturbed deck of the side states at their chosen points, with its state and variant."""
    arcs = {arc.state.when: arc for arc in task.arcs()}
    by_name = {statistic.name: statistic for statistic in grid.statistics}
    found = []
    for when, chosen in states.items():
        for variant in variants(grid.statistics, grid.sigmas, grid.centre == GLOBAL_CENTRE):
            if variant.kind == "global":
                values = {variant.name: by_name[variant.name].value(variant.sign)} if variant.sign else {}
                block = variation.render_global(process, grid.models, build / "models", values)
                shift = None
            elif variant.kind == "mismatch":
                block, shift = task.block, variant.sign * grid.sigmas[variant.name]
            else:
                block, shift = task.block, None
            for job in perturbed_jobs(task, arcs[when], list(chosen), variant, block, shift, label):
                found.append((job, (when, variant)))
    return found


def store_runs(jobs: list[Job], results: list, owners: list, measured: dict[int, dict]) -> None:
    """File each deck's entries by task, side state, variant, sign and point; a failure leaves the sigma out."""
    for job, values, (task, (when, variant)) in zip(jobs, results, owners):
        if task.sigma_failed:
            continue
        try:
            if isinstance(values, Exception):
                raise values
            if "shifts" in job.meta:
                variation.check_shifts(values, job.meta["shifts"])
            entries = point_results(job, values, task.conditions)
        except DeckError as error:
            task.sigma_failed = str(error)
            continue
        except ErsaError as error:
            task.sigma_failed = f"{job.name}: {error}"
            continue
        store = measured.setdefault(id(task), {}).setdefault(when, {})
        for point, entry in entries.items():
            store.setdefault((variant.kind, variant.name), {}).setdefault(variant.sign, {})[point] = entry


# ---------------------------------------------------------------------------
# Check between the sigma points
# ---------------------------------------------------------------------------

@dataclass
class CheckResult:
    """The model's sigma at one check point against the bilinear reading of the table, in ns."""
    part:    str          # global or mismatch
    record:  Sensitivity
    model:   float
    reading: float

    @property
    def point(self) -> Point:
        return self.record.slew, self.record.load

    @property
    def share(self) -> float:
        return check_share(self.reading, self.model)

    def text(self) -> str:
        return (f"{self.part} sigma of {self.record.kind} at {self.record.slew:g} ns, {self.record.load * 1000:.4g} fF "
                f"reads {self.reading * 1000:.3f} ps between the sigma points against {self.model * 1000:.3f} ps "
                f"by the model, {self.share:.2f} of the bound")


def check_share(reading: float, model: float) -> float:
    """|reading - model| as a share of the A5 bound, taken on the model's sigma."""
    for value in (reading, model):
        if not math.isfinite(value) or value < 0:
            raise ErsaError(f"sigma {value!r} is not a finite number of 0 or more")
    return abs(reading - model) / bound_ns(model, CHECK_PCT, CHECK_NS)


def check(task: Task, grid: SigmaGrid, measured: dict) -> list[CheckResult]:
    """The model's sigma at every check point of GRID against the task's tables; sets `sigma_checks`."""
    records = []
    for when, chosen in slowest_states(task, grid.checks).items():
        runs = measured.get(when, {})
        for point, kinds in chosen.items():
            for kind in kinds:
                record = Sensitivity(kind, point[0], point[1], when, task.measured[when][point][kind])
                for part, names, slopes in (("global", [statistic.name for statistic in grid.statistics],
                                             record.global_),
                                            ("mismatch", list(grid.sigmas), record.mismatch)):
                    for name in names:
                        slopes[name] = half_difference(runs, (part, name), point, kind)
                records.append(record)
    task.sigma_checks = sorted(records, key=lambda record: (record.kind, record.slew, record.load))
    results = []
    for record in task.sigma_checks:
        for part, found, slopes in (("mismatch", task.sigma, record.mismatch),
                                    ("global", task.global_sigma, record.global_)):
            table = found[record.kind]
            reading = interpolate(table.index_1, table.index_2, table.values, record.slew, record.load)
            results.append(CheckResult(part, record, root_sum(slopes), reading))
    if not results:
        raise ErsaError("no check point between the sigma points")
    return results


def combine(task: Task, statistics: list, sigmas: dict[str, float], slews: list[float], loads: list[float],
            states: dict[str, dict[Point, list[str]]], measured: dict,
            global_centre: tuple[str, str] = NOMINAL_RUN) -> None:
    """Sensitivities and the two sigma tables of each kind, from the perturbed entries.

    GLOBAL_CENTRE names the unperturbed run of the global part's quadratic
    check; mismatch takes the nominal run.  The linearity check fails only
    after every sensitivity and table is stored, so that the saved model
    keeps the group.
    """
    entries: dict[tuple[str, Point], Sensitivity] = {}
    worst: tuple[float, str] = (0.0, "")
    for when, chosen in states.items():
        runs = measured.get(when, {})
        for point, kinds in chosen.items():
            for kind in kinds:
                record = Sensitivity(kind, point[0], point[1], when,
                                     task.measured[when][point][kind])
                for part, names, slopes, centre in (
                        ("global", [statistic.name for statistic in statistics], record.global_,
                         unperturbed(runs, point, kind, global_centre)),
                        ("mismatch", list(sigmas), record.mismatch, unperturbed(runs, point, kind))):
                    quadratics = {}
                    for name in names:
                        slopes[name] = half_difference(runs, (part, name), point, kind)
                        quadratics[name] = quadratic_term(runs, (part, name), point, kind, centre)
                    share = linearity_share(slopes, quadratics)
                    if share > worst[0]:
                        worst = (share, linearity_place(part, kind, point, slopes, quadratics, centre))
                entries[(kind, point)] = record

    task.sensitivities = [entries[key] for key in sorted(entries, key=lambda key: (key[0], key[1]))]
    task.variation = {
        "global": {statistic.name: {"distribution": statistic.distribution, "std": statistic.std,
                                    "percent": statistic.percent, "nominal": statistic.nominal,
                                    "sigma": statistic.sigma, "source": statistic.source}
                   for statistic in statistics},
        "mismatch_v": dict(sigmas),
        "linearity": {"share": round(worst[0], 4), "where": worst[1]}}
    for kind in task.kinds:
        rows_mismatch, rows_global = [], []
        for slew in slews:
            rows_mismatch.append([root_sum(entries[(kind, (slew, load))].mismatch) for load in loads])
            rows_global.append([root_sum(entries[(kind, (slew, load))].global_) for load in loads])
        task.sigma[kind] = Table(list(slews), list(loads), rows_mismatch)
        task.global_sigma[kind] = Table(list(slews), list(loads), rows_global)
    if worst[0] > 1.0:
        raise ErsaError(f"the linear model does not hold: {worst[1]}, {worst[0]:.2f} times the bound")


def half_difference(runs: dict, key: tuple[str, str], point: Point, kind: str) -> float:
    """Central difference over plus and minus one sigma, halved: ns per standard deviation."""
    signs = runs.get(key)
    if not signs or 1 not in signs or -1 not in signs:
        raise ErsaError(f"{key[1]}: perturbed runs missing at {point}")
    plus, minus = signs[1].get(point), signs[-1].get(point)
    if plus is None or minus is None or kind not in plus or kind not in minus:
        raise ErsaError(f"{key[1]}: {kind} missing from a perturbed run at {point}")
    return (plus[kind] - minus[kind]) / 2.0


def unperturbed(runs: dict, point: Point, kind: str, key: tuple[str, str] = NOMINAL_RUN) -> float:
    found = runs.get(key, {}).get(0, {}).get(point)
    if found is None or kind not in found:
        label = "unperturbed run" if key == NOMINAL_RUN else f"unperturbed {key[0]} centre run"
        raise ErsaError(f"{label} missing at {point}")
    return found[kind]


def quadratic_term(runs: dict, key: tuple[str, str], point: Point, kind: str, centre: float) -> float:
    """c of f(z) = f0 + s z + c z^2 through the runs at minus one, zero and plus one sigma."""
    signs = runs[key]
    return (signs[1][point][kind] + signs[-1][point][kind] - 2.0 * centre) / 2.0


def linearity_share(slopes: dict[str, float], quadratics: dict[str, float]) -> float:
    """How far the linear sigma falls short of the quadratic fit's, as a share of the bound.

    For a Gaussian z, s z + c z^2 has the variance s^2 + 2 c^2, so the
    three runs of each parameter predict the sigma that the linear model
    leaves out.  The bound is half that of specification A5, the larger of
    10 % and 0.25 ps, so that the linearisation takes at most half of the
    tolerance against Monte Carlo.  Both signs moving an entry the same
    way, as a threshold measurement that jumps does, shows here.
    """
    linear = math.sqrt(sum(value * value for value in slopes.values()))
    full = math.sqrt(sum(slopes[name] ** 2 + 2.0 * quadratics[name] ** 2 for name in slopes))
    return (full - linear) / max(LINEAR_PCT / 100.0 * full, LINEAR_NS)


def linearity_place(part: str, kind: str, point: Point, slopes: dict, quadratics: dict, centre: float) -> str:
    name = max(quadratics, key=lambda key: abs(quadratics[key]), default="")
    linear = math.sqrt(sum(value * value for value in slopes.values()))
    full = math.sqrt(sum(slopes[key] ** 2 + 2.0 * quadratics[key] ** 2 for key in slopes))
    return (f"{part} sigma of {kind} at {point[0]:g} ns, {point[1]:g} pF is {linear * 1000:.2f} ps linear and "
            f"{full * 1000:.2f} ps with the quadratic terms ({centre * 1000:.2f} ps unperturbed; largest term "
            f"{name}, {quadratics.get(name, 0.0) * 1000:+.2f} ps)")


def root_sum(sensitivities: dict[str, float]) -> float:
    """Equation (4) with independent unit-sigma parameters: the root sum of squares."""
    return math.sqrt(sum(value * value for value in sensitivities.values()))
