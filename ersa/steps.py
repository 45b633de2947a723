# ---------------------------------------------------------------------------
# steps.py : step classes against a 0.5 ps reference
# ---------------------------------------------------------------------------
"""Step study of the transient step classes (design review row R14).

Each point of a table deck gets the step bound of the class that the floor
under its faster output edge falls in (tables.step_for).  The study checks
the classes on the grids that a run wrote: for each class and each cell it
takes the group whose points of that class have the fastest edges, and the
group whose delays lie nearest zero, and measures one deck of each at the
class's step, at twice that step and at a 0.5 ps reference.  At the class's step every entry must lie within
half the refinement bound of the reference, the larger of 1.25 % and
0.5 ps.  The doubled step shows the margin and gates nothing.

A point's class is the coarsest that any deck of the flow can give it:
the first grid takes the floor from the grid corners, later decks from the
measured grid around the point, which lies under the point's own value.
"""

from __future__ import annotations

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import flow, simulation, tables, views
from .data import ErsaError
from .decks import OPTIONS, table_jobs
from .simulation import MAX_COPIES, run_decks

REFERENCE_PS = 0.5
REFERENCE_OPTIONS = f"{OPTIONS} minbreak=1e-14"
STEP_PCT     = tables.REFINE_PCT / 2      # half the refinement bound, relative
STEP_NS      = tables.REFINE_NS / 2       # half the refinement bound, absolute
DOUBLED      = 2.0                        # the margin step, times the class's step

TRANSITIONS = ("rise_transition", "fall_transition")


# ---------------------------------------------------------------------------
# Errors against the reference
# ---------------------------------------------------------------------------

def step_share(value: float, reference: float) -> float:
    """Error of VALUE against REFERENCE as a share of half the refinement bound."""
    return abs(value - reference) / tables.bound_ns(reference, STEP_PCT, STEP_NS)


@dataclass
class Worst:
    """The largest share over the entries compared, and where it was."""
    share:   float = -1.0
    error:   float = 0.0              # ns
    value:   float = 0.0              # reference, ns
    kind:    str   = ""
    point:   tuple = ()
    delay:   float = 0.0              # largest delay error, ns
    slew:    float = 0.0              # largest transition error, ns
    entries: int   = 0

    def add(self, point: tuple, kind: str, value: float, reference: float) -> None:
        if not (math.isfinite(value) and math.isfinite(reference)):
            raise ErsaError(f"{kind} at {point}: value {value} or reference {reference} is not finite")
        error = abs(value - reference)
        share = step_share(value, reference)
        self.entries += 1
        if kind in TRANSITIONS:
            self.slew = max(self.slew, error)
        else:
            self.delay = max(self.delay, error)
        if share > self.share:
            self.share, self.error, self.value, self.kind, self.point = share, error, reference, kind, point


def compare(measured: dict, reference: dict, worst: Worst) -> None:
    """Add every entry of MEASURED (point -> kind -> ns) against REFERENCE to WORST."""
    for point, entry in measured.items():
        if point not in reference:
            raise ErsaError(f"point {point} has no reference measurement")
        for kind in tables.KINDS:
            if kind not in entry or kind not in reference[point]:
                raise ErsaError(f"point {point}: {kind} is missing")
            worst.add(point, kind, entry[kind], reference[point][kind])


# ---------------------------------------------------------------------------
# Points of each class
# ---------------------------------------------------------------------------

@dataclass
class Deck:
    """One cell's points of one class: a single deck at each step."""
    step:     float
    task:     tables.Task
    criterion: str                                        # edge or delay
    points:   list[tuple] = field(default_factory=list)
    least:    float = math.inf                            # least value of the criterion, ns
    results:  dict = field(default_factory=dict)          # step ps -> Worst


def written_tables(library: dict, task: tables.Task) -> dict:
    """The tables that the written Liberty holds for TASK's group."""
    cell = library["cells"].get(task.cell.name)
    if cell is None:
        raise ErsaError(f"the Liberty file holds no cell {task.cell.name}")
    group = task.group
    for timing in cell["pins"].get(group.pin, {}).get("timing", []):
        if (timing.get("related_pin"), timing.get("timing_sense"), timing.get("timing_type")) == \
                (group.related_pin, group.timing_sense, group.timing_type):
            found = timing["tables"]
            missing = [kind for kind in tables.KINDS if kind not in found]
            if missing:
                raise ErsaError(f"{task.name}: the Liberty group has no {', '.join(missing)}")
            return found
    raise ErsaError(f"{task.name}: the Liberty file holds no such timing group")


def faster_edges(found: dict) -> dict[tuple, float]:
    """Faster output edge at each grid point of a written group, in ns."""
    rise, fall = found["rise_transition"], found["fall_transition"]
    if rise["index_1"] != fall["index_1"] or rise["index_2"] != fall["index_2"]:
        raise ErsaError("rise_transition and fall_transition are on different grids")
    return {(slew, load): min(rise["values"][i][j], fall["values"][i][j])
            for i, slew in enumerate(rise["index_1"]) for j, load in enumerate(rise["index_2"])}


