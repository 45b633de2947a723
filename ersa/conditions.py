# ---------------------------------------------------------------------------
# conditions.py : units, thresholds and index axes from kit Liberty
# ---------------------------------------------------------------------------
"""Stage 4 of the flow.

Everything that defines a measurement is read from the header of the shipped
sky130_fd_sc_hd Liberty of the corner, and the index axes from its delay
tables. Only header attributes and index axes are read, never a table value.
The slew axis is never taken from normalized_driver_waveform, whose index at
ss and ff holds constraint slews and near-duplicate entries.
"""

from __future__ import annotations

import collections
import functools
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from ersa.data import Cell, Conditions, ErsaError


# ---------------------------------------------------------------------------
# Kit files
# ---------------------------------------------------------------------------

KIT_LIBRARY      = "sky130_fd_sc_hd"
KIT_PREFIX       = "sky130_fd_sc_hd__"
KIT_TEMPLATE     = "del_1_7_7"

SITE_WIDTH       = 0.46        # um, sky130 unithd site
SITE_HEIGHT      = 2.72        # um
OWN_LOAD_FIRST   = 0.0005      # pF
OWN_LOAD_POINTS  = 7

CORNER_PATTERN = re.compile(r"^(tt|ss|ff)_(n?)(\d+)C_(\d+)v(\d+)$")

THRESHOLD_NAMES = (
    "input_threshold_pct_rise",      "input_threshold_pct_fall",
    "output_threshold_pct_rise",     "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall",
)


def kit_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ErsaError("PDK_ROOT is not set, so the sky130A kit files cannot be found")
    return Path(root) / "sky130A" / "libs.ref" / KIT_LIBRARY


def kit_liberty(corner: str) -> str:
    path = kit_root() / "lib" / f"{KIT_PREFIX}{corner}.lib"
    if not path.is_file():
        raise ErsaError(f"{path}: kit Liberty of corner {corner} not found")
    return str(path)


def kit_lef() -> str:
    path = kit_root() / "lef" / f"{KIT_LIBRARY}.lef"
    if not path.is_file():
        raise ErsaError(f"{path}: kit LEF not found")
    return str(path)


def parse_corner(corner: str) -> tuple[str, float, float]:
    """Process, temperature in degrees C and voltage in V from a corner name."""
    match = CORNER_PATTERN.match(corner)
    if not match:
        raise ErsaError(
            f"corner {corner!r} does not parse as <tt|ss|ff>_<temperature>C_<volts>v<decimals>, "
            "for example tt_025C_1v80")
    process, minus, degrees, volts, decimals = match.groups()
    temperature = -float(degrees) if minus else float(degrees)
    voltage = float(f"{volts}.{decimals}")
    return process, temperature, voltage


# ---------------------------------------------------------------------------
# Liberty reader
# ---------------------------------------------------------------------------

COMMENT_PATTERN   = re.compile(r"/\*.*?\*/", re.S)
LIBRARY_PATTERN   = re.compile(r'\blibrary\s*\(\s*"?([^")]*?)"?\s*\)\s*\{')
CELL_PATTERN      = re.compile(r'\n[ \t]*cell[ \t]*\([ \t]*"?([^")\s]+)"?[ \t]*\)[ \t]*\{')
GROUP_PATTERN     = re.compile(r'(\w+)\s*\(\s*"?([^")]*?)"?\s*\)\s*\{([^{}]*)\}')
SIMPLE_PATTERN    = re.compile(r'(\w+)\s*:\s*("[^"]*"|[^;"{}]*?)\s*;')
COMPLEX_PATTERN   = re.compile(r'(\w+)\s*\(([^(){};]*)\)\s*;')
DELAY_PATTERN     = re.compile(r'\b(cell_rise|cell_fall)\s*\(\s*"?([^")]*?)"?\s*\)\s*\{([^{}]*)\}')
INDEX_PATTERN     = re.compile(r'\b(index_1|index_2)\s*\(\s*"([^"]*)"\s*\)')


def blank_out(match: re.Match) -> str:
    """Replace a match by spaces, keeping its newlines so that line numbers hold."""
    return re.sub(r"[^\n]", " ", match.group(0))


