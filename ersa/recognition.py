# ---------------------------------------------------------------------------
# recognition.py : channel-connected components and switch-level functions
# ---------------------------------------------------------------------------
"""Stage 2 of the flow finds each output's function from the transistors.

Nets are nodes and channels are edges of a networkx graph. Supplies and
input ports are terminals that do not join components, so each connected
part of the rest is a channel-connected component (CCC). The CCCs are
grouped into the strongly connected parts of their gate dependency, and
the parts are evaluated in topological order for every input vector. A
part with a gate loop is solved from both levels of each loop net and is
combinational only if one combination of levels is stable. A loop net that
floats keeps its level on its charge, so a dynamic latch holds state. Each output's
truth table becomes a Liberty function string by a minimal sum of products.
"""

from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field

import networkx
from sympy import And, Not, Or, Symbol
from sympy.logic import SOPform

from ersa.data import Cell, Device, ErsaError, Function


# A part whose own nets drive its own gates (the inverter of a pass-gate
# XOR, the loop of the kit's fah_1, a latch) is solved by trying every
# combination of levels of those nets, so their count is bounded. The
# kit's largest loops have 4 nets (fah_1 and the flip-flops), so 8 holds
# them with room to spare at 256 trials a vector.
LOOP_LIMIT = 8


# ---------------------------------------------------------------------------
# Channel-connected components
# ---------------------------------------------------------------------------

@dataclass
class Component:
    nets:    list[str]
    devices: list[Device]


@dataclass
class Part:
    """CCCs that drive each other's gates, solved together."""

    components: list[Component]
    loop:       list[str] = field(default_factory=list)    # part nets on part gates


def _terminals(cell: Cell) -> dict[str, str]:
    """Fixed levels of the supplies. Inputs are added per vector."""

    levels = {cell.power: "1", cell.ground: "0"}
    if cell.nwell:
        levels[cell.nwell] = "1"
    if cell.pwell:
        levels[cell.pwell] = "0"
    return levels


def _where(cell: Cell, device: Device | None = None) -> str:
    if device is None:
        return f"{cell.path}: {cell.name}"
    return f"{device.file or cell.path}, line {device.line}: {cell.name}"


def parts(cell: Cell) -> list[Part]:
    """The CCCs of a cell, grouped by gate loops, in evaluation order."""

    terminals = set(_terminals(cell)) | set(cell.inputs)

    # Channel graph
    graph = networkx.MultiGraph()
    for device in cell.devices:
        if device.drain == device.source:
            continue
        if device.drain in terminals and device.source in terminals:
            raise ErsaError(f"{_where(cell, device)}: X{device.name} joins {device.drain} and "
                            f"{device.source}, which are both supplies or inputs")
        graph.add_edge(device.drain, device.source, key=device.name, device=device)

    # Components of the non-terminal nets
    inner = graph.subgraph(net for net in graph.nodes if net not in terminals)
    groups = sorted((sorted(group) for group in networkx.connected_components(inner)))
    owner = {net: index for index, group in enumerate(groups) for net in group}
    found = [Component(nets=group, devices=[]) for group in groups]
    for drain, source, data in graph.edges(data=True):
        net = drain if drain in owner else source
        found[owner[net]].devices.append(data["device"])

    # Gate dependency, a component on its own gates included
    dependency = networkx.DiGraph()
    dependency.add_nodes_from(range(len(found)))
    for index, component in enumerate(found):
        component.devices.sort(key=lambda device: device.line)
        for device in component.devices:
            if device.gate in owner:
                dependency.add_edge(owner[device.gate], index)

    # Strongly connected parts, ordered by their first component
    condensed = networkx.condensation(dependency)
    members = {node: sorted(condensed.nodes[node]["members"]) for node in condensed.nodes}
    order = networkx.lexicographical_topological_sort(condensed, key=lambda node: members[node][0])

    result = []
    for node in order:
        inside = members[node]
        loop = sorted({device.gate for index in inside for device in found[index].devices
                       if owner.get(device.gate) in inside})
        if len(loop) > LOOP_LIMIT:
            raise ErsaError(f"{_where(cell)}: a gate loop through {len(loop)} nets ({', '.join(loop)}) "
                            f"is more than the {LOOP_LIMIT} that are solved")
        result.append(Part(components=[found[index] for index in inside], loop=loop))
    return result


