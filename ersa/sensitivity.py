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

The sigma points are a few values of each base axis, spread from its first
to its last.  The LVF tables carry these points as their own index, and a
timer interpolates between them as in any table.
"""

from __future__ import annotations

import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import tables, variation
from .data import ErsaError, Sensitivity, Table
from .decks import Arc, copy_names, disable_jobs, enable_jobs, table_jobs, with_control
from .simulation import DeckError, Job, run_decks
from .tables import Point, Task, point_results

SIGMA_AXIS_POINTS = 4      # values of each base axis that carry sigma
LINEAR_PCT        = 10.0   # linearity bound, half of specification A5
LINEAR_NS         = 0.00025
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
    """Sigma points of a group, spread over its base axes (before refinement)."""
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
                   shift: float | None) -> list[Job]:
    """Decks of ARC at POINTS under one VARIANT.

    They keep the nominal decks' settling and step bounds, so the two
    signs of a parameter differ in that parameter alone.
    """
    label = "sigma"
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

def characterise(tasks: list[Task], build: str, process: str) -> None:
    """Sigma tables and sensitivities of every task, in one pool.

    Each task gets `sigma`, `global_sigma` and `sensitivities`.  A deck
    that fails leaves the group without them.  An entry that the linear
    model does not hold leaves them on the task for the saved model, and
    the views leave them out.  Either names the reason in `sigma_failed`,
    the nominal tables stand, and no sigma entry is filled in.
    """
    build_path = Path(build)
    jobs, owners = [], []
    plans = {}
    for task in tasks:
        if task.failed or task.sigma_failed:
            continue
        try:
            models = sorted({device.model for device in task.cell.devices})
            statistics = variation.global_statistics(process, models)
            sigmas = variation.mismatch_sigmas(task.cell, process)
            slews, loads = sigma_axes(task)
            points = [(slew, load) for slew in slews for load in loads]
            states = slowest_states(task, points)
            centred = variation.render_global(process, models, build_path / "models", {}) != task.block
        except ErsaError as error:
            task.sigma_failed = str(error)
            continue
        plans[id(task)] = (statistics, sigmas, slews, loads, states, GLOBAL_CENTRE if centred else NOMINAL_RUN)
        arcs = {arc.state.when: arc for arc in task.arcs()}
        by_name = {statistic.name: statistic for statistic in statistics}
        for when, chosen in states.items():
            for variant in variants(statistics, sigmas, centred):
                if variant.kind == "global":
                    values = {variant.name: by_name[variant.name].value(variant.sign)} if variant.sign else {}
                    block = variation.render_global(process, models, build_path / "models", values)
                    shift = None
                elif variant.kind == "mismatch":
                    block, shift = task.block, variant.sign * sigmas[variant.name]
                else:
                    block, shift = task.block, None
                for job in perturbed_jobs(task, arcs[when], list(chosen), variant, block, shift):
                    jobs.append(job)
                    owners.append((task, when, variant))

    print(f"sigma: {len(jobs)} perturbed deck(s) for {len(plans)} group(s)", file=sys.stderr, flush=True)
    results = run_decks(jobs, build, label="sigma ", keep_going=True)

    measured: dict[int, dict] = {}
    for job, values, (task, when, variant) in zip(jobs, results, owners):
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

    for task in tasks:
        if task.sigma_failed or id(task) not in plans:
            continue
        statistics, sigmas, slews, loads, states, centre = plans[id(task)]
        try:
            combine(task, statistics, sigmas, slews, loads, states, measured.get(id(task), {}), centre)
        except ErsaError as error:
            task.sigma_failed = str(error)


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
