# ---------------------------------------------------------------------------
# test_mapping.py : tests of the Yosys mapping check
# ---------------------------------------------------------------------------

import json
import os
import stat
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import pytest

from ersa import mapping
from ersa.__main__ import main
from ersa.data import Cell, CellModel, ErsaError, Function, Table, TimingGroup, TimingTables
from ersa.mapping import MappingReport, ThreeStateCell, check_netlist, map_design, parse_netlist
from ersa.views import read_liberty_tables, write_liberty

ROOT       = Path(__file__).resolve().parents[1]
CASES      = ROOT / "tests" / "cases" / "mapping"
DESIGN     = CASES / "small.v"
COMMITTED  = ROOT / "liberty" / "ersa_tt_025C_1v80.lib"
TOP        = "mapping_sample"
HEADER     = ["command: pytest tests/test_mapping.py", "run: made-up tables"]

# Ports of the committed design, as Yosys reads them
DESIGN_PORTS = {
    "a":       ("input", 4),
    "b":       ("input", 4),
    "select":  ("input", 1),
    "invert":  ("input", 1),
    "sum":     ("output", 4),
    "carry":   ("output", 1),
    "equal":   ("output", 1),
    "greater": ("output", 1),
    "parity":  ("output", 1),
    "chosen":  ("output", 4),
    "enable":  ("input", 4),
    "bus":     ("output", 2),
}
BUS_DRIVERS = [4, 4]        # three-state drivers of each bit of bus


# ---------------------------------------------------------------------------
# Made-up libraries
# ---------------------------------------------------------------------------

def made_up_table(scale: float, conditions) -> Table:
    """Delays that rise with slew and load, different for each table kind."""
    slews, loads = conditions.slew_axis, conditions.load_axis
    return Table(list(slews), list(loads),
                 [[scale * (0.02 + 0.1 * slew + 4.0 * load) for load in loads] for slew in slews])


def made_up_model(conditions, name: str, inputs: list[str], function: str, sense: str, area: float) -> CellModel:
    cell = Cell(name=name, path=f"{name}.spice", ports=inputs + ["Y", "VGND", "VNB", "VPB", "VPWR"],
                inputs=inputs, outputs=["Y"], power="VPWR", ground="VGND", nwell="VPB", pwell="VNB")
    timing = [TimingTables(TimingGroup(pin, "Y", "combinational", sense),
                           made_up_table(1.0, conditions), made_up_table(1.1, conditions),
                           made_up_table(1.2, conditions), made_up_table(1.3, conditions))
              for pin in inputs]
    capacitance = {pin: {"rise": 0.0023, "fall": 0.0022} for pin in inputs}
    return CellModel(cell=cell, functions=[Function("Y", function)], timing=timing,
                     capacitance=capacitance, area=area)


MADE_UP_CELLS = {
    "inv":   ("own_inv",   ["A"],                    "!A",                   "negative_unate", 3.75),
    "buf":   ("own_buf",   ["A"],                    "A",                    "positive_unate", 5.00),
    "nand2": ("own_nand2", ["A", "B"],               "!(A&B)",               "negative_unate", 3.75),
    "nor2":  ("own_nor2",  ["A", "B"],               "!(A|B)",               "negative_unate", 3.75),
    "nand3": ("own_nand3", ["A", "B", "C"],          "!(A&B&C)",             "negative_unate", 5.00),
    "xor2":  ("own_xor2",  ["A", "B"],               "A^B",                  "non_unate",      8.75),
    "aoi22": ("own_aoi22", ["A1", "A2", "B1", "B2"], "!(A1&A2 | B1&B2)",     "negative_unate", 7.50),
    "mux2":  ("own_mux2",  ["A0", "A1", "S"],        "(A0&!S) | (A1&S)",     "non_unate",      11.0),
}

COMPLETE          = ["inv", "buf", "nand2", "nor2", "nand3", "xor2", "aoi22", "mux2"]
NO_INVERTER       = ["buf", "nand2", "nor2", "nand3", "xor2"]
NO_TWO_INPUT_GATE = ["inv", "buf", "nand3", "xor2", "aoi22", "mux2"]     # the cell set of the CI library


def made_up_three_state_model(conditions) -> CellModel:
    """A three-state buffer with an active-low enable, own_ebufn."""
    cell = Cell(name="own_ebufn", path="own_ebufn.spice", ports=["A", "TE_B", "Z", "VGND", "VNB", "VPB", "VPWR"],
                inputs=["A", "TE_B"], outputs=["Z"], power="VPWR", ground="VGND", nwell="VPB", pwell="VNB")
    groups = [TimingGroup("A", "Z", "combinational", "positive_unate"),
              TimingGroup("TE_B", "Z", "three_state_enable", "negative_unate"),
              TimingGroup("TE_B", "Z", "three_state_disable", "positive_unate")]
    timing = [TimingTables(group, made_up_table(1.4, conditions), made_up_table(1.5, conditions),
                           made_up_table(1.6, conditions), made_up_table(1.7, conditions))
              for group in groups]
    capacitance = {pin: {"rise": 0.0017, "fall": 0.0016} for pin in ["A", "TE_B", "Z"]}
    return CellModel(cell=cell, functions=[Function("Z", "A", three_state="TE_B")], timing=timing,
                     capacitance=capacitance, area=10.0)


