# ---------------------------------------------------------------------------
# steps.py : step classes against a 0.5 ps reference
# ---------------------------------------------------------------------------
"""Step study of the transient step classes (design review row R14).

Each point of a table deck gets the step bound of the class that the floor
under its faster output edge falls in (tables.step_for).  A run records
the step that each side state of each point was measured at, in its JSON
summary.  The study takes a run's Liberty and summary, and for each class
and cell picks the group whose points run at that class have the fastest
edges, and the group whose delays lie nearest zero.  Their points run
together and each alone, every kept side state at the step the run used,
against a 0.5 ps reference, and together at twice the run's steps.  Every
entry at the run's steps, together and alone, must lie within half the
refinement bound of the reference, the larger of 1.25 % and 0.5 ps.  The
doubled steps show the margin and gate nothing.

Enable groups take the same classes and are studied with the
combinational ones.  Disable decks run at a fixed step and are left to
the disable study (ersa/shares.py).
"""

from __future__ import annotations

import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import flow, simulation, tables, views
from .compare import grid_values
from .data import ErsaError
from .arcs import driven_levels
from .decks import OPTIONS, enable_jobs, table_jobs
from .outputs import show_report
from .simulation import MAX_COPIES, run_decks

REFERENCE_PS = 0.5
REFERENCE_OPTIONS = f"{OPTIONS} minbreak=1e-14"
STEP_PCT     = tables.REFINE_PCT / 2      # half the refinement bound, relative
STEP_NS      = tables.REFINE_NS / 2       # half the refinement bound, absolute
DOUBLED      = 2.0                        # the margin step, times the run's step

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


def compare(measured: dict, reference: dict, worst: Worst, kinds=tables.KINDS) -> None:
    """Add every entry of MEASURED (point -> kind -> ns) against REFERENCE to WORST."""
    for point, entry in measured.items():
        if point not in reference:
            raise ErsaError(f"point {point} has no reference measurement")
        for kind in kinds:
            if kind not in entry or kind not in reference[point]:
                raise ErsaError(f"point {point}: {kind} is missing")
            worst.add(point, kind, entry[kind], reference[point][kind])


# ---------------------------------------------------------------------------
# Points of each class
# ---------------------------------------------------------------------------

@dataclass
class Deck:
    """Points of one group run at one class's step: one deck together, and each alone."""
    step:      float                                      # the class, ps
    task:      tables.Task
    criterion: str                                        # edge or delay
    states:    list[str]                                  # kept side states, by when
    used:      dict                                       # state -> point -> step the run used, ps
    points:    list[tuple] = field(default_factory=list)
    least:     float = math.inf                           # least value of the criterion, ns
    results:   dict = field(default_factory=dict)         # (variant, setting) -> Worst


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
            missing = [kind for kind in task.kinds if kind not in found]
            if missing:
                raise ErsaError(f"{task.name}: the Liberty group has no {', '.join(missing)}")
            return found
    raise ErsaError(f"{task.name}: the Liberty file holds no such timing group")


def paired(found: dict, first: str, second: str, combine) -> dict[tuple, float]:
    """COMBINE of two tables of a written group at each grid point, which both must share."""
    if (found[first]["index_1"], found[first]["index_2"]) != (found[second]["index_1"], found[second]["index_2"]):
        raise ErsaError(f"{first} and {second} are on different grids")
    values = grid_values(found[second])
    return {point: combine(value, values[point]) for point, value in grid_values(found[first]).items()}


def faster_edges(found: dict) -> dict[tuple, float]:
    """Faster output edge at each grid point of a written group, in ns."""
    return paired(found, "rise_transition", "fall_transition", min)


def small_delays(found: dict) -> dict[tuple, float]:
    """The smaller delay in magnitude at each grid point of a written group, in ns."""
    return paired(found, "cell_rise", "cell_fall", lambda rise, fall: min(abs(rise), abs(fall)))


