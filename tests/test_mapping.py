# ---------------------------------------------------------------------------
# test_mapping.py : tests of the Yosys mapping check
# ---------------------------------------------------------------------------

import json
import os
import stat
import sys
import tempfile
import time
from pathlib import Path

import pytest

from ersa import mapping
from ersa.__main__ import main
from ersa.data import Cell, CellModel, ErsaError, Function, Table, TimingGroup, TimingTables
from ersa.mapping import MappingReport, check_netlist, map_design, parse_netlist
from ersa.views import read_liberty_tables, write_liberty

ROOT       = Path(__file__).resolve().parents[1]
DESIGN     = ROOT / "tests" / "cases" / "mapping" / "small.v"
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
}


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


def made_up_library(folder: Path, name: str, cells: list[str], conditions) -> Path:
    path = folder / f"{name}.lib"
    models = [made_up_model(conditions, *MADE_UP_CELLS[cell]) for cell in cells]
    write_liberty(path, name, conditions, models, HEADER)
    return path


@pytest.fixture
def complete_library(tmp_path, tt_conditions) -> Path:
    return made_up_library(tmp_path, "own_complete", COMPLETE, tt_conditions)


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
    good = made_up_library(tmp_path, "own_complete", COMPLETE, tt_conditions)
    assert map_design(str(good), str(DESIGN), TOP, work).passed
    bad = made_up_library(tmp_path, "own_short", NO_INVERTER, tt_conditions)
    report = map_design(str(bad), str(DESIGN), TOP, work)
    assert not report.passed and not report.cells
    assert not (work / mapping.NETLIST_FILE).exists()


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
    return json.dumps({"modules": {TOP: {"ports": {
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
])
def test_unreadable_yosys_output_fails(complete_library, tmp_path, monkeypatch, files, message):
    stand_in_yosys(tmp_path, monkeypatch, files)
    with pytest.raises(ErsaError, match=message):
        map_design(str(complete_library), str(DESIGN), TOP, tmp_path / "work")


# ---------------------------------------------------------------------------
# Netlist rules
# ---------------------------------------------------------------------------

LIBRARY_CELLS = {"own_inv", "own_nand2"}


def checked(text: str, ports=None) -> MappingReport:
    report = MappingReport(liberty="own.lib", design="own.v", top=TOP)
    check_netlist(parse_netlist(text, "hand.v"), "hand.v", TOP, LIBRARY_CELLS,
                  DESIGN_PORTS if ports is None else ports, report)
    return report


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
    short = made_up_library(tmp_path, "own_short", NO_INVERTER, tt_conditions)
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
