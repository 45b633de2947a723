# ---------------------------------------------------------------------------
# test_recognition.py : tests of components and switch-level functions
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from ersa.data import ErsaError
from ersa.netlist import read_cell
from ersa.recognition import LOOP_LIMIT, evaluate, function_truth, functions, parts, same_function

from netlists import NFET, PFET, TG_MUX_BUFFERED, TG_MUX_BARE, PASS_XOR, TRISTATE_INVERTER, BUFFERED_PASS_XOR


CASES = Path(__file__).parent / "cases"


def inline(tmp_path, text, name, outputs=None):
    path = tmp_path / f"{name}.spice"
    path.write_text(text)
    return read_cell(str(path), name, outputs)


def single(cell):
    (function,) = functions(cell)
    return function


# ---------------------------------------------------------------------------
# Kit cells
# ---------------------------------------------------------------------------

def test_kit_nand3(kit_spice):
    cell = read_cell(kit_spice, "sky130_fd_sc_hd__nand3_1")
    function = single(cell)

    assert function.output == "Y"
    assert function.three_state is None
    assert same_function(function.function, "!(A&B&C)", cell.inputs)
    assert function.truth == {key: ("0" if key == "111" else "1")
                              for key in ("000", "001", "010", "011", "100", "101", "110", "111")}


@pytest.mark.parametrize("name, expected", [
    ("sky130_fd_sc_hd__inv_1",   "!A"),
    ("sky130_fd_sc_hd__buf_4",   "A"),
    ("sky130_fd_sc_hd__a22oi_1", "!((A1&A2) | (B1&B2))"),
    ("sky130_fd_sc_hd__xor2_1",  "A^B"),
    ("sky130_fd_sc_hd__mux2_1",  "(A0&!S) | (A1&S)"),
])
def test_kit_functions(kit_spice, name, expected):
    cell = read_cell(kit_spice, name)
    function = single(cell)
    assert same_function(function.function, expected, cell.inputs)
    assert function.three_state is None


def test_kit_ebufn(kit_spice):
    cell = read_cell(kit_spice, "sky130_fd_sc_hd__ebufn_1")
    function = single(cell)

    assert same_function(function.function, "A", cell.inputs)
    assert same_function(function.three_state, "TE_B", cell.inputs)
    assert function.truth == {"00": "0", "01": "Z", "10": "1", "11": "Z"}


def test_function_string_style(kit_spice):
    cell = read_cell(kit_spice, "sky130_fd_sc_hd__nand3_1")
    assert single(cell).function == "(!A) | (!B) | (!C)"


def test_own_nand3():
    cell = read_cell(str(CASES / "ersa_nand3_1.spice"), "ersa_nand3_1")
    assert same_function(single(cell).function, "!(A&B&C)", cell.inputs)


# ---------------------------------------------------------------------------
# Own pass networks and three-state output
# ---------------------------------------------------------------------------

def test_transmission_gate_mux(tmp_path):
    cell = inline(tmp_path, TG_MUX_BUFFERED, "tg_mux2")
    assert same_function(single(cell).function, "(A0&!S) | (A1&S)", cell.inputs)


def test_bare_transmission_gate_mux(tmp_path):
    cell = inline(tmp_path, TG_MUX_BARE, "tg_mux2_bare", outputs=["Y"])
    assert same_function(single(cell).function, "(A0&!S) | (A1&S)", cell.inputs)


def test_pass_gate_xor(tmp_path):
    cell = inline(tmp_path, PASS_XOR, "pass_xor2")
    function = single(cell)
    assert same_function(function.function, "A^B", cell.inputs)
    assert not same_function(function.function, "!(A^B)", cell.inputs)

    # The inverter on B drives a gate of its own component
    (own,) = [part for part in parts(cell) if any("X" in component.nets for component in part.components)]
    assert (len(own.components), own.loop) == (1, ["BN"])


def test_buffered_pass_gate_xor(tmp_path):
    cell = inline(tmp_path, BUFFERED_PASS_XOR, "pass_xor2_buffered")
    assert (cell.inputs, cell.outputs) == (["A", "B"], ["X"])
    assert same_function(single(cell).function, "A^B", cell.inputs)


