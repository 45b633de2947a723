# ---------------------------------------------------------------------------
# test_views.py : tests of the Liberty and Verilog writers and reader
# ---------------------------------------------------------------------------

import copy
import itertools
import math
import re
import shutil
import subprocess

import pytest

from ersa.data import (Cell, CellModel, Conditions, ErsaError, Function, Table, TimingGroup,
                       TimingTables)
from ersa.views import (ExpressionParser, PathDelay, evaluate_expression, liberty_number, read_liberty_tables,
                        write_liberty, write_verilog)

from filesystem import fail_writes

LIBRARY       = "ersa_test_tt_025C_1v80"
HEADER        = ["command: pytest tests/test_views.py", "commit: none", "run: made-up tables"]
TOOL_TIMEOUT  = 60


# ---------------------------------------------------------------------------
# Made-up models
# ---------------------------------------------------------------------------

def made_up_conditions() -> Conditions:
    return Conditions(
        corner="tt_025C_1v80", process="tt", voltage=1.8, temperature=25.0,
        time_unit="1ns", capacitive_unit="pf", voltage_unit="1V", current_unit="1mA",
        leakage_unit="1nW", resistance_unit="1kohm",
        input_rise_pct=50.0, input_fall_pct=50.0, output_rise_pct=50.0, output_fall_pct=50.0,
        slew_lower_rise_pct=20.0, slew_upper_rise_pct=80.0,
        slew_lower_fall_pct=20.0, slew_upper_fall_pct=80.0,
        slew_derate=1.0, default_max_transition=1.5,
        slew_axis=[0.01 * 1.9 ** step for step in range(7)],
        load_axis=[0.0005 * 2.3 ** step for step in range(7)])


def made_up_table(rows: int, columns: int, offset: float) -> Table:
    """Distinct values that use all seven digits, one of them negative and one tiny."""
    slews = [0.0123456789 * 1.7 ** step for step in range(rows)]
    loads = [0.000512345678 * 1.9 ** step for step in range(columns)]
    values = [[offset + 0.0731234567 * slew_step + 0.0123987654 * load_step ** 1.5
               for load_step in range(columns)] for slew_step in range(rows)]
    values[0][0] = -0.00123456789
    values[0][1] = 3.21987654e-5
    return Table(index_1=slews, index_2=loads, values=values)


def supplies() -> dict:
    return dict(power="VPWR", ground="VGND", nwell="VPB", pwell="VNB")


def tristate_model() -> CellModel:
    cell = Cell(name="own_einvn", path="own_einvn.spice",
                ports=["A", "TE_B", "Z", "VGND", "VNB", "VPB", "VPWR"],
                inputs=["A", "TE_B"], outputs=["Z"], **supplies())
    timing = [
        TimingTables(TimingGroup("A", "Z", "combinational", "negative_unate"),
                     made_up_table(7, 7, 0.1), made_up_table(7, 7, 0.2),
                     made_up_table(7, 7, 0.3), made_up_table(7, 7, 0.4)),
        TimingTables(TimingGroup("TE_B", "Z", "three_state_enable", "negative_unate"),
                     made_up_table(9, 12, 0.15), made_up_table(9, 12, 0.25),
                     made_up_table(9, 12, 0.35), made_up_table(9, 12, 0.45)),
        TimingTables(TimingGroup("TE_B", "Z", "three_state_disable", "positive_unate"),
                     made_up_table(9, 12, 0.05), made_up_table(9, 12, 0.06)),
    ]
    capacitance = {"A": {"rise": 0.00212345, "fall": 0.00201234},
                   "TE_B": {"rise": 0.00312345, "fall": 0.00298765},
                   "Z": {"rise": 0.00221234, "fall": 0.00231234}}
    return CellModel(cell=cell, functions=[Function("Z", "!A", three_state="TE_B")],
                     timing=timing, capacitance=capacitance, area=3.7536)