# ---------------------------------------------------------------------------
# Switch-level evaluation
# ---------------------------------------------------------------------------

@dataclass
class Level:
    value:    str              # 0 1 Z X
    degraded: bool = False     # 1 passed only by nfets, or 0 only by pfets
    conflict: bool = False     # reaches both rails through channels that are on


def _conducts(device: Device, gate: str) -> bool | None:
    if gate not in "01":
        return None
    return (gate == "1") == (device.kind == "n")


def _spread(starts: set[str], edges: dict[str, list[tuple[str, str]]],
            nets: set[str], kinds: str) -> set[str]:
    """Component nets reached from `starts` over channels of the given kinds."""

    reached = set()
    queue = list(starts)
    while queue:
        net = queue.pop()
        for other, kind in edges.get(net, ()):
            if kind in kinds and other in nets and other not in reached:
                reached.add(other)
                queue.append(other)
    return reached


def _resolve(component: Component, levels: dict[str, Level], optimistic: bool) -> dict[str, Level]:
    nets = set(component.nets)

    # Channels that are on
    edges: dict[str, list[tuple[str, str]]] = {}
    for device in component.devices:
        gate = levels[device.gate].value if device.gate in levels else "X"
        state = _conducts(device, gate)
        if state is None:
            state = optimistic
        if state:
            edges.setdefault(device.drain, []).append((device.source, device.kind))
            edges.setdefault(device.source, []).append((device.drain, device.kind))

    # Sources of each level
    sources = {"0": set(), "1": set()}
    for net in edges:
        if net not in nets and net in levels and levels[net].value in "01":
            sources[levels[net].value].add(net)

    any_one     = _spread(sources["1"], edges, nets, "np")
    strong_one  = _spread(sources["1"], edges, nets, "p")
    any_zero    = _spread(sources["0"], edges, nets, "np")
    strong_zero = _spread(sources["0"], edges, nets, "n")

    result = {}
    for net in component.nets:
        if net in any_one and net in any_zero:
            result[net] = Level("X", conflict=True)
        elif net in any_one:
            result[net] = Level("1", degraded=net not in strong_one)
        elif net in any_zero:
            result[net] = Level("0", degraded=net not in strong_zero)
        else:
            result[net] = Level("Z")
    return result


def _solve_once(component: Component, levels: dict[str, Level]) -> dict[str, Level]:
    """Levels of a component's nets, with gates at unknown levels tried both ways."""

    certain = _resolve(component, levels, optimistic=False)
    possible = _resolve(component, levels, optimistic=True)
    result = {}
    for net in component.nets:
        first, second = certain[net], possible[net]
        if (first.value, first.degraded) == (second.value, second.degraded):
            result[net] = first
        else:
            result[net] = Level("X", conflict=first.conflict)
    return result


def _solve(cell: Cell, part: Part, levels: dict[str, Level], vector: str) -> dict[str, Level]:
    """Levels of a part's nets, from every combination of levels of its loop nets."""

    # Solve each component once per combination of the loop nets on its own
    # gates, because the other loop nets cannot change it.
    seen = []
    for component in part.components:
        gates = {device.gate for device in component.devices}
        seen.append([net for net in part.loop if net in gates])
    solved: dict[tuple, dict[str, Level]] = {}

    stable = []
    for guess in itertools.product("01", repeat=len(part.loop)):
        chosen = dict(zip(part.loop, guess))
        result = {}
        for index, component in enumerate(part.components):
            key = (index, *(chosen[net] for net in seen[index]))
            if key not in solved:
                trial = dict(levels)
                trial.update({net: Level(chosen[net]) for net in seen[index]})
                solved[key] = _solve_once(component, trial)
            result.update(solved[key])

        # A loop net that floats keeps the guessed level on its charge
        if all(result[net].value in (value, "Z") for net, value in chosen.items()):
            result.update({net: Level(value) for net, value in chosen.items() if result[net].value == "Z"})
            stable.append(result)

        if len(stable) > 1:
            raise ErsaError(f"{_where(cell)}: sequential cells are not supported yet "
                            f"({', '.join(part.loop)} can hold either level at inputs {vector})")

    if not stable:
        raise ErsaError(f"{_where(cell)}: {', '.join(part.loop)} settle to no stable level "
                        f"at inputs {vector}")
    return stable[0]