def made_up_library(folder: Path, name: str, cells: list[str], conditions, three_state: bool = False) -> Path:
    path = folder / f"{name}.lib"
    models = [made_up_model(conditions, *MADE_UP_CELLS[cell]) for cell in cells]
    if three_state:
        models.append(made_up_three_state_model(conditions))
    write_liberty(path, name, conditions, models, HEADER)
    return path


@pytest.fixture
def complete_library(tmp_path, tt_conditions) -> Path:
    return made_up_library(tmp_path, "own_complete", COMPLETE, tt_conditions, three_state=True)


@pytest.fixture
def complete_mapping(complete_library, tmp_path):
    return complete_library, map_design(str(complete_library), str(DESIGN), TOP, tmp_path / "work")


# ---------------------------------------------------------------------------
# Yosys runs
# ---------------------------------------------------------------------------

def test_complete_made_up_library_maps_the_design(complete_mapping):
    library, report = complete_mapping
    cells = set(read_liberty_tables(library)["cells"])
    assert report.passed, report.text()
    assert report.cells and set(report.cells) <= cells
    assert not report.foreign and not report.internal
    assert report.total >= 24, report.text()
    assert "own_xor2" in report.cells and "own_inv" in report.cells
    assert report.carrier == "own_ebufn" and report.cells["own_ebufn"] == sum(BUS_DRIVERS)
    assert report.drivers == BUS_DRIVERS


def test_mapped_netlist_keeps_the_design_ports(complete_mapping):
    library, report = complete_mapping
    modules = mapping.read_netlist(Path(report.log).parent / mapping.NETLIST_FILE)
    assert [module.name for module in modules] == [TOP]
    assert modules[0].ports == DESIGN_PORTS
    assert mapping.design_ports(Path(report.log).parent / mapping.PORTS_FILE, TOP) == DESIGN_PORTS


def test_committed_library_maps_the_design(tmp_path):
    report = map_design(str(COMMITTED), str(DESIGN), TOP, tmp_path / "work")
    cells = set(read_liberty_tables(COMMITTED)["cells"])
    assert report.passed, report.text()
    assert report.cells and set(report.cells) <= cells
    assert {"ersa_einvn_1", "sky130_fd_sc_hd__ebufn_1"} & set(report.cells), "no three-state cell carries the bus"


@pytest.mark.parametrize("cells, reason", [
    (NO_INVERTER,       "ABC failed"),
    (NO_TWO_INPUT_GATE, "Assertion"),
    (["inv", "nand2"],  "cannot be used"),
])
def test_library_that_cannot_cover_the_logic_fails(tmp_path, tt_conditions, cells, reason):
    library = made_up_library(tmp_path, "own_short", cells, tt_conditions)
    report = map_design(str(library), str(DESIGN), TOP, tmp_path / "work")
    assert not report.passed
    assert not report.cells
    assert any("yosys exited" in problem and reason in problem for problem in report.problems), report.text()
    assert "mapping fails" in report.text()


def test_library_without_two_input_gate_fails(tmp_path, tt_conditions):
    library = made_up_library(tmp_path, "own_ci_set", NO_TWO_INPUT_GATE, tt_conditions)
    report = map_design(str(library), str(DESIGN), TOP, tmp_path / "work")
    assert not report.passed
    assert "Nf_ManCutMatch" in report.problems[0], report.text()


def test_rerun_does_not_read_the_last_netlist(tmp_path, tt_conditions):
    work = tmp_path / "work"
    good = made_up_library(tmp_path, "own_complete", COMPLETE, tt_conditions, three_state=True)
    assert map_design(str(good), str(DESIGN), TOP, work).passed
    bad = made_up_library(tmp_path, "own_short", NO_INVERTER, tt_conditions)
    report = map_design(str(bad), str(DESIGN), TOP, work)
    assert not report.passed and not report.cells
    assert not (work / mapping.NETLIST_FILE).exists()


# ---------------------------------------------------------------------------
# Three-state bus
# ---------------------------------------------------------------------------
# The libraries in tests/cases/mapping hold own_logic.lib's cells and the
# three-state cells that their names give. A Yosys sat proof shows that a
# mapped netlist computes the design, bus included, so a swapped sense of
# the data or enable input in the techmap file fails.

def library_copy(tmp_path: Path, name: str, replacements: list[tuple[str, str]]) -> Path:
    text = (CASES / name).read_text()
    for old, new in replacements:
        assert old in text, old
        text = text.replace(old, new)
    copy = tmp_path / name
    copy.write_text(text)
    return copy


def proof(work: Path, liberty: Path) -> str:
    """Output of a Yosys sat proof that the mapped netlist in WORK equals the design."""
    (work / "proof.ys").write_text("\n".join([
        f"read_verilog {DESIGN}",
        f"hierarchy -top {TOP}",
        "proc",
        "tribuf -formal",
        f"rename {TOP} gold",
        "design -stash gold",
        f"read_liberty {liberty.resolve()}",
        f"read_verilog {mapping.NETLIST_FILE}",
        f"hierarchy -top {TOP}",
        "flatten",
        "tribuf -formal",
        f"rename {TOP} gate",
        "design -stash gate",
        "design -copy-from gold -as gold gold",
        "design -copy-from gate -as gate gate",
        "miter -equiv -flatten -ignore_gold_x gold gate miter",
        "hierarchy -top miter",
        "sat -verify -prove trigger 0 miter",
    ]) + "\n")
    result = subprocess.run(["yosys", "-s", "proof.ys"], cwd=work, capture_output=True, text=True, timeout=120)
    return result.stdout + result.stderr


