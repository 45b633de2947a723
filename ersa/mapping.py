# ---------------------------------------------------------------------------
# mapping.py : Yosys mapping of a small design onto a library
# ---------------------------------------------------------------------------
"""ERSA's own mapping check, specification item A9.

Yosys reads a written Liberty file, synthesises a small design and maps it
with ABC onto the library's cells. The design's three-state bus becomes
Yosys `$_TBUF_` cells, which a techmap file written from the Liberty maps
onto the library's three-state buffer or inverter before ABC runs. The
written netlist is then read back with a strict parser. The check passes
only when at least one cell is mapped, every instantiated cell is a cell of
the library, no Yosys internal cell or logic expression is left, the
design's ports survive and every net of the bus keeps as many three-state
drivers as the design gave it. The cell counts of the netlist must equal
those of Yosys's own `stat`.

A missing tool or file, output that cannot be read, or a function or
three_state of a three-state pin that is not valid Liberty over the cell's
inputs raises ErsaError. A Yosys failure, a time-out or a netlist that
breaks a rule gives a failed report that lists every problem.
"""

from __future__ import annotations

import json
import math
import os
import re
import shutil
import signal
import subprocess
import tempfile
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from ersa.data import ErsaError
from ersa.views import Token, TokenCursor, parse_expression, read_liberty_tables

PACKAGE         = Path(__file__).parent
DEFAULT_LIBERTY = Path("build") / "liberty" / "ersa_tt_025C_1v80.lib"
DEFAULT_DESIGN  = PACKAGE.parent / "tests" / "cases" / "mapping" / "small.v"
DEFAULT_TOP     = "mapping_sample"

TIMEOUT_SECONDS = 120.0      # one mapping of the committed design takes about a second
SHORT_BASE      = 16         # longest base of the TMPDIR handed to Yosys, in characters
REASON_LINES    = 4          # lines of a Yosys failure quoted in the report

NETLIST_FILE    = "mapped.v"
PORTS_FILE      = "design.json"
STAT_FILE       = "stat.json"
SCRIPT_FILE     = "map.ys"
LOG_FILE        = "yosys.log"
THREE_STATE_MAP = "three_state_map.v"

THREE_STATE_TYPES = ("$tribuf", "$_TBUF_")     # Yosys cells of a three-state driver

PLAIN_NAME      = re.compile(r"^[A-Za-z_][A-Za-z0-9_$]*$")
SCRIPT_UNSAFE   = re.compile(r'[\s"#;]')
FAILURE_LINE    = re.compile(r"^(?:ERROR:|ABC: Error|.*Assertion .* failed|.*cannot be used).*$", re.M)
WARNING_BLOCK   = re.compile(r"^Warning: (.*)\n((?:    .*\n)*)", re.M)
BUS_WARNING     = re.compile(r"^    port \S+ of cell .* \((?:\$tribuf|\$_TBUF_)\)$")


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

@dataclass
class MappingReport:
    liberty:       str
    design:        str
    top:           str
    cells:         dict[str, int] = field(default_factory=dict)   # library cell -> count
    foreign:       dict[str, int] = field(default_factory=dict)   # cell not in the library -> count
    internal:      dict[str, int] = field(default_factory=dict)   # Yosys internal cell -> count
    problems:      list[str]      = field(default_factory=list)
    warnings:      list[str]      = field(default_factory=list)
    log:           str            = ""
    carrier:       str            = ""                            # three-state cell that carries the bus
    polarity:      str            = ""                            # its kind and enable level
    drivers:       list[int]      = field(default_factory=list)   # three-state drivers of each bus net
    bus_warnings:  int            = 0                             # Yosys warnings of several bus drivers

    @property
    def passed(self) -> bool:
        return not self.problems

    @property
    def total(self) -> int:
        return sum(self.cells.values())

    def text(self) -> str:
        verdict = "maps" if self.passed else "mapping fails"
        lines = [f"library {self.liberty}: {verdict}"]
        if self.cells:
            width = max(len("cell"), *(len(name) for name in self.cells))
            lines.append(f"  {'cell':<{width}}  {'count':>5}")
            for name in sorted(self.cells):
                lines.append(f"  {name:<{width}}  {self.cells[name]:>5}")
            lines.append(f"  {'total':<{width}}  {self.total:>5}")
        if self.drivers and self.carrier:
            lines.append(f"  bus: {sum(self.drivers)} three-state drivers on {len(self.drivers)} net(s), "
                         f"carried by {self.carrier} ({self.polarity})")
        for problem in self.problems:
            lines.append(f"  problem: {problem}")
        for warning in self.warnings:
            lines.append(f"  yosys {warning}")
        if self.bus_warnings:
            lines.append(f"  yosys warned {self.bus_warnings} time(s) of several three-state drivers "
                         f"on one net, which a bus has")
        if self.log:
            lines.append(f"  log: {self.log}")
        return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Netlist reader
