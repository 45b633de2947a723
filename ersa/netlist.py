# ---------------------------------------------------------------------------
# netlist.py : SPICE subcircuit reader for sky130 cells
# ---------------------------------------------------------------------------
"""Stage 1 of the flow reads one ``.subckt`` block into a Cell.

The block holds ``X`` instances of sky130_fd_pr 1.8 V transistors, or of
other subcircuits of the same file or its includes, which are flattened to
any depth. A flattened device or net is named by its instance path
(``Xstage.XN``, ``Xstage.mid``), as ngspice names it. Sizes are returned in
micrometres under the kit's ``.option scale=1.0u``, so the kit's
``w=650000u`` and a plain ``w=0.65`` both give 0.65 um. Supplies are found by
name and confirmed by the bodies that sit on them, and port directions are
taken from the channel structure.
"""

from __future__ import annotations

import ast
import os
import re
from collections import deque
from dataclasses import dataclass, field

from ersa.data import Cell, Device, ErsaError


# ---------------------------------------------------------------------------
# Kit devices and names
# ---------------------------------------------------------------------------

SUPPORTED_MODELS = {
    "sky130_fd_pr__nfet_01v8":             "n",
    "sky130_fd_pr__nfet_01v8_lvt":         "n",
    "sky130_fd_pr__pfet_01v8":             "p",
    "sky130_fd_pr__pfet_01v8_hvt":         "p",
    "sky130_fd_pr__pfet_01v8_lvt":         "p",
    "sky130_fd_pr__special_nfet_01v8":     "n",
    "sky130_fd_pr__special_pfet_01v8_hvt": "p",
}

POWER_NAMES  = ("VPWR", "VDD")
GROUND_NAMES = ("VGND", "VSS")
NWELL_NAMES  = ("VPB",)
PWELL_NAMES  = ("VNB",)

# A size outside these bounds is almost always a unit slip against the
# kit's scale=1.0u (w=0.65u is 0.65 pm there), so it is refused.
SIZE_MINIMUM = 0.01       # um
SIZE_MAXIMUM = 1000.0     # um

SUFFIXES = {
    "t":   1e12,
    "g":   1e9,
    "meg": 1e6,
    "k":   1e3,
    "mil": 25.4e-6,
    "m":   1e-3,
    "u":   1e-6,
    "n":   1e-9,
    "p":   1e-12,
    "f":   1e-15,
}

NUMBER = re.compile(
    r"(?P<mantissa>[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)"
    r"(?P<suffix>meg|mil|[tgkmunpf])?(?P<rest>[a-z_]*)",
    re.IGNORECASE,
)
NAME = re.compile(r"[a-z_]\w*", re.IGNORECASE)
INLINE_COMMENT = re.compile(r"(^|\s)[$;].*$")
EXPRESSION_TOKEN = re.compile(
    r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?(?:meg|mil|[tgkmunpf])?[a-z_]*)"
    r"|(?P<name>[a-z_][a-z0-9_.]*)|(?P<operator>\*\*|[-+*/^()]))",
    re.IGNORECASE,
)


@dataclass
class Line:
    path:   str
    number: int
    text:   str


def _fail(line: Line, message: str):
    raise ErsaError(f"{line.path}, line {line.number}: {message}")


# ---------------------------------------------------------------------------
# Numbers and parameters
# ---------------------------------------------------------------------------

def spice_number(text: str) -> float:
    """Value of a SPICE number with an optional unit suffix (650000u, 1MEG)."""

    match = NUMBER.fullmatch(text.strip())
    if match is None:
        raise ValueError(f"not a SPICE number: {text!r}")

    value = float(match.group("mantissa"))
    suffix = match.group("suffix")
    if suffix:
        value *= SUFFIXES[suffix.lower()]
    return value


