# ---------------------------------------------------------------------------
# tables.py : NLDM tables, interpolation and grid refinement
# ---------------------------------------------------------------------------
"""Stage 7 of the flow.

Every timing group of every cell is measured on its grid in one pool, then
refined in rounds (architecture section 6).  The bound is the larger of
2.5 % and 1 ps, half of the sign-off bound.  After three rounds of
insertion one more probe must find no miss, or the group fails.  Last,
each group is compared with ngspice at points that no probe used, against
the sign-off bound of 5 % or 2 ps (specification A3).  The signed error of
every table at every confirmed centre and every unseen point is kept on
the group for the run report's histograms.
"""

from __future__ import annotations

import bisect
import math
from dataclasses import dataclass, field
from pathlib import Path

from .arcs import floating_vectors
from .data import Cell, Conditions, ErsaError, Table, TimingGroup, TimingTables
from .decks import DISABLE_SHARE, Arc, Schedule, disable_jobs, enable_jobs, pin_jobs, table_jobs
from .simulation import DeckError, Job, MissingError, run_decks

KINDS            = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TRANSITION_KINDS = ("rise_transition", "fall_transition")
SHARE_TOLERANCE  = 0.05     # disable deck: a copy's current before the edge against the driven copy's

REFINE_PCT      = 2.5      # refinement bound, relative
REFINE_NS       = 0.001    # refinement bound, absolute
REFINE_ROUNDS   = 3        # rounds that may insert points
MAX_AXIS_POINTS = 24       # an axis that would grow past this fails its group
SETTLE_SHARE    = 0.10     # output must end within this share of swing of its rail
UNSEEN_PCT      = 5.0      # specification A3, relative
UNSEEN_NS       = 0.002    # specification A3, absolute
UNSEEN_SPREAD   = 4        # unseen points on each axis, spread over the grid
UNSEEN_PLACES   = ((0.5, 0.0), (0.0, 0.5), (1 / 3, 2 / 3))   # shares of a cell along slew and load

PRUNE_PCT       = 0.5      # a side state within this of the slowest may be dropped
PRUNE_NS        = 0.0002

SETTLE_TRANSITIONS = 3.0   # settling time after a ramp, in output transitions
STEP_CLASSES       = ((0.040, 2.0), (0.100, 5.0), (0.200, 10.0), (0.400, 20.0))   # faster edge under ns: step ps
STEP_DEFAULT_PS    = 40.0
SETTLE_FLOOR_NS    = 0.5
SETTLE_PROBE_NS    = 10.0  # settling of the first probe, in default_max_transition
SETTLE_ATTEMPTS    = 3     # the probe's settling doubles after each unsettled try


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


def bound_ns(value: float, percent: float, floor_ns: float) -> float:
    """The larger of PERCENT of VALUE and FLOOR_NS, the form of every bound here."""
    return max(percent / 100.0 * abs(value), floor_ns)


def misses(simulated: float, interpolated: float) -> bool:
    return abs(interpolated - simulated) > bound_ns(simulated, REFINE_PCT, REFINE_NS)


def midpoint(low: float, high: float) -> float:
    return float(f"{(low + high) / 2:.7g}")


# ---------------------------------------------------------------------------
# Measurements of one deck
# ---------------------------------------------------------------------------

class UnsettledError(DeckError):
    """An output that does not end near its rail within the deck's settling time."""


def state_kinds(timing: str, driven: int | None) -> tuple[str, ...]:
    """Tables that one side state of a group of TIMING gives.

    An enable gives the edge to the driven level.  A disable gives the
    delay from that level to Z, which Liberty files under rise for 0 to Z
    and fall for 1 to Z.
    """
    if timing == "combinational":
        return KINDS
    if driven not in (0, 1):
        raise ErsaError(f"a {timing} side state needs its driven level, not {driven!r}")
    if timing == "three_state_enable":
        return ("cell_rise", "rise_transition") if driven else ("cell_fall", "fall_transition")
    if timing == "three_state_disable":
        return ("cell_fall",) if driven else ("cell_rise",)
    raise ErsaError(f"timing type {timing!r} is not characterised")