def test_tristate_inverter(tmp_path):
    cell = inline(tmp_path, TRISTATE_INVERTER, "tri_inv")
    function = single(cell)

    assert same_function(function.function, "!A", cell.inputs)
    assert same_function(function.three_state, "!EN", cell.inputs)
    assert function.truth == {"00": "Z", "01": "1", "10": "Z", "11": "0"}


def test_evaluate_levels(tmp_path):
    cell = inline(tmp_path, TRISTATE_INVERTER, "tri_inv")
    levels = evaluate(cell, {"A": 1, "EN": 1})
    assert (levels["Y"].value, levels["ENB"].value, levels["down"].value) == ("0", "0", "0")
    assert (levels["up"].value, levels["up"].degraded) == ("0", True)
    with pytest.raises(ErsaError, match="input EN needs a level"):
        evaluate(cell, {"A": 1})


# ---------------------------------------------------------------------------
# Refused structures
# ---------------------------------------------------------------------------

def test_cross_coupled_latch(tmp_path):
    cell = inline(tmp_path, f"""
.subckt sr_latch S_B R_B VGND VNB VPB VPWR Q
XQP1 Q S_B VPWR VPB {PFET}
XQP2 Q QB VPWR VPB {PFET}
XQN1 Q S_B n1 VNB {NFET}
XQN2 n1 QB VGND VNB {NFET}
XBP1 QB R_B VPWR VPB {PFET}
XBP2 QB Q VPWR VPB {PFET}
XBN1 QB R_B n2 VNB {NFET}
XBN2 n2 Q VGND VNB {NFET}
.ends
""", "sr_latch")
    with pytest.raises(ErsaError, match="sequential cells are not supported yet"):
        functions(cell)


def test_storage_inside_one_component(tmp_path):
    cell = inline(tmp_path, f"""
.subckt keeper A VGND VNB VPB VPWR Y
XQP Q QB VPWR VPB {PFET}
XQN Q QB VGND VNB {NFET}
XBP QB Q VPWR VPB {PFET}
XBN QB Q VGND VNB {NFET}
XJ Q VGND QB VNB {NFET}
XR Q A VGND VNB {NFET}
XYP Y QB VPWR VPB {PFET}
XYN Y QB VGND VNB {NFET}
.ends
""", "keeper")
    with pytest.raises(ErsaError, match=r"sequential cells are not supported yet \(Q, QB can hold "
                                        r"either level at inputs A=0\)"):
        functions(cell)


def test_component_with_no_stable_level(tmp_path):
    cell = inline(tmp_path, f"""
.subckt ring A VGND VNB VPB VPWR Y Z
XRP Y Y VPWR VPB {PFET}
XRN Y Y VGND VNB {NFET}
XZP Z A VPWR VPB {PFET}
XZN Z A VGND VNB {NFET}
.ends
""", "ring")
    with pytest.raises(ErsaError, match="Y settle to no stable level"):
        functions(cell)


