# ---------------------------------------------------------------------------
# decks.py : ngspice table decks rendered from templates
# ---------------------------------------------------------------------------
"""Table decks of architecture section 6.

One deck holds one copy of the cell per grid point, each with its own ramp
source and load.  Each copy's input rises and then falls, so one transient
gives both output edges of that point.  The measurements are named
``d1_K`` and ``s1_K`` (first edge, delay and slew), ``d2_K`` and ``s2_K``
(second edge), ``e1_K`` and ``e2_K`` (first and second output crossing),
``v1_K`` and ``v2_K`` (output at the end of each half) and, on the copy
chosen for capacitance, ``q1_K`` and ``q2_K`` (input charge per edge).

A three-state deck measures one edge of one side state.  An enable deck
holds each output at the other rail through a switch that opens before
the edge.  A disable deck holds each output near its driven level through
a small resistance and times the fall of the cell's own output current,
read through a zero-volt source, against a driven copy that never
switches.  A pin deck drives a three-state output with the driver off and
measures the charge over the swing.
"""

from __future__ import annotations

import functools
import re
from dataclasses import dataclass
from pathlib import Path
from string import Template

from .data import Cell, Conditions, ErsaError, SideState
from .modelblock import store
from .simulation import MAX_COPIES, Job
from .variation import insert_control

TEMPLATES = Path(__file__).parent / "decks"

START_NS    = 0.2        # first ramp starts here, after the operating point
SETTLE_NS   = 1.0        # margin after the slowest ramp, before settling time
MAX_STEP_PS = 5.0        # transient step bound where no finer one is asked for
OPTIONS     = "reltol=1e-3"

COPY_MEASURES       = ("d1", "s1", "d2", "s2", "e1", "e2", "v1", "v2")
MAX_COPIES_AT_POINT = 100    # copies of one point a deck; 100 under the whole tt_mm section took 565 MB

# Three-state decks
SWITCH_OPEN_NS    = 0.1    # enable deck: the hold switch opens here, before every ramp
SWITCH_OHMS       = 10.0   # enable deck: hold switch when closed
HOLD_SHARE        = 0.10   # disable deck: output held this share of the swing off its driven rail
HOLD_OHMS         = 100.0  # disable deck: holding resistance
DISABLE_SHARE     = 0.25   # disable deck: the current's last fall under this share of its driven value
DISABLE_STEP_PS   = 2.0    # disable deck: step bound
DISABLE_SETTLE_NS = 1.0    # disable deck: time after the slowest ramp


def template(name: str) -> Template:
    return Template((TEMPLATES / name).read_text())


# ---------------------------------------------------------------------------
# Schedule
# ---------------------------------------------------------------------------

@dataclass
class Schedule:
    """Edge times shared by every copy of a deck, in ns."""
    t1:   float
    t2:   float
    stop: float

    @classmethod
    def for_slews(cls, slews: list[float], conditions: Conditions, settle_ns: float):
        ramp = max(ramp_ns(slew, conditions) for slew in slews)
        half = ramp + SETTLE_NS + settle_ns
        return cls(START_NS, START_NS + half, START_NS + 2 * half)


def ramp_ns(slew: float, conditions: Conditions) -> float:
    """Full 0 to 100 % ramp whose slew between the thresholds is SLEW."""
    share = (conditions.slew_upper_rise_pct - conditions.slew_lower_rise_pct) / 100.0
    return slew * conditions.slew_derate / share


def supply_level(conditions: Conditions, percent: float) -> str:
    """PERCENT of the supply, as a deck writes it."""
    return f"{conditions.voltage * percent / 100.0:.6g}"


def input_levels(conditions: Conditions, edge: str) -> tuple[str, str, str]:
    """Level before and after an input EDGE, and the input threshold that times it."""
    vdd = f"{conditions.voltage:g}"
    if edge == "rise":
        return "0", vdd, supply_level(conditions, conditions.input_rise_pct)
    return vdd, "0", supply_level(conditions, conditions.input_fall_pct)


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def netlist_for_deck(cell: Cell, folder: Path) -> Path:
    """The netlist file that a deck includes.

    A kit library file holds about 400 cells; a file of more than one
    subcircuit is cut to the asked one, verbatim, so that each run does not
    parse all of them.  A file of one subcircuit is included as it is.  A
    cell that instantiates other subcircuits or computes its values from
    parameters is written as the reader flattened it, every value a number.
    """
    if cell.flat:
        return store(folder, f"{cell.name}.spice", cell.flat).resolve()
    source = Path(cell.path)
    text = source.read_text(errors="replace")
    if len(re.findall(r"^\s*\.subckt\s", text, re.I | re.M)) <= 1:
        return source.resolve()
    lines, inside = [], False
    for line in text.splitlines(keepends=True):
        words = line.split()
        if not inside and len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell.name:
            inside = True
        if inside:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                break
    if not lines or not lines[-1].lower().startswith(".ends"):
        raise ErsaError(f"{source}: subcircuit {cell.name} not found or not closed")
    return store(folder, f"{cell.name}.spice", "".join(lines)).resolve()


