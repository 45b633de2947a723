# ---------------------------------------------------------------------------
# variation.py : kit statistics, rendered draws, seeds and alters
# ---------------------------------------------------------------------------
"""Variation model of architecture section 8.

Global variation is read from the `vary` lines of the process statistics
block in ``continuous/models_global.spice`` and applied by rendering the
drawn values into the model block (`render_global`).  Mismatch is the
AGAUSS term of each FET subcircuit's own ``delvto`` expression; its sigma
is found by evaluating that expression, and the drawn shift is added to
each device's ``delvto`` by ``alter`` in the deck's ``.control`` block
(`alter_control`).  Draws come from PCG64 generators seeded by the run
seed, the cell name and the sample index.

Global and combined draws are always rendered around the parameter files
of section tt (GLOBAL_SECTION), at the corner's voltage and temperature,
so that a corner's Monte Carlo does not count die-to-die spread twice
(ERSA design review table, section 2, case 4).  The corner's own process
gives only its nominal block and its mismatch sigma.

The kit's special FETs vary through AGAUSS terms of toxe, vth0 and voff
(and nfactor in the pfet) in their discrete model files, not through the
statistics and delvto read here.  That rule is not built, so these
functions refuse a cell that holds them (`check_rule`), and such a cell
gets nominal tables only.
"""

from __future__ import annotations

import functools
import hashlib
import math
import re
from collections.abc import Iterable, Iterator, Mapping
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy

from .data import Cell, Device, ErsaError
from .modelblock import (GLOBAL_FILE, PARAMETER_FILE, SPECIAL_MODELS, combined_root, evaluate,
                         fet_subcircuits, read_global, read_parameters, read_section, render)

GLOBAL_SECTION  = "tt"     # section that global draws are rendered around, at every corner
DISTRIBUTIONS   = ("gauss", "lnorm")
STREAMS         = ("global", "mismatch")
SHIFT_TOLERANCE = 1e-6     # V, printed delvto difference against the asked shift

MISMATCH_SWITCHES = {"mc_mm_switch": 1.0, "mismatch_factor": 1.0}     # as in section tt_mm


# ---------------------------------------------------------------------------
# Models without a variation rule
# ---------------------------------------------------------------------------

def check_rule(models: Iterable[str], cell: str = "") -> None:
    """Fail on a cell whose MODELS include one of the kit's special FETs; CELL names it."""
    held = sorted(set(models) & set(SPECIAL_MODELS))
    if held:
        raise ErsaError(f"{cell or 'the cell'} holds {', '.join(held)}, whose variation rule is not built")


# ---------------------------------------------------------------------------
# Kit statistics
# ---------------------------------------------------------------------------

@dataclass
class Statistic:
    """One `vary` line of the process block, with the corner's nominal value.

    `source` is the kit file that holds the parameter and `line` its line
    there; `vary_line` is the line of the statistic in models_global.spice.
    """
    name:         str
    distribution: str            # gauss or lnorm
    std:          float          # as written, evaluated with the section's params
    percent:      bool
    nominal:      float
    source:       str
    line:         int
    vary_line:    int = 0

    def __post_init__(self):
        if self.distribution not in DISTRIBUTIONS:
            raise ErsaError(f"{self.name}: unknown distribution '{self.distribution}' "
                            f"(known: {', '.join(DISTRIBUTIONS)})")
        if self.percent and self.distribution != "gauss":
            raise ErsaError(f"{self.name}: percent=yes on a {self.distribution} statistic")

    @property
    def sigma(self) -> float:
        """One standard deviation in the parameter's own unit.

        For lnorm this is the standard deviation of the parameter's natural
        logarithm, as the kit writes it.
        """
        return self.std / 100.0 * self.nominal if self.percent else self.std

    def value(self, z: float) -> float:
        """The parameter at Z standard deviations.

        A gauss statistic moves by sigma times Z.  A lnorm statistic is the
        nominal times exp(std * Z), which reads the kit's
        ``EXP(AGAUSS(0,std,1))`` form as a factor on the nominal.
        """
        if self.distribution == "gauss":
            return self.nominal + self.sigma * z
        return self.nominal * math.exp(self.std * z)