def aoi_model() -> CellModel:
    cell = Cell(name="own_aoi22", path="own_aoi22.spice",
                ports=["A1", "A2", "B1", "B2", "Y", "VGND", "VNB", "VPB", "VPWR"],
                inputs=["A1", "A2", "B1", "B2"], outputs=["Y"], **supplies())
    timing = []
    for pin in cell.inputs:
        timing.append(TimingTables(TimingGroup(pin, "Y", "combinational", "negative_unate"),
                                   made_up_table(7, 7, 0.11), made_up_table(7, 7, 0.12),
                                   made_up_table(7, 7, 0.13), made_up_table(7, 7, 0.14)))
    timing.append(TimingTables(TimingGroup("A1", "Y", "combinational", "negative_unate", when="A2&!B1&B2"),
                               made_up_table(7, 7, 0.21), made_up_table(7, 7, 0.22),
                               made_up_table(7, 7, 0.23), made_up_table(7, 7, 0.24)))
    capacitance = {pin: {"rise": 0.0024 + 0.0001 * index, "fall": 0.0023 + 0.0001 * index}
                   for index, pin in enumerate(cell.inputs)}
    return CellModel(cell=cell, functions=[Function("Y", "(!A1&!B1) | (!A1&!B2) | (!A2&!B1) | (!A2&!B2)")],
                     timing=timing, capacitance=capacitance, area=4.5)


def tied_model() -> CellModel:
    """The AOI with its bodies on the rails, so with no bias pins."""
    model = aoi_model()
    model.cell.name = "own_aoi22_tied"
    model.cell.ports = [port for port in model.cell.ports if port not in ("VPB", "VNB")]
    model.cell.nwell = model.cell.pwell = None
    return model


def written_library(tmp_path, models=None):
    path = tmp_path / f"{LIBRARY}.lib"
    write_liberty(path, LIBRARY, made_up_conditions(), models or [tristate_model(), aoi_model()], HEADER)
    return path


def as_written(value: float) -> float:
    return float(liberty_number(value))


# ---------------------------------------------------------------------------
# Numbers and expressions
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("value, text", [
    (0.0, "0.0000000000"), (-0.0, "0.0000000000"), (1.5, "1.5000000000"),
    (0.0012885812345, "0.0012885810"), (-0.123456789, "-0.1234568000"),
    (3.21987654e-5, "3.219877e-05"), (1.0e-4, "0.0001000000"), (9.9999994e-5, "9.999999e-05"),
    (12345.678912, "12345.6800000000"),
])
def test_liberty_number(value, text):
    assert liberty_number(value) == text


@pytest.mark.parametrize("text, reference", [
    ("A^B&C", lambda values: (values["A"] ^ values["B"]) & values["C"]),
    ("C&A^B", lambda values: values["C"] & (values["A"] ^ values["B"])),
    ("A|B&C", lambda values: values["A"] | (values["B"] & values["C"])),
    ("A&B|C", lambda values: (values["A"] & values["B"]) | values["C"]),
    ("A B + C'", lambda values: (values["A"] & values["B"]) | (1 - values["C"])),
    ("!(A*B)+!C", lambda values: (1 - (values["A"] & values["B"])) | (1 - values["C"])),
    ("!A^B", lambda values: (1 - values["A"]) ^ values["B"]),
])
def test_expression_precedence(text, reference):
    tree = ExpressionParser(text).parse()
    for bits in itertools.product((0, 1), repeat=3):
        inputs = dict(zip("ABC", bits))
        assert evaluate_expression(tree, inputs) == reference(inputs), (text, inputs)


# ---------------------------------------------------------------------------
# Liberty round trip
# ---------------------------------------------------------------------------

def test_two_grids_give_two_templates(tmp_path):
    library = read_liberty_tables(written_library(tmp_path))
    assert sorted(library["templates"]) == ["ersa_7x7_0", "ersa_9x12_1"]
    first = made_up_table(7, 7, 0.0)
    second = made_up_table(9, 12, 0.0)
    assert library["templates"]["ersa_7x7_0"]["index_1"] == [as_written(v) for v in first.index_1]
    assert library["templates"]["ersa_9x12_1"]["index_2"] == [as_written(v) for v in second.index_2]
    for template in library["templates"].values():
        assert template["variable_1"] == "input_net_transition"
        assert template["variable_2"] == "total_output_net_capacitance"