def point_results(job: Job, values: dict[str, float], conditions: Conditions) -> dict:
    """Table entries of every point of JOB, in ns, after the deck's checks."""
    timing = job.meta.get("timing", "combinational")
    if timing in ("three_state_enable", "edge"):
        return enable_results(job, values, conditions)
    if timing == "three_state_disable":
        return disable_results(job, values, conditions)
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
                raise UnsettledError(f"{job.name}: point {point}: output ends at {value:.3f} V, "
                                f"not within 10 % of {target:g} V")

        delay_1, slew_1 = get("d1") * 1e9, get("s1") * 1e9 / conditions.slew_derate
        delay_2, slew_2 = get("d2") * 1e9, get("s2") * 1e9 / conditions.slew_derate
        if slew_1 <= 0 or slew_2 <= 0:
            raise DeckError(f"{job.name}: point {point}: non-positive output slew")
        second = "rise" if first == "fall" else "fall"
        entry = {f"cell_{first}": delay_1, f"{first}_transition": slew_1,
                 f"cell_{second}": delay_2, f"{second}_transition": slew_2}

        # input charge, the input rising first
        charge = input_charge(job, values, index, "rise", vdd, point)
        if charge is not None:
            entry["capacitance"] = charge
        results[point] = entry
    return results


def input_charge(job: Job, values: dict[str, float], index: int, first: str, vdd: float, point) -> dict | None:
    """Input capacitance in pF of each input edge, from the charge of copy INDEX.

    FIRST is the input's edge at t1; the other edge follows at t2.
    """
    if f"q1_{index}" not in values:
        return None
    charges = {first: values[f"q1_{index}"], "fall" if first == "rise" else "rise": values[f"q2_{index}"]}
    rise = -charges["rise"] / vdd * 1e12
    fall = charges["fall"] / vdd * 1e12
    if rise <= 0 or fall <= 0:
        raise DeckError(f"{job.name}: point {point}: input charge has the wrong sign")
    return {"rise": rise, "fall": fall}


def enable_results(job: Job, values: dict[str, float], conditions: Conditions) -> dict:
    """Table entries of an enable deck, or of one edge of a combinational arc: the edge to its level."""
    schedule: Schedule = job.meta["schedule"]
    vdd = conditions.voltage
    edge, driven = job.meta["out_edge"], job.meta["driven"]
    results = {}
    for index, point in enumerate(job.meta["points"]):
        get = lambda prefix: values[f"{prefix}_{index}"]

        # held level, early crossing, settling
        held = vdd if edge == "fall" else 0.0
        if abs(get("v0") - held) > SETTLE_SHARE * vdd:
            raise DeckError(f"{job.name}: point {point}: output is at {get('v0'):.3f} V before the edge, "
                            f"not held within 10 % of {held:g} V")
        if get("e1") * 1e9 < schedule.t1:
            raise DeckError(f"{job.name}: point {point}: output crosses before the input ramp starts")
        target = vdd if driven else 0.0
        if abs(get("v1") - target) > SETTLE_SHARE * vdd:
            raise UnsettledError(f"{job.name}: point {point}: output ends at {get('v1'):.3f} V, "
                                 f"not within 10 % of {target:g} V")

        slew = get("s1") * 1e9 / conditions.slew_derate
        if slew <= 0:
            raise DeckError(f"{job.name}: point {point}: non-positive output slew")
        entry = {f"cell_{edge}": get("d1") * 1e9, f"{edge}_transition": slew}
        charge = input_charge(job, values, index, job.meta["in_edge"], vdd, point)
        if charge is not None:
            entry["capacitance"] = charge
        results[point] = entry
    return results


def disable_results(job: Job, values: dict[str, float], conditions: Conditions) -> dict:
    """Table entries of a disable deck: input threshold to the last fall of the output current.

    Before the edge each copy must carry the driven copy's current, and at
    the end less than DISABLE_SHARE of it.
    """
    schedule: Schedule = job.meta["schedule"]
    kind = state_kinds("three_state_disable", job.meta["driven"])[0]
    share = job.meta.get("share", DISABLE_SHARE)
    results = {}
    for index, point in enumerate(job.meta["points"]):
        get = lambda prefix: values[f"{prefix}_{index}"]
        if abs(get("r0") - 1.0) > SHARE_TOLERANCE:
            raise DeckError(f"{job.name}: point {point}: output current before the edge is {get('r0'):.3f} "
                            f"of the driven copy's, not within {SHARE_TOLERANCE:g} of 1")
        if get("r1") >= share:
            raise DeckError(f"{job.name}: point {point}: output current ends at {get('r1'):.3f} of its "
                            f"driven value, not under {share:g}")
        if get("z1") * 1e9 < schedule.t1:
            raise DeckError(f"{job.name}: point {point}: output current falls before the input ramp starts")
        results[point] = {kind: (get("z1") - get("a1")) * 1e9}
    return results