class Parameters:
    """Chained `.param` scopes, looked up case-insensitively."""

    def __init__(self, parent: "Parameters | None" = None):
        self.parent = parent
        self.entries: dict[str, tuple[str, Line]] = {}
        self.values:  dict[str, float] = {}

    def define(self, name: str, expression: str, line: Line):
        self.entries[name.lower()] = (expression, line)
        self.values.pop(name.lower(), None)

    def lookup(self, name: str, line: Line, visiting: set) -> float:
        key = name.lower()
        if key in self.values:
            return self.values[key]
        if key in self.entries:
            if (id(self), key) in visiting:
                _fail(line, f"parameter {name} is defined in terms of itself")
            expression, defined_at = self.entries[key]
            visiting.add((id(self), key))
            value = self.evaluate(expression, defined_at, visiting)
            visiting.discard((id(self), key))
            self.values[key] = value
            return value
        if self.parent is not None:
            return self.parent.lookup(name, line, visiting)
        _fail(line, f"parameter {name} is not defined")

    def evaluate(self, text: str, line: Line, visiting: set | None = None) -> float:
        """Value of a number, a parameter name, or an expression in {} or ''."""

        visiting = set() if visiting is None else visiting
        expression = text.strip()
        if len(expression) >= 2 and (expression[0], expression[-1]) in (("{", "}"), ("'", "'")):
            expression = expression[1:-1]

        # Number or name
        try:
            return spice_number(expression)
        except ValueError:
            pass

        # Arithmetic expression
        pieces = []
        position = 0
        while position < len(expression):
            match = EXPRESSION_TOKEN.match(expression, position)
            if match is None or match.end() == position:
                if expression[position:].strip() == "":
                    break
                _fail(line, f"cannot read the expression {text!r}")
            position = match.end()
            if match.group("number"):
                pieces.append(repr(spice_number(match.group("number"))))
            elif match.group("name"):
                pieces.append(repr(self.lookup(match.group("name"), line, visiting)))
            else:
                operator = match.group("operator")
                pieces.append("**" if operator == "^" else operator)

        try:
            tree = ast.parse(" ".join(pieces), mode="eval")
            value = _arithmetic(tree.body)
            if isinstance(value, complex):
                raise ValueError("not a real number")
            return float(value)
        except (SyntaxError, ValueError, ZeroDivisionError, OverflowError):
            _fail(line, f"cannot read the expression {text!r}")


def _arithmetic(node):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return node.value
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
        operand = _arithmetic(node.operand)
        return -operand if isinstance(node.op, ast.USub) else operand
    if isinstance(node, ast.BinOp):
        left, right = _arithmetic(node.left), _arithmetic(node.right)
        if isinstance(node.op, ast.Add):
            return left + right
        if isinstance(node.op, ast.Sub):
            return left - right
        if isinstance(node.op, ast.Mult):
            return left * right
        if isinstance(node.op, ast.Div):
            return left / right
        if isinstance(node.op, ast.Pow):
            return left ** right
    raise ValueError("unsupported expression")


# ---------------------------------------------------------------------------
# Lines, continuations and includes
# ---------------------------------------------------------------------------

def _fields(text: str) -> list[str]:
    """Whitespace-separated fields, keeping {..}, (..) and '..' whole.

    Spaces around the = of an assignment are allowed, so "w = 1" is one field.
    """

    pieces, current, depth, quoted = [], [], 0, False
    for character in text:
        if character == "'":
            quoted = not quoted
        elif not quoted and character in "{(":
            depth += 1
        elif not quoted and character in "})":
            depth -= 1
        if character.isspace() and depth == 0 and not quoted:
            if current:
                pieces.append("".join(current))
                current = []
        else:
            current.append(character)
    if current:
        pieces.append("".join(current))

    fields: list[str] = []
    for piece in pieces:
        if len(fields) > 1 and piece.startswith("=") and NAME.fullmatch(fields[-1]):
            fields[-1] += piece
        elif len(fields) > 1 and fields[-1].endswith("=") and fields[-1].count("=") == 1 \
                and "=" not in piece:
            fields[-1] += piece
        else:
            fields.append(piece)
    return fields


def _physical_to_logical(path: str) -> list[Line]:
    with open(path, encoding="utf-8", errors="replace") as handle:
        physical = handle.read().splitlines()

    lines: list[Line] = []
    for number, raw in enumerate(physical, start=1):
        text = raw.rstrip()
        if "$" in text or ";" in text:
            text = INLINE_COMMENT.sub("", text).rstrip()
        stripped = text.lstrip()

        # Comments and blank lines keep a pending continuation open
        if not stripped or stripped.startswith("*"):
            continue

        if stripped.startswith("+"):
            if not lines:
                _fail(Line(path, number, raw), "continuation line with nothing to continue")
            lines[-1].text += " " + stripped[1:].strip()
            continue

        lines.append(Line(path, number, stripped))
    return lines


