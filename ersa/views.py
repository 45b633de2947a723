# ---------------------------------------------------------------------------
# views.py : Liberty and Verilog writers, Liberty table reader
# ---------------------------------------------------------------------------
"""Stage 9 of the flow.

The Liberty writer produces one library per corner with ERSA's own header,
the values of which come from Conditions. The Verilog writer produces one
behavioural module per cell for Yosys and the logic check. Both give text,
which the flow commits as one set of files, and each also writes one file
whole for tests and tools. The reader reads back what the writer wrote, for
tests and later checks.

Each timing group carries the mismatch sigma of its tables as LVF groups
(ocv_sigma_cell_rise and so on). The global sigma goes to a companion CSV
beside the library, one row per table entry.
"""

from __future__ import annotations

import csv
import io
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from ersa.data import Cell, CellModel, Conditions, ErsaError, Function, Table, TimingTables
from ersa.outputs import write_file


# ---------------------------------------------------------------------------
# Liberty boolean expressions
# ---------------------------------------------------------------------------
# Precedence from high to low is ! and ', then ^, then & * and a space, then
# | and +, the order that OpenSTA's function parser uses.

EXPRESSION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!'&*|+^()]))")
NAME_PATTERN     = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
LIBRARY_NAME     = re.compile(r"^[A-Za-z_][A-Za-z0-9_.\-]*$")


class ExpressionError(ValueError):
    pass


def tokenize_expression(text: str) -> list[tuple[str, str]]:
    tokens: list[tuple[str, str]] = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = EXPRESSION_TOKEN.match(text, position)
        if not match:
            raise ExpressionError(f"unexpected character {text[position:].lstrip()[:1]!r}")
        name, constant, operator = match.groups()
        if name is not None:
            tokens.append(("name", name))
        elif constant is not None:
            tokens.append(("const", constant))
        else:
            tokens.append(("op", operator))
        position = match.end()
    return tokens


class ExpressionParser:
    """Recursive descent over a token list, giving nested tuples."""

    def __init__(self, text: str):
        self.tokens = tokenize_expression(text)
        self.position = 0

    def peek(self) -> tuple[str, str] | None:
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self) -> tuple[str, str]:
        token = self.peek()
        if token is None:
            raise ExpressionError("expression ends early")
        self.position += 1
        return token

    def parse(self):
        if not self.tokens:
            raise ExpressionError("empty expression")
        tree = self.parse_or()
        if self.peek() is not None:
            raise ExpressionError(f"unexpected {self.peek()[1]!r}")
        return tree

    def parse_or(self):
        tree = self.parse_and()
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            tree = ("or", tree, self.parse_and())
        return tree

    def parse_and(self):
        tree = self.parse_xor()
        while True:
            token = self.peek()
            if token in (("op", "&"), ("op", "*")):
                self.take()
            elif token is None or token[0] == "op" and token[1] not in ("!", "("):
                return tree
            tree = ("and", tree, self.parse_xor())

    def parse_xor(self):
        tree = self.parse_unary()
        while self.peek() == ("op", "^"):
            self.take()
            tree = ("xor", tree, self.parse_unary())
        return tree

    def parse_unary(self):
        if self.peek() == ("op", "!"):
            self.take()
            return ("not", self.parse_unary())
        tree = self.parse_primary()
        while self.peek() == ("op", "'"):
            self.take()
            tree = ("not", tree)
        return tree

    def parse_primary(self):
        kind, text = self.take()
        if kind == "name":
            return ("var", text)
        if kind == "const":
            return ("const", int(text))
        if text == "(":
            tree = self.parse_or()
            if self.take() != ("op", ")"):
                raise ExpressionError("unbalanced parenthesis")
            return tree
        raise ExpressionError(f"unexpected {text!r}")


def parse_expression(text: str, pins: list[str], where: str):
    """Parse a Liberty boolean and check that it names only the given pins."""
    if '"' in text:
        raise ErsaError(f"{where}: expression {text!r} holds a double quote")
    try:
        tree = ExpressionParser(text).parse()
    except ExpressionError as error:
        raise ErsaError(f"{where}: expression {text!r} is not valid Liberty ({error})") from None
    unknown = sorted(expression_names(tree) - set(pins))
    if unknown:
        raise ErsaError(f"{where}: expression {text!r} names {', '.join(unknown)}, which are not input pins")
    return tree


def expression_names(tree) -> set[str]:
    if tree[0] == "var":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(expression_names(part) for part in tree[1:]))


