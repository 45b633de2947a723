# ---------------------------------------------------------------------------
# compare.py : two written Liberty files at common grid points
# ---------------------------------------------------------------------------
"""How far the tables of one run moved against another's.

Both files are ERSA's own.  Every timing group of every cell is matched by
pin, related pin, timing type and sense, and each table is compared at the
grid points that both grids hold.  Refinement may insert other points in
the two runs, so points on one grid only are counted, not compared.  A
change is judged against a bound of the form of every bound here, the
larger of a share of the earlier value and a floor.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

from . import tables, views
from .data import ErsaError


@dataclass
class Change:
    """The largest change of one comparison, and where it was."""
    share:    float = -1.0
    change:   float = 0.0            # ns
    before:   float = 0.0
    after:    float = 0.0
    where:    str   = ""
    largest:  float = 0.0            # largest absolute change, ns
    compared: int   = 0
    one_side: int   = 0              # points on one grid only
    missing:  list[str] = field(default_factory=list)

    def add(self, where: str, before: float, after: float, percent: float, floor_ns: float) -> None:
        if not (math.isfinite(before) and math.isfinite(after)):
            raise ErsaError(f"{where}: value {before} or {after} is not finite")
        change = abs(after - before)
        share = change / tables.bound_ns(before, percent, floor_ns)
        self.compared += 1
        self.largest = max(self.largest, change)
        if share > self.share:
            self.share, self.change, self.before, self.after, self.where = share, change, before, after, where


def timing_key(timing: dict) -> tuple:
    return (timing.get("related_pin"), timing.get("timing_type", "combinational"), timing.get("timing_sense"))


def groups_of(library: dict) -> dict[tuple, dict]:
    found = {}
    for cell_name, cell in library["cells"].items():
        for pin_name, pin in cell["pins"].items():
            for timing in pin.get("timing", []):
                key = (cell_name, pin_name) + timing_key(timing)
                if key in found:
                    raise ErsaError(f"{cell_name} pin {pin_name}: timing group {timing_key(timing)} given twice")
                found[key] = timing["tables"]
    return found


def grid_values(table: dict) -> dict[tuple, float]:
    """The value of a read table at each of its grid points, by (slew, load)."""
    return {(slew, load): row[j] for slew, row in zip(table["index_1"], table["values"])
            for j, load in enumerate(table["index_2"])}


def compare_tables(where: str, before: dict, after: dict, result: Change, percent: float, floor_ns: float) -> None:
    points_before, points_after = grid_values(before), grid_values(after)
    common = sorted(set(points_before) & set(points_after))
    if not common:
        raise ErsaError(f"{where}: the two grids share no point")
    result.one_side += len(set(points_before) ^ set(points_after))
    for point in common:
        result.add(f"{where} at {point[0]:g} ns, {point[1]:g} pF", points_before[point], points_after[point],
                   percent, floor_ns)


def compare_libraries(before_path: str, after_path: str, percent: float, floor_ns: float) -> Change:
    """The largest change of AFTER against BEFORE over every table both hold."""
    before = groups_of(views.read_liberty_tables(before_path))
    after = groups_of(views.read_liberty_tables(after_path))
    result = Change()
    for key in sorted(set(before) | set(after), key=str):
        name = f"{key[0]} {key[2]}->{key[1]} {key[4]}"
        if key not in before or key not in after:
            result.missing.append(f"{name} is only in {after_path if key in after else before_path}")
            continue
        for kind in sorted(set(before[key]) | set(after[key])):
            if kind not in before[key] or kind not in after[key]:
                result.missing.append(f"{name} {kind} is only in one file")
                continue
            compare_tables(f"{name} {kind}", before[key][kind], after[key][kind], result, percent, floor_ns)
    if result.compared == 0:
        raise ErsaError(f"{before_path} and {after_path} share no table")
    return result


def compare_text(result: Change, percent: float, floor_ns: float) -> list[str]:
    lines = [f"  entries compared          {result.compared}",
             f"  points on one grid only   {result.one_side}",
             f"  largest change            {result.largest * 1000:.3f} ps",
             f"  largest share of bound    {result.share:.2f}, {result.change * 1000:.3f} ps at {result.where} "
             f"({result.before * 1000:.3f} ps before, {result.after * 1000:.3f} ps after)",
             f"  bound                     the larger of {percent:g} % and {floor_ns * 1000:g} ps"]
    lines += [f"  missing: {entry}" for entry in result.missing]
    return lines


def compare_command(before: str, after: str, percent: float, floor_ns: float) -> int:
    result = compare_libraries(before, after, percent, floor_ns)
    print(f"Liberty {after} against {before}")
    print("\n".join(compare_text(result, percent, floor_ns)))
    return 0 if result.share < 1.0 and not result.missing else 1