def _expanded(path: str, files: list[str], stack: tuple[str, ...] = ()) -> list[Line]:
    """Logical lines of a file with every .include read in place; FILES gets each file read."""

    real = os.path.realpath(path)
    files.append(real)
    lines = []
    for line in _physical_to_logical(path):
        first = line.text.split(None, 1)[0].lower()
        if first in (".include", ".inc"):
            parts = line.text.split(None, 1)
            if len(parts) < 2:
                _fail(line, ".include names no file")
            target = parts[1].strip().strip("\"'")
            if not os.path.isabs(target):
                target = os.path.join(os.path.dirname(path), target)
            if not os.path.isfile(target):
                _fail(line, f"included file {target} does not exist")
            if os.path.realpath(target) in stack + (real,):
                _fail(line, f"file {target} includes itself")
            lines.extend(_expanded(target, files, stack + (real,)))
        elif first == ".end":
            break
        else:
            lines.append(line)
    return lines


# ---------------------------------------------------------------------------
# Subcircuit library
# ---------------------------------------------------------------------------

@dataclass
class Block:
    name:     str
    header:   Line
    body:     list[Line]
    ports:    list[str]
    defaults: list[tuple[str, str]]            # subcircuit parameters and their default expressions
    problem:  str = ""                         # why the block cannot be used, said when it is
    where:    Line | None = None               # the line of the problem, when not in the text


@dataclass
class Library:
    """Every top-level subcircuit of a file and its includes, read once."""
    path:       str
    blocks:     dict[str, Block]               # by lower-case name
    order:      list[str]                      # names as written, in file order
    parameters: Parameters
    stamps:     tuple

    def block(self, name: str, line: Line | None = None) -> Block:
        block = self.blocks.get(name.lower())
        if block is None:
            listed = ", ".join(self.order) if self.order else "none"
            message = f"subcircuit {name} not found; subcircuits found ({len(self.order)}): {listed}"
            if line is not None:
                _fail(line, message)
            raise ErsaError(f"{self.path}: {message}")
        if block.problem and block.where is None:
            raise ErsaError(block.problem)
        if block.problem:
            _fail(block.where, block.problem)
        return block


LIBRARIES: dict[str, Library] = {}


def _stamps(files: list[str]) -> tuple:
    stamps = []
    for name in files:
        status = os.stat(name)
        stamps.append((name, status.st_mtime_ns, status.st_size))
    return tuple(stamps)


def read_library(path: str) -> Library:
    """The subcircuits of PATH, kept while none of the files read has changed."""

    if not os.path.isfile(path):
        raise ErsaError(f"{path}: netlist file does not exist")
    real = os.path.realpath(path)
    known = LIBRARIES.get(real)
    if known is not None:
        try:
            if _stamps([name for name, _, _ in known.stamps]) == known.stamps:
                return known
        except OSError:
            pass

    files: list[str] = []
    lines = _expanded(path, files)
    library = Library(str(path), {}, [], Parameters(), ())
    current: Block | None = None
    depth = 0

    for line in lines:
        first = line.text.split(None, 1)[0].lower()

        if first == ".subckt":
            fields = _fields(line.text)
            if len(fields) < 2:
                _fail(line, ".subckt line without a name")
            depth += 1
            if depth > 1:
                if current is not None and not current.problem:
                    current.problem = f"nested .subckt inside {current.name} is not supported"
                    current.where = line
                continue
            # A garbled header stops only the cells that use this subcircuit
            try:
                current = Block(fields[1], line, [], *_split(fields[2:], line))
            except ErsaError as error:
                current = Block(fields[1], line, [], [], [], problem=str(error))
            doubled = [port for index, port in enumerate(current.ports)
                       if port.lower() in (other.lower() for other in current.ports[:index])]
            if doubled and not current.problem:
                current.problem = f"port {doubled[0]} of subcircuit {current.name} is listed twice"
                current.where = line
            earlier = library.blocks.get(current.name.lower())
            if earlier is not None:
                if not earlier.problem:
                    earlier.problem = (f"subcircuit {current.name} is defined a second time "
                                       f"(first at line {earlier.header.number} of {earlier.header.path})")
                    earlier.where = line
                current = earlier
                continue
            library.blocks[current.name.lower()] = current
            library.order.append(current.name)
            continue

        if first == ".ends":
            if depth == 0:
                _fail(line, ".ends without a matching .subckt")
            depth -= 1
            if depth == 0:
                current = None
            continue

        if depth == 1:
            current.body.append(line)
        elif depth == 0 and first == ".param":
            _define_parameters(library.parameters, line)
        elif depth == 0 and first == ".global":
            _fail(line, ".global is not supported, because it would tie nets of every subcircuit "
                        "together; pass the supplies as ports")

    if current is not None and not current.problem:
        current.problem = f"subcircuit {current.name} has no .ends"
        current.where = current.header
    library.stamps = _stamps(files)
    LIBRARIES[real] = library
    return library


