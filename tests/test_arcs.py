# ---------------------------------------------------------------------------
# test_arcs.py : tests of arc discovery and timing groups
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from ersa.arcs import arc_report, liberty_when, side_states, timing_groups
from ersa.data import Cell, ErsaError, Function
from ersa.netlist import read_cell
from ersa.recognition import functions

from netlists import NFET, PFET, TRISTATE_INVERTER


CASES = Path(__file__).parent / "cases"


# Static CMOS mux: an AOI22 on (A0, SB) and (A1, S) followed by an inverter
CMOS_MUX = f"""
.subckt cmos_mux2 A0 A1 S VGND VNB VPB VPWR Y
XSN SB S VGND VNB {NFET}
XSP SB S VPWR VPB {PFET}
XN1 M A0 n1 VNB {NFET}
XN2 n1 SB VGND VNB {NFET}
XN3 M A1 n2 VNB {NFET}
XN4 n2 S VGND VNB {NFET}
XP1 p1 A0 VPWR VPB {PFET}
XP2 p1 SB VPWR VPB {PFET}
XP3 M A1 p1 VPB {PFET}
XP4 M S p1 VPB {PFET}
XON Y M VGND VNB {NFET}
XOP Y M VPWR VPB {PFET}
.ends
"""


def inline(tmp_path, text, name):
    path = tmp_path / f"{name}.spice"
    path.write_text(text)
    return read_cell(str(path), name)


def made_up_cell(inputs):
    return Cell(name="made_up", path="made_up.spice", ports=inputs + ["Y"], inputs=inputs,
                outputs=["Y"], power="VPWR", ground="VGND")


def summary(groups):
    return [(group.related_pin, group.pin, group.timing_type, group.timing_sense, group.when,
             [state.when for state in group.states]) for group in groups]


# ---------------------------------------------------------------------------
# When strings
# ---------------------------------------------------------------------------

def test_liberty_when():
    order = ["A1", "A2", "B1", "B2"]
    assert liberty_when({"B2": 1, "A2": 0, "B1": 1}, order) == "!A2&B1&B2"
    assert liberty_when({"B1": 0}, order) == "!B1"
    assert liberty_when({}, order) == ""


# ---------------------------------------------------------------------------
# Unate arcs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("path, name", [
    (None,                              "sky130_fd_sc_hd__nand3_1"),
    (str(CASES / "ersa_nand3_1.spice"), "ersa_nand3_1"),
])
def test_nand3(kit_spice, path, name):
    cell = read_cell(path or kit_spice, name)
    groups = timing_groups(cell, functions(cell))

    assert summary(groups) == [
        ("A", "Y", "combinational", "negative_unate", None, ["B&C"]),
        ("B", "Y", "combinational", "negative_unate", None, ["A&C"]),
        ("C", "Y", "combinational", "negative_unate", None, ["A&B"]),
    ]
    assert groups[0].states[0].values == {"B": 1, "C": 1}
    assert groups[0].states[0].sense == "negative_unate"


def test_inverter_has_empty_when(kit_spice):
    cell = read_cell(kit_spice, "sky130_fd_sc_hd__inv_1")
    groups = timing_groups(cell, functions(cell), conditional=True)

    assert summary(groups) == [("A", "Y", "combinational", "negative_unate", None, [""])]


# ---------------------------------------------------------------------------
# Binate arcs
# ---------------------------------------------------------------------------

def test_mux_split(tmp_path):
    cell = inline(tmp_path, CMOS_MUX, "cmos_mux2")
    assert cell.inputs == ["A0", "A1", "S"]
    groups = timing_groups(cell, functions(cell))

    assert summary(groups) == [
        ("A0", "Y", "combinational", "positive_unate", None, ["!A1&!S", "A1&!S"]),
        ("A1", "Y", "combinational", "positive_unate", None, ["!A0&S", "A0&S"]),
        ("S",  "Y", "combinational", "positive_unate", None, ["!A0&A1"]),
        ("S",  "Y", "combinational", "negative_unate", None, ["A0&!A1"]),
    ]


def test_mux_non_unate(tmp_path):
    cell = inline(tmp_path, CMOS_MUX, "cmos_mux2")
    groups = timing_groups(cell, functions(cell), binate="non_unate")

    (select,) = [group for group in groups if group.related_pin == "S"]
    assert select.timing_sense == "non_unate"
    assert [(state.when, state.sense) for state in select.states] == [
        ("!A0&A1", "positive_unate"),
        ("A0&!A1", "negative_unate"),
    ]


def test_mux_conditional(tmp_path):
    cell = inline(tmp_path, CMOS_MUX, "cmos_mux2")
    groups = timing_groups(cell, functions(cell), conditional=True)

    conditional = [group for group in groups if group.when is not None]
    assert [(group.related_pin, group.timing_sense, group.when) for group in conditional] == [
        ("A0", "positive_unate", "!A1&!S"),
        ("A0", "positive_unate", "A1&!S"),
        ("A1", "positive_unate", "!A0&S"),
        ("A1", "positive_unate", "A0&S"),
        ("S",  "positive_unate", "!A0&A1"),
        ("S",  "negative_unate", "A0&!A1"),
    ]
    assert len(groups) == 4 + 6