# ---------------------------------------------------------------------------
# Groups
# ---------------------------------------------------------------------------

Point = tuple[float, float]
Box   = tuple[float, float, float, float]


@dataclass
class PointError:
    """One table's bilinear value against ngspice at one point, in ns."""
    stage:     str          # refine at a confirmed centre, unseen at an A3 point
    kind:      str
    point:     Point
    error:     float        # table less simulated
    simulated: float

    @property
    def percent(self) -> float:
        """The error in percent of the simulated value; infinite at a simulated 0."""
        return 100 * self.error / abs(self.simulated) if self.simulated else math.copysign(math.inf, self.error)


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
    charge:     Point | None = None
    measured:   dict = field(default_factory=dict)     # state when -> point -> entry
    rounds:     list[dict] = field(default_factory=list)
    converged:  bool = False
    worst:      dict = field(default_factory=dict)
    unseen:     dict = field(default_factory=dict)
    failed:     str = ""
    unsettled:  bool = False
    active:     list[str] | None = None                # side states kept after the grid, by when
    transition: dict = field(default_factory=dict)     # corner point -> larger output transition
    fastest:    dict = field(default_factory=dict)     # corner point -> faster output edge, any state
    steps:      dict = field(default_factory=dict)     # state when -> point -> step bound ps used
    known:      tuple | None = None                    # axes of the last grid measured whole
    driven:     dict = field(default_factory=dict)     # state when -> driven level, three-state only
    sigma:      dict = field(default_factory=dict)     # kind -> mismatch sigma table (LVF)
    global_sigma: dict = field(default_factory=dict)   # kind -> global sigma table
    sensitivities: list = field(default_factory=list)  # Sensitivity records of the sigma points
    sigma_checks: list = field(default_factory=list)   # Sensitivity records of the check points between them
    variation:  dict = field(default_factory=dict)     # parameters perturbed, with their sigmas
    sigma_failed: str = ""                             # why the group's sigma is not written, nominal kept
    errors:     list = field(default_factory=list)     # PointError of every confirmed centre and unseen point

    @property
    def name(self) -> str:
        return f"{self.cell.name} {self.group.related_pin}->{self.group.pin} {self.group.timing_sense}"

    def states(self, every: bool = False) -> list:
        if every or self.active is None:
            return list(self.group.states)
        return [state for state in self.group.states if state.when in self.active]

    def arcs(self, every: bool = False) -> list[Arc]:
        return [Arc(self.group.related_pin, self.group.pin, state.sense, state,
                    self.group.timing_type, self.driven.get(state.when))
                for state in self.states(every)]

    def state_kinds(self, state) -> tuple[str, ...]:
        return state_kinds(self.group.timing_type, self.driven.get(state.when))

    @property
    def kinds(self) -> tuple[str, ...]:
        """Tables of the group, those that any of its side states gives."""
        given = {kind for state in self.group.states for kind in self.state_kinds(state)}
        return tuple(kind for kind in KINDS if kind in given)

    @property
    def disable(self) -> bool:
        return self.group.timing_type == "three_state_disable"

    def grid(self) -> list[Point]:
        return [(slew, load) for slew in self.slews for load in self.loads]

    def value(self, point: Point, kind: str, every: bool = False) -> float:
        """The slowest side state at POINT, which a group without `when` holds.

        Only the side states that give KIND count; a three-state state gives
        one edge.
        """
        found = [self.measured[state.when][point][kind] for state in self.states(every)
                 if kind in self.state_kinds(state)]
        if not found:
            raise ErsaError(f"{self.name}: no side state gives {kind}")
        return max(found)

    def table(self, kind: str) -> Table:
        return Table(list(self.slews), list(self.loads),
                     [[self.value((slew, load), kind) for load in self.loads] for slew in self.slews])

    def tables(self) -> TimingTables:
        """The tables that the views write. A group left out keeps its sigma on the task only."""
        written = not self.sigma_failed
        return TimingTables(self.group, **{kind: self.table(kind) for kind in self.kinds},
                            sigma=dict(self.sigma) if written else {},
                            global_sigma=dict(self.global_sigma) if written else {})

    def capacitance(self) -> dict[str, float] | None:
        """Input capacitance at the charge point, the largest over every side state."""
        if self.charge is None:
            return None
        found = [self.measured[state.when][self.charge].get("capacitance") for state in self.group.states]
        if any(entry is None for entry in found):
            raise ErsaError(f"{self.name}: input charge not measured at every side state")
        return {edge: max(entry[edge] for entry in found) for edge in ("rise", "fall")}

    def corners(self) -> list[Point]:
        return [(slew, load) for slew in (self.slews[0], self.slews[-1])
                for load in (self.loads[0], self.loads[-1])]

    def transition_estimate(self, point: Point) -> float:
        """Output transition at POINT, bilinear between the four measured corners."""
        corners = self.corners()
        if any(corner not in self.transition for corner in corners):
            raise ErsaError(f"{self.name}: transitions at the grid corners are not measured")
        slews = sorted({corners[0][0], corners[3][0]})
        loads = sorted({corners[0][1], corners[3][1]})
        if len(slews) < 2 or len(loads) < 2:
            return max(self.transition[corner] for corner in corners)
        values = [[self.transition[(slew, load)] for load in loads] for slew in slews]
        slew = min(max(point[0], slews[0]), slews[1])
        load = min(max(point[1], loads[0]), loads[1])
        return interpolate(slews, loads, values, slew, load)

    def settle_ns(self, points: list[Point]) -> float:
        """Settling time for a deck of POINTS, from the slowest output among them."""
        slowest = max(self.transition_estimate(point) for point in points)
        return max(SETTLE_FLOOR_NS, SETTLE_TRANSITIONS * slowest)

    def fastest_transition(self, point: Point) -> float:
        """A floor under the faster output transition at POINT, over every side state.

        Once a grid is measured whole, it is the least measured value at the
        four grid points around POINT, which stays under the true value where
        the transition rises with slew and load.  Before that only the
        corners are known, and each slew edge of the grid is taken as linear
        in load between its two corners, the lesser of the two edges.  That
        can lie a little above the true edge where the edge bends with load;
        the step study runs every point at the step that it got.
        """
        if self.known is not None:
            slews, loads = self.known
            around = [(slew, load) for slew in neighbours(slews, point[0]) for load in neighbours(loads, point[1])]
            found = [entry[kind] for values in self.measured.values() for grid_point in around
                     if (entry := values.get(grid_point)) for kind in TRANSITION_KINDS if kind in entry]
            if not found:
                raise ErsaError(f"{self.name}: no transition measured on the grid around {point}")
            return min(found)

        corners = self.corners()
        if any(corner not in self.fastest for corner in corners):
            raise ErsaError(f"{self.name}: transitions at the grid corners are not measured")
        low, high = self.loads[0], self.loads[-1]
        load = min(max(point[1], low), high)
        share = (load - low) / (high - low) if high > low else 0.0
        edges = []
        for slew in dict.fromkeys((self.slews[0], self.slews[-1])):
            light, heavy = self.fastest[(slew, low)], self.fastest[(slew, high)]
            edges.append(light + share * (heavy - light))
        return min(edges)

    def step_ps(self, point: Point) -> float:
        """Step bound for POINT, from the floor under its faster output edge.

        The classes come from the step study of reports/steps_tt_025C_1v80.txt,
        which found the step error within half the refinement bound at every
        point that it ran.
        """
        return step_for(self.fastest_transition(point))


