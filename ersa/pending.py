# ---------------------------------------------------------------------------
# pending.py : rules of the open-items list
# ---------------------------------------------------------------------------
"""Reads signoff/pending and enforces section 8 of the specification.

A row is a key and a reason.  `todo:<No.>` names a numbered item that is
not built yet.  Any other row is a built item that misses, keyed by
signoff's NAME:CHECK[:ITEM] or by `spec:<No.>`.  A built accuracy gate
never stands on the list: a row other than `todo:` that names A2 to A5 or
signoff's arcs or reference check is refused.
"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .data import ErsaError

ITEM          = re.compile(r"^[MAFCKPS][0-9]+$")
REVIEW_CASE   = re.compile(r"^review[0-9]+-[0-9]+$")
SIGNOFF_KEY   = re.compile(r"^[\w*.-]+:[\w-]+(:\S+)?$")
GATE_ITEMS    = {"A2", "A3", "A4", "A5"}
GATE_CHECKS   = {"arcs", "reference"}


@dataclass
class Row:
    key:    str
    reason: str
    line:   int


def read(path: Path) -> list[Row]:
    path = Path(path)
    if not path.is_file():
        raise ErsaError(f"{path}: pending list not found")
    rows, seen = [], {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2:
            raise ErsaError(f"{path}:{number}: row {parts[0]!r} has no reason")
        key, reason = parts
        if key in seen:
            raise ErsaError(f"{path}:{number}: key {key} repeats line {seen[key]}")
        seen[key] = number
        rows.append(Row(key, reason.strip(), number))
    return rows


def check(rows: list[Row], where: str = "signoff/pending") -> None:
    """Refuse a malformed key and any built accuracy gate on the list."""
    for row in rows:
        place = f"{where}:{row.line}"
        if row.key.startswith("todo:"):
            item = row.key[len("todo:"):]
            if not (ITEM.match(item) or REVIEW_CASE.match(item)):
                raise ErsaError(f"{place}: {row.key} names no numbered item of the specification")
            continue
        if row.key.startswith("spec:"):
            item = row.key[len("spec:"):]
            if not ITEM.match(item):
                raise ErsaError(f"{place}: {row.key} names no numbered item of the specification")
            if item in GATE_ITEMS:
                raise ErsaError(f"{place}: accuracy gate {item} may not stand on the pending list")
            continue
        if not SIGNOFF_KEY.match(row.key):
            raise ErsaError(f"{place}: key {row.key!r} is neither todo:, spec: nor NAME:CHECK[:ITEM]")
        check_name = row.key.split(":")[1]
        if check_name in GATE_CHECKS:
            raise ErsaError(f"{place}: signoff's {check_name} check is an accuracy gate and may not be pending")
        if row.reason.startswith("tool:") and len(row.reason) <= len("tool:") + 1:
            raise ErsaError(f"{place}: a 'tool:' row must say what was seen")


def show(rows: list[Row]) -> str:
    width = max((len(row.key) for row in rows), default=0)
    lines = [f"signoff/pending: {len(rows)} row(s)"]
    lines += [f"  {row.key:<{width}}  {row.reason}" for row in rows]
    return "\n".join(lines)