# ---------------------------------------------------------------------------
# Table deck
# ---------------------------------------------------------------------------

@dataclass
class Arc:
    """What one deck drives: the related pin, the output and the side state.

    A three-state arc also carries its timing type and the level that the
    output is driven to while enabled in that side state.
    """
    related: str
    pin:     str
    sense:   str                  # positive_unate or negative_unate
    state:   SideState
    timing:  str = "combinational"
    driven:  int | None = None


def step_chunks(points: list[tuple[float, float]], step_ps=None) -> list[tuple[float, list]]:
    """POINTS grouped by step bound, coarsest first, at most MAX_COPIES a deck.

    Within a bound points are sorted by load, so that a deck of light loads
    runs a short transient.
    """
    step_for = step_ps if step_ps is not None else (lambda point: MAX_STEP_PS)
    bounds = {point: step_for(point) for point in points}
    points = sorted(points, key=lambda point: (-bounds[point], point[1], point[0]))
    chunks = []
    for bound in sorted(set(bounds.values()), reverse=True):
        members = [point for point in points if bounds[point] == bound]
        chunks += [(bound, members[start:start + MAX_COPIES]) for start in range(0, len(members), MAX_COPIES)]
    return chunks


def port_nets(cell: Cell, arc: Arc, index, output: str = "out") -> str:
    return fixed_ports(cell, arc.state.values, {arc.related: f"in{index}", arc.pin: f"{output}{index}"},
                       str(index), f"side state {arc.state.when!r}")


def labels(prefix: str, count: int) -> list[str]:
    """The copy labels of a part: 0, 1, ... or, in a shared deck, PREFIX0, PREFIX1, ...

    A prefix must end in a letter, so that no two parts' labels meet.
    """
    if prefix and not re.fullmatch(r"[a-z]\w*[a-z]", prefix):
        raise ErsaError(f"copy prefix {prefix!r} must start and end with a lower-case letter")
    return [f"{prefix}{index}" for index in range(count)]


def point_copy(cell: Cell, arc: Arc, conditions: Conditions, schedule: Schedule, index: int,
               slew: float, load: float) -> tuple[str, str, list[str]]:
    """Copy INDEX of the cell at SLEW (ns) and LOAD (pF): its lines, its measures and their names.

    The input rises at t1 and falls at t2, so the output's first edge is
    the rise of a positive_unate arc and the fall of a negative_unate one.
    """
    vdd = conditions.voltage
    first, second = ("rise", "fall") if arc.sense == "positive_unate" else ("fall", "rise")
    level = functools.partial(supply_level, conditions)
    output = {"rise": conditions.output_rise_pct, "fall": conditions.output_fall_pct}

    def slew_levels(edge: str) -> tuple[str, str]:
        if edge == "rise":
            return level(conditions.slew_lower_rise_pct), level(conditions.slew_upper_rise_pct)
        return level(conditions.slew_upper_fall_pct), level(conditions.slew_lower_fall_pct)

    ramp = ramp_ns(slew, conditions)
    copy = template("copy.sp").substitute(
        index=index, slew=f"{slew:.7g}", load=f"{load:.7g}", capacitance=f"{load * 1000:.7g}f",
        t1=f"{schedule.t1:.6g}n", t1end=f"{schedule.t1 + ramp:.9g}n",
        t2=f"{schedule.t2:.6g}n", t2end=f"{schedule.t2 + ramp:.9g}n",
        vdd=f"{vdd:g}", ports=port_nets(cell, arc, index), cell=cell.name)
    first_from, first_to = slew_levels(first)
    second_from, second_to = slew_levels(second)
    measure = template("measure.sp").substitute(
        index=index, t1=f"{schedule.t1:.6g}n", t2=f"{schedule.t2:.6g}n",
        stop=f"{schedule.stop:.6g}n",
        in_rise=level(conditions.input_rise_pct), in_fall=level(conditions.input_fall_pct),
        out_first=level(output[first]), out_second=level(output[second]),
        first=first, second=second, out_half=level(50.0),
        slew_first_from=first_from, slew_first_to=first_to,
        slew_second_from=second_from, slew_second_to=second_to)
    names = [f"{prefix}_{index}" for prefix in COPY_MEASURES]
    return copy, measure, names