def test_every_number_reads_back(tmp_path):
    models = [tristate_model(), aoi_model()]
    library = read_liberty_tables(written_library(tmp_path, models))
    assert library["library"] == LIBRARY
    assert list(library["cells"]) == ["own_einvn", "own_aoi22"]
    compared = 0

    for model in models:
        cell = library["cells"][model.cell.name]
        assert cell["area"] == as_written(model.area)

        # Pin capacitance
        for pin, edges in model.capacitance.items():
            written = cell["pins"][pin]
            assert written["rise_capacitance"] == as_written(edges["rise"])
            assert written["fall_capacitance"] == as_written(edges["fall"])
            assert written["capacitance"] == as_written((edges["rise"] + edges["fall"]) / 2)

        # Timing tables
        for tables in model.timing:
            group = tables.group
            matches = [timing for timing in cell["pins"][group.pin]["timing"]
                       if timing["related_pin"] == group.related_pin
                       and timing["timing_type"] == group.timing_type
                       and timing.get("when") == group.when]
            assert len(matches) == 1, group
            timing = matches[0]
            assert timing["timing_sense"] == group.timing_sense
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                table = getattr(tables, kind)
                if table is None:
                    continue
                read = timing["tables"][kind]
                assert read["template"] == f"ersa_{len(table.index_1)}x{len(table.index_2)}_" + (
                    "0" if len(table.index_1) == 7 else "1")
                assert read["index_1"] == [as_written(v) for v in table.index_1]
                assert read["index_2"] == [as_written(v) for v in table.index_2]
                assert read["values"] == [[as_written(v) for v in row] for row in table.values]
                for row_read, row in zip(read["values"], table.values):
                    for value_read, value in zip(row_read, row):
                        assert math.isclose(value_read, value, rel_tol=1e-6, abs_tol=1e-12)
                        compared += 1
    assert compared == 4 * 49 + 2 * 108 + 4 * 108 + 5 * 4 * 49


def test_header_attributes_come_from_conditions(tmp_path):
    path = written_library(tmp_path)
    library = read_liberty_tables(path)
    attributes = library["attributes"]
    assert attributes["delay_model"] == "table_lookup"
    assert attributes["time_unit"] == "1ns"
    assert attributes["pulling_resistance_unit"] == "1kohm"
    assert attributes["slew_lower_threshold_pct_rise"] == 20.0
    assert attributes["slew_upper_threshold_pct_fall"] == 80.0
    assert attributes["input_threshold_pct_rise"] == 50.0
    assert attributes["slew_derate_from_library"] == 1.0
    assert attributes["nom_voltage"] == 1.8
    assert attributes["default_max_transition"] == 1.5
    assert attributes["default_operating_conditions"] == "tt_025C_1v80"
    text = path.read_text()
    assert text.startswith("/*")
    for line in HEADER:
        assert f" * {line}" in text
    assert 'capacitive_load_unit (1, "pf");' in text
    assert 'operating_conditions ("tt_025C_1v80")' in text


def test_pins_functions_and_supplies(tmp_path):
    library = read_liberty_tables(written_library(tmp_path))
    tristate = library["cells"]["own_einvn"]
    assert tristate["pins"]["Z"]["function"] == "!A"
    assert tristate["pins"]["Z"]["three_state"] == "TE_B"
    assert tristate["pins"]["Z"]["direction"] == "output"
    assert tristate["pins"]["A"]["direction"] == "input"
    assert tristate["pins"]["A"]["related_power_pin"] == "VPWR"
    assert tristate["pins"]["A"]["related_ground_pin"] == "VGND"
    assert tristate["pins"]["A"]["max_transition"] == 1.5
    assert tristate["pg_pins"]["VGND"] == {"pg_type": "primary_ground", "related_bias_pin": "VNB",
                                           "voltage_name": "VGND"}
    assert tristate["pg_pins"]["VPWR"] == {"pg_type": "primary_power", "related_bias_pin": "VPB",
                                           "voltage_name": "VPWR"}
    assert tristate["pg_pins"]["VNB"]["pg_type"] == "pwell"
    assert tristate["pg_pins"]["VPB"]["pg_type"] == "nwell"
    assert "capacitance" not in library["cells"]["own_aoi22"]["pins"]["Y"]