def evaluate_expression(tree, values: dict[str, int]) -> int:
    kind = tree[0]
    if kind == "var":
        return values[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate_expression(tree[1], values)
    left, right = evaluate_expression(tree[1], values), evaluate_expression(tree[2], values)
    if kind == "and":
        return left & right
    if kind == "or":
        return left | right
    return left ^ right


def verilog_expression(tree) -> str:
    kind = tree[0]
    if kind == "var":
        return tree[1]
    if kind == "const":
        return f"1'b{tree[1]}"
    if kind == "not":
        inner = verilog_expression(tree[1])
        return f"~{inner}" if tree[1][0] in ("var", "const") or inner.startswith("(") else f"~({inner})"
    operator = {"and": "&", "or": "|", "xor": "^"}[kind]
    return f"({verilog_expression(tree[1])} {operator} {verilog_expression(tree[2])})"


def literal_conjunction(tree) -> list[tuple[str, int]] | None:
    """The literals of a pure AND of pins and inverted pins, else None."""
    kind = tree[0]
    if kind == "var":
        return [(tree[1], 1)]
    if kind == "not" and tree[1][0] == "var":
        return [(tree[1][1], 0)]
    if kind == "and":
        left, right = literal_conjunction(tree[1]), literal_conjunction(tree[2])
        if left is not None and right is not None:
            return left + right
    return None


def sdf_condition(tree) -> str:
    literals = literal_conjunction(tree)
    if literals is None:
        return verilog_expression(tree)
    return " && ".join(f"{name} == 1'b{value}" for name, value in literals)


# ---------------------------------------------------------------------------
# Numbers
# ---------------------------------------------------------------------------

def liberty_number(value: float) -> str:
    """Seven significant digits, written with ten decimals where that keeps them."""
    value = float(f"{float(value):.7g}")
    if value == 0.0:
        return "0.0000000000"
    if abs(value) >= 1e-4:
        return f"{value:.10f}"
    return f"{value:.6e}"


def number_list(values: list[float]) -> str:
    return ", ".join(liberty_number(value) for value in values)


# ---------------------------------------------------------------------------
# Liberty writer
# ---------------------------------------------------------------------------

TABLE_KINDS      = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DELAY_KINDS      = ("cell_rise", "cell_fall")
SIGMA_PREFIX     = "ocv_sigma_"
SIGMA_TYPE       = "early_and_late"
TIMING_TYPES     = ("combinational", "combinational_rise", "combinational_fall",
                    "three_state_enable", "three_state_disable",
                    "three_state_enable_rise", "three_state_enable_fall",
                    "three_state_disable_rise", "three_state_disable_fall")
TIMING_SENSES    = ("positive_unate", "negative_unate", "non_unate")


class LibertyText:
    """Indented Liberty lines."""

    def __init__(self):
        self.lines: list[str] = []
        self.depth = 0

    def add(self, text: str) -> None:
        self.lines.append("    " * self.depth + text)

    def attribute(self, name: str, value: str, quoted: bool = True) -> None:
        self.add(f'{name} : "{value}";' if quoted else f"{name} : {value};")

    def number(self, name: str, value: float) -> None:
        self.attribute(name, liberty_number(value), quoted=False)

    def open(self, kind: str, name: str = "") -> None:
        self.add(f'{kind} ("{name}") {{' if name else f"{kind} () {{")
        self.depth += 1

    def close(self) -> None:
        self.depth -= 1
        self.add("}")

    def text(self) -> str:
        return "\n".join(self.lines) + "\n"


def table_kinds(tables: TimingTables) -> tuple[str, ...]:
    """The tables of a group that are written. A disable group holds its delays only."""
    if tables.group.timing_type.startswith("three_state_disable"):
        return DELAY_KINDS
    return TABLE_KINDS


def check_table(table: Table, where: str) -> None:
    if not table.index_1 or not table.index_2 or not table.values:
        raise ErsaError(f"{where}: empty table")
    for axis_name, axis in (("index_1", table.index_1), ("index_2", table.index_2)):
        if not all(math.isfinite(value) for value in axis):
            raise ErsaError(f"{where}: {axis_name} holds a value that is not finite")
        if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
            raise ErsaError(f"{where}: {axis_name} does not rise strictly: {axis}")
    if len(table.values) != len(table.index_1):
        raise ErsaError(f"{where}: {len(table.values)} rows for {len(table.index_1)} index_1 values")
    for row_number, row in enumerate(table.values):
        if len(row) != len(table.index_2):
            raise ErsaError(
                f"{where}: row {row_number} holds {len(row)} values for {len(table.index_2)} index_2 values")
        if not all(math.isfinite(value) for value in row):
            raise ErsaError(f"{where}: row {row_number} holds a value that is not finite: {row}")


def check_sigma(tables: TimingTables, sigma: dict[str, Table], where: str, label: str) -> None:
    """Check the sigma tables of one group against its written nominal tables.

    A sigma table is a standard deviation in the library's time unit, so no
    value is negative. Its axes lie within the nominal table's, as written,
    so that no sigma entry stands where the nominal table extrapolates.
    """
    written = [kind for kind in table_kinds(tables) if getattr(tables, kind) is not None]
    for kind, table in sigma.items():
        place = f"{where} {label} {kind}"
        if kind not in TABLE_KINDS:
            raise ErsaError(f"{where}: {label} table of unknown kind {kind!r}")
        if kind not in written:
            raise ErsaError(f"{place}: the group writes no nominal {kind} table for it")
        check_table(table, place)
        for row_number, row in enumerate(table.values):
            negative = [value for value in row if value < 0.0]
            if negative:
                raise ErsaError(f"{place}: row {row_number} holds a negative sigma {negative[0]!r}")
        nominal = getattr(tables, kind)
        for axis_name in ("index_1", "index_2"):
            written_axis = [float(liberty_number(value)) for value in getattr(nominal, axis_name)]
            outside = [value for value in getattr(table, axis_name)
                       if not written_axis[0] <= float(liberty_number(value)) <= written_axis[-1]]
            if outside:
                raise ErsaError(f"{place}: {axis_name} value {outside[0]!r} lies outside the nominal "
                                f"{kind} {axis_name}")


def template_key(table: Table) -> tuple[str, str]:
    return number_list(table.index_1), number_list(table.index_2)


def capacitance_of(model: CellModel, pin: str) -> tuple[float, float]:
    entry = model.capacitance.get(pin)
    where = f"cell {model.cell.name} pin {pin}"
    if not entry or "rise" not in entry or "fall" not in entry:
        raise ErsaError(f"{where}: rise and fall capacitance missing")
    rise, fall = entry["rise"], entry["fall"]
    for edge, value in (("rise", rise), ("fall", fall)):
        if not math.isfinite(value) or value <= 0.0:
            raise ErsaError(f"{where}: {edge} capacitance {value!r} pF is not a positive number")
    return rise, fall


def write_capacitance(out: LibertyText, rise: float, fall: float) -> None:
    out.number("capacitance", (rise + fall) / 2.0)
    out.number("rise_capacitance", rise)
    out.number("fall_capacitance", fall)


def supply_pins(cell: Cell) -> list[tuple[str, str, str, str | None]]:
    """(pin, pg_type, voltage_name, related_bias_pin) in the kit's order."""
    pins = [(cell.ground, "primary_ground", "VGND", cell.pwell)]
    if cell.pwell:
        pins.append((cell.pwell, "pwell", "VNB", None))
    if cell.nwell:
        pins.append((cell.nwell, "nwell", "VPB", None))
    pins.append((cell.power, "primary_power", "VPWR", cell.nwell))
    return pins


def check_model(model: CellModel) -> dict[str, Function]:
    """Check one cell model before anything is written and return its functions by pin."""
    cell = model.cell
    if not cell.outputs:
        raise ErsaError(f"cell {cell.name}: no output pin")
    if not math.isfinite(model.area) or model.area <= 0.0:
        raise ErsaError(f"cell {cell.name}: area {model.area!r} is not a positive number")

    # Functions
    functions: dict[str, Function] = {}
    for function in model.functions:
        if function.output not in cell.outputs:
            raise ErsaError(f"cell {cell.name}: function given for {function.output}, which is not an output")
        if function.output in functions:
            raise ErsaError(f"cell {cell.name}: two functions given for {function.output}")
        where = f"cell {cell.name} pin {function.output}"
        parse_expression(function.function, cell.inputs, f"{where} function")
        if function.three_state is not None:
            parse_expression(function.three_state, cell.inputs, f"{where} three_state")
        functions[function.output] = function
    for output in cell.outputs:
        if output not in functions:
            raise ErsaError(f"cell {cell.name}: no function for output {output}")

    # Timing groups
    if not model.timing:
        raise ErsaError(f"cell {cell.name}: no timing group")
    for tables in model.timing:
        group = tables.group
        where = group_place(cell, tables)
        if group.pin not in cell.outputs:
            raise ErsaError(f"{where}: {group.pin} is not an output")
        if group.related_pin not in cell.inputs:
            raise ErsaError(f"{where}: {group.related_pin} is not an input")
        if group.timing_type not in TIMING_TYPES:
            raise ErsaError(f"{where}: timing_type {group.timing_type} is not supported")
        if group.timing_sense not in TIMING_SENSES:
            raise ErsaError(f"{where}: timing_sense {group.timing_sense} is not supported")
        if group.timing_type.startswith("three_state") and functions[group.pin].three_state is None:
            raise ErsaError(f"{where}: three-state arc on a pin without three_state")
        if group.when is not None:
            parse_expression(group.when, cell.inputs, f"{where} when")
        written = [kind for kind in table_kinds(tables) if getattr(tables, kind) is not None]
        if not written:
            raise ErsaError(f"{where}: no table")
        for kind in written:
            check_table(getattr(tables, kind), f"{where} {kind}")
        check_sigma(tables, tables.sigma, where, "ocv_sigma")
    return functions


def group_place(cell: Cell, tables: TimingTables) -> str:
    """A timing group named for messages."""
    group = tables.group
    place = (f"cell {cell.name} pin {group.pin} related_pin {group.related_pin} "
             f"{group.timing_type} {group.timing_sense}")
    return f"{place} when {group.when}" if group.when is not None else place


def written_tables(tables: TimingTables) -> list[Table]:
    """The nominal and sigma tables of a group that the writer writes, in order."""
    nominal = [getattr(tables, kind) for kind in table_kinds(tables) if getattr(tables, kind) is not None]
    return nominal + [tables.sigma[kind] for kind in TABLE_KINDS if kind in tables.sigma]


def write_liberty(path, library_name: str, conditions: Conditions, models: list[CellModel],
                  header_lines: list[str]) -> None:
    """Write one Liberty library of the given cells at the corner of conditions."""
    write_file(path, liberty_text(library_name, conditions, models, header_lines))


def liberty_text(library_name: str, conditions: Conditions, models: list[CellModel],
                 header_lines: list[str]) -> str:
    """One Liberty library of the given cells at the corner of conditions."""
    if not LIBRARY_NAME.match(library_name):
        raise ErsaError(f"library name {library_name!r} is not a plain name")
    for line in header_lines:
        if "*/" in line or "\n" in line:
            raise ErsaError(f"header line {line!r} would break the comment block")
    if not models:
        raise ErsaError(f"library {library_name}: no cell to write")

    # Checks and templates
    functions_by_cell: dict[str, dict[str, Function]] = {}
    templates: dict[tuple[str, str], str] = {}
    for model in models:
        if model.cell.name in functions_by_cell:
            raise ErsaError(f"library {library_name}: cell {model.cell.name} given twice")
        functions_by_cell[model.cell.name] = check_model(model)
        for tables in model.timing:
            for table in written_tables(tables):
                if template_key(table) not in templates:
                    templates[template_key(table)] = (
                        f"ersa_{len(table.index_1)}x{len(table.index_2)}_{len(templates)}")

    out = LibertyText()

    # Comment block
    out.add("/*")
    out.add(f" * {library_name} : Liberty written by ERSA")
    for line in header_lines:
        out.add(f" * {line}".rstrip())
    out.add(" */")

    # Library header
    out.open("library", library_name)
    out.attribute("delay_model", "table_lookup")
    out.attribute("time_unit", conditions.time_unit)
    out.attribute("voltage_unit", conditions.voltage_unit)
    out.attribute("current_unit", conditions.current_unit)
    out.attribute("leakage_power_unit", conditions.leakage_unit)
    out.attribute("pulling_resistance_unit", conditions.resistance_unit)
    out.add(f'capacitive_load_unit (1, "{conditions.capacitive_unit}");')
    out.number("input_threshold_pct_rise", conditions.input_rise_pct)
    out.number("input_threshold_pct_fall", conditions.input_fall_pct)
    out.number("output_threshold_pct_rise", conditions.output_rise_pct)
    out.number("output_threshold_pct_fall", conditions.output_fall_pct)
    out.number("slew_lower_threshold_pct_rise", conditions.slew_lower_rise_pct)
    out.number("slew_upper_threshold_pct_rise", conditions.slew_upper_rise_pct)
    out.number("slew_lower_threshold_pct_fall", conditions.slew_lower_fall_pct)
    out.number("slew_upper_threshold_pct_fall", conditions.slew_upper_fall_pct)
    out.number("slew_derate_from_library", conditions.slew_derate)
    out.number("nom_process", 1.0)
    out.number("nom_voltage", conditions.voltage)
    out.number("nom_temperature", conditions.temperature)
    out.number("default_max_transition", conditions.default_max_transition)
    out.attribute("default_operating_conditions", conditions.corner)
    out.open("operating_conditions", conditions.corner)
    out.number("process", 1.0)
    out.number("voltage", conditions.voltage)
    out.number("temperature", conditions.temperature)
    out.attribute("tree_type", "balanced_tree")
    out.close()
    for supply, level in (("VPWR", conditions.voltage), ("VGND", 0.0),
                          ("VPB", conditions.voltage), ("VNB", 0.0)):
        out.add(f'voltage_map ("{supply}", {liberty_number(level)});')

    # Table templates
    for (index_1, index_2), name in templates.items():
        out.open("lu_table_template", name)
        out.attribute("variable_1", "input_net_transition", quoted=False)
        out.attribute("variable_2", "total_output_net_capacitance", quoted=False)
        out.add(f'index_1 ("{index_1}");')
        out.add(f'index_2 ("{index_2}");')
        out.close()

    # Cells
    for model in models:
        write_cell(out, model, functions_by_cell[model.cell.name], conditions, templates)

    out.close()
    return out.text()


def write_cell(out: LibertyText, model: CellModel, functions: dict[str, Function],
               conditions: Conditions, templates: dict[tuple[str, str], str]) -> None:
    cell = model.cell
    out.open("cell", cell.name)
    out.number("area", model.area)

    # Supply pins
    for pin, pg_type, voltage_name, bias in supply_pins(cell):
        out.open("pg_pin", pin)
        out.attribute("pg_type", pg_type)
        if pg_type in ("pwell", "nwell"):
            out.attribute("physical_connection", "device_layer")
        if bias:
            out.attribute("related_bias_pin", bias)
        out.attribute("voltage_name", voltage_name)
        out.close()

    # Input pins
    for pin in cell.inputs:
        rise, fall = capacitance_of(model, pin)
        out.open("pin", pin)
        out.attribute("direction", "input")
        write_capacitance(out, rise, fall)
        out.number("max_transition", conditions.default_max_transition)
        out.attribute("related_ground_pin", cell.ground)
        out.attribute("related_power_pin", cell.power)
        out.close()

    # Output pins
    for pin in cell.outputs:
        function = functions[pin]
        groups = [tables for tables in model.timing if tables.group.pin == pin]
        out.open("pin", pin)
        out.attribute("direction", "output")
        out.attribute("function", function.function)
        if function.three_state is not None:
            out.attribute("three_state", function.three_state)
            rise, fall = capacitance_of(model, pin)
            write_capacitance(out, rise, fall)
        loads = [getattr(tables, kind).index_2[-1] for tables in groups
                 for kind in table_kinds(tables) if getattr(tables, kind) is not None]
        if loads:
            out.number("max_capacitance", min(loads))
        out.attribute("related_ground_pin", cell.ground)
        out.attribute("related_power_pin", cell.power)
        for tables in groups:
            write_timing(out, tables, cell, templates)
        out.close()

    out.close()


def write_timing(out: LibertyText, tables: TimingTables, cell: Cell,
                 templates: dict[tuple[str, str], str]) -> None:
    group = tables.group
    out.open("timing")
    out.attribute("related_pin", group.related_pin)
    out.attribute("timing_sense", group.timing_sense)
    out.attribute("timing_type", group.timing_type)
    if group.when is not None:
        tree = parse_expression(group.when, cell.inputs, f"cell {cell.name} when")
        out.attribute("when", group.when)
        out.attribute("sdf_cond", sdf_condition(tree))
    for kind in table_kinds(tables):
        table = getattr(tables, kind)
        if table is not None:
            write_table(out, kind, table, templates)

    # OpenSTA warns on a delay without its transition. An output that turns
    # off has no driven edge, so the disable group carries the scalar zero
    # transition that the kit writes there.
    if group.timing_type.startswith("three_state_disable"):
        for delay, transition in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
            if getattr(tables, delay) is not None:
                out.open(transition, "scalar")
                out.add(f'values ("{liberty_number(0.0)}");')
                out.close()

    # LVF mismatch sigma
    for kind in TABLE_KINDS:
        if kind in tables.sigma:
            write_table(out, SIGMA_PREFIX + kind, tables.sigma[kind], templates, sigma_type=SIGMA_TYPE)
    out.close()


def write_table(out: LibertyText, kind: str, table: Table, templates: dict[tuple[str, str], str],
                sigma_type: str | None = None) -> None:
    out.open(kind, templates[template_key(table)])
    if sigma_type is not None:
        out.attribute("sigma_type", sigma_type)
    out.add(f'index_1 ("{number_list(table.index_1)}");')
    out.add(f'index_2 ("{number_list(table.index_2)}");')
    rows = [f'"{number_list(row)}"' for row in table.values]
    if len(rows) == 1:
        out.add(f"values ({rows[0]});")
    else:
        out.add(f"values ({rows[0]}, \\")
        for row in rows[1:-1]:
            out.add(f"    {row}, \\")
        out.add(f"    {rows[-1]});")
    out.close()


# ---------------------------------------------------------------------------
# Global sigma CSV
# ---------------------------------------------------------------------------

SIGMA_COLUMNS = ("cell", "related_pin", "pin", "timing_type", "timing_sense", "when", "kind",
                 "slew_ns", "load_pf", "sigma_global_ns", "sigma_mismatch_ns")


def global_sigma_csv(models: list[CellModel]) -> str:
    """One row per entry of every global sigma table, with the mismatch sigma where it exists.

    Values are written in full precision. The mismatch column is empty where
    the group has no mismatch table of that kind or that table has no entry
    at the point. A model without global sigma gives no rows.
    """
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(SIGMA_COLUMNS)
    for model in models:
        for tables in model.timing:
            group = tables.group
            where = group_place(model.cell, tables)
            check_sigma(tables, tables.global_sigma, where, "global sigma")
            check_sigma(tables, tables.sigma, where, "ocv_sigma")
            for kind in TABLE_KINDS:
                table = tables.global_sigma.get(kind)
                if table is None:
                    continue
                mismatch = entries_by_point(tables.sigma.get(kind))
                for slew, row in zip(table.index_1, table.values):
                    for load, value in zip(table.index_2, row):
                        other = mismatch.get((liberty_number(slew), liberty_number(load)))
                        writer.writerow([model.cell.name, group.related_pin, group.pin, group.timing_type,
                                         group.timing_sense, group.when or "", kind, repr(float(slew)),
                                         repr(float(load)), repr(float(value)),
                                         "" if other is None else repr(float(other))])
    return buffer.getvalue()


def entries_by_point(table: Table | None) -> dict[tuple[str, str], float]:
    """The entries of a table by their grid point as the Liberty writes it."""
    if table is None:
        return {}
    return {(liberty_number(slew), liberty_number(load)): value
            for slew, row in zip(table.index_1, table.values) for load, value in zip(table.index_2, row)}


# ---------------------------------------------------------------------------
# Verilog writer
# ---------------------------------------------------------------------------

VERILOG_KEYWORDS = {
    "and", "assign", "begin", "buf", "case", "default", "end", "endmodule", "for", "function",
    "if", "else", "initial", "inout", "input", "integer", "module", "nand", "nor", "not", "or",
    "output", "parameter", "reg", "supply0", "supply1", "tri", "wire", "xnor", "xor",
}


def wrapped(expression: str) -> str:
    """An expression in one pair of parentheses; binary ones already carry it."""
    if expression.startswith("(") and expression.endswith(")"):
        depth = 0
        for position, character in enumerate(expression):
            depth += {"(": 1, ")": -1}.get(character, 0)
            if depth == 0 and position < len(expression) - 1:
                break
        else:
            return expression
    return f"({expression})"


@dataclass
class PathDelay:
    """One specify path: output delays in ns for a rising and a falling output.

    A path from an enable pin has its turn-on delays as RISE (Z to 1) and
    FALL (Z to 0) and its turn-off delays as OFF (0 to Z, 1 to Z).
    """
    related: str
    pin:     str
    sense:   str
    rise:    float
    fall:    float
    off:     tuple[float, float] | None = None


POLARITY = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}


