# ---------------------------------------------------------------------------
# test_netlist.py : tests of the SPICE subcircuit reader
# ---------------------------------------------------------------------------

import dataclasses
import json
from pathlib import Path

import pytest

from ersa.data import Device, ErsaError
from ersa.netlist import SIZE_MAXIMUM, SIZE_MINIMUM, read_cell, spice_number

from netlists import NFET, PFET, TG_MUX_BUFFERED, TG_MUX_BARE, PASS_XOR, BUFFERED_PASS_XOR


CASES = Path(__file__).parent / "cases"
BAD   = CASES / "bad"


def write(tmp_path, text, name="cell.spice"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def line_of(path, marker):
    for number, text in enumerate(Path(path).read_text().splitlines(), start=1):
        if marker in text:
            return number
    raise AssertionError(f"{marker} not in {path}")


def refused(path, name, marker, pattern, outputs=None):
    with pytest.raises(ErsaError, match=pattern) as caught:
        read_cell(str(path), name, outputs)
    assert f"{path}, line {line_of(path, marker)}:" in str(caught.value)
    return str(caught.value)


# ---------------------------------------------------------------------------
# Numbers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("650000u", 0.65),
    ("1e+06u",  1.0),
    ("0.65",    0.65),
    ("150000U", 0.15),
    ("2.5n",    2.5e-9),
    ("3f",      3e-15),
    ("4p",      4e-12),
    ("5m",      5e-3),
    ("5MEG",    5e6),
    ("5meg",    5e6),
    ("2k",      2e3),
    ("1g",      1e9),
    ("1T",      1e12),
    ("1e-3",    1e-3),
    ("-.5",     -0.5),
    ("10pF",    10e-12),
])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


def test_spice_number_refuses_words():
    with pytest.raises(ValueError):
        spice_number("wide")


# ---------------------------------------------------------------------------
# Kit cells
# ---------------------------------------------------------------------------

def test_kit_nand3(kit_spice):
    cell = read_cell(kit_spice, "sky130_fd_sc_hd__nand3_1")

    assert cell.name == "sky130_fd_sc_hd__nand3_1"
    assert cell.ports == ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert cell.inputs == ["A", "B", "C"]
    assert cell.outputs == ["Y"]
    assert (cell.power, cell.ground, cell.nwell, cell.pwell) == ("VPWR", "VGND", "VPB", "VNB")
    assert len(cell.devices) == 6

    nfets = [device for device in cell.devices if device.kind == "n"]
    pfets = [device for device in cell.devices if device.kind == "p"]
    assert {device.model for device in nfets} == {"sky130_fd_pr__nfet_01v8"}
    assert {device.model for device in pfets} == {"sky130_fd_pr__pfet_01v8_hvt"}
    assert all(device.width == pytest.approx(0.65) for device in nfets)
    assert all(device.width == pytest.approx(1.0) for device in pfets)
    assert all(device.length == pytest.approx(0.15) for device in cell.devices)

    top = next(device for device in nfets if device.gate == "A")
    assert "Y" in (top.drain, top.source)


def test_kit_inv(kit_spice):
    cell = read_cell(kit_spice, "sky130_fd_sc_hd__inv_1")

    assert cell.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert cell.inputs == ["A"]
    assert cell.outputs == ["Y"]
    assert (cell.power, cell.ground, cell.nwell, cell.pwell) == ("VPWR", "VGND", "VPB", "VNB")
    assert sorted((device.kind, device.width) for device in cell.devices) == [("n", 0.65), ("p", 1.0)]


@pytest.mark.parametrize("name, inputs, outputs", [
    ("sky130_fd_sc_hd__a22oi_1", ["A1", "A2", "B1", "B2"], ["Y"]),
    ("sky130_fd_sc_hd__xor2_1",  ["A", "B"],               ["X"]),
    ("sky130_fd_sc_hd__mux2_1",  ["A0", "A1", "S"],        ["X"]),
    ("sky130_fd_sc_hd__ebufn_1", ["A", "TE_B"],            ["Z"]),
    ("sky130_fd_sc_hd__buf_4",   ["A"],                    ["X"]),
])
def test_kit_reference_directions(kit_spice, name, inputs, outputs):
    cell = read_cell(kit_spice, name)
    assert (cell.inputs, cell.outputs) == (inputs, outputs)


