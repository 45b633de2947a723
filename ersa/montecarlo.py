# ---------------------------------------------------------------------------
# montecarlo.py : per-sample decks and sigma against sensitivity
# ---------------------------------------------------------------------------
"""Sigma by Monte Carlo, architecture section 10, and specification A5.

A run draws SAMPLES samples with a fixed seed.  One deck is one sample and
carries every measurement of it: every group in the run's scope at its
slowest side state, at every point in scope, each group's copies a part
of the shared deck (decks.shared_deck).  Runs are global only (the
sample's drawn values rendered into the parameter files), mismatch only
(the nominal block and each device's threshold shift by `alter`) or
combined (both).  The global draws are rendered around tt at every
corner (variation.GLOBAL_SECTION); the nominal block and the mismatch
sigma are the corner's own.

Draws.  A global parameter's draw of a sample comes from a generator of
the run seed, the die, the sample and the parameter's name, so that one
draw is shared by every cell of the sample and adding a cell to the scope
leaves the other parameters' draws as they were.  A device's mismatch
draw comes from the generator of the run seed, its cell and the sample,
as in the playback and rendering checks, and every copy of the cell in the
deck takes the same draws.

A sample whose deck or measurement fails fails the whole run and is
listed.  It is never dropped, since the samples that fail are likely the
slow tail, and dropping them would bias sigma low.

A5.  For each class of arcs (one timing_type and one table kind, which
names the edge), at the compared points and at the points that a between
file lists off the sigma points, the sensitivity sigma of each
group in scope is set against the sample standard deviation of the
Monte Carlo run, global and mismatch apart, within BOUND_PCT or BOUND_NS,
whichever is larger.  Off the sigma points the sensitivity sigma is the
bilinear reading of the table, as a timer reads it.  The run applies it to the sigma that it is about
to write, and leaves out of the library every group of a class that
misses.  `ersa montecarlo` applies it to what was written: the mismatch
sigma from the Liberty's LVF tables, the global sigma from the CSV beside
it, and a group that the library left out from the sensitivities saved
for it.
"""

from __future__ import annotations

import math
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import histograms, modelblock, moments, simulation, variation
from .data import Cell, Conditions, ErsaError, Table
from .decks import (Arc, Part, disable_parts, edge_parts, enable_parts, shared_deck, table_parts, unprefixed,
                    with_control)
from .outputs import read_document, show_report
from .sensitivity import (BETWEEN_MISS, CHECK_NS, CHECK_PCT, check_share, nominal_runs, root_sum, sigma_axes,
                          slowest_states)
from .simulation import DeckError, Job, run_decks
from .tables import SETTLE_FLOOR_NS, Point, Task, interpolate, point_results

SAMPLES     = 200            # a run, specification A5
MIN_SAMPLES = 50             # specification M8
MAX_SAMPLES = 200
SEED        = 11             # run seed of the runs that CI and `make` make
RUNS        = ("global", "mismatch", "combined")
COMPARED    = ((0, 2), (1, 3), (2, 1), (3, 0))     # positions on the 4 x 4 sigma axes
STEP_PS     = 2.0            # every part of a sample deck
MAX_COPIES  = 200            # cell copies in one sample deck, architecture section 14
SETTLE_TRANSITIONS = 1.5     # settling after a single timed edge, in output transitions
DIE         = "die"          # generator name of the draws that every cell of a sample shares
KIND        = "montecarlo"

BOUND_PCT   = 20.0           # specification A5
BOUND_NS    = 0.0005

SENSITIVITY = "sensitivity"
MONTECARLO  = "montecarlo"
METHODS     = (SENSITIVITY, MONTECARLO)


# ---------------------------------------------------------------------------
# Scope
# ---------------------------------------------------------------------------

def compared_points(task: Task) -> list[Point]:
    """The compared points of a group: four sigma points that differ in both slew and load.

    Every slew and every load of the 4 x 4 sigma points appears once, the
    slowest slew at the lightest load among them.  No point's mirror
    across the diagonal is in the set, so that a table written transposed
    reads other points' values at all four.
    """
    slews, loads = sigma_axes(task)
    size = max(max(position) for position in COMPARED) + 1
    if len(slews) < size or len(loads) < size:
        raise ErsaError(f"{task.name}: {len(slews)} x {len(loads)} sigma points, the compared points need "
                        f"{size} x {size}")
    return [(slews[row], loads[column]) for row, column in COMPARED]


def all_sigma_points(task: Task) -> list[Point]:
    slews, loads = sigma_axes(task)
    return [(slew, load) for slew in slews for load in loads]


@dataclass
class BetweenRow:
    """A point off the sigma points of one group, at which A5 is judged too."""
    cell:    str
    related: str
    pin:     str
    timing:  str
    slew:    float         # ns
    load:    float         # pF
    line:    int

    @property
    def point(self) -> Point:
        return self.slew, self.load

    def names(self, task: Task) -> bool:
        return (task.cell.name, task.group.related_pin, task.group.pin, task.group.timing_type) == \
            (self.cell, self.related, self.pin, self.timing)


def read_between(path: Path) -> list[BetweenRow]:
    """Points between the sigma points: `CELL RELATED_PIN PIN TIMING_TYPE SLEW_NS LOAD_PF` a line."""
    path = Path(path)
    if not path.is_file():
        raise ErsaError(f"between file {path} not found")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        try:
            if len(words) != 6:
                raise ValueError
            slew, load = float(words[4]), float(words[5])
        except ValueError:
            raise ErsaError(f"{path}:{number}: expected 'CELL RELATED_PIN PIN TIMING_TYPE SLEW_NS LOAD_PF', "
                            f"got {line.strip()!r}") from None
        if not (math.isfinite(slew) and math.isfinite(load) and slew > 0 and load > 0):
            raise ErsaError(f"{path}:{number}: slew {words[4]} ns and load {words[5]} pF must be positive numbers")
        rows.append(BetweenRow(*words[:4], slew, load, number))
    if not rows:
        raise ErsaError(f"{path}: no point listed")
    return rows


def between_points(tasks: list[Task], rows: list[BetweenRow], where: str = "") -> dict[int, list[Point]]:
    """The listed points of each task, by id; a row that names no group of TASKS fails."""
    found: dict[int, list[Point]] = {}
    for row in rows:
        named = [task for task in tasks if row.names(task)]
        if not named:
            raise ErsaError(f"{where}:{row.line}: no group {row.related}->{row.pin} {row.timing} of {row.cell} "
                            f"in the Monte Carlo scope")
        for task in named:
            slews, loads = sigma_axes(task)
            if not (slews[0] <= row.slew <= slews[-1] and loads[0] <= row.load <= loads[-1]):
                raise ErsaError(f"{where}:{row.line}: {row.slew:g} ns, {row.load:g} pF lies outside the sigma "
                                f"points of {task.name}")
            found.setdefault(id(task), []).append(row.point)
    return found


