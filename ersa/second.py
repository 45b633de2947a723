# ---------------------------------------------------------------------------
# second.py : second simulations of written figures
# ---------------------------------------------------------------------------
"""Second simulations of architecture section 13.

Each check reads the written Liberty, simulates a figure there by another
method and returns a Check, its lines and a pass flag.  The command prints
every check as a numbered section and fails when any check fails.

Pin capacitance.  ERSA's figure is the charge that a ramp source delivers
over the swing, divided by the swing.  The second simulation holds copies
of the cell at LEVELS DC levels of the pin across the swing, each copy's
source carrying `ac 1`, and reads the imaginary part of the source current
at FREQUENCY_HZ.  That is C(V) = dQ/dV along the cell's DC path, and its
mean over the swing (trapezoid) is the quasi-static charge over the swing.
It is taken for one input pin, the first input of the first cell of the
sample that the library holds, with the output of each of its groups
loaded by the reference load and the side inputs at each state; and for
every output pin with `three_state`, with the driver off at each input
state that floats it.  The largest over the states is compared with the
Liberty's capacitance, rise_capacitance and fall_capacitance.  A study
may take every input pin of every cell that the library holds instead.

Disable delay.  Each three_state_disable group of the Liberty runs again
with the holding resistance of its test circuit doubled, at every slew of
its table and its lightest and heaviest load.  The related pin, the sense
and the edges come from the written group, the side states and driven
levels from the cell's own truth table.  The slowest state of each edge
must lie within DISABLE_PCT or DISABLE_NS of the written table.
"""

from __future__ import annotations

import math
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

from . import conditions, flow, simulation, tables, views
from .arcs import driven_levels
from .data import Cell, ErsaError, TimingGroup
from .decks import HOLD_OHMS, OPTIONS, Arc, disable_jobs, fixed_ports, template
from .outputs import show_report
from .simulation import MAX_COPIES, Job, run_decks

BOUND_PCT      = 10.0      # the ERSA architecture, section 13
LEVELS         = 65        # DC levels of the pin, both rails included
RESOLUTION_PCT = 2.5       # all levels against every other level, a quarter of the bound
UNITS_PF       = {"pf": 1.0, "ff": 1.0e-3}
ATTRIBUTES     = ("capacitance", "rise_capacitance", "fall_capacitance")
DISABLE_PCT    = 5.0       # the ERSA architecture, section 13
DISABLE_NS     = 0.002
DISABLE_SCALE  = 2.0       # holding resistance of the second run, times the flow's

# Liberty files a disable from 1 to Z under fall and from 0 to Z under rise,
# as OpenSTA reads them (tr1Z and tr0Z).  The check keeps its own copy of
# that rule, so that a wrong rule in the flow shows as a miss here.
TURN_OFF_TABLE = {1: "cell_fall", 0: "cell_rise"}
CHECKS         = ("capacitance", "disable")

# The frequency is low enough that a stack node moved only by subthreshold
# current still follows its DC level.  On nand2_1 B the figure was 2.016 fF
# at 1 Hz and at 1 kHz, 1.9995 fF at 1 MHz, where that node lags, and 1.92 fF
# at 100 MHz, where the loaded output lags too.
FREQUENCY_HZ = 1.0e3

# C(V) of an input peaks where the output swings, 6.1 fF at 0.79 V on inv_1 A
# against 1.6 fF to 2.2 fF elsewhere.  Nine levels put the mean of inv_1 A
# 8.8 % below that of 65; 65 levels lay within 0.3 % of 257 on inv_1 A,
# nand2_1 A and B and einvn_1 Z.


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

@dataclass
class Check:
    """One kind of second simulation: its title, what it measured, and whether it passed."""
    title:  str
    intro:  list[str]
    lines:  list[str] = field(default_factory=list)
    passed: bool = True

    def fail(self, where: str, reason: str) -> None:
        self.lines.append(f"  FAIL {where}: {reason}")
        self.passed = False