def test_kit_xor(kit_spice):
    cell = read_cell(kit_spice, "sky130_fd_sc_hd__xor2_1")
    groups = timing_groups(cell, functions(cell))

    assert summary(groups) == [
        ("A", "X", "combinational", "positive_unate", None, ["!B"]),
        ("A", "X", "combinational", "negative_unate", None, ["B"]),
        ("B", "X", "combinational", "positive_unate", None, ["!A"]),
        ("B", "X", "combinational", "negative_unate", None, ["A"]),
    ]


def test_unknown_binate_option(tmp_path):
    cell = inline(tmp_path, CMOS_MUX, "cmos_mux2")
    with pytest.raises(ErsaError, match="binate must be one of split, non_unate"):
        timing_groups(cell, functions(cell), binate="both")


# ---------------------------------------------------------------------------
# Three-state arcs (ERSA design review, R4)
# ---------------------------------------------------------------------------

def test_tristate_inverter(tmp_path):
    cell = inline(tmp_path, TRISTATE_INVERTER, "tri_inv")
    groups = timing_groups(cell, functions(cell))

    assert summary(groups) == [
        ("A",  "Y", "combinational",       "negative_unate", None, ["EN"]),
        ("EN", "Y", "three_state_enable",  "positive_unate", None, ["!A", "A"]),
        ("EN", "Y", "three_state_disable", "negative_unate", None, ["!A", "A"]),
    ]


def test_kit_ebufn(kit_spice):
    cell = read_cell(kit_spice, "sky130_fd_sc_hd__ebufn_1")
    groups = timing_groups(cell, functions(cell))

    assert summary(groups) == [
        ("A",    "Z", "combinational",       "positive_unate", None, ["!TE_B"]),
        ("TE_B", "Z", "three_state_enable",  "negative_unate", None, ["!A", "A"]),
        ("TE_B", "Z", "three_state_disable", "positive_unate", None, ["!A", "A"]),
    ]


def test_enable_sense_in_both_orders():
    cell = made_up_cell(["A", "E"])

    # Output floats at E=1 in the first table and at E=0 in the second
    high_floats = Function("Y", "A", "E", {"00": "0", "01": "Z", "10": "1", "11": "Z"})
    low_floats  = Function("Y", "A", "!E", {"00": "Z", "01": "0", "10": "Z", "11": "1"})

    first = side_states(cell, high_floats, "E")
    second = side_states(cell, low_floats, "E")
    assert {state.sense for state in first["three_state_enable"]} == {"negative_unate"}
    assert {state.sense for state in first["three_state_disable"]} == {"positive_unate"}
    assert {state.sense for state in second["three_state_enable"]} == {"positive_unate"}
    assert {state.sense for state in second["three_state_disable"]} == {"negative_unate"}
    assert first["combinational"] == second["combinational"] == []


# ---------------------------------------------------------------------------
# Garbled inputs and report
# ---------------------------------------------------------------------------

def test_truth_table_with_a_hole():
    function = Function("Y", "A&B", None, {"00": "0", "01": "0", "10": "0"})
    with pytest.raises(ErsaError, match="has no entry 11"):
        timing_groups(made_up_cell(["A", "B"]), [function])


def test_truth_table_with_a_conflict():
    function = Function("Y", "A&B", None, {"00": "0", "01": "X", "10": "0", "11": "1"})
    with pytest.raises(ErsaError, match="Y is X with B"):
        side_states(made_up_cell(["A", "B"]), function, "A")


def test_unknown_related_pin():
    function = Function("Y", "A&B", None, {"00": "0", "01": "0", "10": "0", "11": "1"})
    with pytest.raises(ErsaError, match="C is not an input"):
        side_states(made_up_cell(["A", "B"]), function, "C")


def test_arc_report(tmp_path):
    cell = inline(tmp_path, CMOS_MUX, "cmos_mux2")
    groups = timing_groups(cell, functions(cell), conditional=True)
    report = arc_report(cell, groups)
    lines = report.splitlines()

    assert lines[0] == "Arcs of cmos_mux2, 10 timing groups, 12 side states"
    assert lines[2].split() == ["pin", "related_pin", "timing_type", "group_sense", "group_when",
                                "state_sense", "state_when"]
    rows = [line.split() for line in lines[3:]]
    assert len(rows) == 12
    assert ["Y", "S", "combinational", "negative_unate", "-", "negative_unate", "A0&!A1"] in rows
    assert ["Y", "S", "combinational", "negative_unate", "A0&!A1", "negative_unate", "A0&!A1"] in rows
    assert ["Y", "A0", "combinational", "positive_unate", "-", "positive_unate", "A1&!S"] in rows
