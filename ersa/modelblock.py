# ---------------------------------------------------------------------------
# modelblock.py : rendered sky130 model block for one corner
# ---------------------------------------------------------------------------
"""Model block of architecture section 7.

The block is built from the corner section of
``libs.tech/combined/sky130.lib.spice``: its ``.param`` lines, rendered
copies of the parameter files it includes (each value written as a number),
``continuous/models_global.spice`` as shipped, and only the FET subcircuits
that the cell uses, cut verbatim from ``continuous/models_fet.spice``.

The kit's special FETs are not in models_fet.  The section reaches them
through ``corners/<corner>.spice``, which includes a discrete model file
and a mismatch file of each from ``libs.ref/sky130_fd_pr``.  A block of a
cell that holds them includes those two files as shipped, by absolute path.
The model file reads MC_MM_SWITCH, one of the section's ``.param`` lines,
and the slopes of the mismatch file, nothing else, so the rest of the
corner file (all.spice and the corner's legacy, nonfet and rf files) is
left out.

The model cards read the poly CD, active CD and junction parameters when
``models_fet`` is parsed, so a later ``.param`` cannot move them.  Variation
therefore enters through the rendered parameter values passed in
``overrides``, never through ``alterparam``.  An override of one of the
plain-number ``.param`` values of ``models_global.spice`` (the ``_mc``
terms of oxide and threshold) replaces that file by a rendered copy.
"""

from __future__ import annotations

import ast
import hashlib
import operator
import os
import re
from collections.abc import Callable, Mapping
from dataclasses import dataclass, field
from pathlib import Path

from .data import ErsaError

CONTINUOUS_MODELS = (
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_hvt",
    "sky130_fd_pr__pfet_01v8_lvt",
)
SPECIAL_MODELS = (
    "sky130_fd_pr__special_nfet_01v8",
    "sky130_fd_pr__special_pfet_01v8_hvt",
)
SUPPORTED_MODELS = CONTINUOUS_MODELS + SPECIAL_MODELS

PARAMETER_FILE = re.compile(r"continuous/parameters_(fet|res|cap)_\w+\.spice$")
CORNER_FILE    = re.compile(r"corners/\w+\.spice")


# ---------------------------------------------------------------------------
# Kit files
# ---------------------------------------------------------------------------

def combined_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ErsaError("PDK_ROOT is not set; it must hold sky130A")
    path = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not (path / "sky130.lib.spice").is_file():
        raise ErsaError(f"no sky130.lib.spice under {path}")
    return path


@dataclass
class Section:
    name:     str
    params:   dict[str, float] = field(default_factory=dict)
    includes: list[str] = field(default_factory=list)