class Vary(NamedTuple):
    name:     str
    dist:     str
    std:      str
    percent:  bool
    line:     int


VARY_LINE  = re.compile(r"\*\s*vary\s+(\w+)\s+dist=(\w+)\s+std=(\S+)(?:\s+percent=(yes|no))?", re.I)
OPEN_LINE  = re.compile(r"\*\s*(\w+)\s*\{")
CLOSE_LINE = re.compile(r"\*\s*\}")
BLANK_LINE = re.compile(r"\*\s*")


def read_vary(path: Path | None = None) -> list[Vary]:
    """The `vary` lines of the process block of the statistics in PATH.

    The statistics sit in comment lines: `statistics{`, then `process{` or
    `mismatch{` blocks.  The mismatch block (mm_z1, mm_z2) drives no single
    parameter and is skipped.  Any other line inside is refused.
    """
    path = path or combined_root() / GLOBAL_FILE
    found: list[Vary] = []
    blocks: list[str] = []
    processes = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        where = f"{path}:{number}"
        if not blocks:
            opened = OPEN_LINE.fullmatch(text)
            if opened and opened.group(1).lower() == "statistics":
                blocks.append("statistics")
            continue
        if not text.startswith("*"):
            raise ErsaError(f"{where}: the {blocks[-1]} block is not closed before this line: {text}")
        if CLOSE_LINE.fullmatch(text):
            blocks.pop()
            continue
        if BLANK_LINE.fullmatch(text):
            continue
        opened = OPEN_LINE.fullmatch(text)
        if blocks[-1] == "statistics":
            if not opened or opened.group(1).lower() not in ("process", "mismatch"):
                raise ErsaError(f"{where}: unparsed line in the statistics block: {text}")
            blocks.append(opened.group(1).lower())
            processes += blocks[-1] == "process"
        elif blocks[-1] == "process":
            found.append(vary_line(text, where, number))
        elif opened:
            raise ErsaError(f"{where}: nested block in the {blocks[-1]} block: {text}")
    if blocks:
        raise ErsaError(f"{path}: the {blocks[-1]} block is not closed")
    if processes != 1:
        raise ErsaError(f"{path}: {processes} process statistics blocks, not one")
    return found


def vary_line(text: str, where: str, number: int) -> Vary:
    match = VARY_LINE.fullmatch(text.rstrip())
    if not match:
        raise ErsaError(f"{where}: unparsed vary line: {text}")
    name, dist, std, percent = match.groups()
    if dist.lower() not in DISTRIBUTIONS:
        raise ErsaError(f"{where}: unknown distribution '{dist}' of {name} (known: {', '.join(DISTRIBUTIONS)})")
    if percent and percent.lower() == "yes" and dist.lower() != "gauss":
        raise ErsaError(f"{where}: percent=yes on the {dist} statistic of {name}")
    return Vary(name, dist.lower(), std, bool(percent) and percent.lower() == "yes", number)


IDENTIFIER     = re.compile(r"(?<![\w.])[a-z_]\w*", re.I)
INLINE_COMMENT = re.compile(r"(^|\s)[;$].*$")


@functools.lru_cache(maxsize=8)
def referenced_names(text: str) -> frozenset[str]:
    """Lower-case identifiers of the non-comment text of a SPICE file."""
    names = set()
    for line in text.splitlines():
        if line.lstrip().startswith("*"):
            continue
        names.update(name.lower() for name in IDENTIFIER.findall(INLINE_COMMENT.sub("", line)))
    return frozenset(names)


def global_section(process: str) -> str:
    """The section that the global draws of a corner of PROCESS are rendered around.

    It is GLOBAL_SECTION whatever PROCESS is, but PROCESS must still name a
    section of the kit, so that a garbled corner fails here.
    """
    read_section(process)
    return GLOBAL_SECTION