def test_disable_group_holds_delays_and_scalar_transitions(tmp_path):
    library = read_liberty_tables(written_library(tmp_path))
    disable = [timing for timing in library["cells"]["own_einvn"]["pins"]["Z"]["timing"]
               if timing["timing_type"] == "three_state_disable"]
    assert len(disable) == 1
    tables = disable[0]["tables"]
    assert sorted(tables) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    for kind in ("rise_transition", "fall_transition"):
        assert tables[kind] == {"template": "scalar", "index_1": [], "index_2": [], "values": [[0.0]]}


def test_when_writes_sdf_cond(tmp_path):
    library = read_liberty_tables(written_library(tmp_path))
    conditional = [timing for timing in library["cells"]["own_aoi22"]["pins"]["Y"]["timing"]
                   if "when" in timing]
    assert len(conditional) == 1
    assert conditional[0]["when"] == "A2&!B1&B2"
    assert conditional[0]["sdf_cond"] == "A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b1"


def test_tied_cell_has_no_bias_pins(tmp_path):
    library = read_liberty_tables(written_library(tmp_path, [tied_model()]))
    pg_pins = library["cells"]["own_aoi22_tied"]["pg_pins"]
    assert pg_pins == {"VGND": {"pg_type": "primary_ground", "voltage_name": "VGND"},
                       "VPWR": {"pg_type": "primary_power", "voltage_name": "VPWR"}}


@pytest.mark.parametrize("order", ["smaller first", "smaller last"])
def test_max_capacitance_is_the_least_last_load_in_both_orders(tmp_path, order):
    model = aoi_model()
    shorter = made_up_table(7, 6, 0.3)
    groups = [model.timing[0], model.timing[1]]
    if order == "smaller last":
        groups.reverse()
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        setattr(groups[0], kind, shorter)
    library = read_liberty_tables(written_library(tmp_path, [model]))
    assert library["cells"]["own_aoi22"]["pins"]["Y"]["max_capacitance"] == as_written(shorter.index_2[-1])


# ---------------------------------------------------------------------------
# Writer refusals
# ---------------------------------------------------------------------------

def broken(change) -> CellModel:
    model = tristate_model()
    change(model)
    return model


@pytest.mark.parametrize("change, message", [
    (lambda model: model.timing[0].cell_rise.values[3].__setitem__(2, math.nan), "not finite"),
    (lambda model: model.timing[0].cell_fall.values[0].__setitem__(0, math.inf), "not finite"),
    (lambda model: setattr(model.timing[0], "rise_transition", Table([], [], [])), "empty table"),
    (lambda model: setattr(model.timing[0].fall_transition, "values", []), "empty table"),
    (lambda model: model.timing[1].cell_rise.values.pop(), "rows for"),
    (lambda model: model.timing[1].cell_rise.values[4].pop(), "holds 11 values"),
    (lambda model: model.timing[0].cell_rise.index_1.__setitem__(1, 0.001), "does not rise"),
    (lambda model: setattr(model.timing[0].cell_rise, "index_2", [0.001] * 7), "does not rise"),
    (lambda model: [setattr(model.timing[2], kind, None) for kind in ("cell_rise", "cell_fall")], "no table"),
    (lambda model: setattr(model.functions[0], "function", "!A &"), "not valid Liberty"),
    (lambda model: setattr(model.functions[0], "function", "!(A"), "not valid Liberty"),
    (lambda model: setattr(model.functions[0], "function", "!Q"), "names Q"),
    (lambda model: setattr(model.functions[0], "function", '"A"'), "double quote"),
    (lambda model: setattr(model.functions[0], "three_state", None), "three-state arc on a pin without"),
    (lambda model: model.capacitance.pop("TE_B"), "capacitance missing"),
    (lambda model: model.capacitance.pop("Z"), "capacitance missing"),
    (lambda model: model.capacitance["A"].__setitem__("fall", math.nan), "not a positive number"),
    (lambda model: model.capacitance["A"].__setitem__("rise", -0.001), "not a positive number"),
    (lambda model: setattr(model, "area", 0.0), "area"),
    (lambda model: setattr(model, "functions", []), "no function for output Z"),
    (lambda model: setattr(model, "timing", []), "no timing group"),
    (lambda model: setattr(model.timing[0].group, "timing_sense", "positive"), "timing_sense positive"),
    (lambda model: setattr(model.timing[0].group, "related_pin", "Z"), "Z is not an input"),
    (lambda model: setattr(model.timing[0].group, "when", "TE_B &"), "not valid Liberty"),
])
def test_writer_refuses_bad_models(tmp_path, change, message):
    path = tmp_path / "refused.lib"
    with pytest.raises(ErsaError, match=message):
        write_liberty(path, LIBRARY, made_up_conditions(), [broken(change)], HEADER)
    assert not path.exists()


