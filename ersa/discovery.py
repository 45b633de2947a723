# ---------------------------------------------------------------------------
# discovery.py : arc discovery against kit Liberty, arc completeness
# ---------------------------------------------------------------------------
"""ERSA's own checks of the arcs that it finds and writes.

Discovery reads the kit netlist of each reference cell, finds its functions
and timing groups as the flow does, and compares the set of (pin,
related_pin, timing_type, timing_sense, when) with the set that the shipped
sky130_fd_sc_hd Liberty of the corner lists. Only attributes of the pin and
timing groups are read, never a table value.

Completeness recomputes every sensitised side state of every arc from the
functions' truth tables, without the arcs module, and requires each one to
be covered by a written group of its pin, related pin, timing type and
sense. A written group that covers no sensitised state fails as well.
"""

from __future__ import annotations

import itertools
import os
import re
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

from ersa import arcs, conditions, netlist, recognition
from ersa.data import Cell, ErsaError, Function, TimingGroup


DEFAULT_CORNER = "tt_025C_1v80"
DEFAULT_CELLS  = (
    "sky130_fd_sc_hd__a22oi_1",
    "sky130_fd_sc_hd__xor2_1",
    "sky130_fd_sc_hd__mux2_1",
    "sky130_fd_sc_hd__nand3_1",
    "sky130_fd_sc_hd__ebufn_1",
)
KIT_NETLIST = Path("spice") / "sky130_fd_sc_hd.spice"

TIMING_TYPES = ("combinational", "three_state_enable", "three_state_disable")
SENSES       = ("positive_unate", "negative_unate", "non_unate")

# Groupings that the Liberty writer can be asked for, all checked for completeness
GROUPINGS = (
    ("default",            {}),
    ("--conditional",      {"conditional": True}),
    ("--binate non_unate", {"binate": "non_unate"}),
)


# ---------------------------------------------------------------------------
# Liberty pin and timing groups
# ---------------------------------------------------------------------------

class Timing(NamedTuple):
    related_pin:  str
    timing_type:  str
    timing_sense: str | None
    when:         str | None


@dataclass
class LibertyPin:
    name:        str
    direction:   str | None
    function:    str | None
    three_state: str | None
    timing:      list[Timing] = field(default_factory=list)


@dataclass
class LibertyCell:
    name: str
    path: str
    pins: dict[str, LibertyPin] = field(default_factory=dict)


TOKEN = re.compile(r"""
      (?P<space>(?:\s|\\\n)+)
    | (?P<open>(?P<kind>\w+)\s*\((?P<names>[^(){};"]*(?:"[^"]*"[^(){};"]*)*)\)\s*\{)
    | (?P<close>\})
    | (?P<simple>(?P<attribute>\w+)\s*:\s*(?P<value>"[^"]*"|[^\s;{}"][^;{}"\n]*?)\s*;)
    | (?P<complex>\w+\s*\((?:"[^"]*"|[^()"{};])*\)\s*;)
""", re.X)


@dataclass
class _Group:
    kind:       str
    names:      list[str]
    line:       int
    attributes: dict[str, tuple[str, int]] = field(default_factory=dict)
    children:   list["_Group"]              = field(default_factory=list)