# ---------------------------------------------------------------------------
# Parts
# ---------------------------------------------------------------------------

@dataclass
class Part:
    """Copies of one arc that share a schedule and a step bound, before they become a deck.

    The meta is that of the job that the part makes.  A part built with a
    prefix labels its copies and nets PREFIX0, PREFIX1 and so on, so that
    parts of several arcs and cells can share one deck (`shared_deck`).
    """
    cell:     Cell
    arc:      Arc
    netlist:  Path
    fixture:  list[str]
    copies:   list[str]
    measures: list[str]
    names:    list[str]
    schedule: Schedule
    bound:    float
    meta:     dict

    @property
    def copy_names(self) -> list[str]:
        return copy_names(self.meta)

    def work(self) -> float:
        """Copies times steps at the bound, by which the pool orders its decks."""
        return len(self.copies) * self.schedule.stop * 1000.0 / self.bound


def copy_names(meta: dict) -> list[str]:
    """Instance names of the cell copies of a part or job, the driven reference copy of a disable included."""
    prefix = meta.get("prefix", "")
    names = [f"x{label}" for label in labels(prefix, len(meta["points"]))]
    if meta.get("timing") == "three_state_disable":
        names.append(f"x_driven{prefix}")
    return names


def settle_function(settle_ns, conditions: Conditions):
    """SETTLE_NS as a function of a part's points: given as one, a number, or four default transitions."""
    if settle_ns is None:
        settle_ns = 4 * conditions.default_max_transition
    return settle_ns if callable(settle_ns) else (lambda chunk: settle_ns)


def part_job(part: Part, name: str, deck: str, kind: str) -> Job:
    return Job(name=name, deck=deck, measures=list(part.names),
               meta=dict(part.meta, kind=kind, work=part.work()))


def shared_deck(parts: list[Part], block: Path, conditions: Conditions, title: str,
                options: str = OPTIONS) -> tuple[str, list[str]]:
    """One deck holding every part, and the names that it measures.

    The transient runs to the latest stop of any part at the finest step
    bound of any part; each measurement keeps its own part's times.
    Fixture lines that parts share, such as the enable hold switch, are
    written once.
    """
    if not parts:
        raise ErsaError("a shared deck needs at least one part")
    prefixes = [part.meta["prefix"] for part in parts]
    if "" in prefixes or len(set(prefixes)) != len(prefixes):
        raise ErsaError(f"parts of a shared deck need distinct prefixes, not {prefixes}")
    names = [name for part in parts for name in part.names]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ErsaError(f"measurements {', '.join(repeated[:5])} are named twice in one shared deck")
    netlists = dict.fromkeys(str(part.netlist) for part in parts)
    fixture = dict.fromkeys(line for part in parts for line in part.fixture)
    deck = template("sample.sp").substitute(
        title=title, block=block, netlists="\n".join(f'.include "{netlist}"' for netlist in netlists),
        temperature=f"{conditions.temperature:g}", options=options, vdd=f"{conditions.voltage:g}",
        fixture="\n".join(fixture), copies="\n".join(copy for part in parts for copy in part.copies),
        measures="\n".join(measure for part in parts for measure in part.measures),
        step="1p", stop=f"{max(part.schedule.stop for part in parts) + 0.1:.6g}n",
        maxstep=f"{min(part.bound for part in parts):g}p")
    return deck, names


def unprefixed(part: Part, values: dict[str, float]) -> dict[str, float]:
    """The values of PART's measurements under the names of a deck of its own (d1_0 for d1_g2p0).

    A name that the part measures and the deck did not print fails.
    """
    prefix = part.meta["prefix"]
    found = {}
    for name in part.names:
        if name not in values:
            raise ErsaError(f"{part.cell.name} {part.arc.related}->{part.arc.pin}: {name} was not measured")
        measure, _, label = name.rpartition("_")
        if not label.startswith(prefix):
            raise ErsaError(f"measurement {name} does not carry the part's prefix {prefix!r}")
        found[f"{measure}_{label[len(prefix):]}"] = values[name]
    return found