def read_summary(path: str) -> dict[str, dict]:
    """The groups of a run's JSON summary, by name."""
    try:
        summary = json.loads(Path(path).read_text(encoding="utf-8"))
        groups = {entry["group"]: entry for entry in summary["groups"]}
    except OSError as error:
        raise ErsaError(f"{path}: cannot read the run's summary ({error.strerror})") from None
    except (ValueError, KeyError, TypeError) as error:
        raise ErsaError(f"{path}: not a run summary with its groups ({error})") from None
    return groups


def run_steps(entry: dict, task: tables.Task, points: list[tuple]) -> tuple[list[str], dict]:
    """The kept side states of TASK's summary ENTRY and the step each was run at, at POINTS."""
    try:
        kept = list(entry["side_states"])
        recorded = {when: {(slew, load): step for slew, load, step in rows}
                    for when, rows in entry["steps_ps"].items()}
    except (KeyError, TypeError, ValueError) as error:
        raise ErsaError(f"{task.name}: the summary has no side states or steps ({error})") from None
    used = {}
    for when in kept:
        missing = [point for point in points if point not in recorded.get(when, {})]
        if missing:
            raise ErsaError(f"{task.name}: the summary has no step for state {when or '1'} at {missing[0]}")
        used[when] = {point: float(recorded[when][point]) for point in points}
    return kept, used


def choose(tasks: list[tables.Task], edges: dict[int, dict[tuple, float]],
           delays: dict[int, dict[tuple, float]], kept: dict[int, list[str]],
           used: dict[int, dict]) -> list[Deck]:
    """For each class and cell, the groups hardest for that class's step, and their points.

    A point belongs to every class that one of its kept states ran at.  Two
    criteria pick a group and order its points: the faster output edge,
    which sets the step error of every entry, and the smaller delay in
    magnitude, whose bound is the 0.5 ps floor near zero.  A deck takes the
    group's points of the class in that order, up to MAX_COPIES; where both
    criteria pick the same points, one deck serves.
    """
    best: dict[tuple[float, str, str], Deck] = {}
    for criterion, values in (("edge", edges), ("delay", delays)):
        for task in tasks:
            by_step: dict[float, list[tuple[float, tuple]]] = {}
            for point in edges[id(task)]:
                for step in sorted({used[id(task)][when][point] for when in kept[id(task)]}):
                    by_step.setdefault(step, []).append((values[id(task)][point], point))
            for step, entries in by_step.items():
                entries.sort()
                key = (step, task.cell.name, criterion)
                if key not in best or entries[0][0] < best[key].least:
                    best[key] = Deck(step, task, criterion, kept[id(task)], used[id(task)],
                                     [point for _, point in entries[:MAX_COPIES]], entries[0][0])
    chosen: list[Deck] = []
    for key in sorted(best):
        deck = best[key]
        if not any(other.task is deck.task and other.step == deck.step and other.points == deck.points
                   for other in chosen):
            chosen.append(deck)
    return chosen


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def label(variant: str, setting: str) -> str:
    return f"steps-{'alone-' if variant == 'alone' else ''}{setting}"


def deck_jobs(deck: Deck, setting: str, points: list[tuple] | None = None, variant: str = "together") -> list:
    """POINTS (by default all of DECK's) for every kept state, at one SETTING of the steps.

    SETTING is run (the steps the run used), doubled (twice those) or
    reference (0.5 ps).  Points that ran at different steps go to decks of
    their own, as in the run.
    """
    task = deck.task
    points = points or deck.points
    arcs = {arc.state.when: arc for arc in task.arcs(every=True)}

    # At a 0.5 ps step ngspice 45 stopped with "timestep too small" on the input edge at 4.54325 ns
    # of an inv_1 deck.  minbreak cleared it, with entries within 0.014 ps of the same deck whose
    # edge was moved by 50 fs, so the reference alone carries it.
    options = REFERENCE_OPTIONS if setting == "reference" else OPTIONS
    scale = DOUBLED if setting == "doubled" else 1.0
    jobs = []
    for when in deck.states:
        if when not in arcs:
            raise ErsaError(f"{task.name}: the run kept a side state {when!r} that the group does not have")
        steps_of = deck.used[when]
        step = (lambda point: REFERENCE_PS) if setting == "reference" else \
               (lambda point, steps_of=steps_of: steps_of[point] * scale)
        make = enable_jobs if task.group.timing_type == "three_state_enable" else table_jobs
        jobs += make(task.cell, arcs[when], task.conditions, points, task.block, task.netlist,
                     settle_ns=task.settle_ns, step_ps=step, kind=label(variant, setting), options=options)
    return jobs