def global_statistics(process: str, models: list[str]) -> list[Statistic]:
    """The process statistics that the subcircuits of MODELS depend on, in file order.

    A parameter counts when the non-comment text of a subcircuit names it,
    directly or through the `.param` functions of models_global.spice.
    Nominal values come from the section of `global_section`, not from
    PROCESS's own parameter files.
    """
    check_rule(models)
    root = combined_root()
    section = read_section(global_section(process))
    globals_ = read_global(root / GLOBAL_FILE)
    expressions = {name.lower(): parameter.expression for name, parameter in globals_.items()}

    # Names the subcircuits reach
    reached = set()
    waiting = list(referenced_names(fet_subcircuits(models)))
    while waiting:
        name = waiting.pop()
        if name in reached:
            continue
        reached.add(name)
        if name in expressions:
            waiting += [found.lower() for found in IDENTIFIER.findall(expressions[name])]

    # Nominal values and where they are held
    held: dict[str, tuple[float, str, int]] = {}
    for include in section.includes:
        if PARAMETER_FILE.search(include):
            path = root / include
            values = read_parameters(path, section)
            lines = parameter_lines(path)
            for name, value in values.items():
                held.setdefault(name.lower(), (value, path.name, lines[name]))

    statistics = []
    for vary in read_vary(root / GLOBAL_FILE):
        key = vary.name.lower()
        if key not in reached:
            continue
        where = f"{root / GLOBAL_FILE}:{vary.line}"
        if key not in held:
            parameter = next((item for name, item in globals_.items() if name.lower() == key), None)
            if parameter is None:
                raise ErsaError(f"{where}: {vary.name} is held by no parameter file of section {section.name} "
                                f"nor by {Path(GLOBAL_FILE).name}")
            if not parameter.plain:
                raise ErsaError(f"{where}: {vary.name} is {{{parameter.expression}}} in {Path(GLOBAL_FILE).name}, "
                                f"not a number that a draw can replace")
            held[key] = (float(parameter.expression), Path(GLOBAL_FILE).name, parameter.line)
        nominal, source, line = held[key]
        std = evaluate(vary.std, Caseless(section.params))
        statistics.append(Statistic(vary.name, vary.dist, std, vary.percent, nominal, source, line, vary.line))
    return statistics


def parameter_lines(path: Path) -> dict[str, int]:
    lines = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = re.match(r"\s*\.param\s+(\w+)\s*=", line, re.I)
        if match:
            lines[match.group(1)] = number
    return lines


# ---------------------------------------------------------------------------
# Rendered blocks
# ---------------------------------------------------------------------------

def render_global(process: str, models: list[str], folder: Path, values: dict[str, float]) -> Path:
    """The block that global draws move around, with VALUES (drawn or +1 sigma) in place of its own.

    The block is that of `global_section`, whatever PROCESS is.  Each name
    must be a global statistic of MODELS; its value is written as a number
    into the rendered parameter file or models_global copy.  With no VALUES
    the block is the centre of the draws, which at tt is tt's nominal block.
    """
    known = {statistic.name for statistic in global_statistics(process, models)}
    unknown = sorted(set(values) - known)
    if unknown:
        raise ErsaError(f"{', '.join(unknown)}: not a global statistic of {', '.join(sorted(models))} "
                        f"in section {GLOBAL_SECTION}")
    bad = sorted(name for name, value in values.items() if not math.isfinite(value))
    if bad:
        raise ErsaError(f"value of {', '.join(bad)} is not a finite number")
    section = global_section(process)
    return render(section, models, folder, {name: float(value) for name, value in values.items()})


# ---------------------------------------------------------------------------
# Mismatch sigma
# ---------------------------------------------------------------------------