def table_parts(cell: Cell, arc: Arc, conditions: Conditions, points: list[tuple[float, float]],
                netlist: Path, charge_point: tuple[float, float] | None = None, settle_ns=None,
                step_ps=None, prefix: str = "") -> list[Part]:
    """Parts measuring ARC at POINTS (slew ns, load pF), MAX_COPIES a part.

    SETTLE_NS is the settling time after each ramp, a number or a function
    of a part's points.  STEP_PS gives each point its transient step bound;
    points of one bound share parts.  Within a bound points are sorted by
    load, so that a deck of light loads runs a short transient.
    """
    points = list(dict.fromkeys(points))
    if not points:
        return []
    settle_for = settle_function(settle_ns, conditions)
    first = "rise" if arc.sense == "positive_unate" else "fall"

    parts = []
    for bound, chunk in step_chunks(points, step_ps):
        schedule = Schedule.for_slews([slew for slew, _ in chunk], conditions, settle_for(chunk))
        copies, measures, names = [], [], []
        for index, (slew, load) in zip(labels(prefix, len(chunk)), chunk):
            copy, measure, measured = point_copy(cell, arc, conditions, schedule, index, slew, load)
            copies.append(copy)
            measures.append(measure)
            names += measured
            if charge_point is not None and (slew, load) == charge_point:
                measures.append(template("charge.sp").substitute(
                    index=index, t1=f"{schedule.t1:.6g}n", t2=f"{schedule.t2:.6g}n",
                    stop=f"{schedule.stop:.6g}n"))
                names += [f"q1_{index}", f"q2_{index}"]
        parts.append(Part(cell, arc, netlist, [], copies, measures, names, schedule, bound,
                          {"points": chunk, "schedule": schedule, "first": first, "cell": cell.name,
                           "step": bound, "prefix": prefix}))
    return parts


def edge_measures(conditions: Conditions, schedule: Schedule, index: str, in_edge: str,
                  out_edge: str) -> tuple[str, list[str]]:
    """The measurements of one timed output edge of copy INDEX, and their names.

    The input crosses its threshold on IN_EDGE after t1, and the output
    moves to the level of OUT_EDGE, where it must be by t2.
    """
    level = functools.partial(supply_level, conditions)
    _, _, in_level = input_levels(conditions, in_edge)
    if out_edge == "rise":
        out_level = level(conditions.output_rise_pct)
        slew_from, slew_to = level(conditions.slew_lower_rise_pct), level(conditions.slew_upper_rise_pct)
    else:
        out_level = level(conditions.output_fall_pct)
        slew_from, slew_to = level(conditions.slew_upper_fall_pct), level(conditions.slew_lower_fall_pct)
    text = template("enable_measure.sp").substitute(
        index=index, t1=f"{schedule.t1:.6g}n", t2=f"{schedule.t2:.6g}n",
        in_level=in_level, in_edge=in_edge, out_level=out_level, out_edge=out_edge,
        slew_from=slew_from, slew_to=slew_to, out_half=level(50.0))
    return text, [f"{name}_{index}" for name in ("d1", "s1", "e1", "v0", "v1")]


def edge_parts(cell: Cell, arc: Arc, conditions: Conditions, points: list[tuple[float, float]],
               netlist: Path, edge: str, settle_ns=None, step_ps=None, prefix: str = "") -> list[Part]:
    """Parts measuring one output EDGE, first or second, of a combinational ARC at POINTS.

    Each copy starts from the operating point of the input's level before
    that edge and ends once the output has settled, half the transient of
    a table part, which gives both edges.  The measurements are those of
    an enable part, and so are the checks that read them.
    """
    if edge not in ("first", "second"):
        raise ErsaError(f"edge '{edge}' is neither first nor second")
    points = list(dict.fromkeys(points))
    if not points:
        return []
    settle_for = settle_function(settle_ns, conditions)
    in_edge = "rise" if edge == "first" else "fall"
    rising = (arc.sense == "positive_unate") == (edge == "first")
    out_edge = "rise" if rising else "fall"
    idle, active, _ = input_levels(conditions, in_edge)

    parts = []
    for bound, chunk in step_chunks(points, step_ps):
        whole = Schedule.for_slews([slew for slew, _ in chunk], conditions, settle_for(chunk))
        schedule = Schedule(whole.t1, whole.t2, whole.t2)
        copies, measures, names = [], [], []
        for index, (slew, load) in zip(labels(prefix, len(chunk)), chunk):
            copies.append(template("edge.sp").substitute(
                index=index, slew=f"{slew:.7g}", load=f"{load:.7g}", capacitance=f"{load * 1000:.7g}f",
                idle=idle, active=active, t1=f"{schedule.t1:.6g}n",
                t1end=f"{schedule.t1 + ramp_ns(slew, conditions):.9g}n", ports=port_nets(cell, arc, index),
                cell=cell.name))
            measure, measured = edge_measures(conditions, schedule, index, in_edge, out_edge)
            measures.append(measure)
            names += measured
        parts.append(Part(cell, arc, netlist, [], copies, measures, names, schedule, bound,
                          {"points": chunk, "schedule": schedule, "timing": "edge", "in_edge": in_edge,
                           "out_edge": out_edge, "driven": 1 if rising else 0, "cell": cell.name, "step": bound,
                           "prefix": prefix}))
    return parts