def check_samples(samples: int) -> None:
    if isinstance(samples, bool) or not isinstance(samples, int) or not MIN_SAMPLES <= samples <= MAX_SAMPLES:
        raise ErsaError(f"{samples!r} samples: a Monte Carlo run takes {MIN_SAMPLES} to {MAX_SAMPLES}")


def check_run(method: str, samples: int, seed: int) -> None:
    """Refuse a run's Monte Carlo settings before any work is done.

    The sensitivity sigma is written only once it has passed A5, which
    compares with SAMPLES samples, so another count is for --sigma
    montecarlo alone.
    """
    if method not in METHODS:
        raise ErsaError(f"unknown sigma method '{method}' (known: {', '.join(METHODS)})")
    check_samples(samples)
    if method == SENSITIVITY and samples != SAMPLES:
        raise ErsaError(f"{samples} samples: the sensitivity sigma is checked against {SAMPLES} (specification "
                        f"A5); another count needs --sigma {MONTECARLO}")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise ErsaError(f"seed {seed!r} is not a whole number of 0 or more")


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------

@dataclass
class Member:
    """One side state of one group in a sample deck: its parts and the kinds that it gives."""
    task:  Task
    when:  str
    kinds: dict[Point, list[str]]
    parts: list[Part]


@dataclass
class Plan:
    members:    list[Member]
    cells:      dict[str, Cell]
    models:     list[str]
    statistics: list
    sigmas:     dict[str, dict[str, float]]      # cell -> device -> V
    conditions: Conditions
    nominal:    Path
    process:    str
    folder:     Path
    label:      str = ""                        # names the plan's decks where a run has several plans

    @property
    def parts(self) -> list[Part]:
        return [part for member in self.members for part in member.parts]


def member_parts(task: Task, arc: Arc, points: list[Point], prefix: str, step_ps: float = STEP_PS,
                 two_edge: bool = False) -> list[Part]:
    """The parts of one side state, one a point at STEP_PS, labelled PREFIXp0a0 onwards.

    Each point gets its own schedule, so that the deck ends when its
    slowest point has settled rather than after the longest ramp plus the
    longest settling of any point.  An enable part ends at its timed edge,
    and a combinational point takes two parts of one edge each, so that no
    copy waits for its output to settle before a second edge.  A deck
    costs its copies times its transient, and halving the longest
    transient saves more than the extra copies cost.  The points of a
    disable side state stay in one part, which ends within 4 ns, so that
    they share its one driven reference copy.

    A single edge needs its output within 10 % of the rail only at t2,
    not settled for a second edge, so these parts settle for
    SETTLE_TRANSITIONS output transitions where the table decks take
    three.  The part's own check of that level still fails a sample that
    has not got there.

    With TWO_EDGE a combinational point is one copy of both edges, as in
    the table decks, settling for the tables' three output transitions.
    ngspice spends about 20 ms setting up each copy of a NAND3, which is
    most of the cost of a short deck, so halving the copies pays more
    than the longer transient costs there.
    """
    step = lambda point: step_ps
    settle = lambda chunk: max(SETTLE_FLOOR_NS, SETTLE_TRANSITIONS * max(map(task.transition_estimate, chunk)))
    if task.disable:
        return disable_parts(task.cell, arc, task.conditions, points, task.netlist, step_ps=step_ps,
                             prefix=f"{prefix}a")
    parts = []
    for number, point in enumerate(points):
        label = f"{prefix}p{number}a"
        if task.group.timing_type == "three_state_enable":
            found = enable_parts(task.cell, arc, task.conditions, [point], task.netlist,
                                 settle_ns=settle, step_ps=step, prefix=label, timed_edge_only=True)
        elif two_edge:
            found = table_parts(task.cell, arc, task.conditions, [point], task.netlist, settle_ns=task.settle_ns,
                                step_ps=step, prefix=label)
        else:
            found = [part for number, edge in enumerate(("first", "second"))
                     for part in edge_parts(task.cell, arc, task.conditions, [point], task.netlist, edge,
                                            settle_ns=settle, step_ps=step, prefix=f"{label}e{number}a")]
        parts += found
    return parts


def make_plan(tasks: list[Task], points_of, process: str, build: str, step_ps: float = STEP_PS,
              label: str = "", two_edge: bool = False) -> Plan:
    """Every member of a sample deck, with the cells' statistics, sigmas and nominal block.

    POINTS_OF gives each task its points in scope, and every part of the
    deck takes the step bound STEP_PS.  Tasks must share the corner's
    voltage and temperature, and hold no device without a variation rule.
    """
    if not tasks:
        raise ErsaError("no group in the Monte Carlo scope")
    members, cells = [], {}
    for number, task in enumerate(tasks):
        points = points_of(task)
        states = slowest_states(task, points)
        arcs = {arc.state.when: arc for arc in task.arcs()}
        for order, (when, chosen) in enumerate(states.items()):
            prefix = f"g{number}s{order}"
            members.append(Member(task, when, chosen, member_parts(task, arcs[when], list(chosen), prefix,
                                                                   step_ps, two_edge)))
        cells.setdefault(task.cell.name, task.cell)

    first = tasks[0].conditions
    for task in tasks:
        if (task.conditions.voltage, task.conditions.temperature) != (first.voltage, first.temperature):
            raise ErsaError(f"{task.name}: {task.conditions.voltage:g} V, {task.conditions.temperature:g} C, where "
                            f"the other groups of the run are at {first.voltage:g} V, {first.temperature:g} C")
    models = sorted({device.model for cell in cells.values() for device in cell.devices})
    variation.check_rule(models, ", ".join(cells))
    statistics = variation.global_statistics(process, models)
    sigmas = {name: variation.mismatch_sigmas(cell, process) for name, cell in cells.items()}
    copies = sum(len(part.copy_names) for member in members for part in member.parts)
    if copies > MAX_COPIES:
        raise ErsaError(f"a sample deck of these {len(tasks)} groups would hold {copies} cell copies, more than "
                        f"{MAX_COPIES}; give a Monte Carlo scope of fewer groups (--montecarlo-scope)")
    folder = Path(build) / "models"
    return Plan(members, cells, models, statistics, sigmas, first, modelblock.render(process, models, folder),
                process, folder, label)


