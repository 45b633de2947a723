# ---------------------------------------------------------------------------
# figure.py : Monte Carlo 3-sigma delay against the ss corner
# ---------------------------------------------------------------------------
"""Figure 1 of Forzan and Pandini for ERSA's own cells (specification M10).

"Why We Need Statistical Static Timing Analysis" (section 2.1) sets the
3-sigma delay of a Monte Carlo run at each grid point against the delay of
the worst-case process corner.  Here process is the only difference.  The
Monte Carlo run is combined (global and mismatch) at tt, and the ss tables
are measured at the tt corner's voltage and temperature, from the same
table decks and the same rendered model block as the tt tables with the
process section changed to ss.  Each grid point takes, for each delay, the
side state that is slowest there in the tt tables, both for ss and for
Monte Carlo.

The 3-sigma delay is the mean plus three standard deviations.  Beside it
stand the 99.865 % point from mean, sigma and skewness (Cornish-Fisher) and
the empirical point with its sample count, since at 200 samples the
empirical point reads about 0.35 sigma low (ERSA design review, R17).

Each point's Monte Carlo copies run at the step bound of its table decks,
so that a step error cannot pass for a difference between ss and Monte
Carlo.  A sample is therefore split into one deck a step class, all of
one die: the draws are those of the sample in every deck.

One point is simulated a second time with the plain `.lib` line of the ss
section, which must give the same delays within SECOND_PCT.
"""

from __future__ import annotations

import json
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import flow, histograms, modelblock, moments, montecarlo, simulation
from .data import ErsaError
from .decks import step_chunks, table_jobs
from .histograms import Histogram
from .outputs import show_report, write_file
from .montecarlo import all_sigma_points
from .sensitivity import in_scope, slowest_states
from .simulation import run_decks
from .tables import Point, Task, point_results

PROCESS     = "tt"                       # the Monte Carlo run and the corner's nominal tables
CORNER      = "ss"                       # the worst-case process section, at the same voltage and temperature
DELAYS      = ("cell_rise", "cell_fall")
SECOND_PCT  = 0.1                        # second simulation against the plain .lib line, issue item 1
GRIDS       = ("sigma", "grid")          # 4 x 4 sigma points over the base grid, or the whole base grid
KIND        = "figure"
RUN         = "combined"

SECTIONS = (
    "1. Scope and runs",
    "2. Second simulation of the ss tables",
    "3. Delay at each grid point",
    "4. Where ss is optimistic and where pessimistic",
    "5. Histograms",
)


# ---------------------------------------------------------------------------
# Scope
# ---------------------------------------------------------------------------

def check_corner(corner: str) -> None:
    process = corner.split("_", 1)[0]
    if process != PROCESS:
        raise ErsaError(f"corner {corner}: the Figure 1 report compares a Monte Carlo run at {PROCESS} with "
                        f"the {CORNER} process at the same voltage and temperature, so it runs at a "
                        f"{PROCESS} corner")


def figure_tasks(tasks: list[Task], scope: str) -> list[Task]:
    """The combinational groups of SCOPE, each with converged tables."""
    chosen = in_scope(tasks, scope)
    if not chosen:
        raise ErsaError("no group in the Figure 1 scope")
    for task in chosen:
        if task.group.timing_type != "combinational":
            raise ErsaError(f"{task.name}: {task.group.timing_type} is not in the Figure 1 report, which "
                            f"compares combinational delays")
        if task.failed or not task.converged:
            raise ErsaError(f"{task.name}: its tt tables failed ({task.failed or 'refinement did not converge'}), "
                            f"so it has no Figure 1 points")
    return chosen


def grid_points(task: Task, grid: str) -> list[Point]:
    """The 4 x 4 sigma points, which hold the grid's corners, or every point of the base grid."""
    if grid == "sigma":
        return all_sigma_points(task)
    if grid == "grid":
        points = [(slew, load) for slew in task.conditions.slew_axis for load in task.conditions.load_axis]
        missing = [point for point in points if point not in task.grid()]
        if missing:
            raise ErsaError(f"{task.name}: base grid points {missing[:3]} are not on the group's grid")
        return points
    raise ErsaError(f"unknown Figure 1 grid '{grid}' (known: {', '.join(GRIDS)})")


