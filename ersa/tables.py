# ---------------------------------------------------------------------------
# tables.py : NLDM tables, interpolation and grid refinement
# ---------------------------------------------------------------------------
"""Stage 7 of the flow.

Every timing group of every cell is measured on its grid in one pool, then
refined in rounds (architecture section 6).  The bound is the larger of
2.5 % and 1 ps, half of the sign-off bound.  After three rounds of
insertion one more probe must find no miss, or the group fails.
"""

from __future__ import annotations

import bisect
import math
from dataclasses import dataclass, field
from pathlib import Path

from .data import Cell, Conditions, ErsaError, Table, TimingGroup, TimingTables
from .decks import Arc, Schedule, table_jobs
from .simulation import DeckError, Job, run_decks

KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

REFINE_PCT    = 2.5        # refinement bound, relative
REFINE_NS     = 0.001      # refinement bound, absolute
REFINE_ROUNDS = 3          # rounds that may insert points
SETTLE_SHARE  = 0.10       # output must end within this share of swing of its rail


# ---------------------------------------------------------------------------
# Interpolation
# ---------------------------------------------------------------------------

def interval(axis: list[float], value: float) -> int:
    """Index i of the interval [axis[i], axis[i+1]] used for VALUE.

    Values off the axis use the first or last interval, so the result
    extrapolates linearly as a timer does.
    """
    if len(axis) < 2:
        raise ErsaError("an axis needs at least two points")
    return min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)


def interpolate(index_1: list[float], index_2: list[float], values: list[list[float]],
                slew: float, load: float) -> float:
    """Bilinear value of a table at (slew, load)."""
    i = interval(index_1, slew)
    j = interval(index_2, load)
    x0, x1 = index_1[i], index_1[i + 1]
    y0, y1 = index_2[j], index_2[j + 1]
    u = (slew - x0) / (x1 - x0)
    v = (load - y0) / (y1 - y0)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def misses(simulated: float, interpolated: float) -> bool:
    return abs(interpolated - simulated) > max(REFINE_PCT / 100.0 * abs(simulated), REFINE_NS)


def midpoint(low: float, high: float) -> float:
    return float(f"{(low + high) / 2:.7g}")


# ---------------------------------------------------------------------------
# Measurements of one deck
# ---------------------------------------------------------------------------

def point_results(job: Job, values: dict[str, float], conditions: Conditions) -> dict:
    """Table entries of every point of JOB, in ns, after the deck's checks."""
    schedule: Schedule = job.meta["schedule"]
    first = job.meta["first"]
    vdd = conditions.voltage
    results = {}
    for index, point in enumerate(job.meta["points"]):
        get = lambda prefix: values[f"{prefix}_{index}"]

        # output edges
        early_1 = get("e1") * 1e9 < schedule.t1
        early_2 = get("e2") * 1e9 < schedule.t2
        if early_1 or early_2:
            raise DeckError(f"{job.name}: point {point}: output crosses before the input ramp starts")

        # settling
        low_after_first = first == "fall"
        end_1, end_2 = get("v1"), get("v2")
        for value, low in ((end_1, low_after_first), (end_2, not low_after_first)):
            target = 0.0 if low else vdd
            if abs(value - target) > SETTLE_SHARE * vdd:
                raise DeckError(f"{job.name}: point {point}: output ends at {value:.3f} V, "
                                f"not within 10 % of {target:g} V")

        delay_1, slew_1 = get("d1") * 1e9, get("s1") * 1e9 / conditions.slew_derate
        delay_2, slew_2 = get("d2") * 1e9, get("s2") * 1e9 / conditions.slew_derate
        if slew_1 <= 0 or slew_2 <= 0:
            raise DeckError(f"{job.name}: point {point}: non-positive output slew")
        second = "rise" if first == "fall" else "fall"
        entry = {f"cell_{first}": delay_1, f"{first}_transition": slew_1,
                 f"cell_{second}": delay_2, f"{second}_transition": slew_2}

        # input charge
        if f"q1_{index}" in values:
            rise = -get("q1") / vdd * 1e12
            fall = get("q2") / vdd * 1e12
            if rise <= 0 or fall <= 0:
                raise DeckError(f"{job.name}: point {point}: input charge has the wrong sign")
            entry["capacitance"] = {"rise": rise, "fall": fall}
        results[point] = entry
    return results


# ---------------------------------------------------------------------------
# Groups
# ---------------------------------------------------------------------------

@dataclass
class Task:
    """One timing group of one cell, with its grid and every point measured."""
    cell:       Cell
    group:      TimingGroup
    conditions: Conditions
    block:      Path
    netlist:    Path
    slews:      list[float]
    loads:      list[float]
    charge:     tuple[float, float] | None = None
    measured:   dict = field(default_factory=dict)     # state when -> point -> entry
    rounds:     list[dict] = field(default_factory=list)
    converged:  bool = False
    worst:      dict = field(default_factory=dict)

    @property
    def name(self) -> str:
        return f"{self.cell.name} {self.group.related_pin}->{self.group.pin} {self.group.timing_sense}"

    def arcs(self) -> list[Arc]:
        return [Arc(self.group.related_pin, self.group.pin, state.sense, state)
                for state in self.group.states]

    def grid(self) -> list[tuple[float, float]]:
        return [(slew, load) for slew in self.slews for load in self.loads]

    def value(self, point: tuple[float, float], kind: str) -> float:
        """The slowest side state at POINT, which a group without `when` holds."""
        return max(self.measured[state.when][point][kind] for state in self.group.states)

    def table(self, kind: str) -> Table:
        return Table(list(self.slews), list(self.loads),
                     [[self.value((slew, load), kind) for load in self.loads] for slew in self.slews])

    def tables(self) -> TimingTables:
        return TimingTables(self.group, **{kind: self.table(kind) for kind in KINDS})

    def capacitance(self) -> dict[str, float] | None:
        if self.charge is None:
            return None
        state = self.group.states[0].when
        return self.measured[state][self.charge].get("capacitance")