def _split(fields: list[str], line: Line) -> tuple[list[str], list[tuple[str, str]]]:
    """Names and then key=value pairs of a .subckt or X line, `params:` skipped."""

    names, pairs = [], []
    for field in fields:
        if field.lower() == "params:":
            continue
        if "=" in field:
            key, _, value = field.partition("=")
            if not key or not value:
                _fail(line, f"cannot read {field!r}")
            pairs.append((key, value))
        elif pairs:
            _fail(line, f"cannot read {field!r} after the parameters")
        else:
            names.append(field)
    return names, pairs


def _define_parameters(scope: Parameters, line: Line):
    fields = _fields(line.text)[1:]
    if not fields:
        _fail(line, ".param line defines nothing")
    for field in fields:
        key, equals, value = field.partition("=")
        if not equals or not key or not value:
            _fail(line, f"cannot read the parameter assignment {field!r}")
        scope.define(key, value, line)


# ---------------------------------------------------------------------------
# Instance lines
# ---------------------------------------------------------------------------

@dataclass
class Instance:
    name:       str                            # as written, with its leading X
    nets:       list[str]
    model:      str                            # as written
    keys:       list[tuple[str, str]]          # instance parameters in written order


def _read_instance(line: Line) -> Instance:
    positional, pairs = _split(_fields(line.text), line)
    keys = [(key.lower(), value) for key, value in pairs]

    if len(positional) < 3:
        _fail(line, "cannot read the instance line (too few fields)")
    seen = set()
    for key, _ in keys:
        if key in seen:
            _fail(line, f"{positional[0]} gives {key}= twice")
        seen.add(key)
    return Instance(positional[0], positional[1:-1], positional[-1], keys)


def _read_device(line: Line, instance: Instance, parameters: Parameters, name: str,
                 nets: list[str]) -> tuple[Device, str]:
    """A transistor and its line as decks include it, every value a number.

    NAME is the instance path without its leading X and NETS the nets it
    lands on.  A value written as a plain number keeps its text, so a flat
    netlist and its flattened twin give the same deck lines.
    """

    model = instance.model.lower()
    if len(nets) != 4:
        _fail(line, f"{instance.name} has {len(nets)} nodes, a transistor needs 4 (d g s b)")
    keys = dict(instance.keys)

    sizes = {}
    for key in ("w", "l"):
        if key not in keys:
            _fail(line, f"{instance.name} has no {key}=")
        value = parameters.evaluate(keys[key], line)
        if not SIZE_MINIMUM <= value <= SIZE_MAXIMUM:
            _fail(line, f"{instance.name} {key}={keys[key]} is {value:g} um under the kit's "
                        f"scale=1.0u, outside {SIZE_MINIMUM:g} to {SIZE_MAXIMUM:g} um")
        sizes[key] = value

    counts = {}
    for key in ("nf", "mult", "m"):
        counts[key] = 1
        if key in keys:
            value = parameters.evaluate(keys[key], line)
            if value < 1 or value != int(value):
                _fail(line, f"{instance.name} {key}={keys[key]} is not a positive whole number")
            counts[key] = int(value)

    # Deck line
    written = [f"{key}={text}" if _plain(text) else f"{key}={parameters.evaluate(text, line)!r}"
               for key, text in instance.keys]
    text = " ".join([f"X{name}", *nets, model, *written])

    drain, gate, source, body = nets
    device = Device(
        name    = name,
        model   = model,
        kind    = SUPPORTED_MODELS[model],
        drain   = drain,
        gate    = gate,
        source  = source,
        body    = body,
        width   = sizes["w"],
        length  = sizes["l"],
        fingers = counts["nf"],
        mult    = counts["mult"],
        copies  = counts["m"],
        line    = line.number,
    )
    return device, text