def group_values(results: list[dict]) -> dict:
    """The slowest side state at each point and kind, as a group without `when` holds.

    A side state of an enable group gives one output edge, so each kind is
    the slowest of the states that give it.
    """
    merged: dict = {}
    for result in results:
        for point, entry in result.items():
            known = merged.setdefault(point, {})
            for kind in tables.KINDS:
                if kind in entry:
                    known[kind] = max(known.get(kind, -math.inf), entry[kind])
    return merged


def runs_of(deck: Deck) -> list[tuple[str, str, list[tuple]]]:
    """Every run of DECK: its points together at three settings, and each point alone at two."""
    together = [("together", setting, deck.points) for setting in ("run", "doubled", "reference")]
    alone = [("alone", setting, [point]) for point in deck.points for setting in ("run", "reference")]
    return together + alone


def measure(decks: list[Deck], build: str) -> dict:
    """Measure every deck's runs and compare each with its reference; CPU by kind.

    ngspice takes one time step for all copies of a deck, so a point with
    faster deck-mates is held to finer steps than it would take alone; the
    flow runs points alone too, in refinement and A3 decks.  Each point
    therefore also runs alone, against a reference alone, whose edge times
    match it.
    """
    runs, jobs = [], []
    for deck in decks:
        for variant, setting, points in runs_of(deck):
            for job in deck_jobs(deck, setting, points, variant):
                runs.append((deck, variant, setting))
                jobs.append(job)
    results = run_decks(jobs, build, label="steps ", keep_going=True)

    failures = []
    measured: dict[tuple, list[dict]] = {}
    for (deck, variant, setting), job, values in zip(runs, jobs, results):
        if isinstance(values, Exception):
            failures.append(str(values))
            continue
        measured.setdefault((id(deck), variant, setting), []).append(
            tables.point_results(job, values, deck.task.conditions))
    if failures:
        raise ErsaError(f"{len(failures)} study deck(s) failed: {failures[0]}")

    for deck in decks:
        for variant, settings in (("together", ("run", "doubled")), ("alone", ("run",))):
            reference = group_values(measured[(id(deck), variant, "reference")])
            for setting in settings:
                deck.results[(variant, setting)] = Worst()
                compare(group_values(measured[(id(deck), variant, setting)]), reference,
                        deck.results[(variant, setting)], deck.task.kinds)
    return {kind: sum(values) for kind, values in simulation.TALLY.by_kind.items() if kind.startswith("steps-")}