def specify_lines(cell: Cell, delays: list[PathDelay], reference: str) -> list[str]:
    """A specify block; a binate pair of paths becomes one path of no polarity."""
    merged: dict[tuple[str, str], PathDelay] = {}
    for delay in delays:
        if delay.related not in cell.inputs or delay.pin not in cell.outputs:
            raise ErsaError(f"{cell.name}: specify path {delay.related} to {delay.pin} is not input to output")
        if delay.sense not in POLARITY:
            raise ErsaError(f"{cell.name}: specify path {delay.related} to {delay.pin} has sense {delay.sense!r}")
        for value in (delay.rise, delay.fall, *(delay.off or ())):
            if not math.isfinite(value):
                raise ErsaError(f"{cell.name}: specify delay {delay.related} to {delay.pin} is not finite")
        key = (delay.related, delay.pin)
        if delay.off is not None:
            if key in merged:
                raise ErsaError(f"{cell.name}: three-state path {delay.related} to {delay.pin} given twice")
            merged[key] = delay
            continue
        if key in merged and merged[key].sense != delay.sense:
            known = merged[key]
            merged[key] = PathDelay(delay.related, delay.pin, "non_unate",
                                    max(known.rise, delay.rise), max(known.fall, delay.fall))
        else:
            merged[key] = delay
    lines = [f"    // Path delays are Liberty cell_rise and cell_fall at {reference}", "    specify"]
    if any(delay.off is not None for delay in merged.values()):
        lines[1:1] = ["    // Paths from an enable pin list t01, t10, t0Z, tZ1, t1Z and tZ0, with t01 and t10",
                      "    // equal to tZ1 and tZ0; a negative turn-off delay is written as 0, since a",
                      "    // Verilog path delay cannot be negative"]
    for delay in merged.values():
        if delay.off is not None:
            on_rise, on_fall = (max(value, 0.0) for value in (delay.rise, delay.fall))
            off_rise, off_fall = (max(value, 0.0) for value in delay.off)
            values = (on_rise, on_fall, off_rise, on_rise, off_fall, on_fall)
            lines.append(f"        ({delay.related} => {delay.pin}) = "
                         f"({', '.join(f'{value:.4f}' for value in values)});")
            continue
        arrow = POLARITY[delay.sense]
        lines.append(f"        ({delay.related} {arrow} {delay.pin}) = ({delay.rise:.4f}, {delay.fall:.4f});")
    lines.append("    endspecify")
    return lines