def evaluate(cell: Cell, inputs: dict[str, int], order: list[Part] | None = None) -> dict[str, Level]:
    """Switch-level levels of every net for one input vector."""

    order = parts(cell) if order is None else order
    vector = _vector_text(cell, inputs)
    levels = {net: Level(value) for net, value in _terminals(cell).items()}
    for name in cell.inputs:
        if inputs.get(name) not in (0, 1):
            raise ErsaError(f"{_where(cell)}: input {name} needs a level of 0 or 1")
        levels[name] = Level(str(inputs[name]))
    for part in order:
        levels.update(_solve(cell, part, levels, vector))
    return levels


def _vector_text(cell: Cell, inputs: dict[str, int]) -> str:
    if not cell.inputs:
        return "(none)"
    return " ".join(f"{name}={inputs.get(name)}" for name in cell.inputs)


# ---------------------------------------------------------------------------
# Functions
# ---------------------------------------------------------------------------

def _sum_of_products(inputs: list[str], ones: list[str], dontcares: list[str]) -> str:
    """Minimal sum of products in Liberty syntax, one parenthesised term each."""

    if not ones:
        return "0"
    if len(ones) + len(dontcares) == 2 ** len(inputs):
        return "1"

    symbols = [Symbol(f"v{index}") for index in range(len(inputs))]
    expression = SOPform(symbols,
                         [[int(bit) for bit in key] for key in ones],
                         [[int(bit) for bit in key] for key in dontcares])
    position = {symbol: index for index, symbol in enumerate(symbols)}

    terms = []
    for term in (expression.args if isinstance(expression, Or) else (expression,)):
        literals = []
        for literal in (term.args if isinstance(term, And) else (term,)):
            if isinstance(literal, Not):
                literals.append((position[literal.args[0]], "!" + inputs[position[literal.args[0]]]))
            else:
                literals.append((position[literal], inputs[position[literal]]))
        literals.sort()
        terms.append(([index for index, _ in literals], "&".join(text for _, text in literals)))
    terms.sort()
    return " | ".join(f"({text})" for _, text in terms)


def functions(cell: Cell) -> list[Function]:
    """Each output's function, three-state condition and truth table."""

    order = parts(cell)
    truths: dict[str, dict[str, str]] = {output: {} for output in cell.outputs}

    for bits in itertools.product((0, 1), repeat=len(cell.inputs)):
        inputs = dict(zip(cell.inputs, bits))
        key = "".join(str(bit) for bit in bits)
        levels = evaluate(cell, inputs, order)
        vector = _vector_text(cell, inputs)

        # Broken states
        for net, level in levels.items():
            if level.conflict:
                raise ErsaError(f"{_where(cell)}: {net} reaches both rails at inputs {vector}")
        for output in cell.outputs:
            level = levels[output]
            if level.value == "X":
                raise ErsaError(f"{_where(cell)}: output {output} has no definite level "
                                f"at inputs {vector}")
            if level.degraded:
                passed = "1 through nfets only" if level.value == "1" else "0 through pfets only"
                raise ErsaError(f"{_where(cell)}: output {output} is degraded at inputs {vector} "
                                f"(a {passed}, with no restoring stage)")
            truths[output][key] = level.value

    # Truth tables to Liberty
    result = []
    for output in cell.outputs:
        truth = truths[output]
        ones = [key for key, value in truth.items() if value == "1"]
        floating = [key for key, value in truth.items() if value == "Z"]
        if len(floating) == len(truth):
            raise ErsaError(f"{_where(cell)}: output {output} is never driven")
        result.append(Function(
            output      = output,
            function    = _sum_of_products(cell.inputs, ones, floating),
            three_state = _sum_of_products(cell.inputs, floating, []) if floating else None,
            truth       = truth,
        ))
    return result