# ---------------------------------------------------------------------------
# The reader takes the subset that `write_verilog -noattr -noexpr` writes:
# port and wire declarations, plain assigns and named-port instances. Any
# other statement is refused with its line, so nothing is skipped unread.

NETLIST_TOKEN = re.compile(r"""
      (?P<space>[ \t\r\n]+)
    | (?P<comment>/\*.*?\*/|//[^\n]*)
    | (?P<escaped>\\[^\s]+)
    | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
    | (?P<constant>[0-9]*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|[0-9]+)
    | (?P<string>"[^"\n]*")
    | (?P<punctuation>[()\[\]{}:;,.\#=])
    | (?P<operator>[~&|^!?<>+\-*/%])
""", re.S | re.X)

DIRECTIONS = ("input", "output", "inout")
KEYWORDS   = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign", "signed",
              "always", "initial", "begin", "end", "function", "task", "generate", "parameter",
              "localparam", "supply0", "supply1", "tri", "specify"}


@dataclass
class Instance:
    kind:  str
    name:  str
    line:  int
    pins:  dict[str, str] = field(default_factory=dict)   # pin -> connected value as written


@dataclass
class NetlistModule:
    name:      str
    line:      int
    header:    list[str]                                                 # port order of the header
    ports:     dict[str, tuple[str, int]] = field(default_factory=dict)  # name -> direction, width
    instances: list[Instance]             = field(default_factory=list)
    logic:     list[int]                  = field(default_factory=list)  # lines of assigns with logic