def delay_states(task: Task, points: list[Point]) -> dict[str, dict[Point, list[str]]]:
    """The slowest tt side state of each point and delay, as the tt tables hold it."""
    chosen = {}
    for when, kinds_at in slowest_states(task, points).items():
        for point, kinds in kinds_at.items():
            delays = [kind for kind in kinds if kind in DELAYS]
            if delays:
                chosen.setdefault(when, {})[point] = delays
    return chosen


# ---------------------------------------------------------------------------
# ss tables
# ---------------------------------------------------------------------------

@dataclass
class Entry:
    """One delay of one group at one grid point."""
    task:  Task
    kind:  str
    point: Point
    when:  str
    tt:    float
    ss:    float = math.nan
    found: moments.Moments | None = None

    @property
    def place(self) -> str:
        return f"{self.task.name} {self.kind} at {self.point[0]:g} ns, {self.point[1] * 1000:.4g} fF"

    @property
    def margin(self) -> float:
        """ss less the Monte Carlo 3-sigma delay, in ns; above 0 ss is pessimistic."""
        return self.ss - self.found.three_sigma

    @property
    def difference(self) -> float:
        """ss against the Monte Carlo 3-sigma delay, in percent of the 3-sigma delay."""
        if self.found.three_sigma == 0:
            raise ErsaError(f"{self.place}: the Monte Carlo 3-sigma delay is 0, so no percent can be taken")
        return 100.0 * self.margin / abs(self.found.three_sigma)

    @property
    def sigmas(self) -> float:
        """ss above the Monte Carlo mean, in Monte Carlo sigmas; above 3 ss is pessimistic."""
        if self.found.sigma == 0:
            raise ErsaError(f"{self.place}: the Monte Carlo sigma is 0, so ss cannot be put in sigmas")
        return (self.ss - self.found.mean) / self.found.sigma


def ss_block(task: Task, build: str) -> Path:
    models = sorted({device.model for device in task.cell.devices})
    return modelblock.render(CORNER, models, Path(build) / "models")


def ss_jobs(task: Task, states: dict[str, dict[Point, list[str]]], build: str) -> list[tuple[str, object]]:
    """The tt table decks of each state's points, with the ss block in place of the tt block."""
    block = ss_block(task, build)
    arcs = {arc.state.when: arc for arc in task.arcs()}
    found = []
    for when, kinds_at in states.items():
        for job in table_jobs(task.cell, arcs[when], task.conditions, list(kinds_at), block, task.netlist,
                              settle_ns=task.settle_ns, step_ps=task.step_ps, kind=f"{KIND}-{CORNER}"):
            job.name = f"figure/{CORNER}/{job.name}"
            found.append((when, job))
    return found


def measure_ss(entries: list[Entry], states_of: dict[int, dict], build: str) -> None:
    """Every entry's ss delay; a failed deck fails the report."""
    jobs, owners = [], []
    tasks = list({id(entry.task): entry.task for entry in entries}.values())
    for task in tasks:
        for when, job in ss_jobs(task, states_of[id(task)], build):
            jobs.append(job)
            owners.append((task, when))
    results = run_decks(jobs, build, label=f"figure {CORNER} ", keep_going=True)
    measured = {}
    for job, values, (task, when) in zip(jobs, results, owners):
        if isinstance(values, Exception):
            raise ErsaError(f"{task.name}: {CORNER} table deck failed: {values}")
        for point, entry in point_results(job, values, task.conditions).items():
            measured[(id(task), when, point)] = entry
    for entry in entries:
        found = measured.get((id(entry.task), entry.when, entry.point), {})
        if entry.kind not in found:
            raise ErsaError(f"{entry.place}: no {CORNER} delay measured")
        entry.ss = found[entry.kind]


# ---------------------------------------------------------------------------
# Second simulation
# ---------------------------------------------------------------------------

@dataclass
class Second:
    place:    str
    rendered: dict[str, float]
    plain:    dict[str, float]

    def share(self, kind: str) -> float:
        if self.plain[kind] == 0:
            raise ErsaError(f"{self.place}: the plain .lib deck gives a {kind} of 0, so no percent can be taken")
        return 100.0 * abs(self.rendered[kind] - self.plain[kind]) / abs(self.plain[kind])

    @property
    def passed(self) -> bool:
        return all(self.share(kind) <= SECOND_PCT for kind in DELAYS)


