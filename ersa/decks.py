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
"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path
from string import Template

from .data import Cell, Conditions, ErsaError, SideState
from .modelblock import store
from .simulation import MAX_COPIES, Job

TEMPLATES = Path(__file__).parent / "decks"

START_NS    = 0.2        # first ramp starts here, after the operating point
SETTLE_NS   = 1.0        # margin after the slowest ramp, before settling time
MAX_STEP_PS = 5.0        # transient step bound where no finer one is asked for
OPTIONS     = "reltol=1e-3"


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


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def netlist_for_deck(cell: Cell, folder: Path) -> Path:
    """The netlist file that a deck includes.

    A kit library file holds about 400 cells; a file of more than one
    subcircuit is cut to the asked one, verbatim, so that each run does not
    parse all of them.  A file of one subcircuit is included as it is.
    """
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
    """What one deck drives: the related pin, the output and the side state."""
    related: str
    pin:     str
    sense:   str                  # positive_unate or negative_unate
    state:   SideState


def port_nets(cell: Cell, arc: Arc, index: int) -> str:
    nets = []
    for port in cell.ports:
        if port == arc.related:
            nets.append(f"in{index}")
        elif port == arc.pin:
            nets.append(f"out{index}")
        elif port in (cell.power, cell.nwell):
            nets.append("vpwr")
        elif port in (cell.ground, cell.pwell):
            nets.append("0")
        elif port in arc.state.values:
            nets.append("vpwr" if arc.state.values[port] else "0")
        elif port in cell.outputs:
            nets.append(f"open_{port}{index}")
        else:
            raise ErsaError(f"{cell.name}: port {port} has no value in side state {arc.state.when!r}")
    return " ".join(nets)


def table_jobs(cell: Cell, arc: Arc, conditions: Conditions, points: list[tuple[float, float]],
               block: Path, netlist: Path, charge_point: tuple[float, float] | None = None,
               settle_ns=None, step_ps=None, kind: str = "table", options: str = OPTIONS) -> list[Job]:
    """Jobs measuring ARC at POINTS (slew ns, load pF), MAX_COPIES a deck.

    SETTLE_NS is the settling time after each ramp, a number or a function
    of a deck's points.  STEP_PS gives each point its transient step bound;
    points of one bound share decks.  Within a bound points are sorted by
    load, so that a deck of light loads runs a short transient.
    """
    points = list(dict.fromkeys(points))
    if not points:
        return []
    if settle_ns is None:
        settle_ns = 4 * conditions.default_max_transition
    settle_for = settle_ns if callable(settle_ns) else (lambda chunk: settle_ns)
    step_for = step_ps if step_ps is not None else (lambda point: MAX_STEP_PS)
    bounds = {point: step_for(point) for point in points}
    points.sort(key=lambda point: (-bounds[point], point[1], point[0]))
    chunks = []
    for bound in sorted(set(bounds.values()), reverse=True):
        members = [point for point in points if bounds[point] == bound]
        chunks += [(bound, members[start:start + MAX_COPIES]) for start in range(0, len(members), MAX_COPIES)]
    vdd = conditions.voltage
    rising_output_first = arc.sense == "positive_unate"
    first, second = ("rise", "fall") if rising_output_first else ("fall", "rise")

    def level(percent: float) -> str:
        return f"{vdd * percent / 100.0:.6g}"

    lower = {"rise": conditions.slew_lower_rise_pct, "fall": conditions.slew_lower_fall_pct}
    upper = {"rise": conditions.slew_upper_rise_pct, "fall": conditions.slew_upper_fall_pct}
    output = {"rise": conditions.output_rise_pct, "fall": conditions.output_fall_pct}

    def slew_levels(edge: str) -> tuple[str, str]:
        if edge == "rise":
            return level(lower["rise"]), level(upper["rise"])
        return level(upper["fall"]), level(lower["fall"])

    jobs = []
    for number, (bound, chunk) in enumerate(chunks):
        schedule = Schedule.for_slews([slew for slew, _ in chunk], conditions, settle_for(chunk))
        copies, measures, names = [], [], []
        for index, (slew, load) in enumerate(chunk):
            ramp = ramp_ns(slew, conditions)
            copies.append(template("copy.sp").substitute(
                index=index, slew=f"{slew:.7g}", load=f"{load:.7g}", capacitance=f"{load * 1000:.7g}f",
                t1=f"{schedule.t1:.6g}n", t1end=f"{schedule.t1 + ramp:.9g}n",
                t2=f"{schedule.t2:.6g}n", t2end=f"{schedule.t2 + ramp:.9g}n",
                vdd=f"{vdd:g}", ports=port_nets(cell, arc, index), cell=cell.name))
            first_from, first_to = slew_levels(first)
            second_from, second_to = slew_levels(second)
            measures.append(template("measure.sp").substitute(
                index=index, t1=f"{schedule.t1:.6g}n", t2=f"{schedule.t2:.6g}n",
                stop=f"{schedule.stop:.6g}n",
                in_rise=level(conditions.input_rise_pct), in_fall=level(conditions.input_fall_pct),
                out_first=level(output[first]), out_second=level(output[second]),
                first=first, second=second, out_half=level(50.0),
                slew_first_from=first_from, slew_first_to=first_to,
                slew_second_from=second_from, slew_second_to=second_to))
            names += [f"{prefix}_{index}" for prefix in ("d1", "s1", "d2", "s2", "e1", "e2", "v1", "v2")]
            if charge_point is not None and (slew, load) == charge_point:
                measures.append(template("charge.sp").substitute(
                    index=index, t1=f"{schedule.t1:.6g}n", t2=f"{schedule.t2:.6g}n",
                    stop=f"{schedule.stop:.6g}n"))
                names += [f"q1_{index}", f"q2_{index}"]

        title = f"{cell.name} {arc.related}->{arc.pin} {arc.sense} when {arc.state.when or '1'}, " \
                f"{len(chunk)} points"
        deck = template("table.sp").substitute(
            title=title, block=block, netlist=netlist, temperature=f"{conditions.temperature:g}",
            options=options, vdd=f"{conditions.voltage:g}",
            copies="\n".join(copies), measures="\n".join(measures),
            step="1p", stop=f"{schedule.stop + 0.1:.6g}n", maxstep=f"{bound:g}p")
        name = f"{cell.name}/{arc.related}-{arc.pin}/{arc.state.when or 'all'}/{kind}-{number}"
        # Copies times steps at the bound, by which the pool orders its decks
        work = len(chunk) * schedule.stop * 1000.0 / bound
        jobs.append(Job(name=name, deck=deck, measures=names,
                        meta={"kind": kind, "points": chunk, "schedule": schedule,
                              "first": first, "cell": cell.name, "work": work, "step": bound}))
    return jobs