def step_for(transition: float) -> float:
    """Step bound in ps of the class that an output TRANSITION in ns falls in."""
    for limit, step in STEP_CLASSES:
        if transition < limit:
            return step
    return STEP_DEFAULT_PS


def neighbours(axis: list[float], value: float) -> list[float]:
    """The axis values on either side of VALUE, or the one value of a single-point axis."""
    if len(axis) < 2:
        return list(axis)
    index = interval(axis, value)
    return [axis[index], axis[index + 1]]


def measure(tasks: list[tuple[Task, list[Point]]], build: str, label: str,
            settle_ns: float | None = None, every: bool = False) -> None:
    """Measure each task at its points, at its kept side states or EVERY one, in one pool.

    A deck that fails marks its task failed with the deck's message; the
    other tasks go on.
    """
    jobs, owners = [], []
    for task, points in tasks:
        if task.failed:
            continue
        for arc in task.arcs(every):
            done = task.measured.setdefault(arc.state.when, {})
            wanted = [point for point in dict.fromkeys(points) if point not in done]
            settle = settle_ns if settle_ns is not None else task.settle_ns
            step = None if settle_ns is not None else task.step_ps
            if task.disable:
                found = disable_jobs(task.cell, arc, task.conditions, wanted, task.block, task.netlist,
                                     kind=label)
            else:
                make = enable_jobs if arc.timing == "three_state_enable" else table_jobs
                found = make(task.cell, arc, task.conditions, wanted, task.block, task.netlist,
                             charge_point=task.charge, settle_ns=settle, step_ps=step, kind=label)
            for job in found:
                job.meta["group"] = task.name
                jobs.append(job)
                owners.append((task, arc.state.when))
    results = run_decks(jobs, build, label=f"{label} ", keep_going=True)
    for job, values, (task, when) in zip(jobs, results, owners):
        if task.failed:
            continue
        if isinstance(values, Exception):
            task.failed = str(values)
            task.unsettled = isinstance(values, MissingError)
            continue
        try:
            task.measured[when].update(point_results(job, values, task.conditions))
            task.steps.setdefault(when, {}).update({point: job.meta["step"] for point in job.meta["points"]})
        except DeckError as error:
            task.failed = str(error)
            task.unsettled = isinstance(error, UnsettledError)