def coarsest_step(task: tables.Task, point: tuple, edge: float) -> float:
    """The coarsest step that a deck of the flow can give POINT.

    The first grid classes a point by the corner floor, later decks by the
    measured grid around it, which is at most the point's own EDGE.
    """
    return tables.step_for(max(task.fastest_transition(point), edge))


def choose(tasks: list[tables.Task], edges: dict[int, dict[tuple, float]],
           delays: dict[int, dict[tuple, float]]) -> list[Deck]:
    """For each class and cell, the groups hardest for that class's step, and their points.

    Two criteria pick a group and order its points: the faster output edge,
    which sets the step error of every entry, and the smaller delay in
    magnitude, whose bound is the 0.5 ps floor near zero.  A deck takes the
    group's points of the class in that order, up to MAX_COPIES; where both
    criteria pick the same points, one deck serves.
    """
    best: dict[tuple[float, str, str], Deck] = {}
    for criterion, values in (("edge", edges), ("delay", delays)):
        for task in tasks:
            by_step: dict[float, list[tuple[float, tuple]]] = {}
            for point, edge in edges[id(task)].items():
                by_step.setdefault(coarsest_step(task, point, edge), []).append((values[id(task)][point], point))
            for step, entries in by_step.items():
                entries.sort()
                key = (step, task.cell.name, criterion)
                if key not in best or entries[0][0] < best[key].least:
                    best[key] = Deck(step, task, criterion, [point for _, point in entries[:MAX_COPIES]],
                                     entries[0][0])
    chosen: list[Deck] = []
    for key in sorted(best):
        deck = best[key]
        if not any(other.task is deck.task and other.step == deck.step and other.points == deck.points
                   for other in chosen):
            chosen.append(deck)
    return chosen


def small_delays(found: dict) -> dict[tuple, float]:
    """The smaller delay in magnitude at each grid point of a written group, in ns."""
    rise, fall = found["cell_rise"], found["cell_fall"]
    if rise["index_1"] != fall["index_1"] or rise["index_2"] != fall["index_2"]:
        raise ErsaError("cell_rise and cell_fall are on different grids")
    return {(slew, load): min(abs(rise["values"][i][j]), abs(fall["values"][i][j]))
            for i, slew in enumerate(rise["index_1"]) for j, load in enumerate(rise["index_2"])}


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def label(step: float) -> str:
    return f"steps-{step:g}p"


def deck_jobs(deck: Deck, step: float) -> list:
    task = deck.task
    arc = task.arcs(every=True)[0]
    # At a 0.5 ps step ngspice 45 stopped with "timestep too small" on the input edge at 4.54325 ns
    # of an inv_1 deck.  minbreak cleared it, with entries within 0.014 ps of the same deck whose
    # edge was moved by 50 fs, so the reference alone carries it.
    options = REFERENCE_OPTIONS if step == REFERENCE_PS else OPTIONS
    jobs = table_jobs(task.cell, arc, task.conditions, deck.points, task.block, task.netlist,
                      settle_ns=task.settle_ns, step_ps=lambda point: step, kind=label(step), options=options)
    if len(jobs) != 1:
        raise ErsaError(f"{task.name}: {len(deck.points)} points do not fit one deck")
    return jobs


def measure(decks: list[Deck], build: str) -> dict:
    """Measure every deck at its step, the doubled step and the reference; CPU by kind."""
    runs, jobs = [], []
    for deck in decks:
        for step in (deck.step, deck.step * DOUBLED, REFERENCE_PS):
            for job in deck_jobs(deck, step):
                runs.append((deck, step, job))
                jobs.append(job)
    results = run_decks(jobs, build, label="steps ", keep_going=True)

    failures = []
    measured: dict[int, dict[float, dict]] = {}
    for (deck, step, job), values in zip(runs, results):
        if isinstance(values, Exception):
            failures.append(str(values))
            continue
        measured.setdefault(id(deck), {})[step] = tables.point_results(job, values, deck.task.conditions)
    if failures:
        raise ErsaError(f"{len(failures)} study deck(s) failed: {failures[0]}")

    for deck in decks:
        reference = measured[id(deck)][REFERENCE_PS]
        for step in (deck.step, deck.step * DOUBLED):
            deck.results[step] = Worst()
            compare(measured[id(deck)][step], reference, deck.results[step])
    return {kind: sum(values) for kind, values in simulation.TALLY.by_kind.items() if kind.startswith("steps-")}


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def class_rows() -> list[str]:
    rows, lower = [], 0.0
    for limit, step in tables.STEP_CLASSES:
        rows.append(f"  {lower * 1000:6.0f} ps to {limit * 1000:4.0f} ps    {step:5g} ps")
        lower = limit
    rows.append(f"  {lower * 1000:6.0f} ps and above    {tables.STEP_DEFAULT_PS:5g} ps")
    return rows


