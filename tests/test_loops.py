# ---------------------------------------------------------------------------
# test_loops.py : tests of gate loops between components
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from ersa import conditions, discovery
from ersa.data import ErsaError
from ersa.netlist import read_cell
from ersa.recognition import LOOP_LIMIT, function_truth, functions, parts, same_function

from netlists import NFET, PFET


LOOPS = Path(__file__).parent / "cases" / "loops"

FULL_ADDER = "sky130_fd_sc_hd__fah_1"
SEQUENTIAL = "sequential cells are not supported yet"


def case(name):
    return read_cell(str(LOOPS / f"{name}.spice"), name)


def held(nets, vector):
    return re.escape(f"{SEQUENTIAL} ({nets} can hold either level at inputs {vector})")


# ---------------------------------------------------------------------------
# Kit full adder
# ---------------------------------------------------------------------------

def test_full_adder_loop_spans_two_components(kit_spice):
    cell = read_cell(kit_spice, FULL_ADDER)
    (loop,) = [part for part in parts(cell) if part.loop]
    assert len(loop.components) == 2
    assert {"a_1008_47#", "a_1262_49#"} <= set(loop.loop)


def test_full_adder_functions_equal_kit(kit_spice):
    liberty = conditions.kit_liberty("tt_025C_1v80")
    kit = discovery.liberty_cell(liberty, FULL_ADDER)
    cell = read_cell(kit_spice, FULL_ADDER)

    found = {function.output: function for function in functions(cell)}
    assert sorted(found) == ["COUT", "SUM"]
    for output, function in found.items():
        assert function.three_state is None
        assert function.truth == function_truth(kit.pins[output].function, cell.inputs)
    assert same_function(found["SUM"].function, "A^B^CI", cell.inputs)
    assert same_function(found["COUT"].function, "(A&B) | (A&CI) | (B&CI)", cell.inputs)


def test_full_adder_discovery_equals_kit():
    result = discovery.discover_cell(FULL_ADDER, conditions.kit_liberty("tt_025C_1v80"),
                                     discovery.kit_netlist())
    assert result.differences() == []
    assert result.equal


# ---------------------------------------------------------------------------
# Cells that hold state
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, nets, vector", [
    ("sky130_fd_sc_hd__dlxtp_1", "a_560_47#, a_713_21#",                          "D=0 GATE=0"),
    ("sky130_fd_sc_hd__dfxtp_1", "a_1059_315#, a_466_413#, a_634_159#, a_891_413#", "CLK=0 D=0"),
])
def test_kit_latch_and_flip_flop_refused(kit_spice, name, nets, vector):
    cell = read_cell(kit_spice, name)
    with pytest.raises(ErsaError, match=held(nets, vector)):
        functions(cell)


@pytest.mark.parametrize("name, nets, vector", [
    ("ersa_dlatch_1",     "net_m, net_mn", "D=0 GATE=0"),
    ("ersa_srlatch_1",    "Q, Q_N",        "S_B=1 R_B=1"),
    ("ersa_halfkeeper_1", "Y, net_n",      "A=0 S=0"),
])
def test_own_latches_refused(name, nets, vector):
    cell = case(name)
    (loop,) = [part for part in parts(cell) if part.loop]
    assert len(loop.components) == 2
    with pytest.raises(ErsaError, match=held(nets, vector)):
        functions(cell)


# ---------------------------------------------------------------------------
# Loops with one level or none
# ---------------------------------------------------------------------------

def test_ring_with_no_stable_level():
    cell = case("ersa_ring3_1")
    with pytest.raises(ErsaError, match=r"ersa_ring3_1: net_a, net_b, net_c settle to no stable level "
                                        r"at inputs EN=1"):
        functions(cell)


def test_loop_that_settles_is_combinational():
    cell = case("ersa_loopmux_1")
    order = parts(cell)
    assert [part.loop for part in order] == [[], ["net_w", "net_x"], []]
    assert [[component.nets for component in part.components] for part in order] == [
        [["net_sn"]],
        [["net_w", "net_w1", "net_w2"], ["net_x", "net_x1", "net_x2"]],
        [["Y", "net_y"]],
    ]

    (function,) = functions(cell)
    assert function.three_state is None
    assert same_function(function.function, "(A&!S) | (B&S)", cell.inputs)


# ---------------------------------------------------------------------------
# Loop-net limit
# ---------------------------------------------------------------------------

def ring_cell(count):
    """A ring of `count` inverting stages, stage 0 held by A = 0 and stage 1 by A = 1."""

    nets = [f"n{index}" for index in range(count)]
    lines = [".subckt ring A VGND VNB VPB VPWR Y",
             f"XAN AB A VGND VNB {NFET}",
             f"XAP AB A VPWR VPB {PFET}"]
    for index, net in enumerate(nets):
        before = nets[index - 1]
        enable = {0: "A", 1: "AB"}.get(index)
        if enable is None:
            lines.append(f"XN{index} {net} {before} VGND VNB {NFET}")
            lines.append(f"XP{index} {net} {before} VPWR VPB {PFET}")
            continue
        lines.append(f"XN{index} {net} {enable} s{index} VNB {NFET}")
        lines.append(f"XS{index} s{index} {before} VGND VNB {NFET}")
        lines.append(f"XP{index} {net} {enable} VPWR VPB {PFET}")
        lines.append(f"XQ{index} {net} {before} VPWR VPB {PFET}")
    lines.append(f"XYN Y {nets[-1]} VGND VNB {NFET}")
    lines.append(f"XYP Y {nets[-1]} VPWR VPB {PFET}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def test_loop_limit_across_components(tmp_path):
    path = tmp_path / "ring.spice"

    # Each stage inverts, so the parity of the count sets the output
    path.write_text(ring_cell(LOOP_LIMIT))
    cell = read_cell(str(path), "ring")
    (loop,) = [part for part in parts(cell) if part.loop]
    assert (len(loop.components), len(loop.loop)) == (LOOP_LIMIT, LOOP_LIMIT)
    (function,) = functions(cell)
    assert same_function(function.function, "!A" if LOOP_LIMIT % 2 == 0 else "A", cell.inputs)

    path.write_text(ring_cell(LOOP_LIMIT + 1))
    cell = read_cell(str(path), "ring")
    with pytest.raises(ErsaError, match=f"ring: a gate loop through {LOOP_LIMIT + 1} nets "
                                        f"\\(n0, n1, .*\\) is more than the {LOOP_LIMIT} that are solved"):
        parts(cell)