@dataclass
class Attribute:
    value: str
    line:  int


@dataclass
class KitLiberty:
    """The header and the delay-table axes of one kit Liberty file.

    The file is read once. Cells are located by a scan for their opening
    lines, and a cell's text is searched only when its axes are asked for.
    """

    path:       str
    text:       str
    header_end: int
    attributes: dict[str, Attribute]                     = field(default_factory=dict)
    complex:    dict[str, list[Attribute]]               = field(default_factory=dict)
    groups:     dict[tuple[str, str], dict[str, Attribute]] = field(default_factory=dict)
    cell_spans: dict[str, tuple[int, int]] | None        = None
    common_axis: list[float] | None                      = None

    def line_of(self, offset: int) -> int:
        return self.text.count("\n", 0, offset) + 1

    # Header attributes

    def attribute(self, name: str) -> Attribute:
        if name not in self.attributes:
            raise ErsaError(f"{self.path}: library attribute {name} missing")
        return self.attributes[name]

    def text_of(self, name: str) -> str:
        return self.attribute(name).value

    def number(self, name: str) -> float:
        found = self.attribute(name)
        return self.to_number(name, found)

    def to_number(self, name: str, found: Attribute) -> float:
        try:
            value = float(found.value)
        except ValueError:
            raise ErsaError(
                f"{self.path}:{found.line}: {name} value {found.value!r} is not a number") from None
        if not math.isfinite(value):
            raise ErsaError(f"{self.path}:{found.line}: {name} value {found.value!r} is not finite")
        return value

    def group(self, kind: str, name: str) -> dict[str, Attribute]:
        if (kind, name) not in self.groups:
            raise ErsaError(f'{self.path}: library group {kind} ("{name}") missing')
        return self.groups[(kind, name)]

    def group_number(self, kind: str, name: str, attribute: str) -> float:
        members = self.group(kind, name)
        if attribute not in members:
            raise ErsaError(f'{self.path}: attribute {attribute} of {kind} ("{name}") missing')
        return self.to_number(f'{kind} ("{name}") {attribute}', members[attribute])

    # Cells and their delay tables

    def cells(self) -> dict[str, tuple[int, int]]:
        if self.cell_spans is None:
            starts = [(match.group(1), match.start() + 1)
                      for match in CELL_PATTERN.finditer(self.text, self.header_end - 1)]
            ends = [start for _, start in starts[1:]] + [len(self.text)]
            self.cell_spans = {name: (start, end) for (name, start), end in zip(starts, ends)}
        return self.cell_spans

    def has_cell(self, name: str) -> bool:
        return name in self.cells()

    def parse_axis(self, text: str, offset: int, what: str) -> list[float]:
        try:
            return [float(item) for item in text.split(",")]
        except ValueError:
            raise ErsaError(
                f"{self.path}:{self.line_of(offset)}: {what} {text!r} is not a list of numbers") from None

    def delay_axes(self, start: int, end: int, cell_name: str):
        """Yield (kind, index_1, index_2, offset) for each delay table in a span."""
        for table in DELAY_PATTERN.finditer(self.text, start, end):
            indices = {match.group(1): match for match in INDEX_PATTERN.finditer(table.group(3))}
            for needed in ("index_1", "index_2"):
                if needed not in indices:
                    raise ErsaError(
                        f"{self.path}:{self.line_of(table.start())}: {table.group(1)} table of "
                        f"{cell_name} has no {needed}")
            yield (table.group(1),
                   self.parse_axis(indices["index_1"].group(2), table.start(), f"{cell_name} index_1"),
                   self.parse_axis(indices["index_2"].group(2), table.start(), f"{cell_name} index_2"),
                   table.start())

    def cell_axes(self, cell_name: str) -> tuple[list[float], list[float]]:
        spans = self.cells()
        if cell_name not in spans:
            raise ErsaError(f"{self.path}: cell {cell_name} not found")
        start, end = spans[cell_name]

        first = None
        for kind, index_1, index_2, offset in self.delay_axes(start, end, cell_name):
            if first is None:
                first = (index_1, index_2, offset)
            elif (index_1, index_2) != first[:2]:
                raise ErsaError(
                    f"{self.path}:{self.line_of(offset)}: the delay tables of {cell_name} use "
                    f"different axes (this {kind} against the first cell_rise or cell_fall at line "
                    f"{self.line_of(first[2])})")
        if first is None:
            raise ErsaError(f"{self.path}: cell {cell_name} has no cell_rise or cell_fall table")
        return first[0], first[1]

    def most_used_slew_axis(self) -> list[float]:
        """The index_1 that most cell_rise and cell_fall tables of the file use."""
        if self.common_axis is not None:
            return self.common_axis

        counts: collections.Counter = collections.Counter()
        for table in DELAY_PATTERN.finditer(self.text, self.header_end):
            for match in INDEX_PATTERN.finditer(table.group(3)):
                if match.group(1) == "index_1":
                    counts[tuple(self.parse_axis(match.group(2), table.start(), "index_1"))] += 1
        if not counts:
            raise ErsaError(f"{self.path}: no cell_rise or cell_fall table with an index_1")

        ranked = counts.most_common()
        if len(ranked) > 1 and ranked[0][1] == ranked[1][1]:
            raise ErsaError(
                f"{self.path}: no single most used slew axis, {ranked[0][1]} delay tables use "
                f"{list(ranked[0][0])} and as many use {list(ranked[1][0])}")
        self.common_axis = list(ranked[0][0])
        return self.common_axis