def _cell_tree(kit: conditions.KitLiberty, cell_name: str) -> _Group:
    """The cell group of one cell, with its nested groups and simple attributes."""

    spans = kit.cells()
    if cell_name not in spans:
        raise ErsaError(f"{kit.path}: cell {cell_name} not found")
    start, end = spans[cell_name]
    text = conditions.COMMENT_PATTERN.sub(conditions.blank_out, kit.text[start:end])
    first_line = kit.line_of(start)

    def line_at(position: int) -> int:
        return first_line + text.count("\n", 0, position)

    stack: list[_Group] = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            snippet = text[position:position + 40].split("\n")[0]
            raise ErsaError(f"{kit.path}:{line_at(position)}: cannot read {snippet!r} in cell {cell_name}")
        position = match.end()

        if match.group("open"):
            names = [name.strip().strip('"') for name in match.group("names").split(",")]
            group = _Group(match.group("kind"), [name for name in names if name],
                           line_at(match.start()))
            if stack:
                stack[-1].children.append(group)
            elif group.kind != "cell":
                raise ErsaError(f"{kit.path}:{group.line}: expected the cell group of {cell_name}, "
                                f"found {group.kind}")
            stack.append(group)
        elif match.group("close"):
            if not stack:
                raise ErsaError(f"{kit.path}:{line_at(match.start())}: a closing brace before "
                                f"the cell group of {cell_name}")
            group = stack.pop()
            if not stack:
                return group
        elif match.group("simple"):
            if not stack:
                raise ErsaError(f"{kit.path}:{line_at(match.start())}: an attribute before "
                                f"the cell group of {cell_name}")
            name, value = match.group("attribute"), match.group("value").strip().strip('"')
            members = stack[-1].attributes
            line = line_at(match.start())
            if name in members and members[name][0] != value:
                raise ErsaError(f"{kit.path}:{line}: {name} given twice in one {stack[-1].kind} "
                                f"group with different values (first at line {members[name][1]})")
            members.setdefault(name, (value, line))
    raise ErsaError(f"{kit.path}: the cell group of {cell_name} is not closed")


def _timing(group: _Group, pin: str, kit_path: str) -> list[Timing]:
    attributes = {name: value for name, (value, _) in group.attributes.items()}
    if "related_pin" not in attributes:
        raise ErsaError(f"{kit_path}:{group.line}: timing group of pin {pin} has no related_pin")
    related = attributes["related_pin"].split()
    if not related:
        raise ErsaError(f"{kit_path}:{group.line}: timing group of pin {pin} has an empty related_pin")

    # Liberty's default timing_type is combinational, and a missing sense stays missing
    return [Timing(related_pin  = name,
                   timing_type  = attributes.get("timing_type", "combinational"),
                   timing_sense = attributes.get("timing_sense"),
                   when         = attributes.get("when"))
            for name in related]


def liberty_cell(path: str, cell_name: str) -> LibertyCell:
    """Pins of one cell of a Liberty file with their function, three_state and timing groups."""

    kit = conditions.read_kit_liberty(path)
    tree = _cell_tree(kit, cell_name)
    cell = LibertyCell(cell_name, str(path))

    for child in tree.children:
        if child.kind in ("bus", "bundle"):
            raise ErsaError(f"{path}:{child.line}: {child.kind} groups are not read "
                            f"(cell {cell_name})")
        if child.kind != "pin":
            continue
        if not child.names:
            raise ErsaError(f"{path}:{child.line}: pin group without a name in cell {cell_name}")
        attributes = {name: value for name, (value, _) in child.attributes.items()}
        timing = []
        for group in child.children:
            if group.kind == "timing":
                timing.extend(_timing(group, ", ".join(child.names), path))
        for name in child.names:
            if name in cell.pins:
                raise ErsaError(f"{path}:{child.line}: pin {name} of {cell_name} listed twice")
            cell.pins[name] = LibertyPin(
                name        = name,
                direction   = attributes.get("direction"),
                function    = attributes.get("function"),
                three_state = attributes.get("three_state"),
                timing      = list(timing),
            )
    if not cell.pins:
        raise ErsaError(f"{path}: cell {cell_name} has no pin group")
    return cell


def liberty_timing(path: str, cell_name: str) -> dict[str, list[Timing]]:
    """Each output pin's timing groups as (related_pin, timing_type, timing_sense, when)."""

    cell = liberty_cell(path, cell_name)
    return {name: list(pin.timing) for name, pin in cell.pins.items()
            if pin.direction in ("output", "inout")}