# ---------------------------------------------------------------------------
# Three-state pins
# ---------------------------------------------------------------------------

def pin_capacitance(cells: dict, functions: dict, conditions: dict, slews: dict, blocks: dict,
                    netlists: dict, build: str) -> tuple[dict, dict]:
    """Capacitance of every three-state output with its driver off, in pF.

    Each output is driven by a ramp of the cell's reference slew at every
    input vector that floats it, and the largest charge over the swing of
    each edge is kept.  Returns the capacitance by cell and pin, and the
    reason of each cell whose deck failed.
    """
    jobs, owners = [], []
    for name, cell in cells.items():
        for function in functions[name]:
            if function.three_state is None:
                continue
            for job in pin_jobs(cell, function.output, floating_vectors(cell, function), conditions[name],
                                slews[name], blocks[name], netlists[name]):
                jobs.append(job)
                owners.append((name, function.output))
    results = run_decks(jobs, build, label="pin ", keep_going=True) if jobs else []

    pins: dict[str, dict] = {}
    failures: dict[str, str] = {}
    for job, values, (name, pin) in zip(jobs, results, owners):
        if isinstance(values, Exception):
            failures.setdefault(name, str(values))
            continue
        for index, vector in enumerate(job.meta["vectors"]):
            try:
                charge = input_charge(job, values, index, "rise", conditions[name].voltage, vector)
                if charge is None:
                    raise DeckError(f"{job.name}: vector {vector}: no charge measured")
            except DeckError as error:
                failures.setdefault(name, str(error))
                break
            known = pins.setdefault(name, {}).get(pin, {"rise": 0.0, "fall": 0.0})
            pins[name][pin] = {edge: max(known[edge], charge[edge]) for edge in ("rise", "fall")}
    return pins, failures


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

def settle(tasks: list[Task], build: str) -> None:
    """Measure each task's output transitions at the four corners of its grid.

    They set each later deck's settling time and step bound.  The first try
    settles for ten times default_max_transition; a deck whose output does
    not settle, or whose output edge does not finish within the window so
    that a measurement is missing, is tried again with twice as long, at
    most SETTLE_ATTEMPTS times.  The corner values are then dropped, so
    that the grid is measured with the step bound that its points ask for.
    """
    pending = [task for task in tasks if not task.disable]
    for attempt in range(SETTLE_ATTEMPTS):
        for task in pending:
            task.failed = ""
            task.unsettled = False
            task.measured = {}
            task.steps = {}
            task.known = None
        groups: dict[float, list[Task]] = {}
        for task in pending:
            groups.setdefault(task.conditions.default_max_transition, []).append(task)
        for limit, members in groups.items():
            measure([(task, task.corners()) for task in members], build, f"settle{attempt + 1}",
                    settle_ns=SETTLE_PROBE_NS * 2 ** attempt * limit)
        unsettled = []
        for task in pending:
            if task.failed and task.unsettled:
                unsettled.append(task)
                continue
            if task.failed:
                continue
            edges = [kind for kind in TRANSITION_KINDS if kind in task.kinds]
            task.transition = {corner: max(task.value(corner, kind) for kind in edges)
                               for corner in task.corners()}
            task.fastest = {corner: min(values[corner][kind] for values in task.measured.values()
                                        for kind in edges if kind in values[corner])
                            for corner in task.corners()}
            task.measured = {}
            task.steps = {}
        pending = unsettled
        if not pending:
            return
    for task in pending:
        task.failed = f"output does not settle at the corners of the grid: {task.failed}"