def write_verilog(path, cell: Cell, functions: list[Function], delays: list[PathDelay] | None = None,
                  reference: str = "") -> None:
    """Write a behavioural Verilog module of the cell's logic, supplies left out."""
    write_file(path, verilog_text(cell, functions, delays, reference))


def verilog_text(cell: Cell, functions: list[Function], delays: list[PathDelay] | None = None,
                 reference: str = "") -> str:
    """A behavioural Verilog module of the cell's logic, supplies left out."""
    supplies = {cell.power, cell.ground, cell.nwell, cell.pwell} - {None}
    ports = [port for port in cell.ports if port not in supplies]
    for name in [cell.name] + ports:
        if not NAME_PATTERN.match(name) or name in VERILOG_KEYWORDS:
            raise ErsaError(f"{cell.path}: {name!r} is not a plain Verilog name")
    for port in ports:
        if port not in cell.inputs and port not in cell.outputs:
            raise ErsaError(f"{cell.path}: port {port} of {cell.name} is neither input nor output")

    by_output = {}
    for function in functions:
        if function.output not in cell.outputs:
            raise ErsaError(f"{cell.path}: function given for {function.output}, which is not an output")
        by_output[function.output] = function
    missing = [output for output in cell.outputs if output not in by_output]
    if missing:
        raise ErsaError(f"{cell.path}: no function for output {', '.join(missing)} of {cell.name}")

    lines = ["`timescale 1ns/1ps", "", "`celldefine",
             f"module {cell.name} ({', '.join(ports)});"]

    # Ports
    width = max(len("output"), len("input"))
    for port in ports:
        direction = "output" if port in cell.outputs else "input"
        lines.append(f"    {direction:<{width}} {port};")
    lines.append("")

    # Logic
    for output in [port for port in ports if port in cell.outputs]:
        function = by_output[output]
        where = f"{cell.path}: {cell.name} pin {output}"
        logic = verilog_expression(parse_expression(function.function, cell.inputs, f"{where} function"))
        if function.three_state is None:
            lines.append(f"    assign {output} = {logic};")
        else:
            floating = verilog_expression(
                parse_expression(function.three_state, cell.inputs, f"{where} three_state"))
            lines.append(f"    assign {output} = {wrapped(floating)} ? 1'bz : {wrapped(logic)};")

    # Path delays
    if delays:
        lines.append("")
        lines += specify_lines(cell, delays, reference)

    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Liberty reader