# ---------------------------------------------------------------------------
# Discovery against the kit
# ---------------------------------------------------------------------------

class Arc(NamedTuple):
    pin:          str
    related_pin:  str
    timing_type:  str
    timing_sense: str | None
    when:         str | None

    def text(self) -> str:
        return (f"{self.pin} from {self.related_pin} {self.timing_type} "
                f"{self.timing_sense or '(no timing_sense)'}"
                + (f" when {self.when}" if self.when else ", no when"))


@dataclass
class CellDiscovery:
    """Arcs are counted, not only collected, so a group written twice shows as extra."""
    cell:        str
    ersa:        Counter
    kit:         Counter
    pins:        list[str] = field(default_factory=list)   # pin, function and three_state differences

    def __post_init__(self):
        self.ersa, self.kit = Counter(self.ersa), Counter(self.kit)

    @property
    def missing(self) -> list[Arc]:
        return sorted((self.kit - self.ersa).elements(), key=_arc_order)

    @property
    def extra(self) -> list[Arc]:
        return sorted((self.ersa - self.kit).elements(), key=_arc_order)

    @property
    def equal(self) -> bool:
        return not (self.missing or self.extra or self.pins)

    def differences(self) -> list[str]:
        return ([f"{self.cell}: missing in ERSA: {arc.text()}" for arc in self.missing]
                + [f"{self.cell}: extra in ERSA: {arc.text()}" for arc in self.extra]
                + [f"{self.cell}: {text}" for text in self.pins])