def report_text(checks: list[Check], header: list[str], title: str = "ERSA second simulations") -> str:
    lines = [title, ""] + header
    for number, check in enumerate(checks, 1):
        lines += ["", f"{number}. {check.title}", ""] + check.intro + [""] + check.lines
        lines += ["", f"  {'pass' if check.passed else 'FAIL'}"]
    verdict = "every check passed" if all(check.passed for check in checks) else "a check failed"
    lines += ["", f"Result: {verdict}"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Capacitance over the swing
# ---------------------------------------------------------------------------

def levels(vdd: float, count: int = LEVELS) -> list[float]:
    """COUNT DC levels from 0 to VDD, as the deck writes them."""
    return [float(f"{vdd * step / (count - 1):.7g}") for step in range(count)]


def mean_over_swing(voltages: list[float], values: list[float]) -> float:
    """Trapezoid integral of VALUES over VOLTAGES, divided by the swing."""
    if len(voltages) != len(values) or len(voltages) < 2:
        raise ErsaError(f"{len(values)} values at {len(voltages)} levels; at least two of each are needed")
    if any(later <= earlier for earlier, later in zip(voltages, voltages[1:])):
        raise ErsaError("levels do not rise")
    area = sum((v1 - v0) * (c0 + c1) / 2.0
               for v0, v1, c0, c1 in zip(voltages, voltages[1:], values, values[1:]))
    return area / (voltages[-1] - voltages[0])


def difference_pct(written: float, measured: float) -> float:
    """WRITTEN against MEASURED, in percent of MEASURED."""
    return 100.0 * (written - measured) / measured


def within_bound(written: float, measured: float) -> bool:
    return abs(difference_pct(written, measured)) <= BOUND_PCT


@dataclass
class Bias:
    """One pin of one cell swept in DC, the other inputs held in one state."""
    cell:    Cell
    pin:     str
    values:  dict[str, int]              # every other input -> 0 or 1
    state:   str                         # the state as a Liberty boolean
    load:    str | None = None           # output loaded with the reference load
    load_pf: float = 0.0

    @property
    def label(self) -> str:
        held = self.state or "no side input"
        return f"{held}, {self.load} loaded" if self.load else f"{held}, driver off"


@dataclass
class Figure:
    """The mean capacitance of one bias over the swing, in pF."""
    bias:   Bias
    value:  float
    coarse: float                        # from every other level

    @property
    def resolution_pct(self) -> float:
        return abs(difference_pct(self.coarse, self.value))


def resolved(figure: Figure) -> bool:
    """Whether every other level gives the same mean within RESOLUTION_PCT."""
    return figure.resolution_pct <= RESOLUTION_PCT


def largest(figures: list[Figure]) -> Figure:
    """The figure of the largest value, the first of equal ones."""
    if not figures:
        raise ErsaError("no figure to take the largest of")
    best = figures[0]
    for figure in figures[1:]:
        if figure.value > best.value:
            best = figure
    return best


def state_text(values: dict[str, int]) -> str:
    return "&".join(pin if level else f"!{pin}" for pin, level in values.items())


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def ac_nets(bias: Bias, index: int) -> str:
    nets = {bias.pin: f"pin{index}"}
    if bias.load:
        nets[bias.load] = f"out{index}"
    return fixed_ports(bias.cell, bias.values, nets, str(index))


def ac_jobs(bias: Bias, vdd: float, temperature: float, block: Path, netlist: Path) -> list[Job]:
    """Decks holding one copy of the cell at each level of BIAS, MAX_COPIES a deck."""
    voltages = levels(vdd, LEVELS)
    decks = math.ceil(len(voltages) / MAX_COPIES)
    size = math.ceil(len(voltages) / decks)
    jobs = []
    for number, start in enumerate(range(0, len(voltages), size)):
        chunk = voltages[start:start + size]
        copies = []
        for index, level in enumerate(chunk):
            load = (f"cload{index} out{index} 0 {bias.load_pf * 1000:.7g}f" if bias.load
                    else "* driven by its source, no load")
            copies.append(template("ac_copy.sp").substitute(
                index=index, pin=bias.pin, level=f"{level:.7g}", ports=ac_nets(bias, index),
                cell=bias.cell.name, load=load, frequency=f"{FREQUENCY_HZ:g}"))
        title = f"{bias.cell.name} {bias.pin} at {bias.label}, {chunk[0]:g} V to {chunk[-1]:g} V"
        deck = template("ac.sp").substitute(
            title=title, block=block, netlist=netlist, temperature=f"{temperature:g}", options=OPTIONS,
            vdd=f"{vdd:g}", copies="\n".join(copies),
            saves=" ".join(f"v(probe{index})" for index in range(len(chunk))),
            low=f"{FREQUENCY_HZ / 2:g}", high=f"{FREQUENCY_HZ * 1.5:g}")
        name = f"{bias.cell.name}/{bias.pin}/{bias.state or 'all'}/{bias.load or 'off'}/ac-{number}"
        jobs.append(Job(name=name, deck=deck, measures=[f"im_{index}" for index in range(len(chunk))],
                        meta={"kind": "ac", "cell": bias.cell.name, "levels": chunk,
                              "work": float(len(chunk))}))
    return jobs


def figure_of(bias: Bias, jobs: list[Job], results: list) -> Figure:
    """The mean capacitance of BIAS from its decks' results, or the first deck's error."""
    voltages, values = [], []
    for job, result in zip(jobs, results):
        if isinstance(result, Exception):
            raise ErsaError(str(result))
        for index, level in enumerate(job.meta["levels"]):
            voltages.append(level)
            values.append(-result[f"im_{index}"] / (2.0 * math.pi * FREQUENCY_HZ) * 1e12)
    if len(voltages) != LEVELS:
        raise ErsaError(f"{bias.cell.name} {bias.pin}: {len(voltages)} levels measured, not {LEVELS}")
    value = mean_over_swing(voltages, values)
    coarse = mean_over_swing(voltages[::2], values[::2])
    if not value > 0.0:
        raise ErsaError(f"{bias.cell.name} {bias.pin} at {bias.label}: mean capacitance "
                        f"{value * 1000:.4f} fF is not positive")
    return Figure(bias, value, coarse)


# ---------------------------------------------------------------------------
# Pins and their states
# ---------------------------------------------------------------------------

def capacitance_scale(library: dict) -> float:
    """pF per capacitive unit of the library."""
    unit = library.get("complex", {}).get("capacitive_load_unit")
    if not unit or len(unit) != 2:
        raise ErsaError("the Liberty file has no capacitive_load_unit (number, unit)")
    try:
        number = float(unit[0])
    except ValueError:
        raise ErsaError(f"capacitive_load_unit {unit} is not a number and a unit") from None
    if unit[1].lower() not in UNITS_PF or not number > 0.0:
        raise ErsaError(f"capacitive_load_unit {unit} is not a positive number of "
                        f"{' or '.join(UNITS_PF)}")
    return number * UNITS_PF[unit[1].lower()]


def written_pin(library: dict, cell: str, pin: str) -> dict:
    found = library["cells"].get(cell)
    if found is None:
        raise ErsaError("the Liberty holds no such cell")
    if pin not in found["pins"]:
        raise ErsaError(f"the Liberty's cell has no pin {pin}")
    return found["pins"][pin]


def reference_load(library: dict, prepared: flow.Prepared, name: str, output: str) -> float:
    """The middle load of the cell's first grid, where ERSA measured the input charge.

    A kit cell's axis is the kit's.  An own cell's first axis ends at its
    maximum load, which the Liberty writes as the output's max_capacitance.
    """
    axis = prepared.conditions[name].load_axis
    if not axis:
        written = written_pin(library, name, output).get("max_capacitance")
        if not isinstance(written, float):
            raise ErsaError(f"output {output} has no max_capacitance, from which the reference load follows")
        axis = conditions.own_load_axis(written * capacitance_scale(library))
    return axis[len(axis) // 2]


def input_biases(library: dict, prepared: flow.Prepared, name: str, pin: str) -> list[Bias]:
    """The input PIN at each side state of each of its groups, output loaded."""
    cell = prepared.cells[name]
    biases, seen = [], set()
    for group in prepared.groups[name]:
        if group.related_pin != pin:
            continue
        for state in group.states:
            key = (group.pin, tuple(sorted(state.values.items())))
            if key in seen:
                continue
            seen.add(key)
            biases.append(Bias(cell, pin, dict(state.values), state.when,
                               group.pin, reference_load(library, prepared, name, group.pin)))
    if not biases:
        raise ErsaError("no timing group of the cell relates to this pin")
    return biases


def floating_states(function) -> list[str]:
    """Input states, as bits in the cell's input order, in which FUNCTION's output floats."""
    return [bits for bits, level in function.truth.items() if level == "Z"]


def driver_off_biases(library: dict, prepared: flow.Prepared, name: str, pin: str) -> list[Bias]:
    """The three-state output PIN at each input state that floats it.

    The states come from the cell's own truth table, and the written
    three_state must be true in exactly those.
    """
    cell = prepared.cells[name]
    functions = {function.output: function for function in prepared.functions[name]}
    if pin not in functions:
        raise ErsaError("the cell has no such output")
    floating = floating_states(functions[pin])
    if not floating:
        raise ErsaError("three_state is written, but the cell drives the pin in every input state")
    written = written_pin(library, name, pin).get("three_state")
    tree = views.parse_expression(str(written), cell.inputs, f"{name} pin {pin} three_state")
    true = [bits for bits in functions[pin].truth
            if views.evaluate_expression(tree, dict(zip(cell.inputs, map(int, bits))))]
    if sorted(true) != sorted(floating):
        listed = ", ".join(state_text(dict(zip(cell.inputs, map(int, bits)))) for bits in sorted(floating))
        raise ErsaError(f"three_state {written!r} does not hold in exactly the states that float the pin "
                        f"({listed})")
    return [Bias(cell, pin, values, state_text(values))
            for values in (dict(zip(cell.inputs, map(int, bits))) for bits in floating)]


def three_state_pins(library: dict, prepared: flow.Prepared, check: Check) -> list[tuple[str, str]]:
    """Every output pin with three_state, and a failure for each that the cell contradicts.

    A cell of the sample whose output floats must have three_state on that
    pin; a cell outside the sample cannot be simulated.
    """
    pins = []
    for name, cell in library["cells"].items():
        for pin, attributes in cell["pins"].items():
            if "three_state" not in attributes:
                continue
            if name not in prepared.cells:
                check.fail(f"{name} {pin}", "the cell is not in the sample, so its netlist is unknown")
                continue
            pins.append((name, pin))
    for name in prepared.cells:
        if name not in library["cells"]:
            outputs = [function.output for function in prepared.functions[name] if floating_states(function)]
            if outputs:
                check.fail(name, f"the cell floats {', '.join(outputs)}, but the Liberty does not hold it")
            continue
        for function in prepared.functions[name]:
            if floating_states(function) and (name, function.output) not in pins:
                try:
                    written_pin(library, name, function.output)
                except ErsaError as error:
                    check.fail(f"{name} {function.output}", str(error))
                    continue
                check.fail(f"{name} {function.output}", "the cell floats this output, but the Liberty's pin "
                                                        "has no three_state")
    return pins


# ---------------------------------------------------------------------------
# Pin capacitance check
# ---------------------------------------------------------------------------

def compare_figure(where: str, attribute: str, written: float, measured: float) -> tuple[str, bool]:
    """One report line of a written figure against the AC figure, both in pF."""
    passed = within_bound(written, measured)
    line = (f"  {where:<30} {attribute:<17} Liberty {written * 1000:7.4f} fF  AC {measured * 1000:7.4f} fF  "
            f"{difference_pct(written, measured):+7.2f} %  {'pass' if passed else 'MISS'}")
    return line, passed


def written_figure(attributes: dict, attribute: str, scale: float) -> float:
    value = attributes.get(attribute)
    if value is None:
        raise ErsaError(f"no {attribute} in the Liberty")
    if not isinstance(value, float) or not math.isfinite(value) or value <= 0.0:
        raise ErsaError(f"{attribute} {value!r} in the Liberty is not a positive number")
    return value * scale


def capacitance_check(library: dict, prepared: flow.Prepared, entries: list[flow.Entry], build: str,
                      every_input: bool = False) -> Check:
    intro = (f"Copies of the cell hold each pin at {LEVELS} DC levels across the swing, each copy with its "
             f"own `ac 1` source, at each state of the other inputs. The imaginary part of the source current "
             f"at {FREQUENCY_HZ:g} Hz gives C(V), and its trapezoid mean over the swing is the AC figure. An "
             f"input pin's output is loaded by the reference load, and a three-state pin's driver is off. "
             f"The largest state of each pin is compared with the Liberty's capacitance, rise_capacitance "
             f"and fall_capacitance, within {BOUND_PCT:g} %. A state whose mean over every other level "
             f"differs by more than {RESOLUTION_PCT:g} % is not resolved, and its pin fails.")
    # a percent sign stays on the line of its number
    wrapped = [line.replace("\0", " ") for line in textwrap.wrap(intro.replace(" %", "\0%"), 96)]
    check = Check("Pin capacitance against an AC small-signal run", wrapped)
    scale = capacitance_scale(library)

    # Pins
    held = [entry.cell for entry in entries if entry.cell in library["cells"]]
    if not held:
        check.fail("input pin", "the Liberty holds no cell of the sample")
    pins = []
    for name in held if every_input else held[:1]:
        inputs = prepared.cells[name].inputs
        if not inputs:
            check.fail(name, "the cell has no input pin")
        pins += [(name, pin, "input") for pin in (inputs if every_input else inputs[:1])]
    contradicted = len(check.lines)
    pins += [(name, pin, "three-state") for name, pin in three_state_pins(library, prepared, check)]
    if not any(kind == "three-state" for _, _, kind in pins) and len(check.lines) == contradicted:
        check.lines.append("  no output pin of the Liberty has three_state, and no cell of the sample that it "
                           "holds floats an output")

    # Decks
    planned = []
    for name, pin, kind in pins:
        try:
            written_pin(library, name, pin)
            make = input_biases if kind == "input" else driver_off_biases
            conditions_of = prepared.conditions[name]
            biases = [(bias, ac_jobs(bias, conditions_of.voltage, conditions_of.temperature,
                                     prepared.blocks[name], prepared.netlists[name]))
                      for bias in make(library, prepared, name, pin)]
        except ErsaError as error:
            check.fail(f"{name} {pin}", str(error))
            continue
        planned.append((name, pin, kind, biases))
    jobs = [job for *_, biases in planned for _, bias_jobs in biases for job in bias_jobs]
    results = iter(run_decks(jobs, build, label="second ", keep_going=True))

    # Figures
    header = f"  {'pin':<30} {'kind':<12} {'state':<28} {'AC fF':>7}  {'every other level fF':>20}"
    comparisons = []
    for name, pin, kind, biases in planned:
        where = f"{name} {pin}"
        figures, failed = [], False
        for bias, bias_jobs in biases:
            outcome = [next(results) for _ in bias_jobs]
            try:
                figures.append(figure_of(bias, bias_jobs, outcome))
            except ErsaError as error:
                check.fail(f"{where} at {bias.label}", str(error))
                failed = True
        if header:
            check.lines.append(header)
            header = ""
        for figure in figures:
            fine = resolved(figure)
            check.lines.append(f"  {where:<30} {kind:<12} {figure.bias.label:<28} {figure.value * 1000:7.4f}  "
                               f"{figure.coarse * 1000:20.4f}" + ("" if fine else "  NOT RESOLVED"))
            if not fine:
                check.passed = False
                failed = True
        if failed:
            comparisons.append(f"  FAIL {where}: not compared, since a state has no figure or no resolved one")
            check.passed = False
            continue
        top = largest(figures)
        attributes = written_pin(library, name, pin)
        for attribute in ATTRIBUTES:
            try:
                written = written_figure(attributes, attribute, scale)
            except ErsaError as error:
                comparisons.append(f"  FAIL {where}: {error}")
                check.passed = False
                continue
            line, passed = compare_figure(where, attribute, written, top.value)
            comparisons.append(line)
            check.passed &= passed
    if comparisons:
        check.lines += ["", "  The largest state of each pin against the Liberty:", ""] + comparisons
    return check


# ---------------------------------------------------------------------------
# Disable check
# ---------------------------------------------------------------------------

def time_scale(library: dict) -> float:
    """ns per time unit of the library."""
    unit = str(library["attributes"].get("time_unit", ""))
    scales = {"1ns": 1.0, "1ps": 1.0e-3}
    if unit not in scales:
        raise ErsaError(f"the Liberty's time_unit {unit!r} is not one of {', '.join(scales)}")
    return scales[unit]


def disable_groups(library: dict, prepared: flow.Prepared, check: Check) -> list[tuple[str, str, dict]]:
    """Every three_state_disable group of the cells of the sample, and a failure for each pin without one.

    A cell of the sample that floats an output must be in the Liberty with
    three_state and a disable group on that pin; a sample with no such cell
    leaves nothing to check, which fails too.
    """
    found, floating = [], 0
    for name in prepared.cells:
        outputs = [function.output for function in prepared.functions[name] if floating_states(function)]
        floating += len(outputs)
        cell = library["cells"].get(name)
        if cell is None:
            if outputs:
                check.fail(name, f"the cell floats {', '.join(outputs)}, but the Liberty does not hold it")
            continue
        for pin, attributes in cell["pins"].items():
            groups = [timing for timing in attributes.get("timing", [])
                      if str(timing.get("timing_type", "")).startswith("three_state_disable")]
            if pin in outputs and "three_state" not in attributes:
                check.fail(f"{name} {pin}", "the cell floats this output, but the Liberty's pin has no three_state")
            if (pin in outputs or "three_state" in attributes) and not groups:
                check.fail(f"{name} {pin}", "the pin floats but has no three_state_disable group")
            found += [(name, pin, timing) for timing in groups]
    if not floating:
        check.fail("sample", "no cell of the sample floats an output, so there is no disable delay to check; "
                             "run with --only capacitance")
    return found


def disable_arcs(prepared: flow.Prepared, name: str, pin: str, written: dict) -> list[Arc]:
    """The side states of a written disable group, with their driven levels, from the cell itself."""
    related, sense = written.get("related_pin"), written.get("timing_sense")
    if sense not in ("positive_unate", "negative_unate"):
        raise ErsaError(f"timing_sense {sense!r} of the group is not positive_unate or negative_unate")
    ours = [group for group in prepared.groups[name] if group.pin == pin and group.related_pin == related
            and group.timing_type == "three_state_disable"]
    if not ours:
        raise ErsaError(f"the cell has no disable arc from {related} to {pin}")
    states = [state for group in ours for state in group.states]
    group = TimingGroup(related, pin, "three_state_disable", sense, states)
    function, = [function for function in prepared.functions[name] if function.output == pin]
    levels = driven_levels(prepared.cells[name], function, group)
    return [Arc(related, pin, sense, state, "three_state_disable", levels[state.when]) for state in states]


def disable_check(library: dict, prepared: flow.Prepared, build: str) -> Check:
    check = Check("Disable delay against a run with twice the holding resistance", [
        f"Each three_state_disable group runs again with the output held through "
        f"{HOLD_OHMS * DISABLE_SCALE:g} ohm instead of {HOLD_OHMS:g} ohm,",
        "at every slew of its table and its lightest and heaviest load. The related pin, sense and edges",
        "are the written group's, and the side states and driven levels the cell's own. The slowest",
        f"state of each edge is compared with the written table, within {DISABLE_PCT:g} % or "
        f"{DISABLE_NS * 1000:g} ps."])
    time = time_scale(library)
    load = capacitance_scale(library)

    # Decks
    planned = []
    for name, pin, written in disable_groups(library, prepared, check):
        where = f"{name} {written.get('related_pin')}->{pin}"
        try:
            found = written.get("tables", {})
            kinds = [kind for kind in ("cell_rise", "cell_fall") if kind in found]
            if not kinds:
                raise ErsaError("the group has no cell_rise or cell_fall table")
            table = found[kinds[0]]
            points = [(slew * time, value * load) for slew in table["index_1"]
                      for value in dict.fromkeys((table["index_2"][0], table["index_2"][-1]))]
            conditions_of = prepared.conditions[name]
            jobs = [job for arc in disable_arcs(prepared, name, pin, written)
                    for job in disable_jobs(prepared.cells[name], arc, conditions_of, points,
                                            prepared.blocks[name], prepared.netlists[name],
                                            resistance=HOLD_OHMS * DISABLE_SCALE, kind="second")]
        except (ErsaError, KeyError, IndexError, TypeError) as error:
            check.fail(where, str(error))
            continue
        planned.append((where, found, kinds, jobs, conditions_of))
    results = iter(run_decks([job for *_, jobs, _ in planned for job in jobs], build, label="second ",
                             keep_going=True))

    # Tables against the second run
    check.lines.append(f"  {'group':<40} {'edge':<10} {'points':>6}  {'worst at':<22} {'table ps':>9} "
                       f"{'second ps':>9}  {'share':>5}")
    for where, found, kinds, jobs, conditions_of in planned:
        simulated: dict[str, dict] = {}
        try:
            for job in jobs:
                values = next(results)
                if isinstance(values, Exception):
                    raise ErsaError(str(values))
                # the flow's checks of the deck, then the check's own readout
                tables.disable_results(job, values, conditions_of)
                kind = TURN_OFF_TABLE[job.meta["driven"]]
                for index, point in enumerate(job.meta["points"]):
                    value = (values[f"z1_{index}"] - values[f"a1_{index}"]) * 1e9
                    known = simulated.setdefault(kind, {})
                    known[point] = max(known.get(point, -math.inf), value)
        except ErsaError as error:
            check.fail(where, str(error))
            continue
        for kind in ("cell_rise", "cell_fall"):
            if (kind in kinds) != (kind in simulated):
                check.fail(where, f"the Liberty {'has' if kind in kinds else 'lacks'} {kind}, which the "
                                  f"cell's side states {'do not give' if kind in kinds else 'give'}")
                continue
            if kind not in kinds:
                continue
            table = found[kind]
            worst = None
            for i, slew in enumerate(table["index_1"]):
                for j in dict.fromkeys((0, len(table["index_2"]) - 1)):
                    point = (slew * time, table["index_2"][j] * load)
                    written_ns = table["values"][i][j] * time
                    value = simulated[kind].get(point)
                    if value is None:
                        raise ErsaError(f"{where}: no second run at {point}")
                    share = abs(written_ns - value) / tables.bound_ns(value, DISABLE_PCT, DISABLE_NS)
                    if worst is None or share > worst[0]:
                        worst = (share, point, written_ns, value)
            share, point, written_ns, value = worst
            passed = share <= 1.0
            check.passed &= passed
            count = len(simulated[kind])
            check.lines.append(f"  {where:<40} {kind:<10} {count:6d}  "
                               f"{f'{point[0]:g} ns, {point[1]:g} pF':<22} {written_ns * 1000:9.2f} "
                               f"{value * 1000:9.2f}  {share:5.2f}" + ("" if passed else "  MISS"))
    return check


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def shown(path: str) -> str:
    """PATH relative to the working folder where it lies below it, as a report names it."""
    try:
        return str(Path(path).resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


def second_command(liberty: str, sample: str, corner: str, build: str, command: str,
                   every_input: bool = False, report: str | None = None, only: list[str] | None = None) -> int:
    library = views.read_liberty_tables(liberty)
    written_corner = library["attributes"].get("default_operating_conditions")
    if written_corner != corner:
        raise ErsaError(f"{liberty}: default_operating_conditions is {written_corner!r}, not corner {corner}")
    try:
        capacitance_scale(library)
    except ErsaError as error:
        raise ErsaError(f"{liberty}: {error}") from None
    entries = flow.read_sample(Path(sample))
    prepared = flow.prepare(entries, corner, build)

    only = only or list(CHECKS)
    unknown = [name for name in only if name not in CHECKS]
    if unknown:
        raise ErsaError(f"no such check: {', '.join(unknown)}; the checks are {', '.join(CHECKS)}")
    checks = []
    if "capacitance" in only:
        checks.append(capacitance_check(library, prepared, entries, build, every_input))
    if "disable" in only:
        checks.append(disable_check(library, prepared, build))

    header = [f"Command   {command}", f"Commit    {flow.commit()}",
              f"Simulator {simulation.ngspice_version()}", f"Corner    {corner}",
              f"Liberty   {shown(liberty)}", f"Sample    {shown(sample)}"]
    text = report_text(checks, header)
    show_report(text, report)
    return 0 if all(check.passed for check in checks) else 1