# ---------------------------------------------------------------------------
# Refinement
# ---------------------------------------------------------------------------

def cells(task: Task) -> list[Box]:
    """Every cell of the current grid as (slew low, slew high, load low, load high)."""
    return [(s0, s1, c0, c1) for s0, s1 in zip(task.slews, task.slews[1:])
            for c0, c1 in zip(task.loads, task.loads[1:])]


def centre(box: Box) -> Point:
    return midpoint(box[0], box[1]), midpoint(box[2], box[3])


def edges(box: Box) -> dict[str, list[Point]]:
    """Edge midpoints of a cell: along slew at both loads, along load at both slews."""
    slew, load = centre(box)
    return {"slew": [(slew, box[2]), (slew, box[3])], "load": [(box[0], load), (box[1], load)]}


def inside(box: Box, outer: Box) -> bool:
    return outer[0] <= box[0] and box[1] <= outer[1] and outer[2] <= box[2] and box[3] <= outer[3]


def estimates_at(task: Task, point: Point, every: bool = False) -> dict[str, tuple[float, float]]:
    """Each table's bilinear value at POINT and its simulated value.

    With EVERY the simulated value is the slowest of all side states, not
    only of those kept.
    """
    found = {}
    for kind in task.kinds:
        table = task.table(kind)
        found[kind] = (interpolate(table.index_1, table.index_2, table.values, *point),
                       task.value(point, kind, every))
    return found


def absolute(estimates: dict[str, tuple[float, float]]) -> dict[str, tuple[float, float]]:
    """Each table's interpolation error, its magnitude, and its simulated value."""
    return {kind: (abs(table - simulated), simulated) for kind, (table, simulated) in estimates.items()}


def errors_at(task: Task, point: Point, every: bool = False) -> dict[str, tuple[float, float]]:
    return absolute(estimates_at(task, point, every))


def record_errors(task: Task, stage: str, point: Point, estimates: dict[str, tuple[float, float]]) -> None:
    task.errors += [PointError(stage, kind, point, table - simulated, simulated)
                    for kind, (table, simulated) in estimates.items()]


def errors_miss(errors: dict[str, tuple[float, float]]) -> bool:
    return any(misses(simulated, simulated + error) for error, simulated in errors.values())


def worst_miss(task: Task, points: list[Point]) -> str:
    """The largest interpolation error over POINTS as a share of the refinement bound, in words."""
    found = []
    for point in points:
        for kind, (error, simulated) in errors_at(task, point).items():
            found.append((error / bound_ns(simulated, REFINE_PCT, REFINE_NS), kind, point, error, simulated))
    share, kind, point, error, simulated = max(found)
    return (f"{kind} at ({point[0]:g} ns, {point[1]:g} pF): {error * 1000:.2f} ps against "
            f"{simulated * 1000:.2f} ps, {share:.2f} of the bound")


def refine_miss(task: Task, point: Point) -> bool:
    return errors_miss(errors_at(task, point))


def record_worst(store: dict, point: Point, errors: dict) -> None:
    for kind, (error, simulated) in errors.items():
        if error > store.get(kind, {}).get("error_ns", -1.0):
            share = 100 * error / abs(simulated) if simulated else math.inf
            store[kind] = {"point": list(point), "error_ns": error, "error_pct": share,
                           "simulated_ns": simulated}