# ---------------------------------------------------------------------------
# Draws and decks
# ---------------------------------------------------------------------------

def global_draws(statistics: list, seed: int, sample: int) -> dict[str, float]:
    """One standard normal z for each global parameter of a sample, shared by every cell."""
    return {statistic.name: float(variation.generator(seed, DIE, sample, "global", statistic.name)
                                  .standard_normal())
            for statistic in statistics}


def mismatch_shifts(plan: Plan, seed: int, sample: int) -> dict[str, dict[str, float]]:
    """Each device's threshold shift in volts, by cell: its sigma times the sample's draw."""
    shifts = {}
    for name, cell in plan.cells.items():
        draws = variation.draw_mismatch([device.name for device in cell.devices],
                                        variation.generator(seed, name, sample, "mismatch"))
        shifts[name] = {device: plan.sigmas[name][device] * z for device, z in draws.items()}
    return shifts


def global_block(plan: Plan, seed: int, sample: int) -> Path:
    """The model block of one sample's global draws."""
    draws = global_draws(plan.statistics, seed, sample)
    values = {statistic.name: statistic.value(draws[statistic.name]) for statistic in plan.statistics}
    return variation.render_global(plan.process, plan.models, plan.folder, values)


def sample_job(plan: Plan, run: str, seed: int, sample: int, block: Path | None = None) -> Job:
    """The deck of one sample of RUN, with every part of the plan.

    BLOCK, when given, is the sample's global block that another plan of
    the same models already rendered.
    """
    if run not in RUNS:
        raise ErsaError(f"unknown Monte Carlo run '{run}' (known: {', '.join(RUNS)})")
    if run in ("global", "combined"):
        block = block or global_block(plan, seed, sample)
    else:
        block = plan.nominal
    title = f"Monte Carlo {run} run, seed {seed}, sample {sample}, {len(plan.parts)} parts"
    deck, names = shared_deck(plan.parts, block, plan.conditions, title)
    work = sum(part.work() for part in plan.parts)
    step = min(part.bound for part in plan.parts)
    folder = f"{plan.label}/{run}" if plan.label else run
    job = Job(name=f"montecarlo/{folder}/seed-{seed}/sample-{sample}", deck=deck, measures=names,
              meta={"kind": KIND, "run": run, "sample": sample, "work": work, "step": step,
                    "cell": "Monte Carlo samples"})
    if run in ("mismatch", "combined"):
        shifts = mismatch_shifts(plan, seed, sample)
        groups, every = [], {}
        for name, cell in plan.cells.items():
            copies = {copy: dict(shifts[name]) for member in plan.members if member.task.cell.name == name
                      for part in member.parts for copy in part.copy_names}
            groups.append((cell, copies))
            every.update(copies)
        control, printed = variation.cells_alter_control(groups)
        job = with_control(job, control, printed)
        job.meta["shifts"] = every
    return job


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def group_key(task: Task) -> tuple:
    group = task.group
    return (task.cell.name, group.related_pin, group.pin, group.timing_type, group.timing_sense)


def entry_key(task: Task, kind: str, point: Point, when: str) -> tuple:
    return (*group_key(task), kind, point[0], point[1], when)


KEY_FIELDS = ("cell", "related_pin", "pin", "timing_type", "timing_sense", "kind", "slew", "load", "state")


@dataclass
class Run:
    """The values of one run: each entry's value in ns for each sample, in sample order."""
    name:     str
    seed:     int
    samples:  int
    values:   dict[tuple, list[float]] = field(default_factory=dict)
    failures: list[str] = field(default_factory=list)


def sample_entries(plan: Plan, job: Job, values: dict[str, float]) -> dict[tuple, float]:
    """Every entry in scope of one sample deck, after the table decks' own checks."""
    if "shifts" in job.meta:
        variation.check_shifts(values, job.meta["shifts"])
    found = {}
    for member in plan.members:
        name = f"{job.name} {member.task.name} when {member.when or '1'}"
        for part in member.parts:
            single = Job(name, "", [], part.meta)
            entries = point_results(single, unprefixed(part, values), member.task.conditions)
            for point in part.meta["points"]:
                for kind in member.kinds[point]:
                    if kind in entries.get(point, {}):
                        found[entry_key(member.task, kind, point, member.when)] = entries[point][kind]
        for point, kinds in member.kinds.items():
            for kind in kinds:
                if entry_key(member.task, kind, point, member.when) not in found:
                    raise ErsaError(f"{name}: {kind} at {point} not measured")
    return found


def global_and_mismatch(tasks: list[Task], points_of, process: str, build: str, samples: int,
                        seed: int) -> dict[str, Run]:
    """The global and the mismatch run of TASKS at the points that POINTS_OF gives each."""
    plan = make_plan(tasks, points_of, process, build)
    return run_samples(plan, ["global", "mismatch"], samples, seed, build)


def run_samples(plan: Plan, runs: list[str], samples: int, seed: int, build: str) -> dict[str, Run]:
    """Every sample of each of RUNS, in one pool; a failed sample fails its run."""
    return run_plans([plan], runs, samples, seed, build)


def run_plans(plans: list[Plan], runs: list[str], samples: int, seed: int, build: str) -> dict[str, Run]:
    """Every sample of each of RUNS, one deck a plan and sample, in one pool.

    The plans of one run share each sample's draws, so that a sample split
    over several decks is still one die.  A sample that fails in any of
    its decks fails the run.
    """
    check_samples(samples)
    labels = [plan.label for plan in plans]
    if len(set(labels)) != len(labels):
        raise ErsaError(f"plans of one run need distinct labels, not {labels}")
    jobs, owners, blocks = [], [], {}
    for plan in plans:
        for run in runs:
            for sample in range(samples):
                key = (plan.process, tuple(plan.models), plan.folder, sample)
                if run in ("global", "combined") and key not in blocks:
                    blocks[key] = global_block(plan, seed, sample)
                jobs.append(sample_job(plan, run, seed, sample, blocks.get(key)))
                owners.append(plan)
        print(f"montecarlo: {len(runs) * samples} sample deck(s) of {len(plan.parts)} part(s), "
              f"{sum(len(part.copies) for part in plan.parts)} cell copies a deck"
              + (f", plan {plan.label}" if plan.label else ""), file=sys.stderr, flush=True)
    results = run_decks(jobs, build, label="montecarlo ", keep_going=True)

    found = {run: Run(run, seed, samples) for run in runs}
    for job, values, plan in zip(jobs, results, owners):
        run = found[job.meta["run"]]
        try:
            if isinstance(values, Exception):
                raise values
            entries = sample_entries(plan, job, values)
        except (DeckError, ErsaError) as error:
            where = f", plan {plan.label}" if plan.label else ""
            run.failures.append(f"sample {job.meta['sample']}{where}: {error}")
            continue
        for key, value in entries.items():
            column = run.values.setdefault(key, [math.nan] * samples)
            if not math.isnan(column[job.meta["sample"]]):
                raise ErsaError(f"{place(key)} is measured by two plans of sample {job.meta['sample']}")
            column[job.meta["sample"]] = value
    return found