def table_jobs(cell: Cell, arc: Arc, conditions: Conditions, points: list[tuple[float, float]],
               block: Path, netlist: Path, charge_point: tuple[float, float] | None = None,
               settle_ns=None, step_ps=None, kind: str = "table", options: str = OPTIONS) -> list[Job]:
    """Jobs measuring ARC at POINTS (slew ns, load pF), one deck a part of `table_parts`."""
    jobs = []
    for number, part in enumerate(table_parts(cell, arc, conditions, points, netlist, charge_point,
                                              settle_ns, step_ps)):
        deck = table_deck(cell, arc, conditions, block, netlist, part.copies, part.measures, part.schedule,
                          part.bound, options, f"{len(part.meta['points'])} points")
        name = f"{cell.name}/{arc.related}-{arc.pin}/{arc.state.when or 'all'}/{kind}-{number}"
        jobs.append(part_job(part, name, deck, kind))
    return jobs


def table_deck(cell: Cell, arc: Arc, conditions: Conditions, block: Path, netlist: Path, copies: list[str],
               measures: list[str], schedule: Schedule, bound: float, options: str, size: str) -> str:
    """The text of a table deck of COPIES and MEASURES; SIZE ends its title."""
    title = f"{cell.name} {arc.related}->{arc.pin} {arc.sense} when {arc.state.when or '1'}, {size}"
    return template("table.sp").substitute(
        title=title, block=block, netlist=netlist, temperature=f"{conditions.temperature:g}",
        options=options, vdd=f"{conditions.voltage:g}",
        copies="\n".join(copies), measures="\n".join(measures),
        step="1p", stop=f"{schedule.stop + 0.1:.6g}n", maxstep=f"{bound:g}p")


def copies_job(cell: Cell, arc: Arc, conditions: Conditions, point: tuple[float, float], count: int,
               block: Path, netlist: Path, name: str, kind: str, settle_ns: float, step_ps: float,
               options: str = OPTIONS) -> Job:
    """One deck of COUNT copies of ARC at one POINT (slew ns, load pF), named x0 onwards.

    table_jobs keeps one copy a point; a Monte Carlo deck needs many.  The
    meta names the point once and the copy count.
    """
    if count < 1:
        raise ErsaError(f"{name}: a deck needs at least one copy, not {count}")
    if count > MAX_COPIES_AT_POINT:
        raise ErsaError(f"{name}: {count} copies in one deck, more than {MAX_COPIES_AT_POINT}")
    slew, load = point
    schedule = Schedule.for_slews([slew], conditions, settle_ns)
    copies, measures, names = [], [], []
    for index in range(count):
        copy, measure, measured = point_copy(cell, arc, conditions, schedule, index, slew, load)
        copies.append(copy)
        measures.append(measure)
        names += measured
    deck = table_deck(cell, arc, conditions, block, netlist, copies, measures, schedule, step_ps, options,
                      f"{count} copies at one point")
    first = "rise" if arc.sense == "positive_unate" else "fall"
    return Job(name=name, deck=deck, measures=names,
               meta={"kind": kind, "points": [point], "copies": count, "schedule": schedule, "first": first,
                     "cell": cell.name, "work": count * schedule.stop * 1000.0 / step_ps, "step": step_ps})


def with_control(job: Job, control: str, names: list[str]) -> Job:
    """JOB with a `.control` block before its `.end`, and the names that the block prints.

    The block must end in `run` and `quit`: it replaces the batch run of
    the deck's `.tran` card.
    """
    try:
        deck = insert_control(job.deck, control)
    except ErsaError as error:
        raise ErsaError(f"{job.name}: {error}") from None
    return Job(name=job.name, deck=deck, measures=job.measures + list(names), meta=dict(job.meta))


# ---------------------------------------------------------------------------
# Three-state decks
# ---------------------------------------------------------------------------