def test_own_nand3():
    cell = read_cell(str(CASES / "ersa_nand3_1.spice"), "ersa_nand3_1")

    assert cell.ports == ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert (cell.inputs, cell.outputs) == (["A", "B", "C"], ["Y"])
    nfets = [device for device in cell.devices if device.kind == "n"]
    pfets = [device for device in cell.devices if device.kind == "p"]
    assert len(nfets) == 3 and len(pfets) == 3
    assert all(device.model == "sky130_fd_pr__nfet_01v8" for device in nfets)
    assert all(device.model == "sky130_fd_pr__pfet_01v8_hvt" for device in pfets)
    assert all(device.width == pytest.approx(1.0) for device in cell.devices)
    assert all(device.length == pytest.approx(0.15) for device in cell.devices)

    # A on top of the stack, C on ground
    top = next(device for device in nfets if device.gate == "A")
    bottom = next(device for device in nfets if device.gate == "C")
    assert "Y" in (top.drain, top.source)
    assert "VGND" in (bottom.drain, bottom.source)


# ---------------------------------------------------------------------------
# Reader features
# ---------------------------------------------------------------------------

def test_continuation_comments_include_and_parameters(tmp_path):
    write(tmp_path, ".param wp=0.5\n", "sizes.spice")
    path = write(tmp_path, f"""* cell with every feature of the reader
.param wn=0.42 lp=150000u
.include sizes.spice
.subckt feature A Y VGND VNB VPB VPWR   $ ports as the kit writes them
XN1 y a vgnd VNB SKY130_FD_PR__NFET_01V8
* a comment between a line and its continuation
+ w={{wn}} l=0.15 ad=0 as=0 pd=0 ps=0 ; area and perimeter are ignored
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w = {{wp*2}} l=lp nf=2 mult=3
.ends
""")
    cell = read_cell(path, "FEATURE")

    assert cell.name == "feature"
    nfet, pfet = cell.devices
    assert (nfet.name, nfet.model, nfet.drain, nfet.gate, nfet.source) == \
        ("N1", "sky130_fd_pr__nfet_01v8", "Y", "A", "VGND")
    assert nfet.width == pytest.approx(0.42)
    assert nfet.line == 5
    assert pfet.width == pytest.approx(1.0)
    assert pfet.length == pytest.approx(0.15)
    assert (pfet.fingers, pfet.mult, pfet.copies) == (2, 3, 1)
    assert (cell.inputs, cell.outputs) == (["A"], ["Y"])


def test_multiplicity_keeps_m_and_mult_apart():
    cell = read_cell(str(CASES / "variation" / "multiplicity.spice"), "multiplicity_inv")
    found = {device.name: (device.mult, device.copies) for device in cell.devices}
    assert found == {"N1": (1, 1), "N2": (2, 2), "N3": (1, 2), "N4": (2, 1), "N5": (3, 2), "P1": (2, 2)}


def test_device_goes_to_json_and_back():
    cell = read_cell(str(CASES / "variation" / "multiplicity.spice"), "multiplicity_inv")
    for device in cell.devices:
        assert Device(**json.loads(json.dumps(dataclasses.asdict(device)))) == device


def test_subcircuit_parameters_and_lvt_models(tmp_path):
    path = write(tmp_path, """
.subckt lvt_inv A VGND VNB VPB VPWR Y params: wn=0.5 wp='wn*2'
XN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.15
.ends
""")
    cell = read_cell(path, "lvt_inv")
    assert [device.width for device in cell.devices] == pytest.approx([0.5, 1.0])
    assert [device.kind for device in cell.devices] == ["n", "p"]


def test_plain_pfet_and_vdd_vss_names(tmp_path):
    path = write(tmp_path, """
.subckt vdd_inv A VSS VDD Y
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
""")
    cell = read_cell(path, "vdd_inv")
    assert (cell.power, cell.ground, cell.nwell, cell.pwell) == ("VDD", "VSS", None, None)


def test_only_the_asked_subcircuit_is_read(tmp_path):
    path = write(tmp_path, f"""
.subckt other A Y VGND VNB VPB VPWR
R1 A Y 1k
.ends
.subckt wanted A VGND VNB VPB VPWR Y
XN Y A VGND VNB {NFET}
XP Y A VPWR VPB {PFET}
.ends
""")
    assert read_cell(path, "wanted").outputs == ["Y"]


@pytest.mark.parametrize("size, accepted", [
    (SIZE_MINIMUM,          True),
    (SIZE_MINIMUM * 0.99,   False),
    (SIZE_MAXIMUM,          True),
    (SIZE_MAXIMUM * 1.001,  False),
])
def test_size_limits(tmp_path, size, accepted):
    path = write(tmp_path, f"""
.subckt sized A VGND VNB VPB VPWR Y
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w={size!r} l=0.15
XP Y A VPWR VPB {PFET}
.ends
""")
    if accepted:
        assert read_cell(path, "sized").devices[0].width == pytest.approx(size)
    else:
        refused(path, "sized", "XN", "outside")