class Caseless(Mapping):
    """Names looked up without case, as SPICE does.

    A value given as text is an expression, evaluated on first use with
    the same names and FUNCTIONS.
    """

    def __init__(self, values: Mapping[str, float | str], functions=None):
        self.entries = {name.lower(): value for name, value in values.items()}
        self.functions = functions
        self.visiting: set[str] = set()

    def __contains__(self, name) -> bool:
        return name.lower() in self.entries

    def __getitem__(self, name: str) -> float:
        key = name.lower()
        value = self.entries[key]
        if isinstance(value, str):
            if key in self.visiting:
                raise ErsaError(f"parameter {name} is defined in terms of itself")
            self.visiting.add(key)
            try:
                value = evaluate(value, self, self.functions)
            finally:
                self.visiting.discard(key)
            self.entries[key] = value
        return value

    def __iter__(self) -> Iterator[str]:
        return iter(self.entries)

    def __len__(self) -> int:
        return len(self.entries)


ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|[^\s{}=]+)")
DELVTO     = re.compile(r"\bdelvto\s*=\s*\{([^{}]*)\}", re.I)


def logical_lines(text: str) -> list[str]:
    """Lines with continuations joined, comment lines and inline comments dropped."""
    lines: list[str] = []
    for line in text.splitlines():
        stripped = INLINE_COMMENT.sub("", line).strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def delvto_definitions(model: str, fets: Path | None = None) -> tuple[dict[str, str], str]:
    """Parameters of MODEL's subcircuit, with its header defaults, and its delvto expression."""
    where = f"subcircuit {model}"
    definitions: dict[str, str] = {}
    expressions = []
    for line in logical_lines(fet_subcircuits([model], fets)):
        keyword, _, rest = line.partition(" ")
        keyword = keyword.lower()
        if keyword == ".subckt":
            definitions.update(assignments(rest))
        elif keyword == ".param":
            if ASSIGNMENT.sub("", rest).strip():
                raise ErsaError(f"{where}: unparsed .param line: {line}")
            definitions.update(assignments(rest))
        elif keyword.startswith("m"):
            expressions += DELVTO.findall(line)
            if not DELVTO.search(line):
                raise ErsaError(f"{where}: device line without delvto={{...}}: {line[:80]}")
    if len(expressions) != 1:
        raise ErsaError(f"{where}: {len(expressions)} delvto expressions, not one")
    return definitions, expressions[0]


def assignments(text: str) -> dict[str, str]:
    """NAME = VALUE pairs of a line, braces taken off."""
    return {name: value.strip("{}") for name, value in ASSIGNMENT.findall(text)}


def corner_names(process: str) -> dict[str, float | str]:
    """Section params under the tt_mm switches, parameter-file values and models_global values."""
    root = combined_root()
    section = read_section(process)
    names: dict[str, float | str] = {name.lower(): value for name, value in section.params.items()}
    names.update(MISMATCH_SWITCHES)
    for include in section.includes:
        if PARAMETER_FILE.search(include):
            names.update({name.lower(): value for name, value in read_parameters(root / include, section).items()})
    names.update({name.lower(): parameter.expression for name, parameter in read_global(root / GLOBAL_FILE).items()})
    return names


def delvto_sigma(device: Device, corner: Mapping[str, float | str],
                 definitions: dict[str, str], expression: str) -> float:
    """delvto at AGAUSS one sigma up less delvto at AGAUSS zero, in volts."""
    instance = {"l": device.length, "w": device.width, "nf": float(device.fingers), "mult": float(device.mult)}
    values = []
    for step in (0.0, 1.0):
        functions = {"sqrt": math.sqrt, "agauss": agauss_at(step)}
        names = Caseless({**corner, **definitions, **instance}, functions)
        values.append(evaluate(expression, names, functions))
    sigma = values[1] - values[0]
    if not math.isfinite(sigma) or sigma <= 0:
        raise ErsaError(f"X{device.name} ({device.model}): delvto has no mismatch term "
                        f"(one sigma of AGAUSS moves it by {sigma:g} V)")
    return sigma


def agauss_at(step: float):
    """AGAUSS(mu, sigma, n) held at STEP standard deviations: mu + STEP * sigma / n."""
    def agauss(mu: float, sigma: float, n: float) -> float:
        return mu + step * sigma / n
    return agauss