def prune(task: Task) -> None:
    """Keep the fewest side states whose slowest stays that of them all on the grid.

    A state is needed where it is slower than every other by more than the
    larger of PRUNE_PCT and PRUNE_NS, in any table at any grid point.  The
    states are chosen greedily, the one that covers most entries first,
    earlier states winning ties.  The first round's centres then simulate
    every state (see revive); later rounds simulate only the kept states,
    while the unseen points of the A3 check still simulate all.
    """
    states = task.group.states
    if len(states) < 2:
        task.active = [state.when for state in states]
        return
    slowest = {(point, kind): task.value(point, kind, every=True) for point in task.grid() for kind in task.kinds}

    def covers(state) -> set:
        return {key for key, top in slowest.items() if key[1] in task.state_kinds(state)
                and task.measured[state.when][key[0]][key[1]] >= top - bound_ns(top, PRUNE_PCT, PRUNE_NS)}

    cover = {state.when: covers(state) for state in states}
    open_entries, kept = set(slowest), []
    while open_entries:
        best = max(states, key=lambda state: len(cover[state.when] & open_entries))
        kept.append(best.when)
        open_entries -= cover[best.when]
    task.active = [state.when for state in states if state.when in kept]


def revive(task: Task, points: list[Point]) -> None:
    """Keep again a dropped side state that is slowest at any of POINTS.

    The first round's centres are simulated at every side state, because a
    state that is never slowest on the grid can be slowest between its
    points.
    """
    if task.active is None:
        return

    def slower(state) -> bool:
        for point in points:
            for kind in task.state_kinds(state):
                top = task.value(point, kind)
                if task.measured[state.when][point][kind] > top + bound_ns(top, PRUNE_PCT, PRUNE_NS):
                    return True
        return False

    # States are revived in order, each against the states kept so far.
    for state in task.group.states:
        if state.when not in task.active and slower(state):
            task.active = [other.when for other in task.group.states
                           if other.when in task.active or other.when == state.when]


def characterise(tasks: list[Task], build: str = "build") -> None:
    """Measure every task on its grid and refine it in place.

    A round probes the centres of cells not yet confirmed.  For each cell
    whose centre misses, its four edge midpoints are probed: a miss along
    slew inserts the slew midpoint, along load the load midpoint, and a
    miss at the centre alone inserts both.  A cell that passes is
    confirmed, and so are the parts that later insertions cut it into.
    The last round only confirms, so it probes no edges.
    """
    settle(tasks, build)
    measure([(task, task.grid()) for task in tasks], build, "grid")
    for task in tasks:
        if not task.failed:
            task.known = (list(task.slews), list(task.loads))
            prune(task)
    confirmed: dict[int, list[Box]] = {id(task): [] for task in tasks}
    open_tasks = [task for task in tasks if not task.failed]
    for round_number in range(1, REFINE_ROUNDS + 2):
        if not open_tasks:
            break
        last = round_number > REFINE_ROUNDS
        boxes = {id(task): [box for box in cells(task)
                            if not any(inside(box, outer) for outer in confirmed[id(task)])]
                 for task in open_tasks}
        measure([(task, [centre(box) for box in boxes[id(task)]]) for task in open_tasks],
                build, f"centre{round_number}", every=round_number == 1)
        if round_number == 1:
            for task in open_tasks:
                if not task.failed:
                    revive(task, [centre(box) for box in boxes[id(task)]])

        missed = {}
        for task in open_tasks:
            missed[id(task)] = []
            if task.failed:
                continue
            for box in boxes[id(task)]:
                estimates = estimates_at(task, centre(box))
                errors = absolute(estimates)
                if errors_miss(errors):
                    missed[id(task)].append(box)
                else:
                    confirmed[id(task)].append(box)
                    record_worst(task.worst, centre(box), errors)
                    record_errors(task, "refine", centre(box), estimates)
        if not last:
            measure([(task, [point for box in missed[id(task)] for side in edges(box).values() for point in side])
                     for task in open_tasks if missed[id(task)]], build, f"edge{round_number}")

        grown = []
        for task in open_tasks:
            if task.failed:
                continue
            add_slews, add_loads = set(), set()
            if not last:
                for box in missed[id(task)]:
                    sides = edges(box)
                    slew_miss = any(refine_miss(task, point) for point in sides["slew"])
                    load_miss = any(refine_miss(task, point) for point in sides["load"])
                    if slew_miss or not load_miss:
                        add_slews.add(centre(box)[0])
                    if load_miss or not slew_miss:
                        add_loads.add(centre(box)[1])
            task.rounds.append({"round": round_number, "slews": len(task.slews), "loads": len(task.loads),
                                "probed": len(boxes[id(task)]), "missed": len(missed[id(task)]),
                                "insert_slews": sorted(add_slews), "insert_loads": sorted(add_loads)})
            if not missed[id(task)]:
                task.converged = True
                continue
            if last:
                task.failed = (f"{len(missed[id(task)])} cell centre(s) still miss after {REFINE_ROUNDS} rounds, "
                               f"worst {worst_miss(task, [centre(box) for box in missed[id(task)]])}")
                continue
            slews = sorted(set(task.slews) | add_slews)
            loads = sorted(set(task.loads) | add_loads)
            if max(len(slews), len(loads)) > MAX_AXIS_POINTS:
                task.failed = f"refinement would grow an axis past {MAX_AXIS_POINTS} points"
                continue
            task.slews, task.loads = slews, loads
            grown.append(task)
        if grown:
            measure([(task, task.grid()) for task in grown], build, f"refine{round_number}")
        for task in grown:
            if not task.failed:
                task.known = (list(task.slews), list(task.loads))
        open_tasks = [task for task in grown if not task.failed]

    unseen([task for task in tasks if task.converged and not task.failed], build)