@dataclass
class DiscoveryReport:
    corner:  str
    liberty: str
    netlist: str
    cells:   list[CellDiscovery]

    @property
    def passed(self) -> bool:
        return bool(self.cells) and all(cell.equal for cell in self.cells)

    def text(self) -> str:
        header = ("cell", "ERSA", "kit", "missing", "extra", "functions", "result")
        rows = [(cell.cell, str(len(cell.ersa)), str(len(cell.kit)), str(len(cell.missing)),
                 str(len(cell.extra)), str(len(cell.pins)), "equal" if cell.equal else "differs")
                for cell in self.cells]
        widths = [max(len(row[column]) for row in rows + [header]) for column in range(len(header))]

        lines = [f"Discovery of timing groups against {self.liberty}",
                 f"netlists from {self.netlist}, corner {self.corner}, default grouping",
                 ""]
        for row in [header] + rows:
            lines.append("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
        differences = [line for cell in self.cells for line in cell.differences()]
        if differences:
            lines += [""] + differences
        lines.append("")
        failed = [cell.cell for cell in self.cells if not cell.equal]
        if failed:
            lines.append(f"discovery differs on {len(failed)} of {len(self.cells)} cells: "
                         + ", ".join(failed))
        else:
            lines.append(f"discovery equals the kit on all {len(self.cells)} cells")
        return "\n".join(lines) + "\n"


def _arc_order(arc: Arc) -> tuple:
    return tuple("" if value is None else value for value in arc)


def kit_netlist() -> str:
    path = conditions.kit_root() / KIT_NETLIST
    if not path.is_file():
        raise ErsaError(f"{path}: kit netlist not found")
    return str(path)


def _truth(expression: str, inputs: list[str], what: str) -> dict[str, str] | str:
    """Truth table of a Liberty expression, or the reason it cannot be read."""

    try:
        return recognition.function_truth(expression, inputs)
    except ErsaError as error:
        return f"{what} cannot be compared: {error}"


def compare_pins(cell: Cell, functions: list[Function], kit: LibertyCell) -> list[str]:
    """Pin directions, functions and three_state conditions that differ from the kit's."""

    differences = []
    ersa_inputs = set(cell.inputs)
    ersa_outputs = {function.output: function for function in functions}
    kit_inputs = {name for name, pin in kit.pins.items() if pin.direction == "input"}
    kit_outputs = {name: pin for name, pin in kit.pins.items() if pin.direction in ("output", "inout")}

    # Pin sets
    for name in sorted(kit_inputs - ersa_inputs):
        differences.append(f"input {name} of the kit is not an input in ERSA")
    for name in sorted(ersa_inputs - kit_inputs):
        differences.append(f"input {name} in ERSA is not an input of the kit")
    for name in sorted(set(kit_outputs) - set(ersa_outputs)):
        differences.append(f"output {name} of the kit is not an output in ERSA")
    for name in sorted(set(ersa_outputs) - set(kit_outputs)):
        differences.append(f"output {name} in ERSA is not an output of the kit")

    # Functions over the vectors that both drive
    for name in sorted(set(kit_outputs) & set(ersa_outputs)):
        ours, theirs = ersa_outputs[name], kit_outputs[name]
        if theirs.function is None:
            differences.append(f"output {name} of the kit has no function")
            continue
        tables = {
            "ERSA function":     _truth(ours.function, cell.inputs, f"ERSA function of {name}"),
            "kit function":      _truth(theirs.function, cell.inputs, f"kit function of {name}"),
            "ERSA three_state":  _truth(ours.three_state or "0", cell.inputs, f"ERSA three_state of {name}"),
            "kit three_state":   _truth(theirs.three_state or "0", cell.inputs, f"kit three_state of {name}"),
        }
        unread = [table for table in tables.values() if isinstance(table, str)]
        if unread:
            differences.extend(unread)
            continue

        if tables["ERSA three_state"] != tables["kit three_state"]:
            differences.append(f"three_state of {name}: ERSA {ours.three_state or '(none)'}, "
                               f"kit {theirs.three_state or '(none)'}")
        driven = [vector for vector in tables["kit function"]
                  if tables["ERSA three_state"][vector] == "0" and tables["kit three_state"][vector] == "0"]
        unequal = [vector for vector in driven
                   if tables["ERSA function"][vector] != tables["kit function"][vector]]
        if unequal:
            differences.append(f"function of {name}: ERSA {ours.function}, kit {theirs.function}, "
                               f"unequal at {len(unequal)} of {len(driven)} driven vectors "
                               f"(first {' '.join(f'{pin}={bit}' for pin, bit in zip(cell.inputs, unequal[0]))})")
    return differences


def discover_cell(cell_name: str, liberty: str, netlist_path: str) -> CellDiscovery:
    kit = liberty_cell(liberty, cell_name)
    cell = netlist.read_cell(netlist_path, cell_name)
    functions = recognition.functions(cell)
    groups = arcs.timing_groups(cell, functions)

    ersa_arcs = Counter(Arc(group.pin, group.related_pin, group.timing_type, group.timing_sense, group.when)
                        for group in groups)
    kit_arcs = Counter(Arc(pin.name, timing.related_pin, timing.timing_type, timing.timing_sense, timing.when)
                       for pin in kit.pins.values() for timing in pin.timing)
    return CellDiscovery(cell_name, ersa_arcs, kit_arcs, compare_pins(cell, functions, kit))


def discover(cell_names=DEFAULT_CELLS, corner: str = DEFAULT_CORNER,
             liberty: str | None = None, netlist_path: str | None = None) -> DiscoveryReport:
    """Compare ERSA's timing groups and functions of kit cells with the shipped Liberty."""

    names = list(cell_names) or list(DEFAULT_CELLS)
    liberty = str(liberty) if liberty else conditions.kit_liberty(corner)
    netlist_path = str(netlist_path) if netlist_path else kit_netlist()
    return DiscoveryReport(corner, liberty, netlist_path,
                           [discover_cell(name, liberty, netlist_path) for name in names])


# ---------------------------------------------------------------------------
# Discovery over the whole kit
# ---------------------------------------------------------------------------

# Refusals are grouped by the first pattern that their message matches,
# with the pattern's groups filled into the label; any other message is a
# group of its own.
REFUSAL_CLASSES = (
    (re.compile(r"sequential cells are not supported yet"),
     "holds state (a latch, flip-flop or clock gate), sequential cells follow the first release"),
    (re.compile(r"model (\S+) is not supported"),            "model {0} is not supported"),
    (re.compile(r"has its body on (\S+), not on the"),      "a body on {0}, which is no supply port by name"),
    (re.compile(r"port (\S+) reaches no device"),           "port {0} reaches no device"),
    (re.compile(r"has no pin group"),                       "the kit's cell has no pin group"),
    (re.compile(r"settle to no stable level"),              "a loop settles to no stable level"),
    (re.compile(r"not in the kit netlist"),                 "not in the kit netlist"),
)
LOCATION = re.compile(r"^\S+?(?:, line \d+|:\d+)?: ")
NAMES_PER_LINE = 5


@dataclass
class Sweep:
    corner:  str
    liberty: str
    netlist: str
    command: str
    commit:  str
    equal:   list[str]                    = field(default_factory=list)
    differs: list[CellDiscovery]          = field(default_factory=list)
    refused: list[tuple[str, str]]        = field(default_factory=list)   # cell, message

    def groups(self) -> dict[str, list[tuple[str, str]]]:
        """Refused cells by reason, largest group first, then by reason."""
        found: dict[str, list[tuple[str, str]]] = {}
        for cell, message in self.refused:
            found.setdefault(refusal_class(message), []).append((cell, message))
        return dict(sorted(found.items(), key=lambda item: (-len(item[1]), item[0])))

    def text(self) -> str:
        total = len(self.equal) + len(self.differs) + len(self.refused)
        lines = ["Discovery of every cell of the kit's Liberty against the kit's netlist",
                 "",
                 f"command  {self.command}",
                 f"commit   {self.commit}",
                 f"corner   {self.corner}",
                 f"liberty  {shown_path(self.liberty)}",
                 f"netlist  {shown_path(self.netlist)}",
                 "",
                 "Each cell is equal to the kit, differs from it, or is refused by ERSA.",
                 "",
                 "result    cells",
                 f"equal     {len(self.equal):5d}",
                 f"differs   {len(self.differs):5d}",
                 f"refused   {len(self.refused):5d}",
                 f"total     {total:5d}",
                 ""]

        # Equal
        prefix = conditions.KIT_PREFIX
        cut = any(name.startswith(prefix) for name in self.equal + [cell for cell, _ in self.refused])
        lines.append(f"Equal ({len(self.equal)})" + (f", names without the prefix {prefix}" if cut else ""))
        lines += name_lines(self.equal, prefix) or ["  none"]
        lines.append("")

        # Differs
        lines.append(f"Differs ({len(self.differs)}), every difference")
        lines += [f"  {line}" for cell in self.differs for line in cell.differences()] or ["  none"]
        lines.append("")

        # Refused
        lines.append(f"Refused ({len(self.refused)}), by reason, with the first cell's message")
        for reason, members in self.groups().items():
            lines.append(f"  {reason} ({len(members)})")
            lines += ["  " + line for line in name_lines([cell for cell, _ in members], prefix)]
            lines.append(f"      first: {members[0][0]}: {members[0][1]}")
        if not self.refused:
            lines.append("  none")
        return "\n".join(lines) + "\n"


def refusal_class(message: str) -> str:
    for pattern, label in REFUSAL_CLASSES:
        match = pattern.search(message)
        if match:
            return label.format(*match.groups())
    return message


def short_message(message: str, cell: str) -> str:
    """A refusal without the file and line in front, and without the cell's name."""
    message = LOCATION.sub("", message, count=1)
    return message[len(cell) + 2:] if message.startswith(f"{cell}: ") else message


def shown_path(path: str) -> str:
    root = os.environ.get("PDK_ROOT")
    if root and path.startswith(root.rstrip("/") + "/"):
        return "$PDK_ROOT" + path[len(root.rstrip("/")):]
    return path


def name_lines(names: list[str], prefix: str) -> list[str]:
    short = [name[len(prefix):] if name.startswith(prefix) else name for name in names]
    width = max((len(name) for name in short), default=0) + 2
    return ["  " + "".join(name.ljust(width) for name in short[start:start + NAMES_PER_LINE]).rstrip()
            for start in range(0, len(short), NAMES_PER_LINE)]


def discover_all(corner: str = DEFAULT_CORNER, liberty: str | None = None, netlist_path: str | None = None,
                 command: str = "", commit: str = "") -> Sweep:
    """Discovery on every cell of the kit's Liberty, the Liberty and netlist read once each."""

    liberty = str(liberty) if liberty else conditions.kit_liberty(corner)
    netlist_path = str(netlist_path) if netlist_path else kit_netlist()
    names = list(conditions.read_kit_liberty(liberty).cells())
    if not names:
        raise ErsaError(f"{liberty}: no cell group found")
    library = netlist.read_library(netlist_path)

    sweep = Sweep(corner, liberty, netlist_path, command, commit)
    for name in names:
        if name.lower() not in library.blocks:
            sweep.refused.append((name, "not in the kit netlist"))
            continue
        try:
            found = discover_cell(name, liberty, netlist_path)
        except ErsaError as error:
            sweep.refused.append((name, short_message(str(error), name)))
            continue
        if found.equal:
            sweep.equal.append(name)
        else:
            sweep.differs.append(found)
    return sweep


# ---------------------------------------------------------------------------
# Arc completeness
# ---------------------------------------------------------------------------

class Requirement(NamedTuple):
    pin:         str
    related_pin: str
    timing_type: str
    sense:       str
    side:        tuple[tuple[str, int], ...]    # side input levels, cell input order

    def state(self) -> str:
        return "&".join(name if level else f"!{name}" for name, level in self.side) or "no side inputs"

    def text(self) -> str:
        return f"{self.pin} from {self.related_pin} {self.timing_type} {self.sense} at {self.state()}"


def required_arcs(cell: Cell, functions: list[Function]) -> list[Requirement]:
    """Every sensitised side state with its timing type and sense, from the truth tables alone.

    Each edge of the related pin is taken on its own. Between driven levels
    the output follows the edge (positive_unate) or opposes it
    (negative_unate). Leaving Z is an enable and entering Z a disable, both
    with the sense of the related pin's own edge.
    """

    required: list[Requirement] = []
    for function in functions:
        for related_pin in cell.inputs:
            others = [name for name in cell.inputs if name != related_pin]
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = tuple(zip(others, levels))
                vector = dict(side)

                def output_at(level: int) -> str:
                    vector[related_pin] = level
                    key = "".join(str(vector[name]) for name in cell.inputs)
                    if key not in function.truth:
                        raise ErsaError(f"{cell.path}: {cell.name}: the truth table of "
                                        f"{function.output} has no entry {key}")
                    value = function.truth[key]
                    if value not in ("0", "1", "Z"):
                        raise ErsaError(f"{cell.path}: {cell.name}: {function.output} is {value!r} "
                                        f"at inputs {key}, which has no timing")
                    return value

                found = set()
                for before, after, edge_sense in ((0, 1, "positive_unate"), (1, 0, "negative_unate")):
                    start, end = output_at(before), output_at(after)
                    if start == end:
                        continue
                    if start == "Z":
                        found.add(("three_state_enable", edge_sense))
                    elif end == "Z":
                        found.add(("three_state_disable", edge_sense))
                    else:
                        follows = (end > start) == (after > before)
                        found.add(("combinational", "positive_unate" if follows else "negative_unate"))
                for timing_type, sense in sorted(found):
                    required.append(Requirement(function.output, related_pin, timing_type, sense, side))
    return required


def _holds(group: TimingGroup, requirement: Requirement, cell: Cell,
           conditions_read: dict[str, dict[str, str]]) -> bool:
    """Whether a group's `when` holds in a side state, at both levels of the related pin."""

    if not group.when:
        return True
    truth = conditions_read[group.when]
    vector = dict(requirement.side)
    for level in (0, 1):
        vector[requirement.related_pin] = level
        if truth["".join(str(vector[name]) for name in cell.inputs)] != "1":
            return False
    return True


def completeness(cell: Cell, functions: list[Function], groups: list[TimingGroup]) -> list[str]:
    """Problems of a written group list.

    A sensitised state that no group covers, a group that covers none, a
    covered state that the group does not list (its tables would not hold
    it), a group written twice, and a side state listed in a group that it
    does not sensitise with the group's sense are each a problem.
    """

    problems = []
    required = required_arcs(cell, functions)
    outputs = {function.output for function in functions}

    # Groups that can be judged
    usable = []
    conditions_read: dict[str, dict[str, str]] = {}
    for group in groups:
        label = (f"{group.pin} from {group.related_pin} {group.timing_type} {group.timing_sense}"
                 + (f" when {group.when}" if group.when else ""))
        if group.pin not in outputs:
            problems.append(f"{cell.name}: group {label}: {group.pin} is not an output with a function")
        elif group.related_pin not in cell.inputs:
            problems.append(f"{cell.name}: group {label}: {group.related_pin} is not an input")
        elif group.timing_type not in TIMING_TYPES:
            problems.append(f"{cell.name}: group {label}: timing_type {group.timing_type} is not checked")
        elif group.timing_sense not in SENSES:
            problems.append(f"{cell.name}: group {label}: timing_sense {group.timing_sense} is not known")
        else:
            if group.when and group.when not in conditions_read:
                truth = _truth(group.when, cell.inputs, f"when of group {label}")
                if isinstance(truth, str):
                    problems.append(f"{cell.name}: {truth}")
                    continue
                conditions_read[group.when] = truth
            usable.append((group, label))

    def covers(group: TimingGroup, requirement: Requirement) -> bool:
        return (group.pin == requirement.pin
                and group.related_pin == requirement.related_pin
                and group.timing_type == requirement.timing_type
                and group.timing_sense in (requirement.sense, "non_unate")
                and _holds(group, requirement, cell, conditions_read))

    # Sensitised states without a group
    for requirement in required:
        if not any(covers(group, requirement) for group, _ in usable):
            problems.append(f"{cell.name}: {requirement.text()} is covered by no written group")

    # Groups without a sensitised state
    for group, label in usable:
        if not any(covers(group, requirement) for requirement in required):
            problems.append(f"{cell.name}: group {label} covers no sensitised side state")

    # Sensitised states that a group covers but does not list, so its table misses them
    for group, label in usable:
        listed = {tuple((name, state.values.get(name)) for name in cell.inputs if name != group.related_pin)
                  for state in group.states}
        for requirement in required:
            if covers(group, requirement) and requirement.side not in listed:
                problems.append(f"{cell.name}: group {label} does not list {requirement.text()}, "
                                f"so its tables do not hold that state")

    # Groups written twice
    seen: dict[tuple, str] = {}
    for group, label in usable:
        key = (group.pin, group.related_pin, group.timing_type, group.timing_sense, group.when or "")
        if key in seen:
            problems.append(f"{cell.name}: group {label} is written twice")
        seen[key] = label

    # Side states that a group lists but that do not sensitise it
    for group, label in usable:
        for state in group.states:
            side = tuple((name, state.values.get(name)) for name in cell.inputs
                         if name != group.related_pin)
            matching = [requirement for requirement in required
                        if requirement.side == side and covers(group, requirement)]
            if not matching:
                shown = "&".join(f"{name}=?" if level not in (0, 1) else name if level else f"!{name}"
                                 for name, level in side) or "no side inputs"
                problems.append(f"{cell.name}: group {label} lists side state {shown}, "
                                f"which is not a sensitised state of that sense")
    return problems


def check_cell(netlist_path: str, cell_name: str, outputs: list[str] | None = None) -> tuple[int, int, list[str]]:
    """Completeness of the groups that ERSA writes for one cell, in every grouping.

    Returns the number of sensitised states, the number of groups written in
    the default grouping, and the problems, each labelled with its grouping.
    """

    cell = netlist.read_cell(netlist_path, cell_name, outputs or None)
    functions = recognition.functions(cell)
    problems = []
    written = 0
    for label, options in GROUPINGS:
        groups = arcs.timing_groups(cell, functions, **options)
        if not options:
            written = len(groups)
        problems.extend(f"[{label}] {problem}" for problem in completeness(cell, functions, groups))
    return len(required_arcs(cell, functions)), written, problems


def resolve_netlist(source: str) -> str:
    """A netlist path, with `kit` standing for the shipped sky130_fd_sc_hd netlist."""

    return kit_netlist() if source == "kit" else source


# ---------------------------------------------------------------------------
# Commands
# ---------------------------------------------------------------------------

def discover_command(cell_names: list[str], corner: str, every: bool = False, command: str = "",
                     report_path: str | None = None) -> int:
    """`ersa discover`: print the comparison, 0 when every cell equals the kit, else 1.

    With EVERY the whole kit is swept, and the command returns 0 once the
    sweep has run, since its differences and refusals are listed misses.
    """

    if every:
        if cell_names:
            raise ErsaError("discover takes cell names or --all, not both")
        from ersa import flow
        text = discover_all(corner, command=command, commit=flow.commit()).text()
        print(text, end="")
        if report_path:
            Path(report_path).parent.mkdir(parents=True, exist_ok=True)
            Path(report_path).write_text(text)
        return 0
    if report_path:
        raise ErsaError("--report goes with --all")

    report = discover(cell_names, corner)
    print(report.text(), end="")
    return 0 if report.passed else 1


def complete_command(netlist_path: str | None, cell_name: str | None, outputs: list[str],
                     sample: str | None) -> int:
    """`ersa complete`: one cell, or every cell of a sample file; 0 when complete, else 1."""

    from ersa import flow

    if netlist_path and sample:
        raise ErsaError("complete takes NETLIST CELL or --sample FILE, not both")
    if netlist_path:
        if not cell_name:
            raise ErsaError(f"complete {netlist_path}: the cell name is missing")
        entries = [flow.Entry(cell_name, resolve_netlist(netlist_path), list(outputs))]
    else:
        sample_path = Path(sample or flow.DEFAULT_SAMPLE)
        if not sample_path.is_file():
            raise ErsaError(f"{sample_path}: sample file not found")
        entries = flow.read_sample(sample_path)

    # One row per cell, problems below
    header = ("cell", "states", "groups", "problems")
    rows, listed, failed = [], [], []
    for entry in entries:
        states, written, problems = check_cell(entry.netlist, entry.cell, entry.outputs)
        rows.append((entry.cell, str(states), str(written), str(len(problems))))
        listed.extend(problems)
        if problems:
            failed.append(entry.cell)

    widths = [max(len(row[column]) for row in rows + [header]) for column in range(len(header))]
    print("Arc completeness of the written groups, grouped "
          + ", ".join(label for label, _ in GROUPINGS[:-1]) + " and " + GROUPINGS[-1][0])
    print("states are the sensitised side states, groups those written by default")
    print()
    for row in [header] + rows:
        print("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
    if listed:
        print()
        for problem in listed:
            print(problem)
    print()

    if failed:
        print(f"arc completeness fails on {len(failed)} of {len(entries)} cells: {', '.join(failed)}")
        return 1
    print(f"arc completeness holds on all {len(entries)} cells")
    return 0