# ---------------------------------------------------------------------------
# Refused netlists
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, marker, pattern", [
    ("unsupported_model",     "XN", "sky130_fd_pr__nfet_g5v0d10v5 is not supported"),
    ("nokit_model",           "XN", "nokit__nfet_01v8 is not supported"),
    ("undriven_gate",         "XP2", "floating, which is neither a port nor driven"),
    ("unused_port",           ".subckt", "port B reaches no device"),
    ("unsupported_element",   "R1", "cannot read R1"),
    ("short_instance",        "XN", "has 2 nodes"),
    ("three_nodes",           "XN", "has 3 nodes"),
    ("missing_width",         "XN", "XN has no w="),
    ("missing_length",        "XP", "XP has no l="),
    ("body_contradiction",    "XN", "body on VPB, which contradicts"),
    ("body_on_signal",        "XP", "body on Y, not on the supply or n-well"),
    ("micron_suffix",         "XN", "6.5e-07 um under the kit's scale=1.0u"),
    ("missing_include",       ".include", "missing_sizes.spice does not exist"),
    ("undefined_parameter",   "XN", "parameter wn is not defined"),
    ("unterminated",          ".subckt", "has no .ends"),
    ("dangling_continuation", "+ VGND", "continuation line with nothing to continue"),
    ("unreadable_value",      "XN", "cannot read the expression"),
])
def test_garbled_netlists(name, marker, pattern):
    path = BAD / f"{name}.spice"
    name_in_file = "bad_buf" if name == "undriven_gate" else "bad_inv"
    refused(path, name_in_file, marker, pattern)


def test_missing_subcircuit_lists_those_found():
    path = CASES / "ersa_nand3_1.spice"
    with pytest.raises(ErsaError, match=r"ersa_nand4_1 not found; subcircuits found \(1\): ersa_nand3_1"):
        read_cell(str(path), "ersa_nand4_1")


def test_missing_kit_subcircuit(kit_spice):
    with pytest.raises(ErsaError, match="sky130_fd_sc_hd__nokit_1 not found.*sky130_fd_sc_hd__nand3_1"):
        read_cell(kit_spice, "sky130_fd_sc_hd__nokit_1")


def test_missing_file(tmp_path):
    with pytest.raises(ErsaError, match="netlist file does not exist"):
        read_cell(str(tmp_path / "absent.spice"), "cell")


def test_duplicate_instance(tmp_path):
    path = write(tmp_path, f"""
.subckt twice A VGND VNB VPB VPWR Y
XN Y A VGND VNB {NFET}
XN Y A VPWR VPB {PFET}
.ends
""")
    message = refused(path, "twice", "XN Y A VPWR", "defined a second time")
    assert "first at line 3" in message


def test_duplicate_subcircuit(tmp_path):
    block = f".subckt twice A VGND VNB VPB VPWR Y\nXN Y A VGND VNB {NFET}\nXP Y A VPWR VPB {PFET}\n.ends\n"
    path = write(tmp_path, block + "* second copy\n" + block)
    with pytest.raises(ErsaError, match=rf"{path}, line 6: subcircuit twice is defined a second time"):
        read_cell(path, "twice")


def test_include_loop(tmp_path):
    path = write(tmp_path, ".include cell.spice\n")
    refused(path, "cell", ".include", "includes itself")


def test_supply_names(tmp_path):
    no_power = write(tmp_path, f"""
.subckt no_power A VGND VNB VPB VCC Y
XN Y A VGND VNB {NFET}
XP Y A VCC VPB {PFET}
.ends
""", "no_power.spice")
    refused(no_power, "no_power", ".subckt", "no power port")

    two_powers = write(tmp_path, f"""
.subckt two_powers A VGND VNB VPB VPWR VDD Y
XN Y A VGND VNB {NFET}
XP Y A VPWR VPB {PFET}
XQ Y A VDD VPB {PFET}
.ends
""", "two_powers.spice")
    refused(two_powers, "two_powers", ".subckt", "more than one power port: VPWR, VDD")


def test_no_output(tmp_path):
    path = write(tmp_path, f"""
.subckt no_output A VGND VNB VPB VPWR
XN inner A VGND VNB {NFET}
XP inner A VPWR VPB {PFET}
.ends
""")
    refused(path, "no_output", ".subckt", "no output port")