PROVED = "SAT proof finished - no model found: SUCCESS!"

THREE_STATE_CASES = {
    "buffer, enable low":    ("own_ebufn.lib", [],                                      "own_ebufn", False, True),
    "inverter, enable low":  ("own_einvn.lib", [],                                      "own_einvn", True,  True),
    "buffer, enable high":   ("own_ebuf.lib",  [],                                      "own_ebuf",  False, False),
    "inverter, enable high": ("own_einvn.lib", [('three_state : "TE_B"', 'three_state : "!TE_B"')],
                              "own_einvn", True, False),
}


@pytest.mark.parametrize("case", list(THREE_STATE_CASES))
def test_three_state_library_maps_the_bus(tmp_path, case):
    name, replacements, carrier, inverting, enable_low = THREE_STATE_CASES[case]
    library = library_copy(tmp_path, name, replacements)
    work = tmp_path / "work"
    report = map_design(str(library), str(DESIGN), TOP, work)
    assert report.passed, report.text()
    assert not report.internal and not report.foreign
    assert report.carrier == carrier and report.cells[carrier] == sum(BUS_DRIVERS)
    assert report.drivers == BUS_DRIVERS
    assert report.polarity == f"{'inverter' if inverting else 'buffer'}, enable active {'low' if enable_low else 'high'}"
    assert f"bus: 8 three-state drivers on 2 net(s), carried by {carrier}" in report.text()
    assert report.bus_warnings and not any("conflicting" in warning for warning in report.warnings)

    # Inverters of the techmap file, which ABC maps onto own_inv
    techmap = (work / mapping.THREE_STATE_MAP).read_text()
    assert ("data_inverter" in techmap) == inverting
    assert ("enable_inverter" in techmap) == enable_low
    assert "own_inv" in report.cells

    assert PROVED in proof(work, library)


def test_proof_fails_on_a_swapped_enable(tmp_path):
    library = CASES / "own_ebufn.lib"
    work = tmp_path / "work"
    assert map_design(str(library), str(DESIGN), TOP, work).passed
    techmap = work / mapping.THREE_STATE_MAP
    text = techmap.read_text()
    inverter = "\\$_NOT_ enable_inverter (.A(E), .Y(enable));"
    assert inverter in text
    techmap.write_text(text.replace(inverter, "assign enable = E;"))
    subprocess.run(["yosys", "-q", "-s", mapping.SCRIPT_FILE], cwd=work, check=True, capture_output=True, timeout=120)
    output = proof(work, library)
    assert PROVED not in output and "SAT proof finished - model found: FAIL!" in output


@pytest.mark.parametrize("replacements", [
    [],
    [('function : "(A)"', 'function : "(A&TE_B)"')],
])
def test_library_without_a_carrier_fails(tmp_path, replacements):
    name = "own_ebufn.lib" if replacements else "own_logic.lib"
    library = library_copy(tmp_path, name, replacements)
    report = map_design(str(library), str(DESIGN), TOP, tmp_path / "work")
    assert not report.passed
    assert report.internal == {"$_TBUF_": sum(BUS_DRIVERS)}
    assert report.problems[-1] == ("the design has 8 three-state drivers on 2 net(s), and the library holds no "
                                   "three-state buffer or inverter that can carry them"), report.text()
    assert not (tmp_path / "work" / mapping.THREE_STATE_MAP).exists()


def test_committed_garbled_three_state_fails(tmp_path):
    with pytest.raises(ErsaError, match=r"cell own_ebufn pin Z three_state: expression '\(TE_B' is not valid"):
        map_design(str(CASES / "own_garbled_three_state.lib"), str(DESIGN), TOP, tmp_path / "work")
    assert not (tmp_path / "work").exists()


@pytest.mark.parametrize("old, new, message", [
    ('function : "(A)"',       'function : "(A"',        r"pin Z function: expression '\(A' is not valid"),
    ('function : "(A)";',      "",                       "function missing on a three-state pin"),
    ('three_state : "(TE_B)"', 'three_state : "(TE_X)"', "names TE_X, which are not input pins"),
    ('three_state : "(TE_B)"', 'three_state : ""',       "empty expression"),
    ('three_state : "(TE_B)"', "three_state : 1",        "three_state 1.0 on a three-state pin"),
    ("area : 10.00",           "area : ten",             "cell own_ebufn has area 'ten'"),
])
def test_garbled_three_state_cell_fails(tmp_path, old, new, message):
    library = library_copy(tmp_path, "own_ebufn.lib", [(old, new)])
    with pytest.raises(ErsaError, match=message):
        map_design(str(library), str(DESIGN), TOP, tmp_path / "work")