def feedback_cell(count):
    """`count` inverters on A whose outputs are joined by nfets gated by each other."""

    lines = [".subckt joined A VGND VNB VPB VPWR Y"]
    nets = ["Y"] + [f"n{index}" for index in range(1, count)]
    for index, net in enumerate(nets):
        lines.append(f"XP{index} {net} A VPWR VPB {PFET}")
        lines.append(f"XN{index} {net} A VGND VNB {NFET}")
        lines.append(f"XJ{index} {net} {nets[(index + 2) % count]} {nets[(index + 1) % count]} VNB {NFET}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def test_feedback_limit(tmp_path):
    cell = inline(tmp_path, feedback_cell(LOOP_LIMIT), "joined")
    assert same_function(single(cell).function, "!A", cell.inputs)

    cell = inline(tmp_path, feedback_cell(LOOP_LIMIT + 1), "joined")
    with pytest.raises(ErsaError, match=f"a gate loop through {LOOP_LIMIT + 1} nets .* is more than "
                                        f"the {LOOP_LIMIT} that are solved"):
        functions(cell)


def test_degraded_output(tmp_path):
    cell = inline(tmp_path, f"""
.subckt pass_n A EN VGND VNB VPB VPWR Y
XEN ENB EN VGND VNB {NFET}
XEP ENB EN VPWR VPB {PFET}
XT A EN Y VNB {NFET}
.ends
""", "pass_n", outputs=["Y"])
    with pytest.raises(ErsaError, match=r"output Y is degraded at inputs A=1 EN=1 \(a 1 through nfets only"):
        functions(cell)


def test_degraded_internal_net_is_restored(tmp_path):
    cell = inline(tmp_path, f"""
.subckt pass_n_restored A B EN VGND VNB VPB VPWR Y
XEN ENB EN VGND VNB {NFET}
XEP ENB EN VPWR VPB {PFET}
XTA A EN mid VNB {NFET}
XTB B ENB mid VNB {NFET}
XIP Y mid VPWR VPB {PFET}
XIN Y mid VGND VNB {NFET}
.ends
""", "pass_n_restored")
    assert cell.inputs == ["A", "B", "EN"]

    levels = evaluate(cell, {"A": 1, "B": 0, "EN": 1})
    assert (levels["mid"].value, levels["mid"].degraded) == ("1", True)
    levels = evaluate(cell, {"A": 0, "B": 1, "EN": 1})
    assert (levels["mid"].value, levels["mid"].degraded) == ("0", False)

    function = single(cell)
    assert same_function(function.function, "!((A&EN) | (B&!EN))", cell.inputs)


def test_conflict(tmp_path):
    cell = inline(tmp_path, f"""
.subckt fight A B VGND VNB VPB VPWR Y
XN Y A VGND VNB {NFET}
XP Y B VPWR VPB {PFET}
.ends
""", "fight")
    with pytest.raises(ErsaError, match="Y reaches both rails at inputs A=1 B=0"):
        functions(cell)


def test_output_never_driven(tmp_path):
    cell = inline(tmp_path, f"""
.subckt never A B VGND VNB VPB VPWR Y
XT A VPWR Y VPB {PFET}
XI nb B VGND VNB {NFET}
XJ nb B VPWR VPB {PFET}
.ends
""", "never", outputs=["Y"])
    with pytest.raises(ErsaError, match="output Y is never driven"):
        functions(cell)


def test_channel_between_terminals(tmp_path):
    cell = inline(tmp_path, f"""
.subckt short A B VGND VNB VPB VPWR Y
XNA Y A n1 VNB {NFET}
XNB n1 B VGND VNB {NFET}
XPA Y A VPWR VPB {PFET}
XPB Y B VPWR VPB {PFET}
XS A VGND B VNB {NFET}
.ends
""", "short")
    with pytest.raises(ErsaError, match=r"line 7: short: XS joins A and B"):
        functions(cell)


# ---------------------------------------------------------------------------
# Liberty function comparison
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("first, second, inputs, same", [
    ("!(A&B&C)",        "(!A) | (!B) | (!C)",  ["A", "B", "C"], True),
    ("!(A&B&C)",        "!A & !B & !C",        ["A", "B", "C"], False),
    ("A B",             "A&B",                 ["A", "B"],      True),
    ("A*B + C",         "(A&B) | C",           ["A", "B", "C"], True),
    ("A'",              "!A",                  ["A"],           True),
    ("(A+B)'",          "!A&!B",               ["A", "B"],      True),
    ("A|B&C",           "A|(B&C)",             ["A", "B", "C"], True),
    ("A^B&C",           "(A^B)&C",             ["A", "B", "C"], True),
    ("A^B&C",           "A^(B&C)",             ["A", "B", "C"], False),
    ("A^B",             "(A&!B) | (!A&B)",     ["A", "B"],      True),
    ("A^B",             "A|B",                 ["A", "B"],      False),
    ("A !B",            "A&!B",                ["A", "B"],      True),
    ("1",               "A|!A",                ["A"],           True),
    ("0",               "A&!A",                ["A"],           True),
    ("A1&A2",           "A2&A1",               ["A1", "A2"],    True),
])
def test_same_function(first, second, inputs, same):
    assert same_function(first, second, inputs) is same
    assert same_function(second, first, inputs) is same


@pytest.mark.parametrize("text, pattern", [
    ("A&&B",  "cannot read '&'"),
    ("A&",    "ends too early"),
    ("(A&B",  "ends too early"),
    ("A&B)",  r"cannot read '\)'"),
    ("A&D",   "D is not one of the inputs"),
    ("A#B",   "cannot read '#B'"),
    ("",      "is empty"),
])
def test_garbled_functions(text, pattern):
    with pytest.raises(ErsaError, match=pattern):
        function_truth(text, ["A", "B"])