def test_writer_refuses_comment_breaker_and_duplicate_cells(tmp_path):
    with pytest.raises(ErsaError, match="comment block"):
        write_liberty(tmp_path / "a.lib", LIBRARY, made_up_conditions(), [tristate_model()], ["a */ b"])
    with pytest.raises(ErsaError, match="given twice"):
        write_liberty(tmp_path / "b.lib", LIBRARY, made_up_conditions(),
                      [tristate_model(), tristate_model()], HEADER)
    with pytest.raises(ErsaError, match="no cell"):
        write_liberty(tmp_path / "c.lib", LIBRARY, made_up_conditions(), [], HEADER)


# ---------------------------------------------------------------------------
# Reader refusals
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ('area : 3.7536000000;', 'area : 3.7536000000', "expected ';'"),
    ('values ("0.0000000000");', 'values ("0.0000000000, x");', "is not a list of numbers"),
    ('timing_type : "three_state_disable";', 'timing_type : "three_state_disable;', "string not closed"),
    ('delay_model : "table_lookup";', 'delay_model : "table_lookup"; /* open', "comment not closed"),
])
def test_reader_names_the_line_of_a_parse_error(tmp_path, old, new, message):
    path = written_library(tmp_path)
    text = path.read_text()
    assert old in text
    line = text[:text.index(old)].count("\n") + 1
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ErsaError, match=rf"{re.escape(str(path))}:{line}: .*{message}"):
        read_liberty_tables(path)


def test_reader_refuses_truncated_file(tmp_path):
    path = written_library(tmp_path)
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises(ErsaError, match=r":\d+: "):
        read_liberty_tables(path)


def test_reader_refuses_short_table(tmp_path):
    path = written_library(tmp_path)
    text = path.read_text()
    path.write_text(re.sub(r', \\\n\s*"[^"]*"\);', ");", text, count=1))
    with pytest.raises(ErsaError, match="6 rows"):
        read_liberty_tables(path)


def test_reader_refuses_missing_file(tmp_path):
    with pytest.raises(ErsaError, match="cannot read"):
        read_liberty_tables(tmp_path / "absent.lib")


# ---------------------------------------------------------------------------
# OpenSTA and Yosys
# ---------------------------------------------------------------------------

def tool(name: str) -> str:
    found = shutil.which(name)
    if not found:
        pytest.skip(f"{name} is not on PATH, so this check cannot run here")
    return found


def run(command: list[str], folder) -> str:
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TOOL_TIMEOUT)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    return output


def test_opensta_reads_the_library_without_warning(tmp_path):
    sta = tool("sta")
    path = written_library(tmp_path, [tristate_model(), aoi_model(), tied_model()])
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n"
                      f'puts "ersa cells [llength [get_lib_cells {LIBRARY}/*]]"\n'
                      "exit\n")
    output = run([sta, "-no_init", "-no_splash", "-exit", str(script)], tmp_path)
    assert "Warning" not in output and "Error" not in output, output
    assert "ersa cells 3" in output, output


def test_yosys_reads_the_library_without_warning(tmp_path):
    yosys = tool("yosys")
    path = written_library(tmp_path, [tristate_model(), aoi_model(), tied_model()])
    output = run([yosys, "-p", f"read_liberty -lib {path}"], tmp_path)
    assert "Warning" not in output and "ERROR" not in output and "Error" not in output, output
    assert "Imported 3 cell types from liberty file." in output, output


# ---------------------------------------------------------------------------
# Verilog
# ---------------------------------------------------------------------------