def three_state_edges(arc: Arc) -> tuple[str, str]:
    """Input edge that the arc times and the output edge that it gives.

    The input edge is the pin's own (rise for positive_unate).  An enable
    drives the output to its driven level; a disable leaves it at that
    level, and Liberty files the delay under the edge from it to Z, rise
    for 0 to Z and fall for 1 to Z.
    """
    if arc.driven not in (0, 1):
        raise ErsaError(f"{arc.related}->{arc.pin} when {arc.state.when or '1'}: no driven level")
    in_edge = "rise" if arc.sense == "positive_unate" else "fall"
    if arc.timing == "three_state_enable":
        return in_edge, "rise" if arc.driven else "fall"
    if arc.timing == "three_state_disable":
        return in_edge, "fall" if arc.driven else "rise"
    raise ErsaError(f"{arc.related}->{arc.pin}: {arc.timing} is not a three-state arc")


def fixed_ports(cell: Cell, values: dict[str, int], nets: dict[str, str], tag: str,
                state: str | None = None) -> str:
    """Port nets of a copy whose inputs sit at VALUES and whose named ports take NETS.

    Outputs not named are left open on nets ending in TAG; STATE names
    VALUES in an error.
    """
    words = []
    for port in cell.ports:
        if port in nets:
            words.append(nets[port])
        elif port in (cell.power, cell.nwell):
            words.append("vpwr")
        elif port in (cell.ground, cell.pwell):
            words.append("0")
        elif port in values:
            words.append("vpwr" if values[port] else "0")
        elif port in cell.outputs:
            words.append(f"open_{port}{tag}")
        else:
            raise ErsaError(f"{cell.name}: port {port} has no value in {state or f'the vector {values}'}")
    return " ".join(words)


def three_state_deck(cell: Cell, arc: Arc, conditions: Conditions, block: Path, netlist: Path,
                     fixture: str, copies: list[str], measures: list[str], schedule: Schedule,
                     bound: float, options: str, points: int) -> str:
    title = f"{cell.name} {arc.related}->{arc.pin} {arc.timing} {arc.sense} when {arc.state.when or '1'}, " \
            f"{points} points"
    return template("three_state.sp").substitute(
        title=title, block=block, netlist=netlist, temperature=f"{conditions.temperature:g}",
        options=options, vdd=f"{conditions.voltage:g}", fixture=fixture,
        copies="\n".join(copies), measures="\n".join(measures),
        step="1p", stop=f"{schedule.stop + 0.1:.6g}n", maxstep=f"{bound:g}p")


def enable_parts(cell: Cell, arc: Arc, conditions: Conditions, points: list[tuple[float, float]],
                 netlist: Path, charge_point: tuple[float, float] | None = None, settle_ns=None,
                 step_ps=None, prefix: str = "", timed_edge_only: bool = False) -> list[Part]:
    """Parts measuring a three_state_enable ARC at POINTS (slew ns, load pF).

    Each output is held at the other rail until SWITCH_OPEN_NS, then the
    input enables the driver at t1 and disables it again at t2.  Only the
    first edge is timed; the second gives the input charge of the other
    input edge.  TIMED_EDGE_ONLY ends the part at t2, for a deck that
    measures no charge.
    """
    if timed_edge_only and charge_point is not None:
        raise ErsaError("an enable part that ends at its timed edge measures no input charge")
    points = list(dict.fromkeys(points))
    if not points:
        return []
    settle_for = settle_function(settle_ns, conditions)
    in_edge, out_edge = three_state_edges(arc)
    vdd = conditions.voltage
    idle, active, _ = input_levels(conditions, in_edge)
    fixture = [f".model hold_switch sw vt={vdd / 2:g} vh=0 ron={SWITCH_OHMS:g} roff=1e12",
               f"vrelease release 0 pwl(0 {vdd:g} {SWITCH_OPEN_NS:g}n {vdd:g} {SWITCH_OPEN_NS + 0.001:g}n 0)"]

    parts = []
    for bound, chunk in step_chunks(points, step_ps):
        schedule = Schedule.for_slews([slew for slew, _ in chunk], conditions, settle_for(chunk))
        if timed_edge_only:
            schedule = Schedule(schedule.t1, schedule.t2, schedule.t2)
        copies, measures, names = [], [], []
        for index, (slew, load) in zip(labels(prefix, len(chunk)), chunk):
            ramp = ramp_ns(slew, conditions)
            copies.append(template("enable.sp").substitute(
                index=index, slew=f"{slew:.7g}", load=f"{load:.7g}", capacitance=f"{load * 1000:.7g}f",
                idle=idle, active=active,
                t1=f"{schedule.t1:.6g}n", t1end=f"{schedule.t1 + ramp:.9g}n",
                t2=f"{schedule.t2:.6g}n", t2end=f"{schedule.t2 + ramp:.9g}n",
                ports=port_nets(cell, arc, index), cell=cell.name,
                other="0" if arc.driven else "vpwr"))
            measure, measured = edge_measures(conditions, schedule, index, in_edge, out_edge)
            measures.append(measure)
            names += measured
            if charge_point is not None and (slew, load) == charge_point:
                measures.append(template("charge.sp").substitute(
                    index=index, t1=f"{schedule.t1:.6g}n", t2=f"{schedule.t2:.6g}n",
                    stop=f"{schedule.stop:.6g}n"))
                names += [f"q1_{index}", f"q2_{index}"]
        parts.append(Part(cell, arc, netlist, fixture, copies, measures, names, schedule, bound,
                          {"points": chunk, "schedule": schedule, "timing": arc.timing, "in_edge": in_edge,
                           "out_edge": out_edge, "driven": arc.driven, "cell": cell.name, "step": bound,
                           "prefix": prefix}))
    return parts