def mismatch_sigma(device: Device, process: str, fets: Path | None = None) -> float:
    """One sigma of DEVICE's threshold mismatch in volts, from its subcircuit's delvto.

    The device's l, w, mult and nf are taken in um as the kit's subcircuits
    see them under scale=1u.  mult is the X line's mult=, the subcircuit
    parameter under the square root.  The m= copies that ngspice places in
    parallel share one draw, so they leave the sigma as it is, even where m=
    and mult= differ.
    """
    check_rule([device.model])
    definitions, expression = delvto_definitions(device.model, fets)
    return delvto_sigma(device, corner_names(process), definitions, expression)


def mismatch_sigmas(cell: Cell, process: str) -> dict[str, float]:
    """Mismatch sigma of every device of CELL, by device name."""
    models = dict.fromkeys(device.model for device in cell.devices)
    check_rule(models, cell.name)
    corner = corner_names(process)
    subcircuits = {model: delvto_definitions(model) for model in models}
    return {device.name: delvto_sigma(device, corner, *subcircuits[device.model]) for device in cell.devices}


# ---------------------------------------------------------------------------
# Seeds and draws
# ---------------------------------------------------------------------------

def name_word(text: str) -> int:
    """A stable 128-bit number for a name (Python's hash() is salted per process)."""
    return int.from_bytes(hashlib.sha256(text.encode()).digest()[:16], "little")


def generator(seed: int, cell: str, sample: int, stream: str = "mismatch",
              instance: str = "") -> numpy.random.Generator:
    """The PCG64 generator of one sample of one cell.

    Global draws take STREAM "global", so that they never repeat the
    mismatch draws of the same sample.  A distinct INSTANCE of the cell,
    such as a stage of a chain, gets its own draws; copies of one cell in
    a deck share the empty instance.
    """
    for label, number in (("seed", seed), ("sample", sample)):
        if isinstance(number, bool) or not isinstance(number, int) or number < 0:
            raise ErsaError(f"{label} {number!r} is not a whole number of 0 or more")
    if not cell:
        raise ErsaError("a generator needs a cell name")
    if stream not in STREAMS:
        raise ErsaError(f"unknown draw stream '{stream}' (known: {', '.join(STREAMS)})")
    entropy = [seed, name_word(cell), sample, name_word(stream)]
    if instance:
        entropy.append(name_word(instance))
    return numpy.random.Generator(numpy.random.PCG64(numpy.random.SeedSequence(entropy)))


def standard_draws(names: list[str], rng: numpy.random.Generator) -> dict[str, float]:
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ErsaError(f"{', '.join(repeated)} named more than once in one draw")
    return {name: float(z) for name, z in zip(names, rng.standard_normal(len(names)))}


def draw_global(statistics: list[Statistic], rng: numpy.random.Generator) -> dict[str, float]:
    """One standard normal z for each global statistic, in the given order."""
    return standard_draws([statistic.name for statistic in statistics], rng)


def draw_mismatch(device_names: list[str], rng: numpy.random.Generator) -> dict[str, float]:
    """One standard normal z for each device of a cell, in the given order.

    Every copy of the cell in one deck takes the same dictionary.
    """
    return standard_draws(list(device_names), rng)


# ---------------------------------------------------------------------------
# Alter block
# ---------------------------------------------------------------------------

COPY_NAME   = re.compile(r"x\w*", re.I)
DEVICE_NAME = re.compile(r"\w+(\.\w+)*")


def device_path(copy: str, device: Device) -> str:
    """The ngspice path of DEVICE's delvto in COPY, e.g. @m.x2.xm1.msky130_fd_pr__nfet_01v8[delvto]."""
    return f"@m.{copy.lower()}.x{device.name.lower()}.m{device.model.lower()}[delvto]"


def shift_name(copy: str, device: str) -> str:
    """The name under which the control block prints a device's delvto difference.

    ngspice reads a dot in a vector name as a separator, so the dots of a
    flattened instance path are written `_0` and underscores `_1`, which
    keeps `a.XN` and `a_XN` apart.
    """
    return f"dvto_{copy}_{device.replace('_', '_1').replace('.', '_0')}".lower()