# ---------------------------------------------------------------------------
# Flattening
# ---------------------------------------------------------------------------

@dataclass
class Flat:
    devices:      list[Device]
    lines:        dict[str, Line]              # device name -> its line
    written:      list[str]                    # device lines as decks include them
    hierarchical: bool = False
    literal:      bool = True                  # every value a plain number
    names:        dict[str, str] = field(default_factory=dict)   # lower-case name -> name


def _body(block: Block, scope: Parameters) -> list[Line]:
    """The instance lines of a block, its .param lines defined into SCOPE."""

    instances = []
    for line in block.body:
        first = line.text.split(None, 1)[0]
        if first.lower() == ".param":
            _define_parameters(scope, line)
        elif first[0] in "xX":
            instances.append(line)
        elif first.startswith("."):
            _fail(line, f"{first} is not supported inside a cell subcircuit")
        else:
            _fail(line, f"cannot read {first}: only X instances of sky130_fd_pr transistors "
                        f"or of other subcircuits are supported")
    return instances


def _flatten(library: Library, block: Block, scope: Parameters, path: str, net_name,
             chain: list[str], flat: Flat, passed: list[tuple[str, float, Line]] = ()):
    """Append the transistors of BLOCK under instance path PATH to FLAT.

    NET_NAME maps a net as the block writes it to the flat net.  PATH is
    empty for the cell itself and `Xa.Xb` for an instance two levels down,
    the names ngspice gives the same devices when it expands the hierarchy.
    SCOPE holds the block's parameter defaults over its caller's scope, and
    PASSED the values of its X line, which win over the block's own .param
    lines as they do in ngspice.
    """

    instances = _body(block, scope)
    for key, value, line in passed:
        scope.define(key, repr(value), line)

    seen: dict[str, Line] = {}
    for line in instances:
        instance = _read_instance(line)
        if instance.name.lower() in seen:
            _fail(line, f"instance {instance.name} is defined a second time "
                        f"(first at line {seen[instance.name.lower()].number})")
        seen[instance.name.lower()] = line
        model = instance.model.lower()
        name = f"{path}.{instance.name}" if path else instance.name
        nets = [net_name(net) for net in instance.nets]

        # Transistor
        if model in SUPPORTED_MODELS:
            device, text = _read_device(line, instance, scope, name[1:], nets)
            known = flat.names.get(device.name.lower())
            if known is not None:
                first = flat.lines[known]
                _fail(line, f"instance X{device.name} is defined a second time, as X{known} "
                            f"(first at line {first.number} of {first.path})")
            flat.names[device.name.lower()] = device.name
            if not all(_plain(value) for _, value in instance.keys):
                flat.literal = False
            flat.devices.append(device)
            flat.lines[device.name] = line
            flat.written.append(text)
            continue

        # Subcircuit instance
        if model not in library.blocks:
            supported = ", ".join(SUPPORTED_MODELS)
            _fail(line, f"model {instance.model} is not supported and no subcircuit of that name "
                        f"is defined (supported: {supported})")
        child = library.block(model, line)
        if child.name.lower() in chain:
            loop = " -> ".join(chain[chain.index(child.name.lower()):] + [child.name.lower()])
            _fail(line, f"subcircuit {child.name} instantiates itself ({loop})")
        if len(nets) != len(child.ports):
            _fail(line, f"{instance.name} has {len(nets)} nodes, subcircuit {child.name} has "
                        f"{len(child.ports)} ports ({' '.join(child.ports)})")
        flat.hierarchical = True

        # Parameters of the child, over the caller's scope as ngspice resolves them
        inner = Parameters(scope)
        for key, value in child.defaults:
            inner.define(key, value, child.header)
        declared = {key.lower() for key, _ in child.defaults}
        passed = []
        for key, value in instance.keys:
            if key == "m" and "m" not in declared:
                _fail(line, f"{instance.name} gives m= to subcircuit {child.name}, which ngspice does not "
                            f"hand to the transistors below it; write m= on the transistor lines")
            if key not in declared:
                listed = ", ".join(key for key, _ in child.defaults) or "none"
                _fail(line, f"{instance.name} passes {key}=, which is no parameter of subcircuit "
                            f"{child.name} (its parameters: {listed})")
            passed.append((key, scope.evaluate(value, line), line))

        # Nets of the child: its ports on the X line's nets, its own nets under the path
        ports = {port.lower(): net for port, net in zip(child.ports, nets)}
        spelling: dict[str, str] = {}

        def child_net(net: str, ports=ports, spelling=spelling, prefix=name) -> str:
            key = net.lower()
            if key in ports:
                return ports[key]
            return f"{prefix}.{spelling.setdefault(key, net)}"

        _flatten(library, child, inner, name, child_net, chain + [child.name.lower()], flat, passed)