# ---------------------------------------------------------------------------

LIBERTY_TOKEN = re.compile(
    r'(?P<space>[ \t\r]+)|(?P<newline>\n)|(?P<continuation>\\[ \t]*\r?\n)|(?P<comment>/\*.*?\*/)'
    r'|(?P<string>"[^"\n]*")|(?P<punctuation>[(){}:;,])|(?P<word>[^\s(){}:;,"\\]+)', re.S)


@dataclass
class Token:
    kind:  str             # the lexer's name for it, such as word or punctuation
    text:  str
    line:  int


@dataclass
class Group:
    kind:       str
    arguments:  list[str]
    line:       int
    simple:     dict[str, tuple[str, bool, int]] = field(default_factory=dict)   # value, quoted, line
    complex:    list[tuple[str, list[str], int]] = field(default_factory=list)
    groups:     list["Group"]                    = field(default_factory=list)


def liberty_tokens(path: str, text: str) -> list[Token]:
    tokens: list[Token] = []
    line = 1
    position = 0
    while position < len(text):
        match = LIBERTY_TOKEN.match(text, position)
        if text.startswith("/*", position) and (not match or match.lastgroup != "comment"):
            raise ErsaError(f"{path}:{line}: comment not closed")
        if text.startswith('"', position) and not match:
            raise ErsaError(f"{path}:{line}: string not closed on its line")
        if not match:
            raise ErsaError(f"{path}:{line}: unexpected character {text[position]!r}")
        kind = match.lastgroup
        value = match.group(0)
        if kind == "string":
            tokens.append(Token("string", value[1:-1], line))
        elif kind in ("word", "punctuation"):
            tokens.append(Token(kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


class TokenCursor:
    """A place in a list of tokens, with the look-ahead and errors of a parser."""

    def __init__(self, path: str, tokens: list[Token]):
        self.path = path
        self.tokens = tokens
        self.position = 0

    def fail(self, message: str, token: Token | None = None):
        token = token or self.peek()
        line = token.line if token else (self.tokens[-1].line if self.tokens else 1)
        raise ErsaError(f"{self.path}:{line}: {message}")

    def peek(self, ahead: int = 0) -> Token | None:
        index = self.position + ahead
        return self.tokens[index] if index < len(self.tokens) else None

    def take(self) -> Token:
        token = self.peek()
        if token is None:
            self.fail("file ends inside a statement")
        self.position += 1
        return token


class LibertyParser(TokenCursor):
    def __init__(self, path: str, text: str):
        super().__init__(path, liberty_tokens(path, text))

    def expect(self, text: str) -> Token:
        token = self.take()
        if token.kind != "punctuation" or token.text != text:
            self.fail(f"expected {text!r}, found {token.text!r}", token)
        return token

    def value(self) -> Token:
        token = self.take()
        if token.kind == "punctuation":
            self.fail(f"expected a value, found {token.text!r}", token)
        return token

    def parse_file(self) -> Group:
        statement = self.parse_statement()
        if not isinstance(statement, Group) or statement.kind != "library":
            self.fail("the file does not start with a library group", self.tokens[0] if self.tokens else None)
        if self.peek() is not None:
            self.fail(f"text after the library group: {self.peek().text!r}")
        return statement

    def parse_statement(self):
        name = self.take()
        if name.kind != "word":
            self.fail(f"expected an attribute or group name, found {name.text!r}", name)
        separator = self.take()

        # Simple attribute
        if separator.text == ":" and separator.kind == "punctuation":
            value = self.value()
            ending = self.take()
            if ending.kind != "punctuation" or ending.text != ";":
                self.fail(f"expected ';' after {name.text} : {value.text}, found {ending.text!r}", value)
            return ("simple", name.text, value, name.line)

        # Complex attribute or group
        if separator.text != "(" or separator.kind != "punctuation":
            self.fail(f"expected ':' or '(' after {name.text}, found {separator.text!r}", separator)
        arguments: list[str] = []
        while not (self.peek() and self.peek().kind == "punctuation" and self.peek().text == ")"):
            arguments.append(self.value().text)
            following = self.peek()
            if following and following.kind == "punctuation" and following.text == ",":
                self.take()
        self.expect(")")
        ending = self.take()
        if ending.kind == "punctuation" and ending.text == ";":
            return ("complex", name.text, arguments, name.line)
        if ending.kind != "punctuation" or ending.text != "{":
            self.fail(f"expected ';' or '{{' after {name.text}(...), found {ending.text!r}", ending)

        group = Group(name.text, arguments, name.line)
        while True:
            token = self.peek()
            if token is None:
                self.fail(f"group {name.text} opened at line {name.line} is not closed")
            if token.kind == "punctuation" and token.text == "}":
                self.take()
                break
            statement = self.parse_statement()
            if isinstance(statement, Group):
                group.groups.append(statement)
            elif statement[0] == "simple":
                _, key, value, line = statement
                if key in group.simple:
                    self.fail(f"attribute {key} given twice in {name.text}", value)
                group.simple[key] = (value.text, value.kind == "string", line)
            else:
                _, key, values, line = statement
                group.complex.append((key, values, line))
        return group


def attribute_values(group: Group) -> dict[str, object]:
    """Simple attributes, with unquoted numbers as floats."""
    values: dict[str, object] = {}
    for name, (text, quoted, _) in group.simple.items():
        if quoted:
            values[name] = text
            continue
        try:
            values[name] = float(text)
        except ValueError:
            values[name] = text
    return values


def number_row(path: str, text: str, line: int, what: str) -> list[float]:
    try:
        numbers = [float(item) for item in text.split(",")]
    except ValueError:
        raise ErsaError(f"{path}:{line}: {what} {text!r} is not a list of numbers") from None
    if not all(math.isfinite(number) for number in numbers):
        raise ErsaError(f"{path}:{line}: {what} {text!r} holds a value that is not finite")
    return numbers


def complex_entry(group: Group, name: str) -> tuple[list[str], int] | None:
    found = [(values, line) for key, values, line in group.complex if key == name]
    return found[0] if found else None


def read_table(path: str, group: Group, templates: dict[str, dict]) -> dict:
    template_name = group.arguments[0] if group.arguments else ""
    template = templates.get(template_name, {})
    table: dict[str, object] = {"template": template_name}

    # Scalar table
    if template_name == "scalar":
        entry = complex_entry(group, "values")
        if not entry or len(entry[0]) != 1:
            raise ErsaError(f"{path}:{group.line}: scalar {group.kind} needs one value")
        row = number_row(path, entry[0][0], entry[1], "values")
        if len(row) != 1:
            raise ErsaError(f"{path}:{entry[1]}: scalar {group.kind} holds {len(row)} values")
        table.update(index_1=[], index_2=[], values=[row])
        return table

    for axis in ("index_1", "index_2"):
        entry = complex_entry(group, axis)
        if entry:
            if len(entry[0]) != 1:
                raise ErsaError(f"{path}:{entry[1]}: {axis} takes one quoted list")
            table[axis] = number_row(path, entry[0][0], entry[1], axis)
        elif axis in template:
            table[axis] = template[axis]
        else:
            raise ErsaError(f"{path}:{group.line}: {group.kind} has no {axis} and no template that gives it")
    entry = complex_entry(group, "values")
    if not entry:
        raise ErsaError(f"{path}:{group.line}: {group.kind} has no values")
    rows = [number_row(path, row, entry[1], "values row") for row in entry[0]]
    if len(rows) != len(table["index_1"]) or any(len(row) != len(table["index_2"]) for row in rows):
        raise ErsaError(
            f"{path}:{entry[1]}: {group.kind} values are {len(rows)} rows of "
            f"{sorted({len(row) for row in rows})} for axes of {len(table['index_1'])} by "
            f"{len(table['index_2'])}")
    table["values"] = rows
    return table


def timing_tables(path: str, timing_group: Group, templates: dict[str, dict]) -> tuple[dict, dict]:
    """The nominal tables and the LVF sigma tables of one timing group."""
    tables: dict[str, dict] = {}
    sigma: dict[str, dict] = {}
    for group in timing_group.groups:
        if group.kind.startswith(SIGMA_PREFIX):
            found, kind = sigma, group.kind[len(SIGMA_PREFIX):]
        else:
            found, kind = tables, group.kind
        if kind in found:
            raise ErsaError(f"{path}:{group.line}: {group.kind} given twice in one timing group")
        found[kind] = read_table(path, group, templates)
        if found is sigma:
            found[kind]["sigma_type"] = attribute_values(group).get("sigma_type")
    return tables, sigma


def read_liberty_tables(path) -> dict:
    """Read a Liberty file that ERSA wrote.

    The result is {"library", "attributes", "complex", "templates", "cells"},
    where "complex" holds the first values of each complex attribute of the
    library group, such as capacitive_load_unit. A cell is
    {"area", "attributes", "pg_pins", "pins"}, a pin holds its simple
    attributes and a "timing" list, and a timing group holds its simple
    attributes, "tables" and "sigma". Each table is {"template", "index_1",
    "index_2", "values"}. "tables" holds the nominal tables by group name,
    and "sigma" the LVF tables by the name of their nominal table (cell_rise
    for ocv_sigma_cell_rise), each with its "sigma_type" as well, or None
    where the group gives none. Unquoted numbers are floats, and a scalar
    table has empty axes and one value.
    """
    path = str(path)
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise ErsaError(f"{path}: cannot read the Liberty file ({error})") from None
    library = LibertyParser(path, text).parse_file()
    complex_attributes: dict[str, list[str]] = {}
    for key, values, _ in library.complex:
        complex_attributes.setdefault(key, values)

    # Templates
    templates: dict[str, dict] = {}
    for group in library.groups:
        if group.kind == "lu_table_template":
            name = group.arguments[0] if group.arguments else ""
            template: dict[str, object] = attribute_values(group)
            for axis in ("index_1", "index_2"):
                entry = complex_entry(group, axis)
                if entry:
                    template[axis] = number_row(path, entry[0][0], entry[1], axis)
            templates[name] = template

    # Cells
    cells: dict[str, dict] = {}
    for cell_group in library.groups:
        if cell_group.kind != "cell":
            continue
        name = cell_group.arguments[0] if cell_group.arguments else ""
        if name in cells:
            raise ErsaError(f"{path}:{cell_group.line}: cell {name} given twice")
        attributes = attribute_values(cell_group)
        pins: dict[str, dict] = {}
        pg_pins: dict[str, dict] = {}
        for pin_group in cell_group.groups:
            pin_name = pin_group.arguments[0] if pin_group.arguments else ""
            if pin_group.kind == "pg_pin":
                pg_pins[pin_name] = attribute_values(pin_group)
                continue
            if pin_group.kind != "pin":
                continue
            pin = attribute_values(pin_group)
            pin["timing"] = []
            for timing_group in pin_group.groups:
                if timing_group.kind != "timing":
                    continue
                timing = attribute_values(timing_group)
                timing["tables"], timing["sigma"] = timing_tables(path, timing_group, templates)
                pin["timing"].append(timing)
            pins[pin_name] = pin
        cells[name] = {"area": attributes.get("area"), "attributes": attributes,
                       "pg_pins": pg_pins, "pins": pins}

    return {
        "library":    library.arguments[0] if library.arguments else "",
        "attributes": attribute_values(library),
        "complex":    complex_attributes,
        "templates":  templates,
        "cells":      cells,
    }