# ---------------------------------------------------------------------------
# Saved runs
# ---------------------------------------------------------------------------

def runs_document(runs: dict[str, Run], compared: str, corner: str, command: str, revision: str) -> dict:
    document = {"command": command, "commit": revision, "corner": corner, "points": compared,
                "units": {"time": "ns", "load": "pF"}, "runs": {}}
    for name, run in runs.items():
        document["runs"][name] = {
            "seed": run.seed, "samples": run.samples, "failures": list(run.failures),
            "entries": [dict(zip(KEY_FIELDS, key), values=list(values)) for key, values in run.values.items()]}
    return document


def read_runs(path: Path) -> tuple[dict, dict[str, Run]]:
    """The saved runs of a Liberty, with every section and entry checked."""
    path = Path(path)
    document = read_document(path, "Monte Carlo file", ("corner", "runs"))
    if not document["runs"]:
        raise ErsaError(f"{path}: no run saved")
    runs = {}
    for name, saved in document["runs"].items():
        for key in ("seed", "samples", "failures", "entries"):
            if key not in saved:
                raise ErsaError(f"{path}: run {name} has no '{key}'")
        for key in ("seed", "samples"):
            if isinstance(saved[key], bool) or not isinstance(saved[key], int) or saved[key] < 0:
                raise ErsaError(f"{path}: run {name} has {key} {saved[key]!r}, not a whole number")
        if not isinstance(saved["failures"], list) or not isinstance(saved["entries"], list):
            raise ErsaError(f"{path}: run {name} has failures or entries that are not lists")
        run = Run(name, saved["seed"], saved["samples"], failures=[str(failure) for failure in saved["failures"]])
        for number, entry in enumerate(saved["entries"]):
            where = f"{path}: entry {number} of run {name}"
            missing = [key for key in (*KEY_FIELDS, "values") if key not in entry]
            if missing:
                raise ErsaError(f"{where} has no {', '.join(missing)}")
            if not isinstance(entry["values"], list) or len(entry["values"]) != run.samples:
                raise ErsaError(f"{where} holds {len(entry['values']) if isinstance(entry['values'], list) else 'no'} "
                                f"values for {run.samples} samples")
            numbers = [entry["values"][index] for index in range(run.samples)] + [entry["slew"], entry["load"]]
            if not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in numbers):
                raise ErsaError(f"{where} holds a value that is not a number")
            run.values[tuple(entry[key] for key in KEY_FIELDS)] = [float(value) for value in entry["values"]]
        runs[name] = run
    return document, runs


# ---------------------------------------------------------------------------
# Comparison with sensitivity (A5)
# ---------------------------------------------------------------------------

def bound(reference: float) -> float:
    return max(BOUND_PCT / 100.0 * abs(reference), BOUND_NS)


def share_of_bound(sensitivity: float, montecarlo: float) -> float:
    """|sensitivity - Monte Carlo| as a share of the A5 bound, taken on the Monte Carlo sigma."""
    for value in (sensitivity, montecarlo):
        if not math.isfinite(value) or value < 0:
            raise ErsaError(f"sigma {value!r} is not a finite number of 0 or more")
    return abs(sensitivity - montecarlo) / bound(montecarlo)


@dataclass
class Row:
    """One compared entry of one part: the two sigmas in ns and the share of the bound."""
    key:         tuple
    part:        str          # global or mismatch
    sensitivity: float
    montecarlo:  float
    share:       float
    source:      str          # where the sensitivity sigma was read

    @property
    def group(self) -> tuple:
        return self.key[:5]

    @property
    def arc_class(self) -> tuple[str, str]:
        return (self.key[3], self.key[5])


def class_worst(rows: list[Row]) -> dict[tuple[str, str], Row]:
    """The row of largest share in each class of arcs; the first of equal shares stands."""
    worst: dict[tuple[str, str], Row] = {}
    for row in rows:
        known = worst.get(row.arc_class)
        if known is None or row.share > known.share:
            worst[row.arc_class] = row
    return worst


def compare(runs: dict[str, Run], sensitivity_of) -> tuple[list[Row], list[str]]:
    """Rows of every compared entry of the global and mismatch runs.

    SENSITIVITY_OF(key, part) gives the sensitivity sigma in ns and where it
    was read, or raises ErsaError.  A run that failed, or an entry with no
    sensitivity sigma, gives a failure line in place of rows.
    """
    rows, failures = [], []
    for part in ("global", "mismatch"):
        run = runs.get(part)
        if run is None:
            failures.append(f"no {part} run")
            continue
        if run.failures:
            failures += [f"{part} run, {failure}" for failure in run.failures]
            continue
        if run.samples < SAMPLES:
            failures.append(f"{part} run of {run.samples} samples; A5 compares with {SAMPLES}")
            continue
        for key, values in run.values.items():
            try:
                found = moments.moments(values)
                sensitivity, source = sensitivity_of(key, part)
                rows.append(Row(key, part, sensitivity, found.sigma, share_of_bound(sensitivity, found.sigma),
                                source))
            except ErsaError as error:
                failures.append(f"{part} {place(key)}: {error}")
    return rows, failures


def place(key: tuple) -> str:
    cell, related, pin, timing, sense, kind, slew, load, when = key
    return f"{cell} {related}->{pin} {timing} {sense} {kind} at {slew:g} ns, {load * 1000:.4g} fF"


def task_sigma(tasks: list[Task]):
    """SENSITIVITY_OF over the in-memory sigma tables of TASKS."""
    by_group = {group_key(task): task for task in tasks}

    def sensitivity_of(key: tuple, part: str) -> tuple[float, str]:
        task = by_group.get(key[:5])
        if task is None:
            raise ErsaError("no such group in the run")
        tables = task.sigma if part == "mismatch" else task.global_sigma
        table = tables.get(key[5])
        if table is None:
            raise ErsaError(f"no {part} sigma table of {key[5]}")
        return table_value(table, key[6], key[7]), "run"
    return sensitivity_of