def _plain(text: str) -> bool:
    try:
        spice_number(text)
    except ValueError:
        return False
    return True


# ---------------------------------------------------------------------------
# Supplies
# ---------------------------------------------------------------------------

def _supply(ports: list[str], names: tuple[str, ...], role: str, header: Line,
            required: bool) -> str | None:
    matches = [port for port in ports if port.upper() in names]
    if len(matches) > 1:
        _fail(header, f"more than one {role} port: {', '.join(matches)}")
    if not matches:
        if required:
            _fail(header, f"no {role} port (named {' or '.join(names)})")
        return None
    return matches[0]


def _confirm_bodies(devices: list[Device], lines: dict[str, Line], power, ground, nwell, pwell):
    for device in devices:
        line = lines[device.name]
        if device.kind == "n":
            allowed, other = {ground, pwell} - {None}, {power, nwell} - {None}
            role = "ground or p-well"
        else:
            allowed, other = {power, nwell} - {None}, {ground, pwell} - {None}
            role = "supply or n-well"
        if device.body in other:
            _fail(line, f"{device.kind}fet X{device.name} has its body on {device.body}, "
                        f"which contradicts {device.body} as a supply of the other kind")
        if device.body not in allowed:
            _fail(line, f"{device.kind}fet X{device.name} has its body on {device.body}, "
                        f"not on the {role}")


# ---------------------------------------------------------------------------
# Port directions
# ---------------------------------------------------------------------------

def _reach(start: str, neighbours: dict[str, set[str]], rails: set[str], barriers: set[str]) -> set[str]:
    """Nets reached through channels, entering but not passing rails and barriers."""

    seen = {start}
    queue = deque([start])
    while queue:
        net = queue.popleft()
        if net != start and (net in rails or net in barriers):
            continue
        for other in neighbours.get(net, ()):
            if other not in seen:
                seen.add(other)
                queue.append(other)
    return seen