def parse_header(path: str, text: str) -> KitLiberty:
    first_cell = CELL_PATTERN.search(text)
    header_end = first_cell.start() + 1 if first_cell else len(text)
    header = COMMENT_PATTERN.sub(blank_out, text[:header_end])

    library = LIBRARY_PATTERN.search(header)
    if not library:
        raise ErsaError(f"{path}: no library group found")
    kit = KitLiberty(path=path, text=text, header_end=header_end)

    def line_of(offset: int) -> int:
        return header.count("\n", 0, offset) + 1

    def simple_attributes(body: str, base: int, where: str) -> dict[str, Attribute]:
        found: dict[str, Attribute] = {}
        for match in SIMPLE_PATTERN.finditer(body):
            name, value = match.group(1), match.group(2).strip().strip('"')
            line = line_of(base + match.start())
            if name in found and found[name].value != value:
                raise ErsaError(
                    f"{path}:{line}: {where} attribute {name} given twice with different values "
                    f"(first at line {found[name].line})")
            found[name] = Attribute(value, line)
        return found

    # Nested groups, innermost first
    base = library.end()
    body = header[base:]
    while True:
        matches = list(GROUP_PATTERN.finditer(body))
        if not matches:
            break
        for match in matches:
            kind, name = match.group(1), match.group(2).strip()
            members = simple_attributes(match.group(3), base + match.start(3), f'{kind} ("{name}")')
            kit.groups.setdefault((kind, name), members)
        body = GROUP_PATTERN.sub(blank_out, body)

    # Library-level attributes
    kit.attributes = simple_attributes(body, base, "library")
    for match in COMPLEX_PATTERN.finditer(body):
        kit.complex.setdefault(match.group(1), []).append(
            Attribute(match.group(2).strip(), line_of(base + match.start())))
    return kit


@functools.lru_cache(maxsize=8)
def read_cached(path: str, modified: int, size: int) -> KitLiberty:
    with open(path, encoding="utf-8", errors="replace") as handle:
        text = handle.read()
    return parse_header(path, text)


def read_kit_liberty(path: str) -> KitLiberty:
    """The reader of one Liberty file, kept while the file is unchanged."""
    try:
        status = os.stat(path)
    except OSError as error:
        raise ErsaError(f"{path}: cannot read the Liberty file ({error.strerror})") from None
    return read_cached(str(path), status.st_mtime_ns, status.st_size)


# ---------------------------------------------------------------------------
# Conditions of a corner
# ---------------------------------------------------------------------------