def table_value(table, slew: float, load: float) -> float:
    """TABLE at a point of its index, or its bilinear reading between them; a point outside it fails."""
    if slew in table.index_1 and load in table.index_2:
        return table.values[table.index_1.index(slew)][table.index_2.index(load)]
    if not (table.index_1[0] <= slew <= table.index_1[-1] and table.index_2[0] <= load <= table.index_2[-1]):
        raise ErsaError(f"{slew:g} ns, {load:g} pF lies outside the sigma table")
    return interpolate(table.index_1, table.index_2, table.values, slew, load)


def grid_table(entries: dict[Point, float], what: str) -> Table:
    """A table from values at points that must fill a whole grid."""
    slews = sorted({point[0] for point in entries})
    loads = sorted({point[1] for point in entries})
    if len(entries) != len(slews) * len(loads) or len(slews) < 2 or len(loads) < 2:
        raise ErsaError(f"{what} holds {len(entries)} entries, not a whole grid of two or more points an axis")
    return Table(slews, loads, [[entries[(slew, load)] for load in loads] for slew in slews])


# ---------------------------------------------------------------------------
# Stage 8 of a run
# ---------------------------------------------------------------------------

@dataclass
class Outcome:
    runs:    dict[str, Run]
    rows:    list[Row]
    failures: list[str]
    seconds: float
    cpu:     float
    decks:   int
    points:  str


def judge_run(tasks: list[Task], process: str, build: str, samples: int = SAMPLES,
              seed: int = SEED, judged: list[Task] | None = None,
              between: tuple[str, list[BetweenRow]] | None = None) -> Outcome | None:
    """The global and mismatch runs at the compared points, and A5 on the sigma about to be written.

    JUDGED (by default TASKS) are the groups that carry the runs; each
    class of arcs is judged by those of its groups.  BETWEEN, a file's
    name and its rows, adds points off the sigma points to the runs of
    the groups that it names, each first simulated at nominal so that its
    slowest side state is known.  Every group of TASKS
    in a class that misses, and every group when a run fails, loses its
    written sigma with the measured error as its reason.  Groups that the
    run already left out keep their reason.
    """
    with_sigma = [task for task in tasks if task.sensitivities]
    carried = [task for task in (tasks if judged is None else judged) if task.sensitivities]
    if not with_sigma:
        return None
    started = time.monotonic()
    if not carried:
        reason = "no group of the Monte Carlo scope has sensitivities"
        for task in with_sigma:
            task.sigma_failed = task.sigma_failed or f"no class is judged against Monte Carlo (A5): {reason}"
        return Outcome({}, [], [reason], 0.0, 0.0, 0, "compared")
    before = tally()
    try:
        extra = between_points(carried, between[1], between[0]) if between else {}
        nominal_runs([(task, extra[id(task)]) for task in carried if id(task) in extra], build, "sigma-between")
        failed = [task.sigma_failed for task in carried if id(task) in extra and task.sigma_failed]
        if failed:
            raise ErsaError(failed[0])
        runs = global_and_mismatch(carried, lambda task: compared_points(task) + extra.get(id(task), []),
                                   process, build, samples, seed)
    except ErsaError as error:
        for task in tasks:
            task.sigma_failed = task.sigma_failed or f"no Monte Carlo run to check the sigma against: {error}"
        return Outcome({}, [], [str(error)], time.monotonic() - started, 0.0, 0, "compared")
    rows, failures = compare(runs, task_sigma(carried))
    worst = class_worst(rows)
    for task in with_sigma:
        if task.sigma_failed:
            continue
        if failures:
            task.sigma_failed = f"the Monte Carlo check could not run: {failures[0]}"
            continue
        unjudged = [kind for kind in task.sigma if (task.group.timing_type, kind) not in worst]
        if unjudged:
            task.sigma_failed = (f"class {task.group.timing_type} {', '.join(unjudged)} is not judged against "
                                 f"Monte Carlo (A5): no group of the Monte Carlo scope carries it")
            continue
        missed = [row for row in worst.values() if row.arc_class[0] == task.group.timing_type and row.share > 1.0]
        if missed:
            row = max(missed, key=lambda row: row.share)
            task.sigma_failed = (f"sensitivity sigma misses Monte Carlo (A5), class {row.arc_class[0]} "
                                 f"{row.arc_class[1]}: {row_text(row)}")
    decks, cpu = (now - earlier for now, earlier in zip(tally(), before))
    return Outcome(runs, rows, failures, time.monotonic() - started, cpu, decks, "compared")


def row_text(row: Row) -> str:
    return (f"{row.part} sigma at {row.key[6]:g} ns, {row.key[7] * 1000:.4g} fF is "
            f"{row.sensitivity * 1000:.3f} ps by sensitivity and {row.montecarlo * 1000:.3f} ps by Monte Carlo, "
            f"{row.share:.2f} of the bound")


def sigma_run(tasks: list[Task], process: str, build: str, samples: int = SAMPLES,
              seed: int = SEED) -> Outcome | None:
    """LVF from Monte Carlo: the sample sigmas at every sigma point replace the sensitivity tables."""
    ready = [task for task in tasks if task.converged and not task.failed]
    if not ready:
        return None
    started = time.monotonic()
    before = tally()
    try:
        runs = global_and_mismatch(ready, all_sigma_points, process, build, samples, seed)
    except ErsaError as error:
        for task in ready:
            task.sigma_failed = f"no Monte Carlo run: {error}"
        return Outcome({}, [], [str(error)], time.monotonic() - started, 0.0, 0, "all")
    failures = [f"{name} run, {failure}" for name, run in runs.items() for failure in run.failures]
    for task in ready:
        if failures:
            task.sigma_failed = f"a Monte Carlo sample failed: {failures[0]}"
            continue
        slews, loads = sigma_axes(task)
        sigma: dict[str, dict[str, list[list[float]]]] = {"global": {}, "mismatch": {}}
        for part in ("global", "mismatch"):
            values = {key: moments.moments(found).sigma for key, found in runs[part].values.items()
                      if key[:5] == group_key(task)}
            by_point = {(key[5], key[6], key[7]): value for key, value in values.items()}
            for kind in task.kinds:
                sigma[part][kind] = [[by_point[(kind, slew, load)] for load in loads] for slew in slews]
        task.sigma = {kind: Table(list(slews), list(loads), rows) for kind, rows in sigma["mismatch"].items()}
        task.global_sigma = {kind: Table(list(slews), list(loads), rows) for kind, rows in sigma["global"].items()}
    decks, cpu = (now - earlier for now, earlier in zip(tally(), before))
    return Outcome(runs, [], failures, time.monotonic() - started, cpu, decks, "all")


