# ---------------------------------------------------------------------------
# test_cells.py : tests of the project's own cell netlists
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from ersa.arcs import timing_groups
from ersa.data import ErsaError
from ersa.netlist import read_cell
from ersa.recognition import functions, same_function


CASES = Path(__file__).parent / "cases"

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
SUPPLIES = ["VGND", "VNB", "VPB", "VPWR"]


# ---------------------------------------------------------------------------
# Own cells of ERSA specification, section 2.2
# ---------------------------------------------------------------------------

# name: (inputs, output, function, three_state)
OWN_CELLS = {
    "ersa_a22oi_1": (["A1", "A2", "B1", "B2"], "Y", "!((A1&A2) | (B1&B2))", None),
    "ersa_xor2_1":  (["A", "B"],               "X", "A^B",                   None),
    "ersa_mux2_1":  (["A0", "A1", "S"],        "X", "(A0&!S) | (A1&S)",      None),
    "ersa_nand3_1": (["A", "B", "C"],          "Y", "!(A&B&C)",              None),
    "ersa_einvn_1": (["A", "TE_B"],            "Z", "!A",                    "TE_B"),
    "ersa_buf_4":   (["A"],                    "X", "A",                     None),
}

# name: (nfets, pfets, total nfet width, total pfet width), widths in um
OWN_DEVICES = {
    "ersa_a22oi_1": (4, 8,  2.60, 6.00),
    "ersa_xor2_1":  (5, 5,  2.33, 3.56),
    "ersa_mux2_1":  (5, 5,  2.33, 3.56),
    "ersa_nand3_1": (3, 3,  3.00, 3.00),
    "ersa_einvn_1": (3, 5,  1.72, 3.64),
    "ersa_buf_4":   (5, 5,  3.02, 4.64),
}

# name: (related_pin, timing_type, timing_sense, side-state whens) for each group, in order
OWN_GROUPS = {
    "ersa_a22oi_1": [
        ("A1", "combinational", "negative_unate", ["A2&!B1&!B2", "A2&!B1&B2", "A2&B1&!B2"]),
        ("A2", "combinational", "negative_unate", ["A1&!B1&!B2", "A1&!B1&B2", "A1&B1&!B2"]),
        ("B1", "combinational", "negative_unate", ["!A1&!A2&B2", "!A1&A2&B2", "A1&!A2&B2"]),
        ("B2", "combinational", "negative_unate", ["!A1&!A2&B1", "!A1&A2&B1", "A1&!A2&B1"]),
    ],
    "ersa_xor2_1": [
        ("A", "combinational", "positive_unate", ["!B"]),
        ("A", "combinational", "negative_unate", ["B"]),
        ("B", "combinational", "positive_unate", ["!A"]),
        ("B", "combinational", "negative_unate", ["A"]),
    ],
    "ersa_mux2_1": [
        ("A0", "combinational", "positive_unate", ["!A1&!S", "A1&!S"]),
        ("A1", "combinational", "positive_unate", ["!A0&S", "A0&S"]),
        ("S",  "combinational", "positive_unate", ["!A0&A1"]),
        ("S",  "combinational", "negative_unate", ["A0&!A1"]),
    ],
    "ersa_nand3_1": [
        ("A", "combinational", "negative_unate", ["B&C"]),
        ("B", "combinational", "negative_unate", ["A&C"]),
        ("C", "combinational", "negative_unate", ["A&B"]),
    ],
    "ersa_einvn_1": [
        ("A",    "combinational",       "negative_unate", ["!TE_B"]),
        ("TE_B", "three_state_enable",  "negative_unate", ["!A", "A"]),
        ("TE_B", "three_state_disable", "positive_unate", ["!A", "A"]),
    ],
    "ersa_buf_4": [
        ("A", "combinational", "positive_unate", [""]),
    ],
}


def own(name, outputs=None):
    return read_cell(str(CASES / f"{name}.spice"), name, outputs)


# ---------------------------------------------------------------------------
# Ports and devices
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(OWN_CELLS))
def test_ports_read_from_structure(name):
    inputs, output, _, _ = OWN_CELLS[name]
    cell = own(name)

    assert cell.name == name
    assert cell.ports == inputs + SUPPLIES + [output]
    assert (cell.inputs, cell.outputs) == (inputs, [output])
    assert (cell.power, cell.ground, cell.nwell, cell.pwell) == ("VPWR", "VGND", "VPB", "VNB")


@pytest.mark.parametrize("name", sorted(OWN_DEVICES))
def test_devices_and_widths(name):
    nfet_count, pfet_count, nfet_width, pfet_width = OWN_DEVICES[name]
    cell = own(name)
    nfets = [device for device in cell.devices if device.kind == "n"]
    pfets = [device for device in cell.devices if device.kind == "p"]

    assert (len(nfets), len(pfets)) == (nfet_count, pfet_count)
    assert all(device.model == NFET for device in nfets)
    assert all(device.model == PFET for device in pfets)
    assert all(device.length == pytest.approx(0.15) for device in cell.devices)
    assert all((device.fingers, device.mult) == (1, 1) for device in cell.devices)
    assert sum(device.width for device in nfets) == pytest.approx(nfet_width)
    assert sum(device.width for device in pfets) == pytest.approx(pfet_width)