def classes() -> list[float]:
    """The step of every class, finest first."""
    return [step for _, step in tables.STEP_CLASSES] + [tables.STEP_DEFAULT_PS]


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
        "A point belongs to each class that one of its kept side states ran at in the run. For each",
        "class and cell one deck holds the points of the group whose faster output edges in that",
        "class are fastest (edge), and one those of the group whose delays are nearest zero (delay),",
        f"at most {MAX_COPIES} a deck. Every kept side state runs at the step the run used for it, and each",
        "entry is the slowest state's, as the Liberty holds it. The points ran together at the run's",
        f"steps, at twice them and at a {REFERENCE_PS:g} ps reference, and each point ran alone at the run's steps",
        "and at the reference. A share is the worst error over the four tables as a share of half the",
        f"refinement bound there, the larger of {STEP_PCT:g} % and {STEP_NS * 1000:g} ps. A share of 1 or more at the run's",
        "steps, together or alone, is a miss. The doubled steps gate nothing.",
        ""]
    width = max((len(deck.task.name) for deck in decks), default=10)
    lines.append(f"  {'step':>5}  {'group':<{width}}  chosen by  points  states  least ps  together  "
                 f"alone  doubled")
    passed = True
    for deck in decks:
        together, alone = deck.results[("together", "run")], deck.results[("alone", "run")]
        doubled = deck.results[("together", "doubled")]
        missed = together.share >= 1.0 or alone.share >= 1.0
        passed &= not missed
        lines.append(f"  {deck.step:5g}  {deck.task.name:<{width}}  {deck.criterion:<9}  {len(deck.points):6d}  "
                     f"{len(deck.states):6d}  {deck.least * 1000:8.1f}  {together.share:8.2f}  "
                     f"{alone.share:5.2f}  {doubled.share:7.2f}" + ("  MISS" if missed else ""))

    lines += ["", "3. Worst entry of each class", "",
              "The entry with the largest share among the decks of each class, together or alone.", ""]
    missing = [step for step in classes() if step not in {deck.step for deck in decks}]
    for step in classes():
        if step in missing:
            lines.append(f"  {step:5g} ps: no point of the sample ran at this class, so it is not checked")
            continue
        entries = [(deck.results[(variant, "run")], deck, variant)
                   for deck in decks if deck.step == step for variant in ("together", "alone")]
        entry, deck, variant = max(entries, key=lambda found: found[0].share)
        lines.append(f"  {step:5g} ps: {deck.task.name}, {entry.kind} at {entry.point[0]:g} ns and "
                     f"{entry.point[1]:g} pF, {variant}, {entry.error * 1000:.3f} ps against "
                     f"{entry.value * 1000:.2f} ps, share {entry.share:.2f}")
    passed &= not missing

    lines += ["", "4. Simulation time", "", "ngspice CPU seconds of the study decks.", ""]
    for kind in sorted(cpu):
        lines.append(f"  {kind:<24} {cpu[kind]:8.1f} s")
    lines += ["", "5. Verdict", "",
              "  every entry at the run's steps lies within half the refinement bound, and every class"
              "\n  was probed" if passed
              else "  some entries at the run's steps miss half the refinement bound, or a class was not"
                   "\n  probed (above)"]
    return "\n".join(lines) + "\n", passed


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def steps_command(sample: str, liberty: str, corner: str, build: str, report: str | None,
                  command: str, summary: str | None = None) -> int:
    summary = summary or str(Path(liberty).with_suffix(".json"))
    entries = flow.read_sample(Path(sample))
    library = views.read_liberty_tables(liberty)
    groups = read_summary(summary)
    prepared = flow.prepare(entries, corner, build)

    # Groups on their written grids, with the steps the run used
    tasks, edges, delays, kept, used = [], {}, {}, {}, {}
    for name, cell in prepared.cells.items():
        by_output = {function.output: function for function in prepared.functions[name]}
        for group in prepared.groups[name]:
            if group.timing_type == "three_state_disable":
                continue
            task = tables.Task(cell, group, prepared.conditions[name], prepared.blocks[name],
                               prepared.netlists[name], [], [],
                               driven=driven_levels(cell, by_output[group.pin], group))
            found = written_tables(library, task)
            if task.name not in groups:
                raise ErsaError(f"{summary}: no group {task.name}")
            task.slews = list(found["rise_transition"]["index_1"])
            task.loads = list(found["rise_transition"]["index_2"])
            edges[id(task)] = faster_edges(found)
            delays[id(task)] = small_delays(found)
            kept[id(task)], used[id(task)] = run_steps(groups[task.name], task, list(edges[id(task)]))
            tasks.append(task)

    # Settling times, then the decks
    tables.settle(tasks, build)
    unsettled = [task for task in tasks if task.failed]
    if unsettled:
        raise ErsaError(f"{unsettled[0].name}: {unsettled[0].failed}")
    decks = choose(tasks, edges, delays, kept, used)
    print(f"steps: {len(decks)} deck(s) of {len({deck.step for deck in decks})} class(es), each together at "
          f"three settings and each point alone at two", file=sys.stderr, flush=True)
    cpu = measure(decks, build)

    header = [f"Command   {command}", f"Commit    {flow.commit()}", f"Simulator {simulation.ngspice_version()}",
              f"Corner    {corner}", f"Liberty   {liberty}, whose grids gave the points",
              f"Summary   {summary}, whose steps were run"]
    text, passed = report_text(decks, cpu, header)
    show_report(text, report)
    return 0 if passed else 1