def capacitive_unit(kit: KitLiberty) -> str:
    entries = kit.complex.get("capacitive_load_unit")
    if not entries:
        raise ErsaError(f"{kit.path}: library attribute capacitive_load_unit missing")
    entry = entries[0]
    parts = [part.strip().strip('"') for part in entry.value.split(",")]
    if len(parts) != 2:
        raise ErsaError(f"{kit.path}:{entry.line}: capacitive_load_unit({entry.value}) is not (scale, unit)")
    scale = kit.to_number("capacitive_load_unit scale", Attribute(parts[0], entry.line))
    if scale != 1.0 or parts[1].lower() != "pf":
        raise ErsaError(
            f"{kit.path}:{entry.line}: capacitive_load_unit({entry.value}) is not supported, "
            "ERSA measures and writes loads in 1 pF")
    return parts[1].lower()


def time_unit(kit: KitLiberty) -> str:
    found = kit.attribute("time_unit")
    if found.value != "1ns":
        raise ErsaError(
            f"{kit.path}:{found.line}: time_unit {found.value} is not supported, "
            "ERSA measures and writes times in 1ns")
    return found.value


def thresholds(kit: KitLiberty) -> dict[str, float]:
    """Delay and slew thresholds in percent, each inside (0, 100).

    A lower slew threshold at or above the upper one gives a negative or zero
    slew window, which the decks only show later as an output that does not
    settle, so the header is refused here.
    """
    values = {}
    for name in THRESHOLD_NAMES:
        found = kit.attribute(name)
        value = kit.to_number(name, found)
        if not 0.0 < value < 100.0:
            raise ErsaError(f"{kit.path}:{found.line}: {name} {value:g} is not between 0 and 100 %")
        values[name] = value

    # Slew windows
    for edge in ("rise", "fall"):
        lower, upper = f"slew_lower_threshold_pct_{edge}", f"slew_upper_threshold_pct_{edge}"
        if values[lower] >= values[upper]:
            raise ErsaError(
                f"{kit.path}:{kit.attribute(lower).line}: {lower} {values[lower]:g} is not below "
                f"{upper} {values[upper]:g} (line {kit.attribute(upper).line})")
    return values


def slew_derate(kit: KitLiberty) -> float:
    found = kit.attribute("slew_derate_from_library")
    derate = kit.to_number("slew_derate_from_library", found)
    if derate <= 0.0:
        raise ErsaError(f"{kit.path}:{found.line}: slew_derate_from_library {derate:g} is not positive")
    return derate


def check_agrees(kit: KitLiberty, what: str, read: float, expected: float, source: str) -> None:
    if abs(read - expected) > 1e-9 * max(1.0, abs(expected)):
        raise ErsaError(f"{kit.path}: {what} is {read:g}, but {source} gives {expected:g}")


def conditions(corner: str, cell_name: str | None) -> Conditions:
    """Measurement conditions of a cell at a corner.

    A kit cell (named sky130_fd_sc_hd__* and present in the corner's Liberty)
    takes both axes from its own delay tables. Any other cell takes the slew
    axis that most delay tables of the corner use, and its load axis is left
    empty for the flow to fill with own_load_axis once the cell's maximum
    load is known.
    """
    process, temperature, voltage = parse_corner(corner)
    kit = read_kit_liberty(kit_liberty(corner))

    # Operating point
    operating_voltage = kit.group_number("operating_conditions", corner, "voltage")
    operating_temperature = kit.group_number("operating_conditions", corner, "temperature")
    check_agrees(kit, "operating_conditions voltage", operating_voltage, voltage, f"corner {corner}")
    check_agrees(kit, "operating_conditions temperature", operating_temperature, temperature,
                 f"corner {corner}")
    check_agrees(kit, "nom_voltage", kit.number("nom_voltage"), operating_voltage,
                 "operating_conditions")
    check_agrees(kit, "nom_temperature", kit.number("nom_temperature"), operating_temperature,
                 "operating_conditions")

    # Thresholds
    percent = thresholds(kit)
    derate = slew_derate(kit)

    # Table template
    if ("lu_table_template", KIT_TEMPLATE) not in kit.groups:
        raise ErsaError(f'{kit.path}: lu_table_template ("{KIT_TEMPLATE}") missing')

    # Axes
    if cell_name and cell_name.startswith(KIT_PREFIX) and kit.has_cell(cell_name):
        slew_axis, load_axis = kit.cell_axes(cell_name)
    else:
        slew_axis, load_axis = kit.most_used_slew_axis(), []

    return Conditions(
        corner              = corner,
        process             = process,
        voltage             = operating_voltage,
        temperature         = operating_temperature,
        time_unit           = time_unit(kit),
        capacitive_unit     = capacitive_unit(kit),
        voltage_unit        = kit.text_of("voltage_unit"),
        current_unit        = kit.text_of("current_unit"),
        leakage_unit        = kit.text_of("leakage_power_unit"),
        resistance_unit     = kit.text_of("pulling_resistance_unit"),
        input_rise_pct      = percent["input_threshold_pct_rise"],
        input_fall_pct      = percent["input_threshold_pct_fall"],
        output_rise_pct     = percent["output_threshold_pct_rise"],
        output_fall_pct     = percent["output_threshold_pct_fall"],
        slew_lower_rise_pct = percent["slew_lower_threshold_pct_rise"],
        slew_upper_rise_pct = percent["slew_upper_threshold_pct_rise"],
        slew_lower_fall_pct = percent["slew_lower_threshold_pct_fall"],
        slew_upper_fall_pct = percent["slew_upper_threshold_pct_fall"],
        slew_derate         = derate,
        default_max_transition = kit.number("default_max_transition"),
        slew_axis           = list(slew_axis),
        load_axis           = list(load_axis),
        template            = KIT_TEMPLATE,
    )