def _directions(ports: list[str], rails: set[str], devices: list[Device],
                header: Line, outputs: list[str] | None) -> tuple[list[str], list[str]]:
    signals = [port for port in ports if port not in rails]
    neighbours: dict[str, set[str]] = {}
    for device in devices:
        neighbours.setdefault(device.drain, set()).add(device.source)
        neighbours.setdefault(device.source, set()).add(device.drain)
    gates = {device.gate for device in devices}

    decided: dict[str, str] = {}
    behind = []
    undecided = []
    for port in signals:
        others = set(signals) - {port}
        direct = _reach(port, neighbours, rails, others)
        region = _reach(port, neighbours, rails, set())

        # Direction table of ERSA architecture, section 2, in order
        if direct & rails and port not in gates:
            decided[port] = "output"
        elif direct & rails:
            # A port on gates whose rail path runs through another stage's
            # output (the source of a buffered pass-gate XOR) sits behind a
            # pass device, so it is an input unless the caller names it.
            staged = _reach(port, neighbours, rails, others | (gates - {port}))
            if staged & rails:
                decided[port] = "output"
            else:
                behind.append(port)
        elif port in gates:
            decided[port] = "input"
        elif region & rails:
            decided[port] = "input"
        elif any(net in gates for net in region - set(ports)):
            decided[port] = "input"
        else:
            undecided.append(port)

    # Outputs named by the caller
    named = list(outputs or [])
    for port in named:
        if port not in signals:
            _fail(header, f"{port} is given as an output but is not a signal port "
                          f"(signal ports: {', '.join(signals)})")
        if decided.get(port) == "input":
            _fail(header, f"{port} is given as an output but its structure makes it an input")
    if outputs is not None:
        missing = [port for port in signals if decided.get(port) == "output" and port not in named]
        if missing:
            _fail(header, f"{', '.join(missing)} reach a rail through channels and are outputs, "
                          f"but are not among the outputs given")
    if undecided and outputs is None:
        _fail(header, f"cannot tell the direction of {', '.join(undecided)} (a pass network "
                      f"with no restoring stage); name the outputs")
    for port in behind + undecided:
        decided[port] = "output" if port in named else "input"

    inputs = [port for port in signals if decided[port] == "input"]
    result = [port for port in signals if decided[port] == "output"]
    if not result:
        _fail(header, "the subcircuit has no output port")
    return inputs, result


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

def read_cell(path: str, name: str, outputs: list[str] | None = None) -> Cell:
    """Read subcircuit `name` from the SPICE file `path` into a Cell.

    `outputs` names the outputs of a pass network whose directions the
    structure cannot decide.
    """

    path = str(path)
    library = read_library(path)
    block = library.block(name)
    header = block.header

    # Ports and subcircuit parameters
    ports = block.ports
    local = Parameters(library.parameters)
    for key, value in block.defaults:
        local.define(key, value, header)
    if not ports:
        _fail(header, f"subcircuit {name} has no ports")
    spelling = {port.lower(): port for port in ports}

    def net_name(net: str) -> str:
        return spelling.setdefault(net.lower(), net)

    # Transistors, with every subcircuit instance flattened
    flat = Flat([], {}, [])
    _flatten(library, block, local, "", net_name, [block.name.lower()], flat)
    devices, lines = flat.devices, flat.lines
    for device in devices:
        if lines[device.name].path != header.path:
            device.file = lines[device.name].path
    if not devices:
        _fail(header, f"subcircuit {name} holds no transistor")

    # Supplies by name, confirmed by use
    power  = _supply(ports, POWER_NAMES,  "power",  header, required=True)
    ground = _supply(ports, GROUND_NAMES, "ground", header, required=True)
    nwell  = _supply(ports, NWELL_NAMES,  "n-well", header, required=False)
    pwell  = _supply(ports, PWELL_NAMES,  "p-well", header, required=False)
    _confirm_bodies(devices, lines, power, ground, nwell, pwell)

    # Every port used, every gate driven
    used = set()
    channels = set()
    for device in devices:
        used.update((device.drain, device.gate, device.source, device.body))
        channels.update((device.drain, device.source))
    for port in ports:
        if port not in used:
            _fail(header, f"port {port} reaches no device")
    for device in devices:
        if device.gate not in channels and device.gate not in ports:
            _fail(lines[device.name], f"gate of X{device.name} is on {device.gate}, "
                                      f"which is neither a port nor driven by any channel")

    rails = {net for net in (power, ground, nwell, pwell) if net is not None}
    inputs, output_ports = _directions(ports, rails, devices, header, outputs)

    return Cell(
        name    = header.text.split()[1],
        path    = path,
        ports   = ports,
        inputs  = inputs,
        outputs = output_ports,
        power   = power,
        ground  = ground,
        nwell   = nwell,
        pwell   = pwell,
        devices = devices,
        flat    = "" if not flat.hierarchical and flat.literal else flat_text(block.name, ports, flat.written),
    )


def flat_text(name: str, ports: list[str], written: list[str]) -> str:
    """The flattened subcircuit as decks include it."""

    return "\n".join([f"* {name} flattened by ERSA, every value a number",
                      f".subckt {name} {' '.join(ports)}", *written, ".ends"]) + "\n"