def enable_jobs(cell: Cell, arc: Arc, conditions: Conditions, points: list[tuple[float, float]],
                block: Path, netlist: Path, charge_point: tuple[float, float] | None = None,
                settle_ns=None, step_ps=None, kind: str = "table", options: str = OPTIONS) -> list[Job]:
    """Jobs measuring a three_state_enable ARC at POINTS, one deck a part of `enable_parts`."""
    jobs = []
    for number, part in enumerate(enable_parts(cell, arc, conditions, points, netlist, charge_point,
                                               settle_ns, step_ps)):
        deck = three_state_deck(cell, arc, conditions, block, netlist, "\n".join(part.fixture), part.copies,
                                part.measures, part.schedule, part.bound, options, len(part.meta["points"]))
        name = f"{cell.name}/{arc.related}-{arc.pin}/enable-{arc.state.when or 'all'}/{kind}-{number}"
        jobs.append(part_job(part, name, deck, kind))
    return jobs


def disable_parts(cell: Cell, arc: Arc, conditions: Conditions, points: list[tuple[float, float]],
                  netlist: Path, resistance: float = HOLD_OHMS, step_ps: float = DISABLE_STEP_PS,
                  share: float = DISABLE_SHARE, first: bool = False, hold_share: float = HOLD_SHARE,
                  prefix: str = "") -> list[Part]:
    """Parts measuring a three_state_disable ARC at POINTS (slew ns, load pF).

    Each output is held HOLD_SHARE of the swing off its driven rail through
    RESISTANCE, so that the driver carries a current, and the load sits on
    the held node.  A copy whose input stays enabling gives the driven
    current; the disable ends when the current of a switching copy last
    falls under SHARE of it.  FIRST adds the first such fall, ``f1_K``, for
    the disable study.  The hold source and the driven copy carry the
    prefix too, so that each part in a shared deck has its own.
    """
    points = list(dict.fromkeys(points))
    if not points:
        return []
    in_edge, out_edge = three_state_edges(arc)
    vdd = conditions.voltage
    idle, active, in_level = input_levels(conditions, in_edge)
    held = vdd * (1 - hold_share) if arc.driven else vdd * hold_share
    enabling = dict(arc.state.values, **{arc.related: 0 if in_edge == "rise" else 1})
    fixture = [
        f"vhold{prefix} hold{prefix} 0 {held:.6g}",
        f"x_driven{prefix} {fixed_ports(cell, enabling, {arc.pin: f'pin_driven{prefix}'}, f'_driven{prefix}')} "
        f"{cell.name}",
        f"vsense_driven{prefix} pin_driven{prefix} out_driven{prefix} 0",
        f"rhold_driven{prefix} out_driven{prefix} hold{prefix} {resistance:g}"]

    parts = []
    for bound, chunk in step_chunks(points, lambda point: step_ps):
        ramp = max(ramp_ns(slew, conditions) for slew, _ in chunk)
        schedule = Schedule(START_NS, START_NS + ramp + DISABLE_SETTLE_NS, START_NS + ramp + DISABLE_SETTLE_NS)
        copies, measures, names = [], [], []
        for index, (slew, load) in zip(labels(prefix, len(chunk)), chunk):
            copies.append(template("disable.sp").substitute(
                index=index, prefix=prefix, slew=f"{slew:.7g}", load=f"{load:.7g}",
                capacitance=f"{load * 1000:.7g}f", idle=idle, active=active, resistance=f"{resistance:g}",
                t1=f"{schedule.t1:.6g}n", t1end=f"{schedule.t1 + ramp_ns(slew, conditions):.9g}n",
                ports=port_nets(cell, arc, index, output="pin"), cell=cell.name))
            measures.append(template("disable_measure.sp").substitute(
                index=index, t1=f"{schedule.t1:.6g}n", stop=f"{schedule.stop:.6g}n",
                in_level=in_level, in_edge=in_edge, share=f"{share:g}"))
            names += [f"{name}_{index}" for name in ("a1", "z1", "r0", "r1")]
            if first:
                measures.append(f".measure tran f1_{index} when v(share{index})={share:g} fall=1 "
                                f"td={schedule.t1:.6g}n")
                names.append(f"f1_{index}")
        parts.append(Part(cell, arc, netlist, fixture, copies, measures, names, schedule, bound,
                          {"points": chunk, "schedule": schedule, "timing": arc.timing, "in_edge": in_edge,
                           "out_edge": out_edge, "driven": arc.driven, "resistance": resistance,
                           "share": share, "cell": cell.name, "step": bound, "prefix": prefix}))
    return parts