def measure(tasks: list[tuple[Task, list[tuple[float, float]]]], build: str, label: str) -> None:
    """Measure each task at its points, every state, in one pool."""
    jobs, owners = [], []
    for task, points in tasks:
        for arc in task.arcs():
            done = task.measured.setdefault(arc.state.when, {})
            wanted = [point for point in points if point not in done]
            for job in table_jobs(task.cell, arc, task.conditions, wanted, task.block,
                                  task.netlist, charge_point=task.charge, kind=label):
                jobs.append(job)
                owners.append((task, arc.state.when))
    for job, values, (task, when) in zip(jobs, run_decks(jobs, build, label=f"{label} "), owners):
        task.measured[when].update(point_results(job, values, task.conditions))


def cells(task: Task) -> list[tuple[float, float, float, float]]:
    """Every cell of the current grid as (slew low, slew high, load low, load high)."""
    return [(s0, s1, c0, c1) for s0, s1 in zip(task.slews, task.slews[1:])
            for c0, c1 in zip(task.loads, task.loads[1:])]


def centre(box: tuple[float, float, float, float]) -> tuple[float, float]:
    return midpoint(box[0], box[1]), midpoint(box[2], box[3])


def edges(box: tuple[float, float, float, float]) -> dict[str, list[tuple[float, float]]]:
    """Edge midpoints of a cell: along slew at both loads, along load at both slews."""
    slew, load = centre(box)
    return {"slew": [(slew, box[2]), (slew, box[3])], "load": [(box[0], load), (box[1], load)]}


def worst_miss(task: Task, point: tuple[float, float]) -> tuple[bool, dict]:
    """Whether any table misses at POINT, and each table's error there."""
    found, errors = False, {}
    for kind in KINDS:
        table = task.table(kind)
        simulated = task.value(point, kind)
        interpolated = interpolate(table.index_1, table.index_2, table.values, *point)
        errors[kind] = (abs(interpolated - simulated), simulated)
        found |= misses(simulated, interpolated)
    return found, errors


def record_worst(task: Task, point: tuple[float, float], errors: dict) -> None:
    for kind, (error, simulated) in errors.items():
        if error > task.worst.get(kind, {}).get("error_ns", -1.0):
            share = 100 * error / abs(simulated) if simulated else math.inf
            task.worst[kind] = {"point": list(point), "error_ns": error, "error_pct": share}


def characterise(tasks: list[Task], build: str = "build") -> None:
    """Measure every task on its grid and refine it in place.

    A round probes the centres of cells not yet confirmed.  For each cell
    whose centre misses, its four edge midpoints are probed: a miss along
    slew inserts the slew midpoint, along load the load midpoint, and a
    miss at the centre alone inserts both.  Cells that pass are confirmed
    and are not probed again unless a new axis value splits them.
    """
    measure([(task, task.grid()) for task in tasks], build, "grid")
    confirmed = {id(task): set() for task in tasks}
    open_tasks = list(tasks)
    for round_number in range(1, REFINE_ROUNDS + 2):
        if not open_tasks:
            break
        boxes = {id(task): [box for box in cells(task) if box not in confirmed[id(task)]]
                 for task in open_tasks}
        measure([(task, [centre(box) for box in boxes[id(task)]]) for task in open_tasks],
                build, f"centre{round_number}")

        missed = {}
        for task in open_tasks:
            missed[id(task)] = []
            for box in boxes[id(task)]:
                found, errors = worst_miss(task, centre(box))
                if found:
                    missed[id(task)].append(box)
                else:
                    confirmed[id(task)].add(box)
                    record_worst(task, centre(box), errors)
        measure([(task, [point for box in missed[id(task)] for side in edges(box).values() for point in side])
                 for task in open_tasks if missed[id(task)]], build, f"edge{round_number}")

        grown = []
        for task in open_tasks:
            add_slews, add_loads = set(), set()
            for box in missed[id(task)]:
                sides = edges(box)
                slew_miss = any(worst_miss(task, point)[0] for point in sides["slew"])
                load_miss = any(worst_miss(task, point)[0] for point in sides["load"])
                if slew_miss or not load_miss:
                    add_slews.add(centre(box)[0])
                if load_miss or not slew_miss:
                    add_loads.add(centre(box)[1])
            task.rounds.append({"round": round_number, "slews": len(task.slews), "loads": len(task.loads),
                                "probed": len(boxes[id(task)]), "missed": len(missed[id(task)]),
                                "insert_slews": sorted(add_slews), "insert_loads": sorted(add_loads)})
            if not missed[id(task)]:
                task.converged = True
            elif round_number <= REFINE_ROUNDS:
                task.slews = sorted(set(task.slews) | add_slews)
                task.loads = sorted(set(task.loads) | add_loads)
                grown.append(task)
        if grown:
            measure([(task, task.grid()) for task in grown], build, f"refine{round_number}")
        open_tasks = grown