def report_text(decks: list[Deck], cpu: dict, header: list[str]) -> tuple[str, bool]:
    lines = ["ERSA step study", ""] + header + [
        "",
        "1. Classes",
        "",
        "Each point of a table deck takes the step bound of the class that the floor under its",
        "faster output edge falls in.",
        "",
        "  faster output edge       step bound"] + class_rows() + [
        "",
        "2. Decks against the reference",
        "",
        f"For each class and cell one deck holds the points of the group whose faster output edges",
        f"in that class are fastest (edge), and one those of the group whose delays are nearest",
        f"zero (delay), at most {MAX_COPIES} a deck. Each deck ran at the class's step, at twice it and at a",
        f"{REFERENCE_PS:g} ps reference. The share is the worst error over the four tables as a share of",
        f"half the refinement bound there, the larger of {STEP_PCT:g} % and {STEP_NS * 1000:g} ps. A share of 1 or more",
        "at the class's step is a miss; the doubled step gates nothing.",
        ""]
    width = max((len(deck.task.name) for deck in decks), default=10)
    lines.append(f"  {'step':>5}  {'group':<{width}}  chosen by  points  least ps  delay ps  slew ps  share   "
                 f"doubled  share")
    passed = True
    for deck in decks:
        own, doubled = deck.results[deck.step], deck.results[deck.step * DOUBLED]
        passed &= own.share < 1.0
        mark = "" if own.share < 1.0 else "  MISS"
        lines.append(f"  {deck.step:5g}  {deck.task.name:<{width}}  {deck.criterion:<9}  {len(deck.points):6d}  "
                     f"{deck.least * 1000:8.1f}  {own.delay * 1000:8.3f}  {own.slew * 1000:7.3f}  "
                     f"{own.share:5.2f}   {deck.step * DOUBLED:5g} ps  {doubled.share:5.2f}{mark}")
    lines += ["", "3. Worst entry of each class", ""]
    for step in sorted({deck.step for deck in decks}):
        members = [deck for deck in decks if deck.step == step]
        worst = max(members, key=lambda deck: deck.results[step].share)
        entry = worst.results[step]
        lines.append(f"  {step:5g} ps: {worst.task.name}, {entry.kind} at {entry.point[0]:g} ns and "
                     f"{entry.point[1]:g} pF, {entry.error * 1000:.3f} ps against {entry.value * 1000:.2f} ps, "
                     f"share {entry.share:.2f}")
    lines += ["", "4. Simulation time", "", "ngspice CPU seconds of the study decks by step.", ""]
    for kind in sorted(cpu, key=lambda name: float(name[len("steps-"):-1])):
        lines.append(f"  {kind:<14} {cpu[kind]:8.1f} s")
    lines += ["", "5. Verdict", "",
              "  every entry at the class's step lies within half the refinement bound" if passed
              else "  some entries at the class's step miss half the refinement bound (MISS above)"]
    return "\n".join(lines) + "\n", passed


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def steps_command(sample: str, liberty: str, corner: str, build: str, report: str | None,
                  command: str) -> int:
    entries = flow.read_sample(Path(sample))
    library = views.read_liberty_tables(liberty)
    prepared = flow.prepare(entries, corner, build)

    # Groups on their written grids
    tasks, edges, delays = [], {}, {}
    for name, cell in prepared.cells.items():
        for group in prepared.groups[name]:
            task = tables.Task(cell, group, prepared.conditions[name], prepared.blocks[name],
                               prepared.netlists[name], [], [])
            found = written_tables(library, task)
            task.slews = list(found["rise_transition"]["index_1"])
            task.loads = list(found["rise_transition"]["index_2"])
            edges[id(task)] = faster_edges(found)
            delays[id(task)] = small_delays(found)
            tasks.append(task)

    # Corner floors, then the decks
    tables.settle(tasks, build)
    unsettled = [task for task in tasks if task.failed]
    if unsettled:
        raise ErsaError(f"{unsettled[0].name}: {unsettled[0].failed}")
    decks = choose(tasks, edges, delays)
    print(f"steps: {len(decks)} deck(s) of {len({deck.step for deck in decks})} class(es), "
          f"each at three steps", file=sys.stderr, flush=True)
    cpu = measure(decks, build)

    header = [f"Command   {command}", f"Commit    {flow.commit()}", f"Simulator {simulation.ngspice_version()}",
              f"Corner    {corner}", f"Liberty   {liberty}, whose grids gave the points"]
    text, passed = report_text(decks, cpu, header)
    if report:
        from .outputs import write_file
        write_file(report, text)
    print(text, end="")
    return 0 if passed else 1