@pytest.mark.parametrize("swapped", [False, True])
def test_carrier_of_least_area_in_both_orders(tmp_path, swapped):
    areas = [("area : 10.00", "area : @"), ("area : 8.75", "area : 10.00"), ("area : @", "area : 8.75")]
    library = library_copy(tmp_path, "own_three_state_pair.lib", areas if swapped else [])
    report = map_design(str(library), str(DESIGN), TOP, tmp_path / "work")
    carrier, other = ("own_ebufn", "own_einvn") if swapped else ("own_einvn", "own_ebufn")
    assert report.passed, report.text()
    assert report.carrier == carrier and report.cells[carrier] == sum(BUS_DRIVERS)
    assert other not in report.cells


def three_state_library(pins: dict[str, dict], area=10.0) -> dict:
    return {"cells": {"own_tri": {"area": area, "pins": pins}}}


@pytest.mark.parametrize("function, three_state, inverting, enable_low", [
    ("(A)",  "(TE)",   False, True),
    ("!A",   "TE",     True,  True),
    ("A",    "!TE",    False, False),
    ("A'",   "(TE)'",  True,  False),
    ("!(A)", "!(TE)",  True,  False),
])
def test_one_literal_cells_carry_the_bus(function, three_state, inverting, enable_low):
    pins = {"A": {"direction": "input"}, "TE": {"direction": "input"},
            "Z": {"direction": "output", "function": function, "three_state": three_state}}
    assert mapping.three_state_cells(three_state_library(pins), "own.lib") == [
        ThreeStateCell("own_tri", 10.0, "A", "TE", "Z", inverting, enable_low)]


@pytest.mark.parametrize("pins", [
    {"A": {"direction": "input"}, "B": {"direction": "input"}, "TE": {"direction": "input"},
     "Z": {"direction": "output", "function": "A&B", "three_state": "TE"}},
    {"A": {"direction": "input"}, "B": {"direction": "input"}, "TE": {"direction": "input"},
     "Z": {"direction": "output", "function": "A", "three_state": "TE"}},
    {"A": {"direction": "input"}, "TE": {"direction": "input"},
     "Z": {"direction": "output", "function": "!!A", "three_state": "TE"}},
    {"A": {"direction": "input"}, "TE": {"direction": "input"},
     "Z": {"direction": "output", "function": "TE", "three_state": "TE"}},
    {"A": {"direction": "input"}, "TE": {"direction": "input"},
     "Z": {"direction": "output", "function": "A", "three_state": "TE&A"}},
    {"A": {"direction": "input"}, "TE": {"direction": "input"},
     "Z": {"direction": "inout", "function": "A", "three_state": "TE"}},
    {"A": {"direction": "input"}, "TE": {"direction": "input"},
     "Z": {"direction": "output", "function": "A", "three_state": "TE"},
     "Y": {"direction": "output", "function": "!A"}},
])
def test_cells_that_cannot_carry_the_bus_are_left_out(pins):
    assert mapping.three_state_cells(three_state_library(pins), "own.lib") == []


@pytest.mark.parametrize("reverse", [False, True])
def test_carrier_ties_go_by_name_in_both_orders(reverse):
    cells = [ThreeStateCell("own_tri_b", 10.0, "A", "TE", "Z", False, True),
             ThreeStateCell("own_tri_a", 10.0, "A", "TE", "Z", True, True),
             ThreeStateCell("own_tri_c", 12.5, "A", "TE", "Z", False, True)]
    cells = cells[::-1] if reverse else cells
    assert mapping.bus_carrier(cells).name == "own_tri_a"
    assert mapping.bus_carrier([]) is None


def test_bus_warnings_are_counted_and_others_listed():
    output = "\n".join([
        "Warning: multiple conflicting drivers for mapping_sample.\\bus [1]:",
        "    port Y[0] of cell $auto$simplemap.cc:331:simplemap_tribuf$130 ($_TBUF_)",
        "    port Y[1] of cell $ternary$small.v:21$8 ($tribuf)",
        "Warning: multiple conflicting drivers for mapping_sample.\\other [0]:",
        "    port Y[0] of cell $auto$simplemap.cc:331:simplemap_tribuf$131 ($_TBUF_)",
        "    port Y of cell $and$small.v:5$3 ($and)",
        "Warning: Replacing memory \\mem with list of registers.",
        "Found and reported 2 problems.", ""])
    report = MappingReport(liberty="own.lib", design="own.v", top=TOP)
    mapping.sort_warnings(output, report)
    assert report.bus_warnings == 1
    assert report.warnings == ["Warning: multiple conflicting drivers for mapping_sample.\\other [0]:",
                               "Warning: Replacing memory \\mem with list of registers."]
    assert "yosys warned 1 time(s) of several three-state drivers on one net" in report.text()


# ---------------------------------------------------------------------------
# Missing inputs and tool
# ---------------------------------------------------------------------------

def test_missing_design_fails(complete_library, tmp_path):
    with pytest.raises(ErsaError, match="design file not found"):
        map_design(str(complete_library), str(tmp_path / "absent.v"), TOP, tmp_path / "work")


def test_missing_library_fails(tmp_path):
    with pytest.raises(ErsaError, match="Liberty file not found"):
        map_design(str(tmp_path / "absent.lib"), str(DESIGN), TOP, tmp_path / "work")