def test_verilog_of_a_plain_cell_parses_in_yosys(tmp_path):
    yosys = tool("yosys")
    model = aoi_model()
    path = tmp_path / "own_aoi22.v"
    write_verilog(path, model.cell, model.functions)
    text = path.read_text()
    assert "`timescale 1ns/1ps" in text and "`celldefine" in text and "`endcelldefine" in text
    assert "module own_aoi22 (A1, A2, B1, B2, Y);" in text
    assert "VPWR" not in text and "VGND" not in text
    output = run([yosys, "-p", f"read_verilog {path}"], tmp_path)
    assert "Warning" not in output and "ERROR" not in output, output


def test_verilog_of_a_tristate_cell_gives_z(tmp_path):
    yosys = tool("yosys")
    model = tristate_model()
    path = tmp_path / "own_einvn.v"
    write_verilog(path, model.cell, model.functions)
    assert "assign Z = (TE_B) ? 1'bz : (~A);" in path.read_text()
    assert "(((" not in path.read_text()
    dumped = tmp_path / "dumped.v"
    output = run([yosys, "-p", f"read_verilog {path}; proc; write_verilog -noattr {dumped}"], tmp_path)
    assert "ERROR" not in output, output
    assert re.search(r"1'[bh]z", dumped.read_text()), dumped.read_text()


VERILOG_CASES = [
    ("own_mixed", ["A", "B", "C", "D"], [Function("Y", "!(A&B) ^ (C | D')"),
                                         Function("X", "A B + !C", three_state="!D")]),
    ("own_aoi22", ["A1", "A2", "B1", "B2"], aoi_model().functions),
]


@pytest.mark.parametrize("name, inputs, functions", VERILOG_CASES)
def test_verilog_matches_the_liberty_function_in_simulation(tmp_path, name, inputs, functions):
    iverilog, vvp = tool("iverilog"), tool("vvp")
    outputs = [function.output for function in functions]
    cell = Cell(name=name, path=f"{name}.spice", ports=inputs + outputs + ["VGND", "VNB", "VPB", "VPWR"],
                inputs=inputs, outputs=outputs, **supplies())
    write_verilog(tmp_path / f"{name}.v", cell, functions)

    # Exhaustive testbench
    vectors = list(itertools.product((0, 1), repeat=len(inputs)))
    lines = ["`timescale 1ns/1ps", "module bench;",
             f"    reg {', '.join(inputs)};", f"    wire {', '.join(outputs)};",
             f"    {name} dut ({', '.join(f'.{port}({port})' for port in inputs + outputs)});",
             "    initial begin"]
    for vector in vectors:
        lines += [f"        {port} = {bit};" for port, bit in zip(inputs, vector)]
        formats = " ".join("%b" for _ in outputs)
        lines.append(f'        #1 $display("{formats}", {", ".join(outputs)});')
    lines += ["        $finish;", "    end", "endmodule", ""]
    (tmp_path / "bench.v").write_text("\n".join(lines))
    run([iverilog, "-o", "bench.vvp", "bench.v", f"{name}.v"], tmp_path)
    printed = [line.split() for line in run([vvp, "bench.vvp"], tmp_path).splitlines()
               if re.fullmatch(r"[01xz ]+", line.strip() or "-")]

    # Expected from the Liberty strings
    assert len(printed) == len(vectors)
    for vector, row in zip(vectors, printed):
        values = dict(zip(inputs, vector))
        expected = []
        for function in functions:
            floating = function.three_state and evaluate_expression(
                ExpressionParser(function.three_state).parse(), values)
            logic = evaluate_expression(ExpressionParser(function.function).parse(), values)
            expected.append("z" if floating else str(logic))
        assert row == expected, (values, row, expected)


@pytest.mark.parametrize("writer", ["liberty", "verilog"])
def test_writer_names_the_file_on_a_file_system_error(tmp_path, writer):
    (tmp_path / "taken").write_text("a file where a folder should be\n")
    path = tmp_path / "taken" / f"own.{'lib' if writer == 'liberty' else 'v'}"
    model = tristate_model()
    with pytest.raises(ErsaError, match=f"^cannot write {path} \\(Not a directory\\)$"):
        if writer == "liberty":
            write_liberty(path, LIBRARY, made_up_conditions(), [model], HEADER)
        else:
            write_verilog(path, model.cell, model.functions)
    assert sorted(tmp_path.iterdir()) == [tmp_path / "taken"]


