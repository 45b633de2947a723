# ---------------------------------------------------------------------------
# kit_errors.py : histograms of signoff's kit and ngspice comparisons
# ---------------------------------------------------------------------------
"""Histograms of the errors that signoff measures (specification M10).

`signoff run` writes models/reference.CORNER.csv, each entry of the
library's delay and transition tables beside the kit's table of the same
arc, and report.json, whose arcs items give a table's value and ngspice's
at each point that signoff simulated.  This command reads both and
prints the errors as histograms.  It judges nothing, since signoff's own
checks give the verdict.  A missing file, section or column, an unparsed
row or item, a reference value of 0 or a file of no rows fails.

ngspice_ps of an arcs item holds the least and the greatest value over
the side states that the arc's `when` allows.  The table is set against
the greatest, the slowest side state, which is the one that a Liberty
delay must give.
"""

from __future__ import annotations

import csv
import math
import statistics
from pathlib import Path

from . import histograms
from .data import ErsaError
from .histograms import Histogram
from .outputs import read_document, show_report

COLUMNS     = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
DELAYS      = ("cell_rise", "cell_fall")
TRANSITIONS = ("rise_transition", "fall_transition")
SIGNOFF     = Path("build/signoff/ersa")


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def number(text: str, where: str, name: str) -> float:
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ErsaError(f"{where}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ErsaError(f"{where}: {name} {text!r} is not a finite number")
    return value


def json_number(value, where: str, name: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ErsaError(f"{where}: {name} {value!r} is not a number")
    return number(value, where, name)


def relative(value: float, reference: float, where: str, name: str) -> float:
    """(VALUE - REFERENCE) / |REFERENCE| in percent; NAME names the reference in an error."""
    if reference == 0:
        raise ErsaError(f"{where}: {name} is 0, so the error has no share of it")
    return 100 * (value - reference) / abs(reference)


def read_reference(path: Path) -> list[Histogram]:
    """Own against kit in percent from signoff's reference CSV: delays, then transitions."""
    path = Path(path)
    if not path.is_file():
        raise ErsaError(f"kit comparison {path} not found")
    found = {DELAYS: Histogram("delay, own table against the kit's", "%"),
             TRANSITIONS: Histogram("transition, own table against the kit's", "%")}
    rows = 0
    with open(path, newline="", encoding="utf-8") as handle:
        reader = csv.DictReader(handle, strict=True)
        try:
            fields = reader.fieldnames or []
            missing = [column for column in COLUMNS if column not in fields]
            if missing:
                raise ErsaError(f"{path}:1: no column {', '.join(missing)}")
            for row in reader:
                rows += add_row(found, row, f"{path}:{reader.line_num}", len(fields))
        except (csv.Error, UnicodeDecodeError) as error:
            # line_num counts the lines before the record that failed
            raise ErsaError(f"{path}:{reader.line_num + 1}: unparsed row, {error}") from None
    if not rows:
        raise ErsaError(f"{path}: no row")
    for kinds, histogram in found.items():
        if not histogram.values:
            raise ErsaError(f"{path}: no row of {' or '.join(kinds)}")
    return list(found.values())


def add_row(found: dict[tuple, Histogram], row: dict, where: str, fields: int) -> int:
    """Add one row of the reference CSV to the histogram of its table; returns 1."""
    if None in row or None in row.values():
        raise ErsaError(f"{where}: unparsed row, {fields} fields expected")
    kinds = [kinds for kinds in found if row["table"] in kinds]
    if not kinds:
        raise ErsaError(f"{where}: table {row['table']!r} is neither a delay nor a transition")
    own = number(row["own_ps"], where, "own_ps")
    kit = number(row["kit_ps"], where, "kit_ps")
    found[kinds[0]].add(relative(own, kit, where, "kit_ps"),
                        f"{row['cell']} {row['arc']} {row['timing_type']} {row['table']} [{row['index']}]")
    return 1


def read_arcs(path: Path) -> tuple[Histogram, dict, dict]:
    """Table against ngspice in percent from the arcs items of signoff's report.json.

    Returns the histogram, the counts of the items that carry no table
    value, by the kind in their name, and the report's figures.
    """
    path = Path(path)
    document = read_document(path, "signoff report", ("checks",))
    arcs = document["checks"].get("arcs") if isinstance(document["checks"], dict) else None
    if not isinstance(arcs, dict) or not isinstance(arcs.get("items"), list):
        raise ErsaError(f"{path}: no arcs check with a list of items")
    histogram = Histogram("table against ngspice", "%")
    others: dict[str, int] = {}
    for index, item in enumerate(arcs["items"]):
        if not isinstance(item, dict) or not isinstance(item.get("name"), str):
            raise ErsaError(f"{path}: arcs item {index} is not an object with a name")
        where = f"{path}: arcs item {index} ({item['name']})"
        carried = [key for key in ("table_ps", "ngspice_ps") if key in item]
        if not carried:
            parts = item["name"].split("/")
            kind = parts[2] if len(parts) > 2 else item["name"]
            others[kind] = others.get(kind, 0) + 1
            continue
        if len(carried) < 2:
            raise ErsaError(f"{where}: {carried[0]} without its counterpart")
        table = json_number(item["table_ps"], where, "table_ps")
        simulated = item["ngspice_ps"] if isinstance(item["ngspice_ps"], list) else [item["ngspice_ps"]]
        if not simulated:
            raise ErsaError(f"{where}: ngspice_ps holds no value")
        slowest = max(json_number(value, where, "ngspice_ps") for value in simulated)
        histogram.add(relative(table, slowest, where, "ngspice_ps"), item["name"])
    return histogram, others, document.get("figures") or {}


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def kit_errors_command(corner: str, reference: str | None, signoff_report: str | None, command: str,
                       report: str | None = None) -> int:
    from .flow import commit

    # inputs
    reference_path = Path(reference) if reference else SIGNOFF / "models" / f"reference.{corner}.csv"
    signoff_path = Path(signoff_report) if signoff_report else SIGNOFF / "report.json"
    kit = read_reference(reference_path)
    simulated, others, figures = read_arcs(signoff_path)
    folder = histograms.folder_of(report)
    stem = Path(report).stem if report else f"kit_errors_{corner}"

    # report
    magnitudes = [abs(value) for histogram in kit for value in histogram.values]
    medians = [f"  signoff's figure {name} = {value:.4g}" for name, value in sorted(figures.items())
               if name.startswith(f"kit_median_error_{corner}") and isinstance(value, (int, float))]
    lines = ["ERSA errors that signoff measured, as histograms", "",
             f"Command   {command}", f"Commit    {commit()}", f"Corner    {corner}",
             f"Kit       {reference_path}", f"Signoff   {signoff_path}", "",
             "The figures are shown here and judged by signoff's own reference and arcs checks.",
             "",
             "1. Own tables against the kit's", "",
             "Every entry of every delay and transition table that signoff set beside the kit's table of",
             "the same arc, (own - kit) / kit in percent.", "",
             *histograms.section(kit, folder, f"{stem}_kit"), "",
             f"  median of the magnitudes, delays and transitions together: "
             f"{statistics.median(magnitudes):.4g} %",
             *(medians or ["  signoff's report holds no kit median figure of this corner"]),
             "",
             "2. Tables against ngspice", "",
             "Each delay and slew that signoff's arcs check simulated, on a grid point and between points,",
             "(table - ngspice) / ngspice in percent, against the slowest side state that ngspice ran.", ""]
    if not simulated.values:
        raise ErsaError(f"{signoff_path}: no arcs item carries table_ps and ngspice_ps, so the errors "
                        f"against ngspice cannot be drawn")
    lines += histograms.section([simulated], folder, f"{stem}_ngspice")
    if others:
        lines.append("  arcs items without a table value: "
                     + ", ".join(f"{kind} {count}" for kind, count in sorted(others.items())))
    show_report("\n".join(lines) + "\n", report)
    return 0