def netlist_tokens(text: str, path: str) -> list[Token]:
    tokens: list[Token] = []
    line = 1
    position = 0
    while position < len(text):
        match = NETLIST_TOKEN.match(text, position)
        if text.startswith("/*", position) and (not match or match.lastgroup != "comment"):
            raise ErsaError(f"{path}:{line}: comment not closed")
        if not match:
            raise ErsaError(f"{path}:{line}: unexpected character {text[position]!r}")
        kind = match.lastgroup
        value = match.group(0)
        if kind == "escaped":
            tokens.append(Token("name", value[1:], line))
        elif kind not in ("space", "comment"):
            tokens.append(Token(kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


class NetlistParser(TokenCursor):
    def __init__(self, path: str, text: str):
        super().__init__(path, netlist_tokens(text, path))

    def at(self, text: str) -> bool:
        token = self.peek()
        return token is not None and token.kind in ("punctuation", "name") and token.text == text

    def expect(self, text: str) -> Token:
        token = self.take()
        if token.text != text or token.kind not in ("punctuation", "name"):
            self.fail(f"expected {text!r}, found {token.text!r}", token)
        return token

    def identifier(self, what: str) -> Token:
        token = self.take()
        if token.kind != "name" or token.text in KEYWORDS:
            self.fail(f"expected {what}, found {token.text!r}", token)
        return token

    def number(self) -> int:
        token = self.take()
        if token.kind != "constant" or not token.text.isdigit():
            self.fail(f"expected a bit index, found {token.text!r}", token)
        return int(token.text)

    # Modules
    def parse_file(self) -> list[NetlistModule]:
        modules: list[NetlistModule] = []
        while self.peek() is not None:
            if not self.at("module"):
                self.fail(f"expected 'module', found {self.peek().text!r}")
            modules.append(self.parse_module())
        return modules

    def parse_module(self) -> NetlistModule:
        start = self.expect("module")
        module = NetlistModule(self.identifier("a module name").text, start.line, [])
        if self.at("("):
            self.take()
            while not self.at(")"):
                module.header.append(self.identifier("a port name").text)
                if not self.at(")"):
                    self.expect(",")
            self.take()
        self.expect(";")

        declared: dict[str, tuple[str, int]] = {}
        while not self.at("endmodule"):
            token = self.peek()
            if token is None:
                self.fail(f"module {module.name} opened at line {start.line} is not closed")
            if token.kind == "name" and token.text in DIRECTIONS:
                self.parse_port(module, declared)
            elif token.kind == "name" and token.text in ("wire", "reg"):
                self.parse_wire()
            elif token.kind == "name" and token.text == "assign":
                self.parse_assign(module)
            elif token.kind == "name" and token.text not in KEYWORDS:
                self.parse_instance(module)
            else:
                self.fail(f"unexpected {token.text!r} in module {module.name}", token)
        self.take()

        # Header against declarations
        undeclared = [name for name in module.header if name not in declared]
        if undeclared:
            self.fail(f"module {module.name}: port {', '.join(undeclared)} has no direction", start)
        unlisted = [name for name in declared if name not in module.header]
        if unlisted:
            self.fail(f"module {module.name}: {', '.join(unlisted)} declared but not in the port list", start)
        module.ports = {name: declared[name] for name in module.header}
        return module

    # Declarations
    def parse_width(self) -> int:
        if not self.at("["):
            return 1
        self.take()
        high = self.number()
        self.expect(":")
        low = self.number()
        self.expect("]")
        return abs(high - low) + 1

    def parse_port(self, module: NetlistModule, declared: dict[str, tuple[str, int]]) -> None:
        direction = self.take()
        if self.at("signed"):
            self.take()
        width = self.parse_width()
        name = self.identifier("a port name")
        if name.text in declared:
            self.fail(f"port {name.text} declared twice", name)
        declared[name.text] = (direction.text, width)
        self.expect(";")

    def parse_wire(self) -> None:
        self.take()
        if self.at("signed"):
            self.take()
        self.parse_width()
        self.identifier("a wire name")
        if self.at("="):
            self.take()
            self.parse_value()
        self.expect(";")

    # Values: names, bit and part selects, constants and concatenations
    def parse_value(self) -> str:
        start = self.position
        self.parse_term()
        return "".join(token.text for token in self.tokens[start:self.position])

    def parse_term(self) -> None:
        if self.at("{"):
            self.take()
            self.parse_term()
            while self.at(","):
                self.take()
                self.parse_term()
            self.expect("}")
            return
        token = self.take()
        if token.kind == "constant" or token.kind == "string":
            return
        if token.kind != "name" or token.text in KEYWORDS:
            self.fail(f"expected a signal or constant, found {token.text!r}", token)
        if self.at("["):
            self.take()
            self.number()
            if self.at(":"):
                self.take()
                self.number()
            self.expect("]")

    def parse_assign(self, module: NetlistModule) -> None:
        start = self.take()
        end = self.position
        while end < len(self.tokens) and not (self.tokens[end].kind == "punctuation"
                                              and self.tokens[end].text == ";"):
            end += 1
        if end == len(self.tokens):
            self.fail("assign without ';'", start)
        statement = self.tokens[self.position:end]
        if any(token.kind == "operator" for token in statement):
            module.logic.append(start.line)
            self.position = end + 1
            return
        self.parse_value()
        self.expect("=")
        self.parse_value()
        self.expect(";")

    # Instances with named connections only
    def parse_instance(self, module: NetlistModule) -> None:
        kind = self.take()
        if self.at("#"):
            self.take()
            self.expect("(")
            self.parse_connections("parameter")
        name = self.identifier("an instance name")
        self.expect("(")
        pins = self.parse_connections("pin")
        self.expect(";")
        module.instances.append(Instance(kind.text, name.text, kind.line, pins))

    def parse_connections(self, what: str) -> dict[str, str]:
        connections: dict[str, str] = {}
        while not self.at(")"):
            if not self.at("."):
                self.fail(f"expected a named {what} connection '.NAME(...)', found {self.peek().text!r}")
            self.take()
            pin = self.identifier(f"a {what} name")
            if pin.text in connections:
                self.fail(f"{what} {pin.text} connected twice", pin)
            self.expect("(")
            connections[pin.text] = "" if self.at(")") else self.parse_value()
            self.expect(")")
            if not self.at(")"):
                self.expect(",")
        self.take()
        return connections


def parse_netlist(text: str, path: str) -> list[NetlistModule]:
    """Modules of a netlist that `write_verilog -noattr -noexpr` wrote."""
    return NetlistParser(path, text).parse_file()


def read_netlist(path) -> list[NetlistModule]:
    path = str(path)
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise ErsaError(f"{path}: cannot read the mapped netlist ({error})") from None
    return parse_netlist(text, path)


# ---------------------------------------------------------------------------
# Three-state cells
# ---------------------------------------------------------------------------
# A cell carries the bus when it has two inputs and one output, and the
# output's function and three_state are each one literal of a different
# input. The techmap file puts a $_NOT_ before each pin whose sense differs
# from that of $_TBUF_, and ABC maps those onto the library's inverter.

@dataclass
class ThreeStateCell:
    name:        str
    area:        float
    data:        str      # the input of the function
    enable:      str      # the input of three_state
    output:      str
    inverting:   bool     # function is the inverted data input
    enable_low:  bool     # the output floats while the enable input is high

    @property
    def polarity(self) -> str:
        kind = "inverter" if self.inverting else "buffer"
        return f"{kind}, enable active {'low' if self.enable_low else 'high'}"


def literal(tree) -> tuple[str, bool] | None:
    """The pin of a one-literal expression and whether it is inverted, else None."""
    if tree[0] == "var":
        return tree[1], False
    if tree[0] == "not" and tree[1][0] == "var":
        return tree[1][1], True
    return None


def three_state_cells(library: dict, path: str) -> list[ThreeStateCell]:
    """Cells of a library that read_liberty_tables read which can carry a three-state bus.

    The function and three_state of every three-state pin are parsed, so a
    garbled one raises ErsaError even on a cell that could not carry the bus.
    """
    found: list[ThreeStateCell] = []
    for name, cell in library["cells"].items():
        pins = cell["pins"]
        inputs = [pin for pin, attributes in pins.items() if attributes.get("direction") == "input"]
        outputs = [pin for pin, attributes in pins.items() if attributes.get("direction") in ("output", "inout")]

        # Function and three_state of each three-state pin
        literals: dict[str, tuple] = {}
        for pin, attributes in pins.items():
            if "three_state" not in attributes:
                continue
            where = f"{path}: cell {name} pin {pin}"
            parsed = []
            for key in ("function", "three_state"):
                text = attributes.get(key)
                if not isinstance(text, str):
                    raise ErsaError(f"{where}: {key} {'missing' if text is None else repr(text)} "
                                    f"on a three-state pin")
                parsed.append(literal(parse_expression(text, inputs, f"{where} {key}")))
            literals[pin] = tuple(parsed)

        # Cells that fit $_TBUF_
        if len(outputs) != 1 or outputs[0] not in literals or pins[outputs[0]].get("direction") != "output":
            continue
        data, enable = literals[outputs[0]]
        if data is None or enable is None or data[0] == enable[0] or sorted(inputs) != sorted([data[0], enable[0]]):
            continue
        area = cell["area"]
        if not isinstance(area, float) or not math.isfinite(area) or area <= 0.0:
            raise ErsaError(f"{path}: cell {name} has area {area!r}, not a positive number")
        if re.search(r"\s", name + outputs[0]):
            raise ErsaError(f"{path}: cell {name} pin {outputs[0]}: a name with a space cannot be mapped")
        found.append(ThreeStateCell(name=name, area=area, data=data[0], enable=enable[0], output=outputs[0],
                                    inverting=data[1], enable_low=not enable[1]))
    return found


def bus_carrier(cells: list[ThreeStateCell]) -> ThreeStateCell | None:
    """The cell of least area, ties by name."""
    return min(cells, key=lambda cell: (cell.area, cell.name), default=None)


def three_state_map(cell: ThreeStateCell, liberty: str) -> str:
    """Techmap file that maps Yosys's $_TBUF_ onto CELL."""
    data = ("\\$_NOT_ data_inverter (.A(A), .Y(data));" if cell.inverting else "assign data = A;")
    enable = ("\\$_NOT_ enable_inverter (.A(E), .Y(enable));" if cell.enable_low else "assign enable = E;")
    lines = [
        f"// {THREE_STATE_MAP} : $_TBUF_ onto {cell.name}, written by ERSA's mapping check",
        f"// library: {liberty}",
        f"// {cell.name}: {cell.polarity}",
        "",
        "module \\$_TBUF_ (A, E, Y);",
        "    input  A;",
        "    input  E;",
        "    output Y;",
        "    wire   data;",
        "    wire   enable;",
        f"    {data}",
        f"    {enable}",
        f"    \\{cell.name} _TECHMAP_REPLACE_ (.\\{cell.data} (data), .\\{cell.enable} (enable), "
        f".\\{cell.output} (Y));",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Rules of the mapped netlist
# ---------------------------------------------------------------------------

def library_cells(library: dict, path: str) -> set[str]:
    """Cell names of a library that read_liberty_tables read."""
    cells = set(library["cells"])
    if not cells:
        raise ErsaError(f"{path}: the library holds no cell")
    return cells


def bus_problems(module: NetlistModule, carrier: ThreeStateCell | None, drivers: list[int],
                 report: MappingReport) -> None:
    """Every net of the bus keeps its three-state drivers, each one a cell of the carrier.

    A bus merged into a multiplexer would map without any internal or foreign
    cell, so the drivers of each net are counted against the design.
    """
    if not drivers:
        return
    if carrier is None:
        report.problems.append(f"the design has {sum(drivers)} three-state drivers on {len(drivers)} net(s), "
                               f"and the library holds no three-state buffer or inverter that can carry them")
        return
    report.carrier, report.polarity, report.drivers = carrier.name, carrier.polarity, list(drivers)

    # Drivers of each net
    nets: Counter = Counter()
    for instance in module.instances:
        if instance.kind == carrier.name:
            nets[instance.pins.get(carrier.output, "")] += 1
    if "" in nets:
        report.problems.append(f"{nets.pop('')} cell(s) {carrier.name} with pin {carrier.output} unconnected")
    found = sorted(nets.values())
    if found != sorted(drivers):
        report.problems.append(
            f"the bus has {sum(drivers)} three-state drivers on {len(drivers)} net(s) in the design "
            f"({', '.join(str(count) for count in sorted(drivers))} per net), but {sum(found)} cell(s) "
            f"{carrier.name} on {len(found)} net(s) after mapping "
            f"({', '.join(str(count) for count in found) or 'none'} per net)")


def internal_cell(kind: str) -> bool:
    return kind.startswith("$")


def check_netlist(modules: list[NetlistModule], path: str, top: str, cells: set[str],
                  ports: dict[str, tuple[str, int]], report: MappingReport,
                  carrier: ThreeStateCell | None = None, drivers: list[int] | None = None) -> Counter:
    """Sort the instances of the one flattened module into the report and list every broken rule.

    DRIVERS holds the three-state drivers of each net of the design, and
    CARRIER the library cell that should carry them. Returns the count of
    every instantiated type, for the comparison with stat.
    """
    if not modules:
        raise ErsaError(f"{path}: the netlist holds no module")
    names = [module.name for module in modules]
    if len(modules) != 1 or names[0] != top:
        raise ErsaError(f"{path}: expected the one flattened module {top}, found {', '.join(names)}")
    module = modules[0]

    # Cells
    counts = Counter(instance.kind for instance in module.instances)
    for kind, count in counts.items():
        if internal_cell(kind):
            report.internal[kind] = count
        elif kind in cells:
            report.cells[kind] = count
        else:
            report.foreign[kind] = count
    if report.internal:
        listed = ", ".join(f"{kind} x{count}" for kind, count in sorted(report.internal.items()))
        report.problems.append(f"Yosys internal cells left: {listed}")
    if report.foreign:
        listed = ", ".join(f"{kind} x{count}" for kind, count in sorted(report.foreign.items()))
        report.problems.append(f"cells that the library does not hold: {listed}")
    if module.logic:
        report.problems.append(f"logic left in assign statements at line(s) "
                               f"{', '.join(str(line) for line in module.logic)} of {path}")
    if not report.cells:
        report.problems.append("no cell of the library is mapped")
    bus_problems(module, carrier, drivers or [], report)

    # Ports
    for name, (direction, width) in ports.items():
        if name not in module.ports:
            report.problems.append(f"port {name} of the design is missing from the mapped module")
        elif module.ports[name] != (direction, width):
            found = module.ports[name]
            report.problems.append(f"port {name} is {found[0]} of {found[1]} bit(s) after mapping, "
                                   f"{direction} of {width} bit(s) in the design")
    for name in module.ports:
        if name not in ports:
            report.problems.append(f"port {name} of the mapped module is not a port of the design")
    return counts


# ---------------------------------------------------------------------------
# Yosys files
# ---------------------------------------------------------------------------

def read_json(path: Path, what: str) -> dict:
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise ErsaError(f"{path}: Yosys wrote no {what}") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ErsaError(f"{path}: cannot read the {what} ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("modules"), dict):
        raise ErsaError(f"{path}: the {what} holds no 'modules' object")
    return data


def design_ports(path: Path, top: str) -> dict[str, tuple[str, int]]:
    """Ports of the design before synthesis, from `write_json`."""
    modules = read_json(path, "design JSON")["modules"]
    if not isinstance(modules.get(top), dict) or not isinstance(modules[top].get("ports"), dict):
        raise ErsaError(f"{path}: module {top} or its ports are missing")
    ports: dict[str, tuple[str, int]] = {}
    for name, port in modules[top]["ports"].items():
        direction = port.get("direction") if isinstance(port, dict) else None
        bits = port.get("bits") if isinstance(port, dict) else None
        if direction not in DIRECTIONS or not isinstance(bits, list) or not bits:
            raise ErsaError(f"{path}: port {name} of {top} has no direction or no bits")
        ports[name] = (direction, len(bits))
    if not ports:
        raise ErsaError(f"{path}: module {top} has no port")
    return ports


def bus_drivers(path: Path, top: str) -> list[int]:
    """Three-state drivers of each driven net of the design before synthesis, from `write_json`."""
    module = read_json(path, "design JSON")["modules"].get(top)
    cells = module.get("cells") if isinstance(module, dict) else None
    if not isinstance(cells, dict):
        raise ErsaError(f"{path}: module {top} has no cells object")
    nets: Counter = Counter()
    for name, cell in cells.items():
        if not isinstance(cell, dict) or cell.get("type") not in THREE_STATE_TYPES:
            continue
        bits = cell.get("connections", {}).get("Y") if isinstance(cell.get("connections"), dict) else None
        if not isinstance(bits, list) or not bits or not all(isinstance(bit, int) for bit in bits):
            raise ErsaError(f"{path}: three-state driver {name} of {top} drives no net")
        nets.update(bits)
    return sorted(nets.values())


def stat_counts(path: Path, top: str) -> Counter:
    """Cell counts by type of the mapped top module, from `stat -json`."""
    modules = read_json(path, "stat JSON")["modules"]
    entry = modules.get(f"\\{top}", modules.get(top))
    if not isinstance(entry, dict) or not isinstance(entry.get("num_cells"), int):
        raise ErsaError(f"{path}: no cell count of module {top}")
    by_type = entry.get("num_cells_by_type")
    if not isinstance(by_type, dict):
        raise ErsaError(f"{path}: no cell counts by type of module {top}")
    counts: Counter = Counter()
    for kind, count in by_type.items():
        if not isinstance(count, int) or count <= 0:
            raise ErsaError(f"{path}: count {count!r} of {kind} is not a positive whole number")
        counts[kind.removeprefix("\\")] = count
    if sum(counts.values()) != entry["num_cells"]:
        raise ErsaError(f"{path}: counts by type add up to {sum(counts.values())}, "
                        f"not to num_cells {entry['num_cells']}")
    return counts


def script_path(path: Path, what: str) -> str:
    text = str(path.resolve())
    if SCRIPT_UNSAFE.search(text):
        raise ErsaError(f"{text}: the {what} path holds a space, quote, '#' or ';', "
                        "which a Yosys script cannot carry")
    return text


def mapping_script(liberty: str, design: str, top: str, three_state: bool = False) -> str:
    """The Yosys script; THREE_STATE adds the techmap of $_TBUF_ from THREE_STATE_MAP.

    tribuf turns each z-mux into a three-state driver and, without -merge,
    keeps every driver of the bus apart. opt_merge leaves one inverter for
    the drivers that share an enable.
    """
    lines = [
        f"read_liberty -lib {liberty}",
        f"read_verilog {design}",
        f"hierarchy -check -top {top}",
        "proc",
        "tribuf",
        f"write_json {PORTS_FILE}",
        "flatten -noscopeinfo",
        f"synth -flatten -top {top}",
    ]
    if three_state:
        lines += [f"techmap -map {THREE_STATE_MAP}", "opt_merge"]
    lines += [
        f"abc -liberty {liberty}",
        "opt_clean",
        f"tee -q -o {STAT_FILE} stat -json -liberty {liberty}",
        f"write_verilog -noattr -noexpr {NETLIST_FILE}",
    ]
    return "\n".join(lines) + "\n"


def short_temporary() -> str:
    """A fresh folder for Yosys and ABC temporary files, on a short path.

    ABC can hang when TMPDIR is long, and a fresh folder keeps Yosys's cache
    of converted libraries from serving another run's file.
    """
    for base in (tempfile.gettempdir(), "/tmp"):
        if len(base) <= SHORT_BASE and os.path.isdir(base) and os.access(base, os.W_OK):
            return tempfile.mkdtemp(prefix="ersa-abc-", dir=base)
    raise ErsaError(f"no writable temporary folder with a path of at most {SHORT_BASE} characters")


# ---------------------------------------------------------------------------
# Yosys run
# ---------------------------------------------------------------------------

def run_yosys(yosys: str, work: Path, timeout: float) -> tuple[int | None, str]:
    """Run the script in WORK; the exit code is None after a time-out."""
    temporary = short_temporary()
    environment = dict(os.environ, TMPDIR=temporary)
    environment.setdefault("TERM", "dumb")
    try:
        # Yosys starts yosys-abc as a child, so a time-out ends the whole process group.
        process = subprocess.Popen([yosys, "-s", SCRIPT_FILE], cwd=work, env=environment,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, errors="replace", start_new_session=True)
        try:
            output, _ = process.communicate(timeout=timeout)
            code: int | None = process.returncode
        except subprocess.TimeoutExpired:
            try:
                os.killpg(process.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
            output, _ = process.communicate()
            code = None
    except OSError as error:
        raise ErsaError(f"{yosys}: cannot start Yosys ({error})") from None
    finally:
        shutil.rmtree(temporary, ignore_errors=True)
    return code, output


def sort_warnings(output: str, report: MappingReport) -> None:
    """Warnings of the Yosys output into the report.

    Yosys's check warns of several drivers on each net of a three-state bus.
    A warning whose drivers are all three-state cells is only counted; any
    other warning is listed.
    """
    for match in WARNING_BLOCK.finditer(output):
        message, detail = match.group(1), match.group(2).splitlines()
        if (message.startswith("multiple conflicting drivers") and detail
                and all(BUS_WARNING.match(line) for line in detail)):
            report.bus_warnings += 1
        else:
            report.warnings.append(f"Warning: {message}")


def map_design(liberty: str, design: str, top: str, work: Path,
               timeout: float = TIMEOUT_SECONDS) -> MappingReport:
    """Map DESIGN onto the cells of LIBERTY with Yosys and ABC, and check the netlist."""

    # Inputs
    liberty_file, design_file, work = Path(liberty), Path(design), Path(work)
    if not liberty_file.is_file():
        raise ErsaError(f"{liberty}: Liberty file not found")
    if not design_file.is_file():
        raise ErsaError(f"{design}: design file not found")
    if not PLAIN_NAME.match(top):
        raise ErsaError(f"top module {top!r} is not a plain Verilog name")
    library = read_liberty_tables(liberty_file)
    cells = library_cells(library, liberty)
    carrier = bus_carrier(three_state_cells(library, liberty))
    yosys = shutil.which("yosys")
    if yosys is None:
        raise ErsaError("yosys is not on PATH, so the mapping check cannot run")

    # Script, with outputs of an earlier run removed
    try:
        work.mkdir(parents=True, exist_ok=True)
        for name in (NETLIST_FILE, PORTS_FILE, STAT_FILE, LOG_FILE, THREE_STATE_MAP):
            (work / name).unlink(missing_ok=True)
        if carrier is not None:
            (work / THREE_STATE_MAP).write_text(three_state_map(carrier, str(liberty)))
        (work / SCRIPT_FILE).write_text(mapping_script(script_path(liberty_file, "Liberty"),
                                                       script_path(design_file, "design"), top,
                                                       three_state=carrier is not None))
    except OSError as error:
        raise ErsaError(f"{work}: cannot write the mapping script ({error})") from None

    report = MappingReport(liberty=str(liberty), design=str(design), top=top, log=str(work / LOG_FILE))
    code, output = run_yosys(yosys, work, timeout)
    try:
        (work / LOG_FILE).write_text(output)
    except OSError as error:
        raise ErsaError(f"{work / LOG_FILE}: cannot write the Yosys log ({error})") from None
    sort_warnings(output, report)

    # Yosys failures
    if code is None:
        report.problems.append(f"yosys did not finish within {timeout:g} s and was stopped")
        return report
    if code != 0:
        reasons = [match.group(0).strip() for match in FAILURE_LINE.finditer(output)][:REASON_LINES]
        report.problems.append(f"yosys exited {code}" + (": " + " | ".join(reasons) if reasons else ""))
        return report

    # Netlist against the library, the design and stat
    ports = design_ports(work / PORTS_FILE, top)
    drivers = bus_drivers(work / PORTS_FILE, top)
    netlist = work / NETLIST_FILE
    counts = check_netlist(read_netlist(netlist), str(netlist), top, cells, ports, report, carrier, drivers)
    stat = stat_counts(work / STAT_FILE, top)
    if stat != counts:
        raise ErsaError(f"{netlist}: the netlist's cell counts {dict(sorted(counts.items()))} differ "
                        f"from those of Yosys stat {dict(sorted(stat.items()))}")
    return report


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def yosys_version() -> str:
    yosys = shutil.which("yosys")
    if yosys is None:
        raise ErsaError("yosys is not on PATH, so the mapping check cannot run")
    try:
        result = subprocess.run([yosys, "-V"], capture_output=True, text=True, timeout=TIMEOUT_SECONDS)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ErsaError(f"{yosys} -V failed ({error})") from None
    lines = result.stdout.strip().splitlines()
    if result.returncode != 0 or not lines:
        raise ErsaError(f"{yosys} -V printed no version")
    return lines[0]


def map_command(liberties: list[str], design: str | None, top: str | None, work: str) -> int:
    """`ersa map`: map the design onto each library; 0 when every library maps, else 1."""
    if design is not None and top is None:
        raise ErsaError("map --design needs --top, the name of the design's top module")
    design = design or str(DEFAULT_DESIGN)
    top = top or DEFAULT_TOP
    liberties = liberties or [str(DEFAULT_LIBERTY)]

    # One work folder per library
    folders: list[Path] = []
    for liberty in liberties:
        folder = Path(work) / Path(liberty).stem
        suffix = 2
        while folder in folders:
            folder = Path(work) / f"{Path(liberty).stem}_{suffix}"
            suffix += 1
        folders.append(folder)

    print(f"Mapping of {top} ({design}) with {yosys_version()}")
    failed = []
    for liberty, folder in zip(liberties, folders):
        report = map_design(liberty, design, top, folder)
        print(report.text(), end="")
        if not report.passed:
            failed.append(liberty)
    if failed:
        print(f"mapping fails: {', '.join(failed)}")
        return 1
    print(f"every library maps ({len(liberties)})")
    return 0