def test_garbled_library_fails(tmp_path):
    library = tmp_path / "garbled.lib"
    library.write_text('library ("garbled") {\n    cell ("own_inv") {\n')
    with pytest.raises(ErsaError, match="garbled.lib:"):
        map_design(str(library), str(DESIGN), TOP, tmp_path / "work")


def test_missing_yosys_fails(complete_library, tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(ErsaError, match="yosys is not on PATH"):
        map_design(str(complete_library), str(DESIGN), TOP, tmp_path / "work")


@pytest.mark.parametrize("top", ["1top", "top name", "top;quit"])
def test_odd_top_name_fails(complete_library, tmp_path, top):
    with pytest.raises(ErsaError, match="not a plain Verilog name"):
        map_design(str(complete_library), str(DESIGN), top, tmp_path / "work")


def test_path_that_a_script_cannot_carry_fails(complete_library, tmp_path):
    spaced = tmp_path / "with space.v"
    spaced.write_text(DESIGN.read_text())
    with pytest.raises(ErsaError, match="cannot carry"):
        map_design(str(complete_library), str(spaced), TOP, tmp_path / "work")


# ---------------------------------------------------------------------------
# Stand-in Yosys
# ---------------------------------------------------------------------------
# A Python script named yosys, first on PATH, writes the given files into its
# working folder, records its environment and exits with the given code.

def stand_in_yosys(tmp_path: Path, monkeypatch, files: dict[str, str], code: int = 0,
                   sleep: float = 0.0, printed: str = "") -> Path:
    folder = tmp_path / "stand_in"
    folder.mkdir(exist_ok=True)
    record = folder / "record.json"
    script = folder / "yosys"
    script.write_text(
        f"#!{sys.executable}\n"
        "import json, os, sys, time\n"
        f"json.dump({{'pid': os.getpid(), 'tmpdir': os.environ.get('TMPDIR'), "
        f"'term': os.environ.get('TERM'), 'args': sys.argv[1:]}}, open({str(record)!r}, 'w'))\n"
        f"for name, text in {files!r}.items():\n"
        "    open(name, 'w').write(text)\n"
        f"print({printed!r})\n"
        f"time.sleep({sleep!r})\n"
        f"sys.exit({code})\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return record


def design_json(ports=None) -> str:
    ports = DESIGN_PORTS if ports is None else ports
    bits = iter(range(2, 1000))
    return json.dumps({"modules": {TOP: {"cells": {}, "ports": {
        name: {"direction": direction, "bits": [next(bits) for _ in range(width)]}
        for name, (direction, width) in ports.items()}}}})


def stat_json(counts: dict[str, int]) -> str:
    return json.dumps({"modules": {f"\\{TOP}": {"num_cells": sum(counts.values()),
                                                "num_cells_by_type": counts}}})


def netlist(instances: list[str], ports=None, extra: str = "") -> str:
    """A small mapped module in the form that write_verilog -noattr -noexpr gives."""
    ports = DESIGN_PORTS if ports is None else ports
    lines = ["/* hand-written for test_mapping.py */", "",
             f"module {TOP}({', '.join(ports)});"]
    for name, (direction, width) in ports.items():
        bus = f"[{width - 1}:0] " if width > 1 else ""
        lines += [f"  {direction} {bus}{name};", f"  wire {bus}{name};"]
    lines.append("  wire _00_;")
    for number, kind in enumerate(instances):
        pins = {"own_nand2": ["A", "B"], "own_inv": ["A"]}.get(kind, ["A", "B"])
        connections = [f"    .{pin}(a[{index}])" for index, pin in enumerate(pins)] + ["    .Y(_00_)"]
        lines += [f"  {kind} _{10 + number}_ (", ",\n".join(connections), "  );"]
    lines += ["  assign sum = { a[3:1], _00_ };", "  assign chosen = 4'h0;", extra, "endmodule", ""]
    return "\n".join(lines)


def test_stand_in_run_passes_and_gets_a_short_tmpdir(complete_library, tmp_path, monkeypatch):
    record = stand_in_yosys(tmp_path, monkeypatch, {
        mapping.PORTS_FILE:   design_json(),
        mapping.NETLIST_FILE: netlist(["own_nand2", "own_inv", "own_nand2"]),
        mapping.STAT_FILE:    stat_json({"own_nand2": 2, "own_inv": 1}),
    })
    long_folder = tmp_path / ("long" * 20)
    long_folder.mkdir()
    monkeypatch.setattr(tempfile, "tempdir", str(long_folder))
    monkeypatch.delenv("TERM", raising=False)
    report = map_design(str(complete_library), str(DESIGN), TOP, tmp_path / "work")
    assert report.passed, report.text()
    assert report.cells == {"own_nand2": 2, "own_inv": 1}

    # Environment that Yosys saw
    seen = json.loads(record.read_text())
    assert seen["args"] == ["-s", mapping.SCRIPT_FILE]
    assert seen["term"]
    assert len(seen["tmpdir"]) <= mapping.SHORT_BASE + len("/ersa-abc-") + 8
    assert str(long_folder) not in seen["tmpdir"]
    assert not Path(seen["tmpdir"]).exists()


def test_script_holds_every_step(complete_library, tmp_path, monkeypatch):
    stand_in_yosys(tmp_path, monkeypatch, {}, code=1)
    map_design(str(complete_library), str(DESIGN), TOP, tmp_path / "work")
    script = (tmp_path / "work" / mapping.SCRIPT_FILE).read_text().splitlines()
    library = str(complete_library.resolve())
    assert script[0] == f"read_liberty -lib {library}"
    assert script[1] == f"read_verilog {DESIGN.resolve()}"
    assert f"synth -flatten -top {TOP}" in script
    assert f"abc -liberty {library}" in script
    assert script.index("tribuf") == script.index("proc") + 1
    assert script.index(f"write_json {mapping.PORTS_FILE}") > script.index("tribuf")
    assert script.index(f"synth -flatten -top {TOP}") < script.index(f"techmap -map {mapping.THREE_STATE_MAP}")
    assert script.index(f"techmap -map {mapping.THREE_STATE_MAP}") < script.index(f"abc -liberty {library}")
    assert "own_ebufn _TECHMAP_REPLACE_" in (tmp_path / "work" / mapping.THREE_STATE_MAP).read_text()
    assert script.index("opt_clean") > script.index(f"abc -liberty {library}")
    assert f"tee -q -o {mapping.STAT_FILE} stat -json -liberty {library}" in script
    assert script[-1] == f"write_verilog -noattr -noexpr {mapping.NETLIST_FILE}"


def test_yosys_exit_code_fails_with_its_error_line(complete_library, tmp_path, monkeypatch):
    stand_in_yosys(tmp_path, monkeypatch, {
        mapping.PORTS_FILE:   design_json(),
        mapping.NETLIST_FILE: netlist(["own_inv"]),
        mapping.STAT_FILE:    stat_json({"own_inv": 1}),
    }, code=1, printed="ERROR: ABC failed with status 6")
    report = map_design(str(complete_library), str(DESIGN), TOP, tmp_path / "work")
    assert not report.passed and not report.cells
    assert report.problems == ["yosys exited 1: ERROR: ABC failed with status 6"]


def test_time_out_fails_and_stops_yosys(complete_library, tmp_path, monkeypatch):
    record = stand_in_yosys(tmp_path, monkeypatch, {}, sleep=60.0)
    started = time.monotonic()
    report = map_design(str(complete_library), str(DESIGN), TOP, tmp_path / "work", timeout=1.0)
    assert time.monotonic() - started < 30.0
    assert not report.passed and not report.cells
    assert "did not finish within 1 s" in report.problems[0]
    with pytest.raises(ProcessLookupError):
        os.kill(json.loads(record.read_text())["pid"], 0)


@pytest.mark.parametrize("files, message", [
    ({}, "Yosys wrote no design JSON"),
    ({mapping.PORTS_FILE: design_json()}, "cannot read the mapped netlist"),
    ({mapping.PORTS_FILE: design_json(), mapping.NETLIST_FILE: netlist(["own_inv"])}, "Yosys wrote no stat JSON"),
    ({mapping.PORTS_FILE: "{\"modules\": ", mapping.NETLIST_FILE: netlist(["own_inv"])}, "cannot read the design"),
    ({mapping.PORTS_FILE: design_json(), mapping.NETLIST_FILE: "module mapping_sample(a;\n",
      mapping.STAT_FILE: stat_json({"own_inv": 1})}, r"mapped.v:1: expected"),
    ({mapping.PORTS_FILE: design_json(), mapping.NETLIST_FILE: netlist(["own_inv"]),
      mapping.STAT_FILE: "[]"}, "no 'modules' object"),
    ({mapping.PORTS_FILE: design_json(), mapping.NETLIST_FILE: netlist(["own_inv"]),
      mapping.STAT_FILE: json.dumps({"modules": {f"\\{TOP}": {"num_cells": 2,
                                                            "num_cells_by_type": {"own_inv": 1}}}})},
     "add up to 1, not to num_cells 2"),
    ({mapping.PORTS_FILE: design_json(), mapping.NETLIST_FILE: netlist(["own_inv"]),
      mapping.STAT_FILE: stat_json({"own_inv": 2})}, "differ from those of Yosys stat"),
    ({mapping.PORTS_FILE: design_json(), mapping.NETLIST_FILE: netlist(["own_inv", "own_nand2"]),
      mapping.STAT_FILE: stat_json({"own_inv": 1, "own_nand3": 1})}, "differ from those of Yosys stat"),
    ({mapping.PORTS_FILE: json.dumps({"modules": {"other": {"ports": {}}}}),
      mapping.NETLIST_FILE: netlist(["own_inv"]), mapping.STAT_FILE: stat_json({"own_inv": 1})},
     f"module {TOP} or its ports are missing"),
    ({mapping.PORTS_FILE: design_json().replace('"cells": {}, ', ""),
      mapping.NETLIST_FILE: netlist(["own_inv"]), mapping.STAT_FILE: stat_json({"own_inv": 1})},
     f"module {TOP} has no cells object"),
    ({mapping.PORTS_FILE: design_json().replace('"cells": {}', '"cells": {"t": {"type": "$tribuf", '
                                                '"connections": {"Y": ["z"]}}}'),
      mapping.NETLIST_FILE: netlist(["own_inv"]), mapping.STAT_FILE: stat_json({"own_inv": 1})},
     "three-state driver t of mapping_sample drives no net"),
])
def test_unreadable_yosys_output_fails(complete_library, tmp_path, monkeypatch, files, message):
    stand_in_yosys(tmp_path, monkeypatch, files)
    with pytest.raises(ErsaError, match=message):
        map_design(str(complete_library), str(DESIGN), TOP, tmp_path / "work")


# ---------------------------------------------------------------------------
# Netlist rules
# ---------------------------------------------------------------------------

LIBRARY_CELLS = {"own_inv", "own_nand2", "own_ebufn"}
CARRIER       = ThreeStateCell("own_ebufn", 10.0, "A", "TE_B", "Z", inverting=False, enable_low=True)


def checked(text: str, ports=None, carrier=None, drivers=()) -> MappingReport:
    report = MappingReport(liberty="own.lib", design="own.v", top=TOP)
    check_netlist(parse_netlist(text, "hand.v"), "hand.v", TOP, LIBRARY_CELLS,
                  DESIGN_PORTS if ports is None else ports, report, carrier, drivers)
    return report


def bus_netlist(nets: list[str]) -> str:
    """The netlist of one inverter and an own_ebufn driving each of NETS."""
    drivers = [f"  own_ebufn _{30 + number}_ (\n    .A(a[{number % 4}]),\n    .TE_B(enable[{number % 4}]),\n"
               f"    .Z({net})\n  );" for number, net in enumerate(nets)]
    return netlist(["own_inv"], extra="\n".join(drivers))


@pytest.mark.parametrize("order", [["own_nand2", "own_nand2", "own_inv"], ["own_inv", "own_nand2", "own_nand2"]])
def test_counts_of_unequal_types_in_both_orders(order):
    report = checked(netlist(order))
    assert report.passed, report.text()
    assert report.cells == {"own_nand2": 2, "own_inv": 1}
    assert report.total == 3


@pytest.mark.parametrize("order", [["sky130_fd_sc_hd__nand2_1", "own_inv"], ["own_inv", "sky130_fd_sc_hd__nand2_1"]])
def test_foreign_cell_fails_in_both_orders(order):
    report = checked(netlist(order))
    assert not report.passed
    assert report.foreign == {"sky130_fd_sc_hd__nand2_1": 1}
    assert report.cells == {"own_inv": 1}
    assert report.problems == ["cells that the library does not hold: sky130_fd_sc_hd__nand2_1 x1"]


@pytest.mark.parametrize("kind", ["\\$_AND_ ", "\\$_NOT_ ", "\\$_MUX_ "])
def test_internal_cell_left_fails(kind):
    report = checked(netlist(["own_inv", kind, kind]))
    assert not report.passed
    assert report.internal == {kind.strip()[1:]: 2}
    assert report.problems == [f"Yosys internal cells left: {kind.strip()[1:]} x2"]


def test_lut_with_parameters_fails():
    lut = "\n".join(["  \\$lut  #(", "    .LUT(4'h6),", "    .WIDTH(32'd2)", "  ) _20_ (",
                     "    .A({ a[0], b[0] }),", "    .Y(_00_)", "  );"])
    report = checked(netlist(["own_inv"], extra=lut))
    assert report.internal == {"$lut": 1}
    assert not report.passed


def test_logic_in_an_assign_fails():
    report = checked(netlist(["own_inv"], extra="  assign parity = a[0] ^ b[0];"))
    assert not report.passed
    assert len(report.problems) == 1 and "logic left in assign" in report.problems[0]


def test_netlist_without_cell_fails():
    report = checked(netlist([]))
    assert not report.passed
    assert report.problems == ["no cell of the library is mapped"]


def test_netlist_of_foreign_cells_only_fails_twice():
    report = checked(netlist(["other_cell"]))
    assert report.problems == ["cells that the library does not hold: other_cell x1",
                               "no cell of the library is mapped"]


def test_bus_that_keeps_its_drivers_passes():
    report = checked(bus_netlist(["bus[0]", "bus[1]"] * 4), carrier=CARRIER, drivers=BUS_DRIVERS)
    assert report.passed, report.text()
    assert report.cells == {"own_inv": 1, "own_ebufn": 8}
    assert "bus: 8 three-state drivers on 2 net(s), carried by own_ebufn (buffer, enable active low)" in report.text()


@pytest.mark.parametrize("nets, found", [
    (["bus[0]", "bus[1]"],                       "2 cell(s) own_ebufn on 2 net(s) after mapping (1, 1 per net)"),
    (["bus[0]"] * 8,                              "8 cell(s) own_ebufn on 1 net(s) after mapping (8 per net)"),
    (["bus[0]"] * 3 + ["bus[1]"] * 5,             "8 cell(s) own_ebufn on 2 net(s) after mapping (3, 5 per net)"),
    (["bus[0]", "bus[1]"] * 4 + ["_00_"],         "9 cell(s) own_ebufn on 3 net(s) after mapping (1, 4, 4 per net)"),
    ([],                                          "0 cell(s) own_ebufn on 0 net(s) after mapping (none per net)"),
])
def test_bus_that_loses_or_gains_drivers_fails(nets, found):
    report = checked(bus_netlist(nets), carrier=CARRIER, drivers=BUS_DRIVERS)
    assert not report.passed
    assert report.problems == ["the bus has 8 three-state drivers on 2 net(s) in the design (4, 4 per net), "
                               f"but {found}"]


def test_three_state_cell_without_output_fails():
    text = bus_netlist(["bus[0]", "bus[1]"] * 4).replace("    .Z(bus[1])", "    .Z()", 1)
    report = checked(text, carrier=CARRIER, drivers=BUS_DRIVERS)
    assert report.problems[0] == "1 cell(s) own_ebufn with pin Z unconnected"
    assert "(3, 4 per net)" in report.problems[1]


def test_drivers_without_carrier_fail():
    report = checked(netlist(["own_inv"]), drivers=BUS_DRIVERS)
    assert report.problems == ["the design has 8 three-state drivers on 2 net(s), and the library holds no "
                               "three-state buffer or inverter that can carry them"]


def test_design_without_bus_needs_no_carrier():
    assert checked(netlist(["own_inv"])).passed
    report = checked(netlist(["own_inv"]), carrier=CARRIER)
    assert report.passed and "bus:" not in report.text()


@pytest.mark.parametrize("ports, message", [
    ({name: value for name, value in DESIGN_PORTS.items() if name != "parity"},
     "port parity of the mapped module is not a port of the design"),
    ({**DESIGN_PORTS, "spare": ("input", 1)}, "port spare of the design is missing"),
    ({**DESIGN_PORTS, "sum": ("output", 5)}, "port sum is output of 4 bit(s) after mapping, output of 5"),
    ({**DESIGN_PORTS, "carry": ("input", 1)}, "port carry is output of 1 bit(s) after mapping, input of 1"),
])
def test_lost_or_changed_port_fails(ports, message):
    report = checked(netlist(["own_inv"]), ports=ports)
    assert not report.passed
    assert any(message in problem for problem in report.problems), report.problems


@pytest.mark.parametrize("text, message", [
    ("", "holds no module"),
    (netlist(["own_inv"]).replace("endmodule", ""), "is not closed"),
    (netlist(["own_inv"]).replace("endmodule", "  initial x = 1;\nendmodule"), "unexpected 'initial'"),
    (netlist(["own_inv"]).replace("endmodule", "  always @* x = 1;\nendmodule"), "unexpected character '@'"),
    (netlist(["own_inv"]).replace("    .Y(_00_)", "    _00_"), "named pin connection"),
    (netlist(["own_inv"]).replace("  );", "  )", 1), "expected ';'"),
    (netlist(["own_inv"]).replace("wire _00_;", "wire _00_; `"), "unexpected character '`'"),
    (netlist(["own_inv"]).replace("endmodule", "/* endmodule"), "comment not closed"),
    (netlist(["own_inv"]).replace("  input select;\n", ""), "port select has no direction"),
    (netlist(["own_inv"]) + netlist(["own_inv"]), "expected the one flattened module"),
    (netlist(["own_inv"]).replace(f"module {TOP}", "module other"), "found other"),
    (netlist(["own_inv"]).replace("    .Y(_00_)", "    .A(_00_)"), "pin A connected twice"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(ErsaError, match=message):
        checked(text)


def test_parse_error_names_the_line():
    text = netlist(["own_inv"]).replace("  wire _00_;", "  wire _00_ _01_;")
    line = text.splitlines().index("  wire _00_ _01_;") + 1
    with pytest.raises(ErsaError, match=rf"^hand.v:{line}: expected ';'"):
        checked(text)


def test_escaped_names_of_yosys_output_are_read():
    text = netlist(["own_inv"]).replace(f"module {TOP}(", f"module \\{TOP} (")
    text = text.replace("own_inv _10_", "own_inv \\u.inv[0] ")
    report = checked(text)
    assert report.passed and report.cells == {"own_inv": 1}


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def test_command_passes_when_every_library_maps(complete_library, tmp_path, capsys):
    assert main(["map", str(complete_library), "--work", str(tmp_path / "work")]) == 0
    printed = capsys.readouterr().out
    assert "maps" in printed and "own_inv" in printed and "mapping fails" not in printed


@pytest.mark.parametrize("failing_first", [True, False])
def test_command_fails_when_any_library_fails_in_both_orders(complete_library, tmp_path, tt_conditions,
                                                             capsys, failing_first):
    short = made_up_library(tmp_path, "own_short", NO_INVERTER, tt_conditions, three_state=True)
    libraries = [str(short), str(complete_library)] if failing_first else [str(complete_library), str(short)]
    assert main(["map", *libraries, "--work", str(tmp_path / "work")]) == 1
    printed = capsys.readouterr().out
    assert f"mapping fails: {short}" in printed.splitlines()[-1]
    assert "library " + str(complete_library) + ": maps" in printed


def test_command_error_gives_two(tmp_path, capsys):
    assert main(["map", str(tmp_path / "absent.lib"), "--work", str(tmp_path / "work")]) == 2
    assert "Liberty file not found" in capsys.readouterr().err
    assert main(["map", "--design", str(DESIGN)]) == 2
    assert "needs --top" in capsys.readouterr().err