def own_load_axis(max_load_pf: float) -> list[float]:
    """Seven geometric loads from 0.5 fF to the cell's maximum load, in pF."""
    if not math.isfinite(max_load_pf) or max_load_pf <= OWN_LOAD_FIRST:
        raise ErsaError(
            f"maximum load {max_load_pf!r} pF must be finite and above {OWN_LOAD_FIRST} pF")
    ratio = (max_load_pf / OWN_LOAD_FIRST) ** (1.0 / (OWN_LOAD_POINTS - 1))
    axis = [float(f"{OWN_LOAD_FIRST * ratio ** step:.7g}") for step in range(OWN_LOAD_POINTS)]
    axis[-1] = float(f"{max_load_pf:.7g}")
    if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
        raise ErsaError(f"maximum load {max_load_pf!r} pF gives a load axis that does not rise: {axis}")
    return axis


# ---------------------------------------------------------------------------
# Cell area
# ---------------------------------------------------------------------------

@functools.lru_cache(maxsize=2)
def lef_sizes(path: str, modified: int) -> dict[str, tuple[float, float]]:
    with open(path, encoding="utf-8", errors="replace") as handle:
        text = handle.read()
    sizes: dict[str, tuple[float, float]] = {}
    macro_pattern = re.compile(r"^MACRO\s+(\S+)\s*$(.*?)^END\s+\1\s*$", re.M | re.S)
    size_pattern = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.M)
    for macro in macro_pattern.finditer(text):
        size = size_pattern.search(macro.group(2))
        if size:
            try:
                sizes[macro.group(1)] = (float(size.group(1)), float(size.group(2)))
            except ValueError:
                line = text.count("\n", 0, macro.start(2) + size.start()) + 1
                raise ErsaError(f"{path}:{line}: SIZE of {macro.group(1)} is not a number") from None
    return sizes


def cell_area(cell: Cell) -> float:
    """Cell area in um^2, from the kit LEF for a kit cell."""
    if cell.name.startswith(KIT_PREFIX):
        path = kit_lef()
        sizes = lef_sizes(path, os.stat(path).st_mtime_ns)
        if cell.name in sizes:
            width, height = sizes[cell.name]
            return width * height

    # Estimate in unithd sites, because the cell has no layout.
    # Count the m= copies and not mult=, which the kit subcircuit uses only in its mismatch term.
    columns = {"n": 0, "p": 0}
    for device in cell.devices:
        if device.kind not in columns:
            raise ErsaError(f"{device.file or cell.path}:{device.line}: device {device.name} has kind {device.kind!r}")
        columns[device.kind] += device.fingers * device.copies
    if not cell.devices:
        raise ErsaError(f"{cell.path}: cell {cell.name} has no devices to estimate its area from")
    sites = max(columns.values()) + 1
    return sites * SITE_WIDTH * SITE_HEIGHT