def read_section(process: str, library: Path | None = None) -> Section:
    """The `.lib PROCESS` section of sky130.lib.spice: params and includes."""
    library = library or combined_root() / "sky130.lib.spice"
    lines = library.read_text().splitlines()
    section = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if section is None:
            if keyword == ".lib" and len(words) == 2 and words[1] == process:
                section = Section(process)
            continue
        if keyword == ".endl":
            return section
        if keyword == ".param":
            match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\S+)", line.strip(), re.I)
            if not match:
                raise ErsaError(f"{library}:{number}: unparsed .param line: {line}")
            try:
                section.params[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ErsaError(f"{library}:{number}: .param value is not a number: {line}") from None
        elif keyword == ".include":
            section.includes.append(words[1].strip("\"'"))
        elif not line.startswith("*"):
            raise ErsaError(f"{library}:{number}: unexpected line in section {process}: {line}")
    if section is None:
        raise ErsaError(f"{library}: no section '.lib {process}'")
    raise ErsaError(f"{library}: section {process} has no .endl")


# ---------------------------------------------------------------------------
# Parameter files
# ---------------------------------------------------------------------------

OPERATORS = {
    ast.Add:  operator.add,
    ast.Sub:  operator.sub,
    ast.Mult: operator.mul,
    ast.Div:  operator.truediv,
    ast.USub: operator.neg,
    ast.UAdd: operator.pos,
}


def evaluate(expression: str, names: Mapping[str, float],
             functions: Mapping[str, Callable[..., float]] | None = None) -> float:
    """Arithmetic over numbers and known names, nothing else.

    FUNCTIONS names the calls allowed, by lower-case name; any other call
    is refused.
    """
    functions = functions or {}

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise ErsaError(f"unknown name '{node.id}' in '{expression}'")
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
            return call(node)
        raise ErsaError(f"unsupported expression '{expression}'")

    def call(node):
        name = node.func.id
        if name.lower() not in functions:
            raise ErsaError(f"unsupported expression '{expression}': unknown function {name}")
        arguments = [walk(argument) for argument in node.args]
        try:
            return float(functions[name.lower()](*arguments))
        except (TypeError, ValueError, ZeroDivisionError) as error:
            raise ErsaError(f"{name}({', '.join(f'{value:g}' for value in arguments)}) in '{expression}': "
                            f"{error}") from None

    try:
        tree = ast.parse(expression.strip(), mode="eval")
    except SyntaxError as error:
        raise ErsaError(f"unparsed expression '{expression}'") from error
    try:
        return walk(tree)
    except ZeroDivisionError:
        raise ErsaError(f"division by zero in '{expression}'") from None


PARAM_LINE = re.compile(r"\.param\s+(\w+)\s*=\s*\{([^}]*)\}\s*(.*)$", re.I)
GATED_TAIL = re.compile(r"\+\s*process_mc_factor\s*\*\s*MC_PR_SWITCH\s*\*\s*(\w+\((?:[^()]|\([^()]*\))*\))$")


def read_parameters(path: Path, section: Section) -> dict[str, float]:
    """Nominal values of a parameter file, in file order.

    Each line is `.param NAME = {NOMINAL+corner_factor*SHIFT} [+ MC term]`.
    The Monte Carlo term is multiplied by MC_PR_SWITCH, which every corner
    section but `mc` sets to 0, so it is dropped; any other tail is refused.
    """
    values: dict[str, float] = {}
    names = dict(section.params)
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        match = PARAM_LINE.fullmatch(text)
        if not match:
            raise ErsaError(f"{path}:{number}: unparsed parameter line: {text}")
        name, expression, tail = match.groups()
        if tail:
            if not GATED_TAIL.fullmatch(tail) or section.params.get("MC_PR_SWITCH", 1) != 0:
                raise ErsaError(f"{path}:{number}: statistical term kept live: {text}")
        value = evaluate(expression, names)
        values[name] = value
        names[name] = value
    return values


# ---------------------------------------------------------------------------
# Global parameters
# ---------------------------------------------------------------------------

GLOBAL_FILE  = "continuous/models_global.spice"
GLOBAL_VALUE = re.compile(r"\+\s*(\w+)\s*=\s*(\{[^{}]*\}|[^\s;{}]+)\s*(;.*)?$")


@dataclass
class GlobalParameter:
    name:       str
    expression: str            # without braces
    line:       int
    plain:      bool           # a number, not a function of other names


def read_global(path: Path | None = None) -> dict[str, GlobalParameter]:
    """The `.param` values of models_global.spice, in file order.

    Each value sits on a `+ NAME = VALUE [; comment]` line under a `.param`
    line.  Comment lines are skipped, and the `.option` lines of the scale
    are the only other lines allowed.
    """
    path = path or combined_root() / GLOBAL_FILE
    found: dict[str, GlobalParameter] = {}
    seen: set[str] = set()
    in_param = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        keyword = text.split()[0].lower()
        if keyword == ".param" and text.lower() == ".param":
            in_param = True
        elif keyword in (".option", ".options"):
            in_param = False
        elif in_param and (match := GLOBAL_VALUE.fullmatch(text)):
            name, value = match.group(1), match.group(2)
            if name.lower() in seen:
                raise ErsaError(f"{path}:{number}: {name} is defined a second time")
            seen.add(name.lower())
            braced = value.startswith("{")
            plain = not braced and is_number(value)
            if not braced and not plain:
                raise ErsaError(f"{path}:{number}: value of {name} is neither a number nor {{expression}}: {text}")
            found[name] = GlobalParameter(name, value.strip("{}"), number, plain)
        else:
            raise ErsaError(f"{path}:{number}: unparsed line in the global parameters: {text}")
    return found


def is_number(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True


def rendered_global(overrides: dict[str, float], path: Path | None = None) -> str:
    """Text of models_global.spice with each overridden plain `.param` written as a number."""
    path = path or combined_root() / GLOBAL_FILE
    parameters = read_global(path)
    lines = path.read_text().splitlines(keepends=True)
    for name, value in overrides.items():
        parameter = parameters[name]
        if not parameter.plain:
            raise ErsaError(f"{path}:{parameter.line}: {name} is {{{parameter.expression}}}, not a plain number, "
                            f"so it cannot be overridden")
        comment = GLOBAL_VALUE.fullmatch(lines[parameter.line - 1].strip()).group(3)
        ending = "\n" if lines[parameter.line - 1].endswith("\n") else ""
        lines[parameter.line - 1] = f"+ {name} = {value!r}" + (f" {comment}" if comment else "") + ending
    return "".join(lines)


# ---------------------------------------------------------------------------
# FET subcircuits
# ---------------------------------------------------------------------------

CUTS: dict[tuple[tuple[str, ...], str], str] = {}     # (models, digest of models_fet) -> subcircuits


def fet_subcircuits(models: list[str], path: Path | None = None) -> str:
    """The subcircuits of the given models, cut verbatim from models_fet.

    A cut is kept by the digest of the file's content, since a Monte Carlo
    run renders a block a sample from the same 2 MB file.
    """
    path = Path(path or combined_root() / "continuous" / "models_fet.spice")
    unknown = sorted(set(models) - set(SUPPORTED_MODELS))
    if unknown:
        raise ErsaError(f"the rendered model block does not define {', '.join(unknown)}")
    special = sorted(set(models) & set(SPECIAL_MODELS))
    if special:
        raise ErsaError(f"{path} does not hold {', '.join(special)}; its model is a discrete file that "
                        f"corners/<corner>.spice includes")
    text = path.read_text()
    key = (tuple(sorted(set(models))), hashlib.sha256(text.encode()).hexdigest())
    if key not in CUTS:
        CUTS[key] = cut_subcircuits(text, set(models), path)
    return CUTS[key]


def cut_subcircuits(text: str, wanted: set[str], path: Path) -> str:
    found: dict[str, list[str]] = {}
    current = None
    for line in text.splitlines(keepends=True):
        if current is None:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1] in wanted:
                current = words[1]
                found[current] = [line]
            continue
        found[current].append(line)
        if line.lower().startswith(".ends"):
            current = None
    missing = sorted(wanted - set(found))
    if missing:
        raise ErsaError(f"{path}: no subcircuit for {', '.join(missing)}")
    return "".join("".join(found[name]) for name in sorted(found))


# ---------------------------------------------------------------------------
# Discrete files of the special FETs
# ---------------------------------------------------------------------------

def discrete_files(section: Section, models: list[str], root: Path | None = None) -> list[Path]:
    """The model and mismatch file of each special model among MODELS, in the corner file's order.

    They are read from the one ``corners/<corner>.spice`` that SECTION
    includes: for a model M, exactly one ``M__<corner>.pm3.spice`` that
    defines subcircuit M and exactly one ``M__mismatch.corner.spice``.  Any
    other include of M there is refused, since the block would leave it out.
    """
    wanted = sorted(set(models) & set(SPECIAL_MODELS))
    if not wanted:
        return []
    root = root or combined_root()
    corners = [include for include in section.includes if CORNER_FILE.fullmatch(include)]
    if len(corners) != 1:
        raise ErsaError(f"section {section.name} includes {len(corners)} corners/<corner>.spice files, not one, "
                        f"so the block has no discrete model file of {', '.join(wanted)}")
    corner = root / corners[0]
    if not corner.is_file():
        raise ErsaError(f"{corner}: corner file of section {section.name} not found")

    found: dict[tuple[str, str], list[tuple[int, Path]]] = {}
    for number, line in enumerate(corner.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].lower() != ".include":
            continue
        if len(words) != 2:
            raise ErsaError(f"{corner}:{number}: unparsed .include line: {line}")
        name = words[1].strip("\"'")
        model = next((model for model in wanted if Path(name).name.startswith(f"{model}__")), None)
        if model is None:
            continue
        tail = Path(name).name[len(model) + 2:]
        if tail == "mismatch.corner.spice":
            kind = "mismatch"
        elif re.fullmatch(r"\w+\.pm3\.spice", tail):
            kind = "model"
        else:
            raise ErsaError(f"{corner}:{number}: {Path(name).name} is neither the model nor the mismatch file "
                            f"of {model}, and the block would leave it out")
        path = Path(os.path.normpath(corner.parent / name))
        if not path.is_file():
            raise ErsaError(f"{corner}:{number}: {path} not found")
        found.setdefault((model, kind), []).append((number, path))

    files = []
    for model in wanted:
        for kind in ("model", "mismatch"):
            entries = found.get((model, kind), [])
            if len(entries) != 1:
                raise ErsaError(f"{corner}: {len(entries)} {kind} files of {model}, not one")
            files.append(entries[0])
        path = found[(model, "model")][0][1]
        if not re.search(rf"^\.subckt\s+{model}\s", path.read_text(), re.I | re.M):
            raise ErsaError(f"{path}: no subcircuit {model}")
    return [path for _, path in sorted(files)]


# ---------------------------------------------------------------------------
# Block
# ---------------------------------------------------------------------------

def render(process: str, models: list[str], folder: Path,
           overrides: dict[str, float] | None = None) -> Path:
    """Write the model block for PROCESS into FOLDER and return its path.

    `overrides` replaces rendered values by name (a drawn global sample or a
    +1 sigma edit): a parameter file's value, or a plain-number `.param` of
    models_global.spice, which is then included as a rendered copy.  A name
    that no file holds fails.  The files are named by the hash of their
    text, so a block is written once and reused.
    """
    root = combined_root()
    section = read_section(process)
    overrides = dict(overrides or {})

    lines = [f"* ERSA model block, section {process} of sky130.lib.spice"]
    for name, value in section.params.items():
        lines.append(f".param {name}={value:g}")

    for include in section.includes:
        if not PARAMETER_FILE.search(include):
            continue
        values = read_parameters(root / include, section)
        for name in list(overrides):
            if name in values:
                values[name] = overrides.pop(name)
        text = "".join(f".param {name} = {value!r}\n" for name, value in values.items())
        lines.append(f".include {store(folder, Path(include).name, text)}")

    # Global parameters
    if GLOBAL_FILE not in section.includes:
        raise ErsaError(f"section {process} does not include {GLOBAL_FILE}")
    shipped = root / GLOBAL_FILE
    parameters = read_global(shipped)
    held = {name: overrides.pop(name) for name in list(overrides) if name in parameters}
    if overrides:
        raise ErsaError(f"no parameter file of section {process} holds {', '.join(sorted(overrides))}, "
                        f"nor does {shipped.name}")
    if held:
        lines.append(f".include {store(folder, shipped.name, rendered_global(held, shipped))}")
    else:
        lines.append(f".include {shipped}")

    continuous = [model for model in models if model not in SPECIAL_MODELS]
    lines.append(f".include {store(folder, 'fets.spice', fet_subcircuits(continuous))}")
    lines += [f".include {path}" for path in discrete_files(section, models, root)]
    return store(folder, f"block_{process}.spice", "\n".join(lines) + "\n")


def store(folder: Path, name: str, text: str) -> Path:
    digest = hashlib.sha256(text.encode()).hexdigest()[:16]
    stem, suffix = os.path.splitext(name)
    path = (folder / f"{stem}_{digest}{suffix}").resolve()
    if not path.exists():
        folder.mkdir(parents=True, exist_ok=True)
        temporary = path.with_suffix(path.suffix + f".{os.getpid()}")
        temporary.write_text(text)
        temporary.replace(path)
    return path