# ---------------------------------------------------------------------------
# Liberty boolean expressions
# ---------------------------------------------------------------------------

TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*(?:\[\d+\])?)|(?P<constant>[01])"
                   r"|(?P<operator>[!'&*|+^()]))")


class _Parser:
    """Liberty function syntax with its precedence: invert, XOR, AND, OR."""

    def __init__(self, text: str, inputs: list[str]):
        self.text = text
        self.inputs = inputs
        self.tokens: list[tuple[str, str]] = []
        position = 0
        while position < len(text):
            if text[position:].strip() == "":
                break
            match = TOKEN.match(text, position)
            if match is None:
                self.fail(f"cannot read {text[position:].strip()!r}")
            kind = match.lastgroup
            self.tokens.append((kind, match.group(kind)))
            position = match.end()
        self.index = 0

    def fail(self, message: str):
        raise ErsaError(f"function {self.text!r}: {message}")

    def peek(self) -> tuple[str, str] | None:
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self) -> tuple[str, str]:
        token = self.peek()
        if token is None:
            self.fail("ends too early")
        self.index += 1
        return token

    def parse(self):
        if not self.tokens:
            self.fail("is empty")
        tree = self.disjunction()
        if self.peek() is not None:
            self.fail(f"cannot read {self.peek()[1]!r} at token {self.index + 1}")
        return tree

    def disjunction(self):
        terms = [self.conjunction()]
        while self.peek() in (("operator", "|"), ("operator", "+")):
            self.take()
            terms.append(self.conjunction())
        return lambda values: int(any(term(values) for term in terms))

    def conjunction(self):
        factors = [self.exclusive()]
        while True:
            token = self.peek()
            if token in (("operator", "&"), ("operator", "*")):
                self.take()
            elif token is None or not (token[0] in ("name", "constant")
                                       or token[1] in ("(", "!")):
                break
            factors.append(self.exclusive())
        return lambda values: int(all(factor(values) for factor in factors))

    def exclusive(self):
        operands = [self.inversion()]
        while self.peek() == ("operator", "^"):
            self.take()
            operands.append(self.inversion())
        return lambda values: sum(operand(values) for operand in operands) % 2

    def inversion(self):
        if self.peek() == ("operator", "!"):
            self.take()
            operand = self.inversion()
            return lambda values: 1 - operand(values)

        kind, text = self.take()
        if kind == "constant":
            constant = int(text)
            node = lambda values: constant
        elif kind == "name":
            if text not in self.inputs:
                self.fail(f"{text} is not one of the inputs {', '.join(self.inputs)}")
            node = lambda values: values[text]
        elif text == "(":
            node = self.disjunction()
            if self.take() != ("operator", ")"):
                self.fail("has an unclosed parenthesis")
        else:
            self.fail(f"cannot read {text!r} at token {self.index}")

        while self.peek() == ("operator", "'"):
            self.take()
            node = (lambda inner: lambda values: 1 - inner(values))(node)
        return node


def function_truth(expression: str, inputs: list[str]) -> dict[str, str]:
    """Truth table of a Liberty function, keyed by input bits in `inputs` order."""

    tree = _Parser(expression, list(inputs)).parse()
    table = {}
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        table["".join(map(str, bits))] = str(tree(dict(zip(inputs, bits))))
    return table


def same_function(a: str, b: str, inputs: list[str]) -> bool:
    """True when two Liberty functions agree on every input vector."""

    return function_truth(a, inputs) == function_truth(b, inputs)