def plain_deck(deck: str, block: Path, section: str) -> str:
    """DECK with its model block include replaced by the kit's `.lib` line of SECTION."""
    library = modelblock.combined_root() / "sky130.lib.spice"
    line = f'.include "{block}"'
    if deck.count(line) != 1:
        raise ErsaError(f"the deck includes its model block {block} {deck.count(line)} times, not once")
    return deck.replace(line, f'.lib "{library}" {section}')


def second_point(task: Task, points: list[Point]) -> Point:
    """The middle point of the group's Figure 1 points."""
    return sorted(points)[len(points) // 2]


def second_simulation(task: Task, states: dict[str, dict[Point, list[str]]], points: list[Point],
                      build: str) -> Second:
    """One point's ss delays from the rendered block and from the plain `.lib` line."""
    point = second_point(task, points)
    when = next(when for when, kinds_at in states.items() if point in kinds_at)
    arc = next(arc for arc in task.arcs() if arc.state.when == when)
    block = ss_block(task, build)
    rendered = table_jobs(task.cell, arc, task.conditions, [point], block, task.netlist,
                          settle_ns=task.settle_ns, step_ps=task.step_ps, kind=f"{KIND}-second")[0]
    rendered.name = f"figure/second/rendered/{rendered.name}"
    plain = simulation.Job(f"figure/second/plain/{rendered.name}", plain_deck(rendered.deck, block, CORNER),
                           rendered.measures, dict(rendered.meta))
    results = run_decks([rendered, plain], build, label="figure second ", keep_going=True)
    found = []
    for job, values in zip((rendered, plain), results):
        if isinstance(values, Exception):
            raise ErsaError(f"{task.name}: second simulation deck failed: {values}")
        entry = point_results(job, values, task.conditions)[point]
        found.append({kind: entry[kind] for kind in DELAYS})
    place = f"{task.name} at {point[0]:g} ns, {point[1] * 1000:.4g} fF, side state {when or '1'}"
    return Second(place, *found)


# ---------------------------------------------------------------------------
# Monte Carlo
# ---------------------------------------------------------------------------

def plans(tasks: list[Task], points_of: dict[int, list[Point]], build: str) -> list[montecarlo.Plan]:
    """One plan a group and step class, each point at the step bound of its table decks."""
    found = []
    for number, task in enumerate(tasks):
        for step, chunk in step_chunks(points_of[id(task)], task.step_ps):
            label = f"g{number}-step{step:g}"
            if any(plan.label == label for plan in found):
                label = f"{label}-{len(found)}"
            found.append(montecarlo.make_plan([task], lambda _, chunk=chunk: chunk, PROCESS, build,
                                              step_ps=step, label=label, two_edge=True))
    return found


def run_montecarlo(entries: list[Entry], tasks: list[Task], points_of: dict[int, list[Point]], build: str,
                   samples: int, seed: int) -> montecarlo.Run:
    run = montecarlo.run_plans(plans(tasks, points_of, build), [RUN], samples, seed, build)[RUN]
    if run.failures:
        raise ErsaError(f"{len(run.failures)} Monte Carlo sample(s) failed, first {run.failures[0]}")
    for entry in entries:
        key = montecarlo.entry_key(entry.task, entry.kind, entry.point, entry.when)
        values = run.values.get(key)
        if values is None or any(math.isnan(value) for value in values):
            raise ErsaError(f"{entry.place}: not measured in every Monte Carlo sample")
        entry.found = moments.moments(values)
    return run


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def picoseconds(value: float) -> str:
    return f"{value * 1000:8.2f}"


def point_lines(entries: list[Entry]) -> list[str]:
    lines = ["Each delay at each point, in ps: the tt table, the Monte Carlo mean, sigma and skewness, the",
             "3-sigma delay (mean plus three sigma), the 99.865 % point by Cornish-Fisher, the empirical",
             "99.865 % point (between the order statistics named), the ss delay, ss less the 3-sigma delay",
             "in ps and in percent of it, and ss above the Monte Carlo mean in sigmas.  Above 0 (above 3",
             "sigmas) ss is pessimistic, below it optimistic.  Where a delay lies near zero or below, as a",
             "falling output under a slow input and a light load can, the figures in ps and in sigmas are",
             "the ones to read.  The state is the side state slowest there in the tt tables.", ""]
    width = max(len(entry.task.name) for entry in entries)
    states = max(len(entry.when or "1") for entry in entries)
    lines.append(f"  {'group':<{width}}  {'kind':<9}  {'state':<{states}}  slew ns  load fF        tt      mean"
                 f"   sigma   skew   3-sigma  CF 99.865  empirical  order      ss     ss-3s     ss %  sigmas")
    for entry in entries:
        found = entry.found
        order = f"{found.high_between[0]}-{found.high_between[1]}"
        lines.append(f"  {entry.task.name:<{width}}  {entry.kind:<9}  {entry.when or '1':<{states}}  "
                     f"{entry.point[0]:7.4g}  "
                     f"{entry.point[1] * 1000:7.4g}  {picoseconds(entry.tt)}  {picoseconds(found.mean)}  "
                     f"{found.sigma * 1000:6.2f}  {found.skewness:5.2f}  {picoseconds(found.three_sigma)}  "
                     f"{picoseconds(found.high)}   {picoseconds(found.empirical_high)}  {order:<7}  "
                     f"{picoseconds(entry.ss)}  {entry.margin * 1000:+8.2f}  {entry.difference:+7.2f}  "
                     f"{entry.sigmas:+6.2f}")
    return lines


def map_lines(entries: list[Entry]) -> list[str]:
    """ss against the 3-sigma delay on the grid of each group and delay, and the extremes."""
    lines = ["ss against the Monte Carlo 3-sigma delay in percent, on each group's grid (rows are input",
             "slews in ns, columns output loads in fF).", ""]
    groups = {}
    for entry in entries:
        groups.setdefault((entry.task.name, entry.kind), []).append(entry)
    for (name, kind), found in groups.items():
        slews = sorted({entry.point[0] for entry in found})
        loads = sorted({entry.point[1] for entry in found})
        at = {entry.point: entry for entry in found}
        lines.append(f"  {name} {kind}")
        lines.append("    " + " " * 8 + "".join(f"{load * 1000:>9.4g}" for load in loads))
        for slew in slews:
            cells = "".join(f"{at[(slew, load)].difference:>+9.2f}" if (slew, load) in at else f"{'':>9}"
                            for load in loads)
            lines.append(f"    {slew:>8.4g}{cells}")
        optimistic = [entry for entry in found if entry.margin < 0]
        lines.append(f"    optimistic at {len(optimistic)} of {len(found)} points" +
                     (f": {optimistic_points(optimistic)}" if optimistic else ""))
        lines.append("")

    optimistic = sum(entry.margin < 0 for entry in entries)
    lines.append(f"  Over all {len(entries)} delays ss is optimistic at {optimistic} and pessimistic at "
                 f"{len(entries) - optimistic}.")
    lines += extreme_lines(entries, "percent", lambda entry: entry.difference, "%")
    lines += extreme_lines(entries, "ps", lambda entry: entry.margin * 1000, "ps")
    lines += extreme_lines(entries, "sigmas", lambda entry: entry.sigmas - 3.0, "sigma", "3 sigmas")
    return lines


def extreme_lines(entries: list[Entry], measure: str, value, unit: str, origin: str = "") -> list[str]:
    """The worst optimism and the worst pessimism by VALUE; of equal values the first in ENTRIES.

    VALUE is 0 where ss equals the 3-sigma delay; ORIGIN names that level
    where VALUE is counted from it.
    """
    low, high = min(entries, key=value), max(entries, key=value)
    lines = []
    if origin:
        measure = f"{measure} from {origin}"
    if value(low) < 0:
        lines.append(f"  {'Worst optimism':<15}  in {measure:<18} {value(low):+8.2f} {unit:<5} at {low.place}")
    else:
        lines.append(f"  No optimism; the least pessimism in {measure} is {value(low):+.2f} {unit} at {low.place}")
    if value(high) > 0:
        lines.append(f"  {'Worst pessimism':<15}  in {measure:<18} {value(high):+8.2f} {unit:<5} at {high.place}")
    else:
        lines.append(f"  No pessimism; the least optimism in {measure} is {value(high):+.2f} {unit} at {high.place}")
    return lines


def optimistic_points(chosen: list[Entry]) -> str:
    """The points of CHOSEN, each slew with its loads."""
    loads_at = {}
    for entry in sorted(chosen, key=lambda entry: entry.point):
        loads_at.setdefault(entry.point[0], []).append(f"{entry.point[1] * 1000:.4g}")
    return "; ".join(f"{slew:g} ns at {', '.join(loads)} fF" for slew, loads in loads_at.items())


def report_text(header: list[str], scope_lines: list[str], second: Second, entries: list[Entry],
                folder: Path | None) -> str:
    if not entries:
        raise ErsaError("no delay in the Figure 1 report")
    difference = Histogram("ss against Monte Carlo 3-sigma delay", "%")
    margin = Histogram("ss less Monte Carlo 3-sigma delay", "ps")
    for entry in entries:
        difference.add(entry.difference, entry.place)
        margin.add(entry.margin * 1000, entry.place)
    lines = [f"ERSA Figure 1 report, {PROCESS} Monte Carlo against {CORNER}", ""] + header + [""]
    lines += [SECTIONS[0], ""] + scope_lines
    lines += ["", SECTIONS[1], "",
              f"One point's {CORNER} delays from the rendered block of the table decks and from a deck with the",
              f"plain .lib line of section {CORNER}, bound {SECOND_PCT:g} %.", "",
              f"  {second.place}"]
    for kind in DELAYS:
        verdict = "pass" if second.share(kind) <= SECOND_PCT else "FAIL"
        lines.append(f"    {kind:<9}  rendered {second.rendered[kind] * 1000:9.3f} ps  plain "
                     f"{second.plain[kind] * 1000:9.3f} ps  {second.share(kind):6.3f} %  {verdict}")
    lines += ["", SECTIONS[2], ""] + point_lines(entries)
    lines += ["", SECTIONS[3], ""] + map_lines(entries)
    lines += ["", SECTIONS[4], ""] + histograms.section([difference, margin], folder, "figure1")
    return "\n".join(lines) + "\n"


HEADING = re.compile(r"^(\d+)\. \S")
CONTENT = (                                          # a line that each section must hold, by section
    re.compile(r"^Monte Carlo \w+ run .* \d+ samples, seed \d+"),
    re.compile(r"^    cell_(rise|fall) +rendered .* (pass|FAIL)$"),
    re.compile(r"^  \S.* cell_(rise|fall) .*[+-]\d+\.\d\d +[+-]\d+\.\d\d$"),
    re.compile(r"^  Over all \d+ delays ss is optimistic at \d+"),
    re.compile(r"^  ss .*: count \d+, median "),
)


def check_sections(text: str) -> None:
    """Every section of SECTIONS stands in TEXT, in order, and holds the lines that make it.

    A section needs at least one line of the kind that only its figures
    give, so that a heading over prose alone fails.
    """
    lines = text.splitlines()
    starts = [number for number, line in enumerate(lines) if HEADING.match(line)]
    titles = [lines[number] for number in starts]
    if titles != list(SECTIONS):
        missing = [title for title in SECTIONS if title not in titles]
        raise ErsaError(f"the Figure 1 report's sections are {titles}, not {list(SECTIONS)}"
                        + (f"; missing {missing}" if missing else ""))
    for index, start in enumerate(starts):
        end = starts[index + 1] if index + 1 < len(starts) else len(lines)
        body = lines[start + 1:end]
        if not any(line.strip() for line in body):
            raise ErsaError(f"section '{lines[start]}' of the Figure 1 report is empty")
        if not any(CONTENT[index].match(line) for line in body):
            raise ErsaError(f"section '{lines[start]}' of the Figure 1 report holds none of its figures")


def document(entries: list[Entry], second: Second, run: montecarlo.Run, header: dict) -> dict:
    rows = []
    for entry in entries:
        rows.append({"cell": entry.task.cell.name, "related_pin": entry.task.group.related_pin,
                     "pin": entry.task.group.pin, "timing_sense": entry.task.group.timing_sense,
                     "kind": entry.kind, "slew": entry.point[0], "load": entry.point[1], "state": entry.when,
                     "tt": entry.tt, "ss": entry.ss, "mean": entry.found.mean, "sigma": entry.found.sigma,
                     "skewness": entry.found.skewness, "three_sigma": entry.found.three_sigma,
                     "cornish_fisher": entry.found.high, "empirical": entry.found.empirical_high,
                     "samples": run.values[montecarlo.entry_key(entry.task, entry.kind, entry.point, entry.when)]})
    return dict(header, units={"time": "ns", "load": "pF"}, second={
        "place": second.place, "rendered": second.rendered, "plain": second.plain}, entries=rows)


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def figure_command(sample: str, scope: str, grid: str, corner: str, build: str, out: str, command: str,
                   report: str | None = None, samples: int = montecarlo.SAMPLES,
                   seed: int = montecarlo.SEED) -> int:
    """Tables, second simulation, Monte Carlo and report; 1 when the second simulation misses."""
    check_corner(corner)
    if grid not in GRIDS:
        raise ErsaError(f"unknown Figure 1 grid '{grid}' (known: {', '.join(GRIDS)})")
    montecarlo.check_samples(samples)
    started = time.monotonic()
    before = simulation.TALLY.cpu
    tally = simulation.TALLY
    counts = (tally.decks, tally.cached)

    # tt tables, from the cache where a run made them
    found = flow.nominal(flow.read_sample(Path(sample)), corner, build)
    if found.misses:
        raise ErsaError("; ".join(f"{miss['cell']} {miss['group']}: {miss['reason']}" for miss in found.misses)
                        + ", so the Figure 1 report would lack its groups")
    tasks = figure_tasks(found.tasks, scope)

    # Entries at the slowest tt side states
    points_of, states_of, entries = {}, {}, []
    for task in tasks:
        points_of[id(task)] = grid_points(task, grid)
        states_of[id(task)] = delay_states(task, points_of[id(task)])
        for when, kinds_at in states_of[id(task)].items():
            for point, kinds in kinds_at.items():
                entries += [Entry(task, kind, point, when, task.measured[when][point][kind]) for kind in kinds]
    entries.sort(key=lambda entry: (tasks.index(entry.task), DELAYS.index(entry.kind), entry.point))

    # ss tables and their second simulation
    measure_ss(entries, states_of, build)
    second = second_simulation(tasks[0], states_of[id(tasks[0])], points_of[id(tasks[0])], build)

    # Combined Monte Carlo at tt
    tables_cpu = tally.cpu - before
    tables_decks = (tally.decks - counts[0], tally.cached - counts[1])
    run = run_montecarlo(entries, tasks, points_of, build, samples, seed)
    montecarlo_cpu = tally.cpu - before - tables_cpu
    montecarlo_decks = (tally.decks - counts[0] - tables_decks[0], tally.cached - counts[1] - tables_decks[1])

    conditions = tasks[0].conditions
    revision = flow.commit()
    header = [f"Command   {command}", f"Commit    {revision}", f"Simulator {simulation.ngspice_version()}",
              f"Time      {time.monotonic() - started:.0f} s wall",
              f"Tables    {tables_decks[0]} decks of the tt and ss tables and the second simulation "
              f"({tables_decks[1]} from the cache), {tables_cpu:.0f} s of ngspice CPU",
              f"Samples   {montecarlo_decks[0]} Monte Carlo decks ({montecarlo_decks[1]} from the cache), "
              f"{montecarlo_cpu:.0f} s of ngspice CPU"]
    points = "the 4 x 4 sigma points, which span the base grid" if grid == "sigma" else "the base grid"
    scope_lines = [
        f"Monte Carlo {RUN} run (global and mismatch) at {PROCESS}, {samples} samples, seed {seed}, at "
        f"{conditions.voltage:g} V and {conditions.temperature:g} C.",
        f"ss tables from section {CORNER} of the kit's model library at the same voltage and temperature.",
        "The delay of the whole ss_100C_1v60 corner is not printed, because that corner is not built",
        f"yet (specification P2).  The groups and their grid points, {points}, are listed below.", ""]
    for task in tasks:
        chosen = points_of[id(task)]
        slews, loads = len({point[0] for point in chosen}), len({point[1] for point in chosen})
        scope_lines.append(f"  {task.name:<44} {slews} slews x {loads} loads, {len(chosen)} points")
    out_path = Path(out)
    text = report_text(header, scope_lines, second, entries, out_path / "histograms")
    check_sections(text)
    write_file(out_path / "figure1.json", json.dumps(document(entries, second, run, {
        "command": command, "commit": revision, "corner": corner, "process": PROCESS, "worst_case": CORNER,
        "run": RUN, "samples": samples, "seed": seed, "grid": grid}), indent=1) + "\n")
    show_report(text, report)
    if not second.passed:
        print(f"figure: the second simulation of the {CORNER} tables misses {SECOND_PCT:g} % at {second.place}",
              file=sys.stderr)
        return 1
    return 0