def tally() -> tuple[int, float]:
    found = simulation.TALLY.by_kind.get(KIND, [])
    return len(found), sum(found)


# ---------------------------------------------------------------------------
# Header and report
# ---------------------------------------------------------------------------

def header_line(method: str, outcome: Outcome) -> str:
    if not outcome.runs:
        return f"Monte Carlo: no run ({outcome.failures[0] if outcome.failures else 'no group in scope'})"
    first = next(iter(outcome.runs.values()))
    runs = " and ".join(outcome.runs)
    where = ("at every sigma point, giving the LVF and global sigma" if method == MONTECARLO
             else "at the compared points, against which the sensitivity sigma was checked (A5)")
    return f"Monte Carlo: {runs} runs of {first.samples} samples each, seed {first.seed}, {where}"


def sigma_histograms(rows: list[Row]) -> list[histograms.Histogram]:
    """Sensitivity sigma against Monte Carlo sigma in percent, global and mismatch apart."""
    found = {part: histograms.Histogram(f"{part} sigma, sensitivity against Monte Carlo", "%")
             for part in ("global", "mismatch")}
    for row in rows:
        if row.montecarlo > 0:
            value = 100 * (row.sensitivity / row.montecarlo - 1)
        else:
            value = math.inf
        found[row.part].add(value, f"{place(row.key)}, side state {row.key[8] or '1'}")
    return list(found.values())


def histogram_text(where: str) -> list[str]:
    return ["Each compared entry's sensitivity sigma against its Monte Carlo sample sigma in percent,",
            "(sensitivity / Monte Carlo - 1) x 100, global and mismatch apart. Each histogram is also",
            f"drawn as a PNG in {where}, which is not committed."]


def report_lines(outcome: Outcome, method: str, folder: Path | None = None, stem: str = "montecarlo") -> list[str]:
    """The Monte Carlo section of a run's report; with FOLDER the A5 histograms are drawn there too."""
    lines = [header_line(method, outcome) + ".", ""]
    samples = sum(run.samples for run in outcome.runs.values())
    if samples:
        lines.append(f"  {outcome.decks} deck(s) run ({samples - outcome.decks} from the cache), "
                     f"{outcome.cpu:.0f} s of ngspice CPU, {outcome.seconds:.0f} s wall, "
                     f"{outcome.cpu / max(outcome.decks, 1):.2f} s of CPU a sample deck run")
    for failure in outcome.failures:
        lines.append(f"  FAIL {failure}")
    if method == MONTECARLO or not outcome.rows:
        return lines
    lines += ["", f"  Worst share of the A5 bound ({BOUND_PCT:g} % or {BOUND_NS * 1000:g} ps of the Monte Carlo sigma) "
                  f"in each class of arcs", ""]
    for arc_class, row in sorted(class_worst(outcome.rows).items()):
        verdict = "ok" if row.share <= 1.0 else "MISS"
        lines.append(f"  {arc_class[0]:<20} {arc_class[1]:<16} {row.share:5.2f}  {verdict:<4}  "
                     f"{row.key[0]} {row.key[1]}->{row.key[2]}, {row_text(row)}")
    lines += ["", *(f"  {line}" for line in histogram_text("the histograms folder of the run's outputs")), ""]
    lines += histograms.shown(lambda: sigma_histograms(outcome.rows), folder, stem)
    return lines


# ---------------------------------------------------------------------------
# Check of the written library (ersa montecarlo)
# ---------------------------------------------------------------------------

def group_of(saved: dict) -> tuple:
    return (saved["cell"], saved["related_pin"], saved["pin"], saved["timing_type"], saved["timing_sense"])


def written_sigma(model: dict, library: dict, global_rows: dict[tuple, float], scale: float):
    """SENSITIVITY_OF over what a run wrote.

    A group that the library carries is read from its LVF table (mismatch,
    in the library's time unit times SCALE ns) and from the CSV (global).
    A group saved as left out is the root sum of its saved sensitivities.
    Between the points of a table its bilinear reading is taken, as a
    timer takes it.
    """
    from .playback import LIBERTY_DIGITS, agrees, liberty_group
    saved_groups = {group_of(saved): saved for saved in model["groups"]}

    def sensitivity_of(key: tuple, part: str) -> tuple[float, str]:
        saved = saved_groups.get(key[:5])
        if saved is None:
            raise ErsaError("the sensitivity file saves no such group")
        kind, slew, load = key[5], key[6], key[7]
        if not saved["written"]:
            field_name = "mismatch" if part == "mismatch" else "global_"
            entries = {(entry["slew"], entry["load"]): root_sum(entry[field_name])
                       for entry in saved["entries"] if entry["kind"] == kind}
            if (slew, load) in entries:
                return entries[(slew, load)], "saved model, left out"
            table = grid_table(entries, f"the sensitivity file's {kind} of this group")
            return table_value(table, slew, load), "saved model, left out"
        table = (liberty_group(library, saved).get("sigma") or {}).get(kind)
        if table is None:
            raise ErsaError(f"the Liberty has no ocv_sigma table of {kind} in this group")
        if part == "global":
            row = key[:8]
            if row in global_rows:
                return global_rows[row], "CSV"
            entries = {(found[6], found[7]): value for found, value in global_rows.items()
                       if found[:6] == key[:6]}
            found_table = grid_table(entries, f"the global sigma CSV's {kind} of this group")

            # The CSV's grid must be the LVF table's, so that a lost row cannot pass as a coarser grid
            for axis, written_axis in ((found_table.index_1, table["index_1"]), (found_table.index_2, table["index_2"])):
                if len(axis) != len(written_axis) or not all(agrees(written, value, LIBERTY_DIGITS)
                                                             for written, value in zip(written_axis, axis)):
                    raise ErsaError(f"the global sigma CSV's {kind} points are not those of the ocv_sigma table")
            return table_value(found_table, slew, load), "CSV"
        found = [value for row_slew, row in zip(table["index_1"], table["values"])
                 for row_load, value in zip(table["index_2"], row)
                 if agrees(row_slew, slew, LIBERTY_DIGITS) and agrees(row_load, load, LIBERTY_DIGITS)]
        if len(found) > 1:
            raise ErsaError(f"the Liberty's ocv_sigma table of {kind} has {len(found)} entries here, not one")
        if found:
            return found[0] * scale, "Liberty"
        read = Table(list(table["index_1"]), list(table["index_2"]), [list(row) for row in table["values"]])
        return table_value(read, slew, load) * scale, "Liberty"
    return sensitivity_of