@pytest.mark.parametrize("body, marker, pattern", [
    (".subckt inner A Y\n.ends",                            ".subckt inner", "nested .subckt"),
    (".model nch nmos",                                      ".model", ".model is not supported"),
    ("XQ sky130_fd_pr__nfet_01v8 w=1 l=0.15",                "XQ", "too few fields"),
    ("XQ Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=0",   "XQ", "nf=0 is not a positive whole"),
    ("XQ Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1.5",  "XQ", "m=1.5 is not a positive whole"),
    ("XQ Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=0", "XQ", "mult=0 is not a positive whole"),
    ("XQ Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15 Z",      "XQ", "cannot read 'Z' after"),
    ("XQ Y A VGND VNB sky130_fd_pr__nfet_01v8 w= l=0.15",         "XQ", "cannot read 'w='"),
    (".param first={second} second={first}\nXQ Y A VGND VNB sky130_fd_pr__nfet_01v8 w=first l=0.15",
     ".param", "defined in terms of itself"),
    (".param =3",                                            ".param", "cannot read the parameter"),
    (".param",                                               ".param", "defines nothing"),
])
def test_garbled_lines(tmp_path, body, marker, pattern):
    path = write(tmp_path, f"""* garbled line inside an inverter
.subckt garbled A VGND VNB VPB VPWR Y
XN Y A VGND VNB {NFET}
XP Y A VPWR VPB {PFET}
{body}
.ends
""")
    refused(path, "garbled", marker, pattern)


def test_stray_ends(tmp_path):
    path = write(tmp_path, ".ends\n")
    refused(path, "cell", ".ends", "without a matching .subckt")


def test_empty_subcircuits(tmp_path):
    no_ports = write(tmp_path, ".subckt bare\n.ends\n", "no_ports.spice")
    refused(no_ports, "bare", ".subckt", "has no ports")
    no_devices = write(tmp_path, ".subckt hollow A VGND VPWR Y\n.ends\n", "no_devices.spice")
    refused(no_devices, "hollow", ".subckt", "holds no transistor")


# ---------------------------------------------------------------------------
# Port directions of pass networks (ERSA design review, R1)
# ---------------------------------------------------------------------------

def test_transmission_gate_mux_with_buffer(tmp_path):
    cell = read_cell(write(tmp_path, TG_MUX_BUFFERED), "tg_mux2")
    assert cell.inputs == ["A0", "A1", "S"]
    assert cell.outputs == ["Y"]


def test_transmission_gate_mux_without_restoring_stage(tmp_path):
    path = write(tmp_path, TG_MUX_BARE)
    message = refused(path, "tg_mux2_bare", ".subckt", "cannot tell the direction")
    assert "A0, A1, Y" in message

    cell = read_cell(path, "tg_mux2_bare", outputs=["Y"])
    assert cell.inputs == ["A0", "A1", "S"]
    assert cell.outputs == ["Y"]


def test_pass_gate_xor(tmp_path):
    cell = read_cell(write(tmp_path, PASS_XOR), "pass_xor2")
    assert cell.inputs == ["A", "B"]
    assert cell.outputs == ["X"]


def test_buffered_pass_gate_xor(tmp_path):
    # A reaches VGND through the XOR node M and the inverter on B, but only
    # behind BN, which drives gates, so A stays an input
    cell = read_cell(write(tmp_path, BUFFERED_PASS_XOR), "pass_xor2_buffered")
    assert cell.inputs == ["A", "B"]
    assert cell.outputs == ["X"]


def test_outputs_that_contradict_the_structure(tmp_path):
    path = write(tmp_path, TG_MUX_BUFFERED)
    refused(path, "tg_mux2", ".subckt", "S is given as an output but its structure makes it an input",
            outputs=["Y", "S"])
    refused(path, "tg_mux2", ".subckt", "Y reach a rail through channels and are outputs",
            outputs=[])
    refused(path, "tg_mux2", ".subckt", "M is given as an output but is not a signal port",
            outputs=["M"])


# ---------------------------------------------------------------------------
# Listed misses of the port-direction rules
# ---------------------------------------------------------------------------

DIRECTIONS = CASES / "directions"


@pytest.mark.xfail(strict=True, reason="D0 reaches VGND through the transmission gates and the inverter "
                                       "on D1 and is taken as an output; naming Y with outputs is then "
                                       "refused (design review row B5)")
def test_mux_with_one_inverted_leg():
    cell = read_cell(str(DIRECTIONS / "muxinv.spice"), "rev_muxi")
    assert cell.inputs == ["D0", "D1", "S"]
    assert cell.outputs == ["Y"]


@pytest.mark.xfail(strict=True, reason="X of a pass-gate XOR that also drives an XNOR inverter is taken as "
                                       "an input with no error, where the reader should ask for outputs "
                                       "(design review row B5)")
def test_pass_gate_xor_with_xnor_output_asks_for_outputs():
    with pytest.raises(ErsaError, match="outputs"):
        read_cell(str(DIRECTIONS / "xorxn.spice"), "rev_xorxn2")


def test_pass_gate_xor_with_xnor_output_reads_with_outputs_named():
    cell = read_cell(str(DIRECTIONS / "xorxn.spice"), "rev_xorxn2", ["X", "XN"])
    assert cell.inputs == ["A", "B"]
    assert cell.outputs == ["X", "XN"]