# ---------------------------------------------------------------------------
# Unseen points
# ---------------------------------------------------------------------------

def unseen_points(task: Task) -> list[Point]:
    """Points of cells spread over the grid that no step simulated.

    In each chosen cell they are the midpoint of its lower slew edge, the
    midpoint of its lower load edge and the point a third along slew and
    two thirds along load.  The refinement confirmed the cell's centre; a
    surface curved one way along slew and the other along load can cancel
    there, and at (1/3, 2/3) too when both curvatures are equal, but not at
    both edge midpoints.  A point already measured, such as an edge
    midpoint probed in an earlier round, is dropped.  The cells are fixed
    by position, UNSEEN_SPREAD to an axis, the first and the last included.
    """
    def spread(count: int) -> list[int]:
        if count <= UNSEEN_SPREAD:
            return list(range(count))
        return sorted({round(step * (count - 1) / (UNSEEN_SPREAD - 1)) for step in range(UNSEEN_SPREAD)})

    measured = {point for values in task.measured.values() for point in values}
    points = []
    for i in spread(len(task.slews) - 1):
        for j in spread(len(task.loads) - 1):
            s0, s1 = task.slews[i], task.slews[i + 1]
            c0, c1 = task.loads[j], task.loads[j + 1]
            for u, v in UNSEEN_PLACES:
                point = (float(f"{s0 + (s1 - s0) * u:.7g}"), float(f"{c0 + (c1 - c0) * v:.7g}"))
                if point not in measured and point not in points:
                    points.append(point)
    return points


def unseen_miss(error: float, simulated: float) -> bool:
    return error > bound_ns(simulated, UNSEEN_PCT, UNSEEN_NS)


def bound_share(entries: dict, percent: float, floor_ns: float) -> float | None:
    """The worst error of ENTRIES as a share of the bound, None when empty."""
    shares = [entry["error_ns"] / bound_ns(entry["simulated_ns"], percent, floor_ns)
              for entry in entries.values()]
    return max(shares) if shares else None


def unseen(tasks: list[Task], build: str) -> None:
    """Compare each converged task with ngspice at its unseen points (A3)."""
    chosen = {id(task): unseen_points(task) for task in tasks}
    measure([(task, chosen[id(task)]) for task in tasks], build, "unseen", every=True)
    for task in tasks:
        if task.failed:
            continue
        worst, missed = {}, []
        for point in chosen[id(task)]:
            estimates = estimates_at(task, point, every=True)
            errors = absolute(estimates)
            record_worst(worst, point, errors)
            record_errors(task, "unseen", point, estimates)
            missed += [f"{kind} at {point}: {error * 1000:.2f} ps against {simulated * 1000:.2f} ps"
                       for kind, (error, simulated) in errors.items() if unseen_miss(error, simulated)]
        task.unseen = {"points": len(chosen[id(task)]), "worst": worst, "misses": missed}
        if missed:
            task.failed = f"unseen points miss 5 % or 2 ps: {missed[0]}" + (
                f" and {len(missed) - 1} more" if len(missed) > 1 else "")