def alter_control(copies: dict[str, dict[str, float]], cell: Cell) -> tuple[str, list[str]]:
    """A `.control` block adding each shift (V) to a device's current delvto.

    COPIES maps the deck's instance name of a cell copy to {device name:
    shift}.  The current delvto already holds the global draw of the
    rendered block, so it is read and the shift added rather than set.
    The block prints each difference that it made, so that a wrong device
    path gives a missing value and the deck fails.  It returns the text
    and the printed names.
    """
    return cells_alter_control([(cell, copies)])


def cells_alter_control(groups: list[tuple[Cell, dict[str, dict[str, float]]]]) -> tuple[str, list[str]]:
    """One `.control` block of `alter_control` for copies of several cells in one deck.

    GROUPS pairs each cell with its copies, whose names must differ
    across the cells.
    """
    if not any(shifts for _, copies in groups for shifts in copies.values()):
        names = ", ".join(cell.name for cell, _ in groups)
        raise ErsaError(f"{names or 'no cell'}: no device to alter")
    lines = [".control"]
    names: list[str] = []
    seen: dict[str, str] = {}
    for cell, copies in groups:
        devices = {device.name: device for device in cell.devices}
        for copy, shifts in copies.items():
            if not COPY_NAME.fullmatch(copy):
                raise ErsaError(f"{cell.name}: copy name '{copy}' is not a subcircuit instance name (x...)")
            if seen.setdefault(copy, cell.name) != cell.name:
                raise ErsaError(f"{cell.name}: copy name '{copy}' is taken by a copy of {seen[copy]}")
            for name, shift in shifts.items():
                if name not in devices:
                    raise ErsaError(f"{cell.name}: no device {name} to alter in copy {copy} "
                                    f"(devices: {', '.join(devices)})")
                if not DEVICE_NAME.fullmatch(name):
                    raise ErsaError(f"{cell.name}: device name '{name}' cannot name an ngspice vector")
                if not math.isfinite(shift):
                    raise ErsaError(f"{cell.name}: shift of {name} in copy {copy} is not a finite number")
                printed = shift_name(copy, name)
                if printed in names:
                    raise ErsaError(f"{cell.name}: two devices print under the name {printed}")
                path = device_path(copy, devices[name])
                index = len(names)
                sign = "-" if shift < 0 else "+"
                lines += [
                    f"let ersa_before_{index} = {path}",
                    f"alter {path} = ersa_before_{index} {sign} {abs(float(shift))!r}",
                    f"let ersa_after_{index} = {path}",
                    f"let {printed} = ersa_after_{index} - ersa_before_{index}",
                    f"print {printed}",
                ]
                names.append(printed)

    # One transient, then stop before batch mode runs the deck again
    lines += ["run", "quit", ".endc"]
    return "\n".join(lines) + "\n", names


def check_shifts(values: dict[str, float], copies: dict[str, dict[str, float]],
                 tolerance: float = SHIFT_TOLERANCE) -> None:
    """Fail unless each printed delvto difference equals its asked shift within TOLERANCE volts."""
    for copy, shifts in copies.items():
        for name, shift in shifts.items():
            printed = shift_name(copy, name)
            if printed not in values:
                raise ErsaError(f"copy {copy}, device {name}: no delvto difference printed ({printed}); "
                                f"the device path is wrong or the alter did not run")
            if not abs(values[printed] - shift) <= tolerance:
                raise ErsaError(f"copy {copy}, device {name}: delvto moved by {values[printed]:.6g} V where "
                                f"{shift:.6g} V was asked (tolerance {tolerance:g} V)")


def insert_control(deck: str, control: str) -> str:
    """DECK with the CONTROL block placed before its final .end line."""
    lines = deck.rstrip("\n").split("\n")
    if not lines or lines[-1].strip().lower() != ".end":
        raise ErsaError("deck does not end with a .end line")
    if any(line.strip().lower().startswith(".control") for line in lines):
        raise ErsaError("deck already holds a .control block")
    return "\n".join(lines[:-1] + [control.rstrip("\n"), lines[-1]]) + "\n"