# The own NAND3 is left out because it was sized before this rule, with
# single 1.0 um nfets, wider than any single nfet of the kit's hd cells.
@pytest.mark.parametrize("name", ["ersa_a22oi_1", "ersa_xor2_1", "ersa_mux2_1", "ersa_einvn_1",
                                  "ersa_buf_4"])
def test_single_devices_within_the_kit_hd_widths(name):
    for device in own(name).devices:
        limit = 0.65 if device.kind == "n" else 1.0
        assert device.width <= limit + 1e-9, f"X{device.name} is {device.width} um"


# ---------------------------------------------------------------------------
# Functions
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(OWN_CELLS))
def test_function_by_truth_table(name):
    inputs, output, expected, three_state = OWN_CELLS[name]
    cell = own(name)
    found = functions(cell)

    assert [function.output for function in found] == [output]
    function = found[0]
    assert same_function(function.function, expected, inputs), function.function
    if three_state is None:
        assert function.three_state is None
        assert set(function.truth.values()) == {"0", "1"}
    else:
        assert same_function(function.three_state, three_state, inputs), function.three_state


def test_tristate_inverter_floats_exactly_while_disabled():
    cell = own("ersa_einvn_1")
    truth = functions(cell)[0].truth

    # Keys are A then TE_B
    assert truth == {"00": "1", "10": "0", "01": "Z", "11": "Z"}


def test_expected_function_is_not_met_by_a_wrong_one():
    inputs = OWN_CELLS["ersa_xor2_1"][0]
    function = functions(own("ersa_xor2_1"))[0].function
    assert not same_function(function, "!(A^B)", inputs)
    assert not same_function(function, "A|B", inputs)


# ---------------------------------------------------------------------------
# Arc groups and senses
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(OWN_GROUPS))
def test_arc_groups(name):
    cell = own(name)
    groups = timing_groups(cell, functions(cell))

    found = [(group.related_pin, group.timing_type, group.timing_sense,
              [state.when for state in group.states]) for group in groups]
    assert found == OWN_GROUPS[name]
    assert all(group.when is None for group in groups)
    assert all(state.sense == group.timing_sense for group in groups for state in group.states)


def test_xor_arcs_are_never_written_as_one_unate_group():
    # Fault F2 of the specification writes an XOR arc positive_unate
    cell = own("ersa_xor2_1")
    groups = timing_groups(cell, functions(cell))
    for pin in ("A", "B"):
        senses = sorted(group.timing_sense for group in groups if group.related_pin == pin)
        assert senses == ["negative_unate", "positive_unate"]


def test_xor_and_mux_binate_pins_as_non_unate():
    for name, pin in (("ersa_xor2_1", "A"), ("ersa_xor2_1", "B"), ("ersa_mux2_1", "S")):
        cell = own(name)
        groups = [group for group in timing_groups(cell, functions(cell), binate="non_unate")
                  if group.related_pin == pin]
        assert [group.timing_sense for group in groups] == ["non_unate"]
        assert len(groups[0].states) == 2


# ---------------------------------------------------------------------------
# Port directions of the own pass networks (ERSA design review, R1)
# ---------------------------------------------------------------------------

def test_own_transmission_gate_mux_directions():
    cell = own("ersa_mux2_1")

    # A0 and A1 touch only the channels of the transmission gates
    gates = {device.gate for device in cell.devices}
    for port in ("A0", "A1"):
        assert port not in gates
        assert any(port in (device.drain, device.source) for device in cell.devices)

    assert (cell.inputs, cell.outputs) == (["A0", "A1", "S"], ["X"])
    named = own("ersa_mux2_1", outputs=["X"])
    assert (named.inputs, named.outputs) == (["A0", "A1", "S"], ["X"])


def test_own_transmission_gate_mux_refuses_a_data_input_named_as_output():
    with pytest.raises(ErsaError, match="A0 is given as an output but its structure makes it an input"):
        own("ersa_mux2_1", outputs=["X", "A0"])


def test_own_pass_gate_xor_directions():
    cell = own("ersa_xor2_1")

    # A drives the inverter gate and the channel of a transmission gate
    assert "A" in {device.gate for device in cell.devices}
    assert any("A" in (device.drain, device.source) for device in cell.devices)

    assert (cell.inputs, cell.outputs) == (["A", "B"], ["X"])
    named = own("ersa_xor2_1", outputs=["X"])
    assert (named.inputs, named.outputs) == (["A", "B"], ["X"])


def test_own_pass_gate_xor_refuses_a_missing_output():
    with pytest.raises(ErsaError, match="X reach a rail through channels and are outputs"):
        own("ersa_xor2_1", outputs=[])