def listed(rows: list, key: tuple) -> bool:
    """Whether a row of a built item names the group KEY with its A5 figure.

    The row must say A5 and name the cell, with or without the kit's
    prefix, then the arc, its timing type and its sense, as whole words.
    A `todo:` row names nothing built, so it never lists a miss.
    """
    cell, related, pin, timing, sense = key[:5]
    names = "|".join(re.escape(name) for name in dict.fromkeys((cell, cell.split("__", 1)[-1])))
    pattern = re.compile(rf"(?<![\w.>-])(?:{names}) {re.escape(related)}->{re.escape(pin)} {timing} {sense}(?!\w)")
    return any(not row.key.startswith("todo:") and "A5" in row.reason and pattern.search(row.reason)
               for row in rows)


def coverage(model: dict, library: dict, runs: dict[str, Run],
             between: tuple[str, list[BetweenRow]] | None = None) -> list[str]:
    """A failure for each entry that A5 must judge and the runs do not hold.

    Every group that the Liberty gives LVF must be saved, every class of
    the saved groups needs a group in the runs, and a group in the runs
    needs both runs at each of its kinds and compared points, which come
    from the first sigma points saved with it, and at each point that
    BETWEEN lists for it.  A saved group outside the runs is judged
    through its class, as a run with a smaller Monte Carlo scope leaves it.
    """
    failures = []
    saved_groups = {group_of(saved): saved for saved in model["groups"]}
    for name, cell in library["cells"].items():
        for pin_name, pin in cell["pins"].items():
            for timing in pin.get("timing", []):
                key = (name, timing.get("related_pin"), pin_name, timing.get("timing_type", "combinational"),
                       timing.get("timing_sense"))
                if timing.get("sigma") and key not in saved_groups:
                    failures.append(f"{name} {key[1]}->{pin_name} {key[3]} {key[4]}: the Liberty holds LVF that "
                                    f"the sensitivity file does not save")

    in_runs = {found[:5] for run in runs.values() for found in run.values}
    classes = {(key[3], entry["kind"]) for key, saved in saved_groups.items() for entry in saved["entries"]}
    carried = {(key[3], entry["kind"]) for key, saved in saved_groups.items() if key in in_runs
               for entry in saved["entries"]}
    for timing, kind in sorted(classes - carried):
        failures.append(f"class {timing} {kind}: no group of the Monte Carlo runs carries it")

    size = max(max(position) for position in COMPARED) + 1
    for row in between[1] if between else []:
        if not any(key[:4] == (row.cell, row.related, row.pin, row.timing) for key in in_runs):
            failures.append(f"{between[0]}:{row.line}: the runs hold no group {row.related}->{row.pin} "
                            f"{row.timing} of {row.cell}")
    for key, saved in saved_groups.items():
        if key not in in_runs:
            continue
        slews, loads = saved["base"]["slews"], saved["base"]["loads"]
        where = f"{key[0]} {key[1]}->{key[2]} {key[3]} {key[4]}"
        if len(slews) < size or len(loads) < size:
            failures.append(f"{where}: {len(slews)} x {len(loads)} first sigma points saved, the compared points "
                            f"need {size} x {size}")
            continue
        points = [(slews[row], loads[column]) for row, column in COMPARED]
        points += [row.point for row in (between[1] if between else [])
                   if key[:4] == (row.cell, row.related, row.pin, row.timing)]
        kinds = sorted({entry["kind"] for entry in saved["entries"]})
        for part in ("global", "mismatch"):
            run = runs.get(part)
            if run is None:
                continue
            held = {(found[5], found[6], found[7]) for found in run.values if found[:5] == key}
            missing = [f"{kind} at {slew:g} ns, {load * 1000:.4g} fF" for kind in kinds for slew, load in points
                       if (kind, slew, load) not in held]
            if missing:
                failures.append(f"{where}: the {part} run holds no {', '.join(missing)}")
    return failures


def between_lines(model: dict, library: dict, global_rows: dict[tuple, float], scale: float,
                  pending_rows: list) -> tuple[list[str], bool]:
    """Each saved check point between the sigma points against the written tables' bilinear reading.

    A written group passes where the reading at every check point lies
    within the A5 bound of the model's sigma there, as the run refined its
    sigma points to hold.  A group that the run left out
    because a check still missed must be named in the pending list.
    """
    sensitivity_of = written_sigma(model, library, global_rows, scale)
    lines, passed = [], True
    for saved in model["groups"]:
        key = group_of(saved)
        where = f"{key[0]} {key[1]}->{key[2]} {key[3]} {key[4]}"
        if not saved["written"]:
            if saved["left_out"].startswith(BETWEEN_MISS) and not listed(pending_rows, key):
                lines.append(f"  FAIL {where}: left out for a check between its sigma points, but not named in "
                             f"the pending list")
                passed = False
            continue
        if not saved["checks"]:
            lines.append(f"  FAIL {where}: no check point between the sigma points is saved")
            passed = False
            continue
        worst, count, failed = (-1.0, ""), 0, False
        for entry in saved["checks"]:
            for part, field_name in (("mismatch", "mismatch"), ("global", "global_")):
                place_text = f"{part} {entry['kind']} at {entry['slew']:g} ns, {entry['load'] * 1000:.4g} fF"
                try:
                    reading, source = sensitivity_of((*key, entry["kind"], entry["slew"], entry["load"],
                                                      entry["state"]), part)
                    model_sigma = root_sum(entry[field_name])
                    share = check_share(reading, model_sigma)
                except ErsaError as error:
                    lines.append(f"  FAIL {where}: {place_text}: {error}")
                    passed, failed = False, True
                    continue
                count += 1
                if share > worst[0]:
                    worst = (share, f"{place_text} reads {reading * 1000:.3f} ps from the {source} against "
                                    f"{model_sigma * 1000:.3f} ps by the saved model")
        if count:
            verdict = "ok" if worst[0] <= 1.0 and not failed else "FAIL"
            passed &= verdict == "ok"
            lines.append(f"  {where}: {count} readings, worst {worst[0]:.2f} of the bound  {verdict}")
            lines.append(f"      {worst[1]}")
    return lines, passed