@pytest.mark.parametrize("writer", ["liberty", "verilog"])
def test_writer_on_a_full_disk_keeps_the_earlier_file(tmp_path, monkeypatch, writer):
    path = tmp_path / f"own.{'lib' if writer == 'liberty' else 'v'}"
    path.write_text("an earlier file\n")
    model = tristate_model()
    fail_writes(monkeypatch, path.name)
    with pytest.raises(ErsaError, match=f"^cannot write {path} \\(No space left on device\\)$"):
        if writer == "liberty":
            write_liberty(path, LIBRARY, made_up_conditions(), [model], HEADER)
        else:
            write_verilog(path, model.cell, model.functions)
    monkeypatch.undo()
    assert path.read_text() == "an earlier file\n"
    assert sorted(tmp_path.iterdir()) == [path]


def test_writer_replaces_a_file_whole(tmp_path):
    path = written_library(tmp_path)
    path.write_text("an earlier library\n")
    written_library(tmp_path)
    assert path.read_text().startswith("/*\n * ersa_test_tt_025C_1v80 : Liberty written by ERSA")
    assert sorted(tmp_path.iterdir()) == [path]


def test_verilog_refuses_missing_function_and_odd_names(tmp_path):
    model = tristate_model()
    with pytest.raises(ErsaError, match="no function for output Z"):
        write_verilog(tmp_path / "a.v", model.cell, [])
    for name in ("own cell", "module"):
        odd = copy.deepcopy(model.cell)
        odd.name = name
        with pytest.raises(ErsaError, match="not a plain Verilog name"):
            write_verilog(tmp_path / "b.v", odd, model.functions)
    with pytest.raises(ErsaError, match="names Q"):
        write_verilog(tmp_path / "c.v", model.cell, [Function("Z", "Q")])


# ---------------------------------------------------------------------------
# Specify block
# ---------------------------------------------------------------------------

def specify_text(tmp_path, delays) -> str:
    model = aoi_model()
    path = tmp_path / "own_aoi22.v"
    write_verilog(path, model.cell, model.functions, delays, "a made-up point")
    return path.read_text()


def test_specify_paths_carry_polarity_and_both_edges(tmp_path):
    text = specify_text(tmp_path, [PathDelay("A1", "Y", "negative_unate", 0.1234, 0.0567),
                                   PathDelay("B2", "Y", "positive_unate", 0.0201, 0.0302)])
    assert "(A1 -=> Y) = (0.1234, 0.0567);" in text
    assert "(B2 +=> Y) = (0.0201, 0.0302);" in text
    assert "cell_rise and cell_fall at a made-up point" in text


@pytest.mark.parametrize("order", [0, 1])
def test_binate_pair_becomes_one_path_with_the_larger_delays(tmp_path, order):
    pair = [PathDelay("A1", "Y", "positive_unate", 0.30, 0.10),
            PathDelay("A1", "Y", "negative_unate", 0.20, 0.40)]
    text = specify_text(tmp_path, pair if order == 0 else pair[::-1])
    assert "(A1 => Y) = (0.3000, 0.4000);" in text
    assert text.count("(A1 ") == 1


@pytest.mark.parametrize("delay, message", [
    (PathDelay("Y", "A1", "negative_unate", 0.1, 0.1),   "not input to output"),
    (PathDelay("A1", "Y", "sideways", 0.1, 0.1),          "has sense"),
    (PathDelay("A1", "Y", "negative_unate", math.nan, 0.1), "not finite"),
])
def test_specify_refuses_bad_paths(tmp_path, delay, message):
    with pytest.raises(ErsaError, match=message):
        specify_text(tmp_path, [delay])


def test_verilog_with_specify_parses_in_iverilog(tmp_path):
    text = specify_text(tmp_path, [PathDelay("A1", "Y", "negative_unate", 0.1234, 0.0567)])
    result = subprocess.run([tool("iverilog"), "-o", str(tmp_path / "out"), str(tmp_path / "own_aoi22.v")],
                            capture_output=True, text=True, timeout=TOOL_TIMEOUT)
    assert result.returncode == 0, result.stderr
    assert "specify" in text