def disable_jobs(cell: Cell, arc: Arc, conditions: Conditions, points: list[tuple[float, float]],
                 block: Path, netlist: Path, resistance: float = HOLD_OHMS, kind: str = "table",
                 options: str = OPTIONS, step_ps: float = DISABLE_STEP_PS, share: float = DISABLE_SHARE,
                 first: bool = False, hold_share: float = HOLD_SHARE) -> list[Job]:
    """Jobs measuring a three_state_disable ARC at POINTS, one deck a part of `disable_parts`."""
    jobs = []
    for number, part in enumerate(disable_parts(cell, arc, conditions, points, netlist, resistance, step_ps,
                                                share, first, hold_share)):
        deck = three_state_deck(cell, arc, conditions, block, netlist, "\n".join(part.fixture), part.copies,
                                part.measures, part.schedule, part.bound, options, len(part.meta["points"]))
        name = f"{cell.name}/{arc.related}-{arc.pin}/disable-{arc.state.when or 'all'}/{kind}-{number}"
        jobs.append(part_job(part, name, deck, kind))
    return jobs


def pin_jobs(cell: Cell, pin: str, vectors: list[dict[str, int]], conditions: Conditions, slew: float,
             block: Path, netlist: Path, kind: str = "pin", options: str = OPTIONS) -> list[Job]:
    """Jobs measuring the charge of output PIN, driven by a ramp of SLEW, at each input vector.

    The vectors are those under which the pin floats, so the charge is that
    of the pin with its driver off.
    """
    if not vectors:
        raise ErsaError(f"{cell.name}: no input vector leaves {pin} floating")
    vdd = conditions.voltage
    ramp = ramp_ns(slew, conditions)
    schedule = Schedule.for_slews([slew], conditions, DISABLE_SETTLE_NS)
    jobs = []
    for number, start in enumerate(range(0, len(vectors), MAX_COPIES)):
        chunk = vectors[start:start + MAX_COPIES]
        copies, measures, names = [], [], []
        for index, values in enumerate(chunk):
            vector = " ".join(f"{name}={values[name]}" for name in cell.inputs)
            copies.append(template("pin.sp").substitute(
                index=index, vector=vector, vdd=f"{vdd:g}",
                t1=f"{schedule.t1:.6g}n", t1end=f"{schedule.t1 + ramp:.9g}n",
                t2=f"{schedule.t2:.6g}n", t2end=f"{schedule.t2 + ramp:.9g}n",
                ports=fixed_ports(cell, values, {pin: f"in{index}"}, str(index)), cell=cell.name))
            measures.append(template("charge.sp").substitute(
                index=index, t1=f"{schedule.t1:.6g}n", t2=f"{schedule.t2:.6g}n", stop=f"{schedule.stop:.6g}n"))
            names += [f"q1_{index}", f"q2_{index}"]
        title = f"{cell.name} {pin} driver off, {len(chunk)} vectors"
        deck = template("table.sp").substitute(
            title=title, block=block, netlist=netlist, temperature=f"{conditions.temperature:g}",
            options=options, vdd=f"{vdd:g}", copies="\n".join(copies), measures="\n".join(measures),
            step="1p", stop=f"{schedule.stop + 0.1:.6g}n", maxstep=f"{MAX_STEP_PS:g}p")
        name = f"{cell.name}/{pin}/driver-off/{kind}-{number}"
        jobs.append(Job(name=name, deck=deck, measures=names,
                        meta={"kind": kind, "vectors": chunk, "schedule": schedule, "cell": cell.name,
                              "work": len(chunk) * schedule.stop * 1000.0 / MAX_STEP_PS,
                              "step": MAX_STEP_PS}))
    return jobs