def verdicts(rows: list[Row], pending_rows: list) -> tuple[list[str], bool]:
    """One line a class of arcs, and whether the check passes.

    A class within its bound passes.  A class that misses passes only
    where every group that misses is left out of the library and the
    pending list names it; a group that the library carries fails.
    """
    lines, passed = [], True
    worst = class_worst(rows)
    for arc_class in sorted(worst):
        row = worst[arc_class]
        missed = [found for found in rows if found.arc_class == arc_class and found.share > 1.0]
        carried = sorted({found.group for found in missed if found.source != "saved model, left out"})
        unlisted = sorted({found.group for found in missed if found.group not in carried
                           and not listed(pending_rows, found.key)})
        if not missed:
            verdict = "ok"
        elif carried:
            verdict = "FAIL, written in the library"
        elif unlisted:
            verdict = "FAIL, left out but not named in the pending list"
        else:
            verdict = "MISS, left out of the library and listed"
        passed &= verdict.startswith(("ok", "MISS"))
        lines.append(f"  {arc_class[0]:<20} {arc_class[1]:<16} {row.share:5.2f}  {verdict}")
        lines.append(f"      worst {row.key[0]} {row.key[1]}->{row.key[2]} {row.key[4]}, {row_text(row)} "
                     f"(sensitivity sigma from the {row.source})")
    return lines, passed


def entry_lines(runs: dict[str, Run], rows: list[Row]) -> list[str]:
    """Every compared entry: both sigmas and the moments of each run."""
    lines = []
    by_key = {(row.key, row.part): row for row in rows}
    for key in sorted({row.key for row in rows}):
        lines.append(f"  {place(key)}, side state {key[8] or '1'}")
        for part in ("mismatch", "global"):
            row = by_key.get((key, part))
            if row is None:
                continue
            lines.append(f"    {part:<8} sensitivity {row.sensitivity * 1000:8.3f} ps, Monte Carlo "
                         f"{row.montecarlo * 1000:8.3f} ps, {row.share:4.2f} of the bound")
            lines.append(f"    {'':<8} {moments.shown(moments.moments(runs[part].values[key]))}")
    return lines


def check_command(liberty: str, corner: str, command: str, report: str | None = None,
                  pending_path: str = "signoff/pending", between_path: str | None = None) -> int:
    from . import flow, pending, playback
    from .second import time_scale
    from .views import read_liberty_tables
    liberty_path = Path(liberty)
    runs_path = liberty_path.with_suffix(".montecarlo.json")
    document, runs = read_runs(runs_path)
    if document["corner"] != corner:
        raise ErsaError(f"{runs_path}: corner {document['corner']}, not {corner}")
    if document.get("points") != "compared":
        raise ErsaError(f"{runs_path}: Monte Carlo at every sigma point (--sigma {MONTECARLO}) wrote this "
                        f"library's sigma; A5 judges a library of sensitivity sigma")
    model = playback.read_model(liberty_path.with_suffix(".sensitivity.json"))
    library = read_liberty_tables(liberty_path)
    try:
        scale = time_scale(library)
    except ErsaError as error:
        raise ErsaError(f"{liberty}: {error}") from None
    global_rows = playback.read_csv(liberty_path.with_suffix(".sigma.csv"))
    pending_rows = pending.read(Path(pending_path))

    between = (between_path, read_between(Path(between_path))) if between_path else None

    rows, failures = compare(runs, written_sigma(model, library, global_rows, scale))
    failures += coverage(model, library, runs, between)
    class_lines, passed = verdicts(rows, pending_rows)
    check_lines, checks_passed = between_lines(model, library, global_rows, scale, pending_rows)
    if not rows:
        failures.append("no entry was compared")
    passed = passed and checks_passed and not failures

    pictures = histograms.folder_of(report)
    header = ["ERSA sensitivity sigma against Monte Carlo (specification A5)", "",
              f"Command   {command}", f"Commit    {flow.commit()}",
              f"Simulator {simulation.ngspice_version()}", f"Corner    {corner}",
              f"Liberty   {liberty}", f"Runs      {runs_path} (made by {document.get('command', 'an unnamed command')} "
              f"at commit {document.get('commit', 'unknown')})"]
    for name, run in runs.items():
        header.append(f"          {name}: {run.samples} samples, seed {run.seed}, {len(run.failures)} failed")
    if between:
        header.append(f"Between   {between[0]}, {len(between[1])} point(s) off the sigma points that the runs must hold")
    sections = [
        "", "1. Classes of arcs", "",
        "For each class of arcs (timing type and table kind), the worst share of the bound over the",
        f"compared points and groups, global and mismatch apart. The bound is {BOUND_PCT:g} % of the",
        f"Monte Carlo sample sigma or {BOUND_NS * 1000:g} ps, whichever is larger. Mismatch sigma is read",
        "from the Liberty's LVF tables and global sigma from the CSV beside it, or from the saved",
        "sensitivities of a group that the library leaves out.", "",
        *class_lines,
        *[f"  FAIL {failure}" for failure in failures],
        "", "2. Between the sigma points", "",
        "For each group, the written sigma read bilinearly at each check point that the run saved, the",
        "centres of the cells of its sigma grid, against the saved model's sigma there, global and",
        f"mismatch apart. The bound is that of A5, {CHECK_PCT:g} % of the model's sigma or "
        f"{CHECK_NS * 1000:g} ps, as the run",
        "refined the sigma points to hold. Groups left out are not read.", "",
        *check_lines,
        "", "3. Compared entries", "",
        "Each entry's sigma by both methods, then the Monte Carlo moments in ps: the mean, the sample",
        "standard deviation (N - 1), the skewness, and the 0.135 % and 99.865 % points from mean, sigma",
        "and skewness (Cornish-Fisher) beside the empirical ones with the order statistics they lie",
        "between.", "",
        *entry_lines(runs, rows),
        "", "4. Histograms", "",
        *histogram_text(str(pictures)), "",
        *histograms.shown(lambda: sigma_histograms(rows), pictures,
                          Path(report).stem if report else f"montecarlo_{corner}")]
    text = "\n".join(header + sections + ["", f"Result: {'A5 passed' if passed else 'A5 FAILED'}"]) + "\n"
    show_report(text, report)
    return 0 if passed else 1
