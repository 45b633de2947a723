# ---------------------------------------------------------------------------
# test_pending.py : tests of the open-items list rules
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from ersa.data import ErsaError
from ersa.pending import check, read, show


REPOSITORY = Path(__file__).parent.parent
CASES      = Path(__file__).parent / "cases" / "pending"


def read_and_check(path: Path):
    rows = read(path)
    check(rows, where=str(path))
    return rows


def test_committed_list_passes():
    rows = read_and_check(REPOSITORY / "signoff" / "pending")
    assert rows
    assert show(rows).splitlines()[0] == f"signoff/pending: {len(rows)} row(s)"


@pytest.mark.parametrize("case, message", [
    ("no_reason",       r"no_reason:2: row 'todo:M4' has no reason"),
    ("repeated_key",    r"repeated_key:3: key todo:M4 repeats line 2"),
    ("spec_gate",       r"spec_gate:2: accuracy gate A3 may not stand on the pending list"),
    ("arcs_check",      r"arcs_check:2: signoff's arcs check is an accuracy gate"),
    ("reference_check", r"reference_check:2: signoff's reference check is an accuracy gate"),
    ("todo_unknown",    r"todo_unknown:2: todo:Z9 names no numbered item"),
    ("tool_row_empty",  r"tool_row_empty:2: a 'tool:' row must say what was seen"),
])
def test_case_fails(case, message):
    with pytest.raises(ErsaError, match=message):
        read_and_check(CASES / case)


@pytest.mark.parametrize("case, key", [
    ("todo_not_built",  "todo:A3"),
    ("signoff_item",    "ersa:liberty:ersa_nand3_1/tt_025C_1v80/present"),
    ("spec_built_item", "spec:M4"),
])
def test_case_passes(case, key):
    rows = read_and_check(CASES / case)
    assert [(row.key, row.line) for row in rows] == [(key, 2)]
    assert rows[0].reason


def test_missing_file_fails(tmp_path):
    with pytest.raises(ErsaError, match="pending list not found"):
        read(tmp_path / "pending")
