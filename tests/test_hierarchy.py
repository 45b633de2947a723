# ---------------------------------------------------------------------------
# test_hierarchy.py : flattening of hierarchical cell netlists
# ---------------------------------------------------------------------------

import dataclasses
import re
from pathlib import Path

import pytest

from ersa import arcs, recognition, simulation
from ersa.data import ErsaError, SideState
from ersa.decks import Arc, netlist_for_deck, table_jobs
from ersa.modelblock import render
from ersa.netlist import read_cell
from ersa.variation import alter_control, check_shifts, insert_control, shift_name

from netlists import NFET, PFET


CASES     = Path(__file__).parent / "cases"
HIERARCHY = CASES / "hierarchy"
FLAT_BUF  = CASES / "ersa_buf_4.spice"
TREE_BUF  = HIERARCHY / "ersa_buf_4.spice"
MODELS    = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]
POINTS    = [(0.0230506, 0.0005), (0.282311, 0.0254232)]


def write(tmp_path, text, name="cell.spice"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def refused(path, name, line, pattern):
    with pytest.raises(ErsaError, match=pattern) as caught:
        read_cell(str(path), name)
    assert f"{path}, line {line}:" in str(caught.value)
    return str(caught.value)


def unnamed(device):
    return dataclasses.replace(device, name="", line=0, file="")


# ---------------------------------------------------------------------------
# Drive-4 buffer, flat and as two inverter subcircuits
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def buffers():
    return read_cell(str(FLAT_BUF), "ersa_buf_4"), read_cell(str(TREE_BUF), "ersa_buf_4")


def test_buffer_devices_equal_the_flat_netlist(buffers):
    flat, tree = buffers
    assert [unnamed(device) for device in tree.devices] == [unnamed(device) for device in flat.devices]
    assert [device.name for device in tree.devices] == \
        ["input.XN1", "input.XP1"] + [f"output.X{name}" for name in
                                      ("NO1", "NO2", "NO3", "NO4", "PO1", "PO2", "PO3", "PO4")]
    assert (tree.ports, tree.inputs, tree.outputs) == (flat.ports, flat.inputs, flat.outputs)
    assert not flat.flat and tree.flat


def test_buffer_function_and_arcs_equal_the_flat_netlist(buffers):
    flat, tree = buffers
    flat_functions, tree_functions = recognition.functions(flat), recognition.functions(tree)
    assert tree_functions == flat_functions
    assert arcs.timing_groups(tree, tree_functions) == arcs.timing_groups(flat, flat_functions)


def test_buffer_decks_differ_only_in_instance_names(tmp_path, buffers, tt_conditions):
    flat, tree = buffers
    arc = Arc("A", "X", "positive_unate", SideState({}, "positive_unate", ""))
    block = render("tt", MODELS, tmp_path / "models")
    decks = []
    for cell in buffers:
        netlist = netlist_for_deck(cell, tmp_path / "netlists")
        (job,) = table_jobs(cell, arc, tt_conditions, POINTS, block, netlist)
        decks.append((job, netlist))

    (flat_job, flat_netlist), (tree_job, tree_netlist) = decks
    assert flat_job.deck.replace(str(flat_netlist), "NETLIST") == tree_job.deck.replace(str(tree_netlist), "NETLIST")

    # The written device lines, with the instance path cut back to the leaf name
    def device_lines(path):
        return [re.sub(r"^X(input|output)\.X", "X", line) for line in Path(path).read_text().splitlines()
                if line.startswith(("X", "x"))]
    assert device_lines(tree_netlist) == device_lines(flat_netlist)


def test_buffer_decks_measure_the_same(tmp_path, buffers, tt_conditions):
    arc = Arc("A", "X", "positive_unate", SideState({}, "positive_unate", ""))
    block = render("tt", MODELS, tmp_path / "models")
    values = []
    for cell in buffers:
        (job,) = table_jobs(cell, arc, tt_conditions, POINTS, block, netlist_for_deck(cell, tmp_path / "netlists"))
        values.append(simulation.run_one(job, str(tmp_path))["values"])
    assert values[0] and values[0] == values[1]


def test_alter_reaches_a_flattened_device(tmp_path, buffers, tt_conditions):
    _, tree = buffers
    arc = Arc("A", "X", "positive_unate", SideState({}, "positive_unate", ""))
    block = render("tt", MODELS, tmp_path / "models")
    (job,) = table_jobs(tree, arc, tt_conditions, POINTS[:1], block, netlist_for_deck(tree, tmp_path / "netlists"))
    shifts = {"input.XN1": 0.02, "output.XPO3": -0.01}
    control, names = alter_control({"x0": shifts}, tree)
    values = simulation.run_one(simulation.Job("tree", insert_control(job.deck, control), job.measures + names),
                                str(tmp_path))["values"]
    check_shifts(values, {"x0": shifts})
    assert names == ["dvto_x0_input_0xn1", "dvto_x0_output_0xpo3"]


# ---------------------------------------------------------------------------
# Parameters, depth, includes and multipliers
# ---------------------------------------------------------------------------

def test_parameters_reach_the_child_three_levels_down():
    cell = read_cell(str(HIERARCHY / "parameters.spice"), "ersa_buf_2_param")
    found = {device.name: (device.drain, device.gate, device.source, device.width)
             for device in cell.devices}
    assert found == {
        "first.XN":        ("mid", "A",   "VGND", pytest.approx(0.42)),
        "first.XP":        ("mid", "A",   "VPWR", pytest.approx(0.64)),
        "last.Xsecond.XN": ("X",   "mid", "VGND", pytest.approx(0.975)),
        "last.Xsecond.XP": ("X",   "mid", "VPWR", pytest.approx(1.0)),
    }
    assert (cell.inputs, cell.outputs) == (["A"], ["X"])
    assert {device.file for device in cell.devices} == {str(HIERARCHY / "inverters.spice")}
    assert "Xlast.Xsecond.XN X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.9750000000000001 l=0.15" in cell.flat


@pytest.mark.parametrize("name, width", [
    ("scope_caller",  1.0),
    ("scope_default", 0.8),
    ("scope_passed",  0.65),
    ("scope_body",    1.0),
])
def test_child_parameters_resolve_as_ngspice_does(name, width):
    cell = read_cell(str(HIERARCHY / "scopes.spice"), name)
    assert [device.width for device in cell.devices] == [pytest.approx(width), pytest.approx(0.64)]


def test_m_on_a_subcircuit_instance_is_refused(tmp_path):
    path = write(tmp_path, f"""
.subckt outer A VGND VNB VPB VPWR Y
Xhalf A Y VGND VNB VPB VPWR inner m=3
.ends
.subckt inner A Y VGND VNB VPB VPWR
XN Y A VGND VNB {NFET} m=2
XP Y A VPWR VPB {PFET}
.ends
""")
    refused(path, "outer", 3, "Xhalf gives m= to subcircuit inner, which ngspice does not hand to the "
                              "transistors below it")


def test_m_declared_by_the_child_is_a_parameter(tmp_path):
    path = write(tmp_path, f"""
.subckt outer A VGND VNB VPB VPWR Y
Xhalf A Y VGND VNB VPB VPWR inner m=3
.ends
.subckt inner A Y VGND VNB VPB VPWR m=1
XN Y A VGND VNB {NFET} m={{m}}
XP Y A VPWR VPB {PFET}
.ends
""")
    cell = read_cell(path, "outer")
    assert [(device.name, device.copies) for device in cell.devices] == [("half.XN", 3), ("half.XP", 1)]
    assert f"Xhalf.XN Y A VGND VNB {NFET} m=3.0" in cell.flat


def test_internal_nets_take_the_instance_path(tmp_path):
    path = write(tmp_path, f"""
.subckt outer A VGND VNB VPB VPWR Y
Xpair A Y VGND VNB VPB VPWR pair
.ends
.subckt pair A Y VGND VNB VPB VPWR
XN1 inner A VGND VNB {NFET}
XP1 inner A VPWR VPB {PFET}
XN2 Y INNER VGND VNB {NFET}
XP2 Y inner VPWR VPB {PFET}
.ends
""")
    cell = read_cell(path, "outer")
    assert {device.drain for device in cell.devices[:2]} == {"Xpair.inner"}
    assert {device.gate for device in cell.devices[2:]} == {"Xpair.inner"}
    assert recognition.functions(cell)[0].function == "(A)"


def test_flat_netlist_with_file_parameters_is_written_as_numbers(tmp_path):
    path = write(tmp_path, f"""
.param wn=0.42
.subckt first A VGND VNB VPB VPWR Y
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w={{wn}} l=0.15
XP Y A VPWR VPB {PFET}
.ends
.subckt second A VGND VNB VPB VPWR Y
XN Y A VGND VNB {NFET}
XP Y A VPWR VPB {PFET}
.ends
""")
    first, second = read_cell(path, "first"), read_cell(path, "second")
    assert "XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in first.flat
    assert second.flat == ""
    written = Path(netlist_for_deck(first, tmp_path / "netlists")).read_text()
    assert written == first.flat and "second" not in written


# ---------------------------------------------------------------------------
# Garbled hierarchies
# ---------------------------------------------------------------------------

def test_missing_child_names_the_line():
    refused(HIERARCHY / "missing_child.spice", "missing_child", 4,
            "model ersa_inv_missing is not supported and no subcircuit of that name is defined")


def test_wrong_port_count_names_the_line():
    refused(HIERARCHY / "port_count.spice", "port_count", 4,
            r"Xsecond has 5 nodes, subcircuit ersa_inv has 6 ports \(A Y VGND VNB VPB VPWR\)")


def test_recursion_names_the_chain():
    refused(HIERARCHY / "recursion.spice", "recursion", 13,
            r"subcircuit ersa_ping instantiates itself \(ersa_ping -> ersa_pong -> ersa_ping\)")


def test_direct_recursion_names_the_cell(tmp_path):
    path = write(tmp_path, f"""
.subckt selfish A VGND VNB VPB VPWR Y
XN Y A VGND VNB {NFET}
Xagain A Y VGND VNB VPB VPWR selfish
.ends
""")
    refused(path, "selfish", 4, r"subcircuit selfish instantiates itself \(selfish -> selfish\)")


def test_unknown_parameter_names_the_line():
    refused(HIERARCHY / "unknown_parameter.spice", "unknown_parameter", 3,
            "Xonly passes wn=, which is no parameter of subcircuit ersa_inv")


@pytest.mark.parametrize("line, pattern", [
    ("Xhalf A Y VGND VNB VPB VPWR inner m=0",             "gives m= to subcircuit inner"),
    ("Xhalf A Y VGND VNB VPB VPWR inner wn=1 wn=2",       "gives wn= twice"),
    ("Xhalf A Y VGND VNB VPB VPWR inner wn={nokit}",      "parameter nokit is not defined"),
    ("Xhalf A Y VGND VNB VPB VPWR inner wn={(0-1)^0.5}",  "cannot read the expression"),
    ("Xhalf A Y VGND VNB VPB VPWR inner wn=",             "cannot read 'wn='"),
])
def test_garbled_instance_of_a_child(tmp_path, line, pattern):
    path = write(tmp_path, f"""
.subckt outer A VGND VNB VPB VPWR Y
{line}
.ends
.subckt inner A Y VGND VNB VPB VPWR wn=0.42
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w={{wn}} l=0.15
XP Y A VPWR VPB {PFET}
.ends
""")
    refused(path, "outer", 3, pattern)


def test_flattened_name_written_twice_across_levels(tmp_path):
    path = write(tmp_path, f"""
.subckt outer A VGND VNB VPB VPWR Y
Xa.XN Y A VGND VNB {NFET}
Xa A Y VGND VNB VPB VPWR inner
.ends
.subckt inner A Y VGND VNB VPB VPWR
XN Y A VGND VNB {NFET}
XP Y A VPWR VPB {PFET}
.ends
""")
    refused(path, "outer", 7, r"instance Xa.XN is defined a second time, as Xa.XN \(first at line 3 of ")


def test_child_port_listed_twice(tmp_path):
    path = write(tmp_path, f"""
.subckt outer A VGND VNB VPB VPWR Y
Xa A A Y VGND VNB VPB VPWR inner
.ends
.subckt inner A A Y VGND VNB VPB VPWR
XN Y A VGND VNB {NFET}
XP Y A VPWR VPB {PFET}
.ends
""")
    refused(path, "outer", 5, "port A of subcircuit inner is listed twice")


def test_global_line_is_refused(tmp_path):
    path = write(tmp_path, f"""
.global VPWR VGND
.subckt outer A VGND VNB VPB VPWR Y
XN Y A VGND VNB {NFET}
XP Y A VPWR VPB {PFET}
.ends
""")
    refused(path, "outer", 2, r"\.global is not supported")


def test_duplicate_child_instance(tmp_path):
    path = write(tmp_path, f"""
.subckt outer A VGND VNB VPB VPWR Y
Xhalf A Y VGND VNB VPB VPWR inner
Xhalf A Y VGND VNB VPB VPWR inner
.ends
.subckt inner A Y VGND VNB VPB VPWR
XN Y A VGND VNB {NFET}
XP Y A VPWR VPB {PFET}
.ends
""")
    refused(path, "outer", 4, r"instance Xhalf is defined a second time \(first at line 3\)")


def test_child_defined_twice_names_its_second_definition(tmp_path):
    child = f".subckt inner A Y VGND VNB VPB VPWR\nXN Y A VGND VNB {NFET}\nXP Y A VPWR VPB {PFET}\n.ends\n"
    path = write(tmp_path, ".subckt outer A VGND VNB VPB VPWR Y\nXhalf A Y VGND VNB VPB VPWR inner\n.ends\n"
                 + child + child)
    refused(path, "outer", 8, "subcircuit inner is defined a second time")


def test_child_without_transistors_leaves_the_cell_empty(tmp_path):
    path = write(tmp_path, """
.subckt outer A VGND VNB VPB VPWR Y
Xhalf A Y VGND VNB VPB VPWR inner
.ends
.subckt inner A Y VGND VNB VPB VPWR
.ends
""")
    refused(path, "outer", 2, "subcircuit outer holds no transistor")


def test_recognition_error_names_the_included_file(tmp_path):
    write(tmp_path, f"* joins two inputs\n.subckt joiner A C VGND VNB VPB VPWR\nXJ A C C VNB {NFET}\n.ends\n",
          "joiner.spice")
    path = write(tmp_path, f"""
.include joiner.spice
.subckt top A C VGND VNB VPB VPWR Y
XN Y A VGND VNB {NFET}
XP Y A VPWR VPB {PFET}
XM Y C VGND VNB {NFET}
Xjoin A C VGND VNB VPB VPWR joiner
.ends
""")
    cell = read_cell(path, "top")
    with pytest.raises(ErsaError, match=rf"{tmp_path / 'joiner.spice'}, line 3: top: Xjoin.XJ joins A and C"):
        recognition.functions(cell)


def test_printed_names_keep_dots_and_underscores_apart():
    assert shift_name("x0", "a.XN") == "dvto_x0_a_0xn"
    assert shift_name("x0", "a_XN") == "dvto_x0_a_1xn"
    assert shift_name("x0", "NA") == "dvto_x0_na"


# ---------------------------------------------------------------------------
# Flattened text against ngspice's own expansion
# ---------------------------------------------------------------------------

def sizes_run(tmp_path, label, include, cells) -> dict[str, float]:
    """w, l and m of every device of CELLS, as ngspice sets them with INCLUDE holding the subcircuits."""
    models = sorted({device.model for cell in cells for device in cell.devices})
    block = render("tt", models, tmp_path / "models")
    lines = [f"* sizes of {label}", f'.include "{block}"', f'.include "{include}"', "vsupply vpwr 0 1.8"]
    for index, cell in enumerate(cells):
        nets = []
        for port in cell.ports:
            if port in (cell.power, cell.nwell):
                nets.append("vpwr")
            elif port in (cell.ground, cell.pwell):
                nets.append("0")
            else:
                nets.append(f"s{index}_{port}")
                lines.append(f"v{index}_{port} s{index}_{port} 0 0")
        lines.append(f"x{index} {' '.join(nets)} {cell.name}")

    measures = []
    lines += [".control", "op"]
    for index, cell in enumerate(cells):
        for number, device in enumerate(cell.devices):
            for size in ("w", "l", "m"):
                name = f"{size}_{index}_{number}"
                path = f"@m.x{index}.x{device.name.lower()}.m{device.model}[{size}]"
                lines += [f"let {name} = {path}", f"print {name}"]
                measures.append(name)
    lines += ["quit", ".endc", ".end"]
    job = simulation.Job(f"sizes/{label}", "\n".join(lines) + "\n", measures)
    return simulation.run_one(job, str(tmp_path))["values"]


@pytest.mark.parametrize("file, names", [
    ("parameters.spice", ["ersa_buf_2_param"]),
    ("scopes.spice",     ["scope_caller", "scope_default", "scope_passed", "scope_body"]),
])
def test_flattened_sizes_equal_ngspice_expansion(tmp_path, file, names):
    cells = [read_cell(str(HIERARCHY / file), name) for name in names]
    flattened = tmp_path / "flattened.spice"
    flattened.write_text("".join(cell.flat for cell in cells))

    expanded = sizes_run(tmp_path, "expanded", HIERARCHY / file, cells)
    written = sizes_run(tmp_path, "written", flattened, cells)
    assert expanded == written
    for index, cell in enumerate(cells):
        for number, device in enumerate(cell.devices):
            assert expanded[f"w_{index}_{number}"] == pytest.approx(device.width * 1e-6, rel=1e-9)
            assert expanded[f"l_{index}_{number}"] == pytest.approx(device.length * 1e-6, rel=1e-9)
            assert expanded[f"m_{index}_{number}"] == device.copies


def test_garbled_header_stops_only_the_cells_that_use_it(tmp_path):
    path = write(tmp_path, f"""
.subckt good A VGND VNB VPB VPWR Y
XN Y A VGND VNB {NFET}
XP Y A VPWR VPB {PFET}
.ends
.subckt broken A Y VGND VNB VPB VPWR wn= 
XN Y A VGND VNB {NFET}
.ends
.subckt user A VGND VNB VPB VPWR Y
Xb A Y VGND VNB VPB VPWR broken
.ends
""")
    assert read_cell(path, "good").outputs == ["Y"]
    refused(path, "broken", 6, "cannot read 'wn='")
    refused(path, "user", 6, "cannot read 'wn='")


def test_cell_port_listed_twice(tmp_path):
    path = write(tmp_path, f"""
.subckt twice A A VGND VNB VPB VPWR Y
XN Y A VGND VNB {NFET}
XP Y A VPWR VPB {PFET}
.ends
""")
    refused(path, "twice", 2, "port A of subcircuit twice is listed twice")
