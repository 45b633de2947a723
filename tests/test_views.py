# ---------------------------------------------------------------------------
# test_views.py : tests of the Liberty and Verilog writers and reader
# ---------------------------------------------------------------------------

import copy
import csv
import io
import itertools
import math
import re
import shutil
import subprocess

import pytest

from ersa.data import (Cell, CellModel, Conditions, ErsaError, Function, Table, TimingGroup,
                       TimingTables)
from ersa.views import (ExpressionParser, PathDelay, evaluate_expression, global_sigma_csv, liberty_number,
                        liberty_text, read_liberty_tables, write_liberty, write_verilog)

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


def nand_model() -> CellModel:
    cell = Cell(name="own_nand2", path="own_nand2.spice", ports=["A", "B", "Y", "VGND", "VNB", "VPB", "VPWR"],
                inputs=["A", "B"], outputs=["Y"], **supplies())
    timing = [TimingTables(TimingGroup(pin, "Y", "combinational", "negative_unate"),
                           made_up_table(7, 7, 0.1 + shift), made_up_table(7, 7, 0.2 + shift),
                           made_up_table(7, 7, 0.3 + shift), made_up_table(7, 7, 0.4 + shift))
              for pin, shift in (("A", 0.0), ("B", 0.01))]
    capacitance = {"A": {"rise": 0.00232345, "fall": 0.00221234}, "B": {"rise": 0.00242345, "fall": 0.00231234}}
    return CellModel(cell=cell, functions=[Function("Y", "!(A&B)")], timing=timing,
                     capacitance=capacitance, area=3.7536)


SIGMA_ROWS     = [1, 4]
SIGMA_COLUMNS  = [0, 3, 6]
SIGMA_SCALE    = {"cell_rise": 1.0, "cell_fall": 2.0, "rise_transition": 3.0, "fall_transition": 4.0}


def sigma_subset(nominal: Table, kind: str, scale: float = 1.0, rows=None, columns=None) -> Table:
    """Sigma on a subset of the nominal grid, every entry distinct and every kind apart."""
    rows = SIGMA_ROWS if rows is None else rows
    columns = SIGMA_COLUMNS if columns is None else columns
    values = [[scale * SIGMA_SCALE[kind] * (0.0011 + 0.00037 * row + 0.000053 * column) for column in columns]
              for row in rows]
    return Table([nominal.index_1[row] for row in rows], [nominal.index_2[column] for column in columns], values)


def with_sigma(model: CellModel) -> CellModel:
    """Mismatch sigma on all four tables of the first group and on the delays of any disable group."""
    for number, tables in enumerate(model.timing):
        disable = tables.group.timing_type == "three_state_disable"
        if number == 0 or disable:
            kinds = ("cell_rise", "cell_fall") if disable else ("cell_rise", "cell_fall", "rise_transition",
                                                               "fall_transition")
            tables.sigma = {kind: sigma_subset(getattr(tables, kind), kind, 1.5 if disable else 1.0)
                            for kind in kinds}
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
# LVF sigma tables
# ---------------------------------------------------------------------------

def test_sigma_tables_read_back_with_their_own_axes(tmp_path):
    models = [with_sigma(nand_model()), with_sigma(tristate_model())]
    library = read_liberty_tables(written_library(tmp_path, models))
    compared = 0
    for model in models:
        for tables in model.timing:
            group = tables.group
            [timing] = [timing for timing in library["cells"][model.cell.name]["pins"][group.pin]["timing"]
                        if (timing["related_pin"], timing["timing_type"]) == (group.related_pin, group.timing_type)]
            assert sorted(timing["sigma"]) == sorted(tables.sigma)
            assert not any(kind.startswith("ocv_sigma") for kind in timing["tables"])
            for kind, table in tables.sigma.items():
                read = timing["sigma"][kind]
                assert read["sigma_type"] == "early_and_late"
                assert read["index_1"] == [as_written(value) for value in table.index_1]
                assert read["index_2"] == [as_written(value) for value in table.index_2]
                assert read["values"] == [[as_written(value) for value in row] for row in table.values]
                template = library["templates"][read["template"]]
                assert read["template"].startswith("ersa_2x3_")
                assert (template["index_1"], template["index_2"]) == (read["index_1"], read["index_2"])
                compared += len(table.values) * len(table.values[0])
    assert compared == 6 * (4 + 4 + 2)


def test_sigma_is_written_as_a_standard_deviation(tmp_path):
    model = with_sigma(nand_model())
    table = model.timing[0].sigma["cell_fall"]
    table.values[1][2] = 0.0123
    library = read_liberty_tables(written_library(tmp_path, [model]))
    timing = library["cells"]["own_nand2"]["pins"]["Y"]["timing"][0]
    assert timing["sigma"]["cell_fall"]["values"][1][2] == 0.0123


def test_sigma_groups_follow_the_nominal_tables(tmp_path):
    text = written_library(tmp_path, [with_sigma(tristate_model())]).read_text()
    disable = text[text.index('timing_type : "three_state_disable";'):]
    disable = disable[:disable.index("timing ()") if "timing ()" in disable else len(disable)]
    names = re.findall(r"^\s*(\w+) \(\"[^\"]*\"\) \{", disable, re.M)
    assert names == ["cell_rise", "cell_fall", "rise_transition", "fall_transition",
                     "ocv_sigma_cell_rise", "ocv_sigma_cell_fall"]
    assert disable.count('sigma_type : "early_and_late";') == 2


def test_a_group_without_sigma_writes_no_sigma_group(tmp_path):
    text = written_library(tmp_path, [tristate_model(), aoi_model()]).read_text()
    assert "ocv_sigma" not in text and "sigma_type" not in text


def test_zero_sigma_and_a_sigma_axis_equal_as_written_are_accepted(tmp_path):
    model = with_sigma(nand_model())
    table = model.timing[0].sigma["cell_rise"]
    table.values[0][0] = 0.0
    table.index_1[0] *= 1.0 + 1e-12
    library = read_liberty_tables(written_library(tmp_path, [model]))
    read = library["cells"]["own_nand2"]["pins"]["Y"]["timing"][0]["sigma"]["cell_rise"]
    assert read["values"][0][0] == 0.0
    assert read["index_1"][0] == as_written(model.timing[0].cell_rise.index_1[SIGMA_ROWS[0]])


SIGMA_GROUP = "cell own_nand2 pin Y related_pin A combinational negative_unate ocv_sigma"


@pytest.mark.parametrize("change, message", [
    (lambda sigma, model: sigma["cell_rise"].index_1.__setitem__(1, model.timing[0].cell_rise.index_1[-1] * (1 + 1e-6)),
     f"{SIGMA_GROUP} cell_rise: index_1 value .* lies outside the nominal cell_rise index_1"),
    (lambda sigma, model: sigma["fall_transition"].index_2.__setitem__(0, 0.0004),
     f"{SIGMA_GROUP} fall_transition: index_2 value 0.0004 lies outside the nominal fall_transition index_2"),
    (lambda sigma, model: sigma["cell_fall"].values[1].__setitem__(2, -1e-12),
     f"{SIGMA_GROUP} cell_fall: row 1 holds a negative sigma -1e-12"),
    (lambda sigma, model: sigma["rise_transition"].values[0].__setitem__(1, math.nan),
     f"{SIGMA_GROUP} rise_transition: row 0 holds a value that is not finite"),
    (lambda sigma, model: sigma["cell_rise"].values[0].__setitem__(0, math.inf),
     f"{SIGMA_GROUP} cell_rise: row 0 holds a value that is not finite"),
    (lambda sigma, model: setattr(model.timing[0], "rise_transition", None),
     f"{SIGMA_GROUP} rise_transition: the group writes no nominal rise_transition table"),
    (lambda sigma, model: sigma.__setitem__("cell_rise_late", sigma["cell_rise"]),
     "cell own_nand2 pin Y related_pin A combinational negative_unate: ocv_sigma table of unknown kind "
     "'cell_rise_late'"),
    (lambda sigma, model: sigma["cell_fall"].values[1].pop(),
     f"{SIGMA_GROUP} cell_fall: row 1 holds 2 values for 3 index_2 values"),
    (lambda sigma, model: sigma["cell_fall"].index_2.reverse(),
     f"{SIGMA_GROUP} cell_fall: index_2 does not rise strictly"),
    (lambda sigma, model: setattr(sigma["cell_rise"], "values", []), f"{SIGMA_GROUP} cell_rise: empty table"),
])
def test_writer_refuses_bad_sigma(tmp_path, change, message):
    model = with_sigma(nand_model())
    change(model.timing[0].sigma, model)
    path = tmp_path / "refused.lib"
    with pytest.raises(ErsaError, match=f"^{message}"):
        write_liberty(path, LIBRARY, made_up_conditions(), [model], HEADER)
    assert not path.exists()


def test_writer_refuses_transition_sigma_in_a_disable_group():
    model = with_sigma(tristate_model())
    disable = model.timing[2]
    disable.rise_transition = made_up_table(9, 12, 0.07)
    disable.sigma["rise_transition"] = sigma_subset(disable.rise_transition, "rise_transition")
    with pytest.raises(ErsaError, match="three_state_disable positive_unate ocv_sigma rise_transition: "
                                        "the group writes no nominal rise_transition table"):
        liberty_text(LIBRARY, made_up_conditions(), [model], HEADER)


def test_reader_keeps_a_missing_sigma_type_as_none(tmp_path):
    path = written_library(tmp_path, [with_sigma(nand_model())])
    text = path.read_text()
    path.write_text(text.replace('sigma_type : "early_and_late";', "", 1))
    timing = read_liberty_tables(path)["cells"]["own_nand2"]["pins"]["Y"]["timing"][0]
    assert timing["sigma"]["cell_rise"]["sigma_type"] is None
    assert timing["sigma"]["cell_fall"]["sigma_type"] == "early_and_late"


def test_reader_refuses_a_sigma_group_given_twice(tmp_path):
    path = written_library(tmp_path, [with_sigma(nand_model())])
    text = path.read_text()
    path.write_text(text.replace("ocv_sigma_cell_fall (", "ocv_sigma_cell_rise (", 1))
    line = text[:text.index("ocv_sigma_cell_fall (")].count("\n") + 1
    with pytest.raises(ErsaError, match=rf":{line}: ocv_sigma_cell_rise given twice in one timing group"):
        read_liberty_tables(path)


def test_reader_refuses_a_sigma_table_shorter_than_its_axes(tmp_path):
    path = written_library(tmp_path, [with_sigma(nand_model())])
    text = path.read_text()
    start = text.index("ocv_sigma_cell_rise (")
    end = text.index("}", start)
    group = text[start:end]
    path.write_text(text[:start] + re.sub(r', \\\n\s*"[^"]*"\);', ");", group) + text[end:])
    with pytest.raises(ErsaError, match="ocv_sigma_cell_rise values are 1 rows"):
        read_liberty_tables(path)


# ---------------------------------------------------------------------------
# Global sigma CSV
# ---------------------------------------------------------------------------

def global_sigma_model() -> CellModel:
    """Global sigma on the whole 7 by 7 grid of A to Y, mismatch on a 2 by 3 subset of two kinds."""
    model = nand_model()
    first = model.timing[0]
    first.global_sigma = {kind: sigma_subset(getattr(first, kind), kind, 2.0, range(7), range(7))
                          for kind in ("cell_rise", "cell_fall")}
    first.sigma = {kind: sigma_subset(getattr(first, kind), kind) for kind in ("cell_rise", "rise_transition")}
    second = model.timing[1]
    second.group.when = "A"
    second.global_sigma = {"fall_transition": sigma_subset(second.fall_transition, "fall_transition", 3.0)}
    return model


def csv_rows(text: str) -> list[dict]:
    return list(csv.DictReader(io.StringIO(text)))


def test_global_sigma_csv_has_one_row_per_entry():
    model = global_sigma_model()
    text = global_sigma_csv([model, tristate_model()])
    assert text.splitlines()[0] == ("cell,related_pin,pin,timing_type,timing_sense,when,kind,slew_ns,load_pf,"
                                    "sigma_global_ns,sigma_mismatch_ns")
    rows = csv_rows(text)
    assert len(rows) == 2 * 49 + 6
    first, second = model.timing
    for row in rows:
        assert (row["cell"], row["pin"], row["timing_type"], row["timing_sense"]) == \
            ("own_nand2", "Y", "combinational", "negative_unate")
        tables = first if row["related_pin"] == "A" else second
        assert row["when"] == ("" if tables is first else "A")
        table = tables.global_sigma[row["kind"]]
        i = table.index_1.index(float(row["slew_ns"]))
        j = table.index_2.index(float(row["load_pf"]))
        assert float(row["sigma_global_ns"]) == table.values[i][j]


def test_global_sigma_csv_carries_the_mismatch_entry_where_it_exists():
    model = global_sigma_model()
    rows = csv_rows(global_sigma_csv([model]))
    first = model.timing[0]
    paired = [row for row in rows if row["sigma_mismatch_ns"]]
    assert len(paired) == 6
    for row in rows:
        if row["related_pin"] != "A" or row["kind"] != "cell_rise":
            assert row["sigma_mismatch_ns"] == ""
            continue
        mismatch = first.sigma["cell_rise"]
        point = (float(row["slew_ns"]), float(row["load_pf"]))
        if point[0] in mismatch.index_1 and point[1] in mismatch.index_2:
            expected = mismatch.values[mismatch.index_1.index(point[0])][mismatch.index_2.index(point[1])]
            assert float(row["sigma_mismatch_ns"]) == expected
            assert float(row["sigma_mismatch_ns"]) != float(row["sigma_global_ns"])
        else:
            assert row["sigma_mismatch_ns"] == ""


def test_global_sigma_csv_writes_full_precision():
    model = global_sigma_model()
    model.timing[0].global_sigma["cell_rise"].values[2][5] = 0.0012345678901234567
    rows = csv_rows(global_sigma_csv([model]))
    slew = model.timing[0].cell_rise.index_1[2]
    load = model.timing[0].cell_rise.index_2[5]
    [row] = [row for row in rows if row["kind"] == "cell_rise" and row["related_pin"] == "A"
             and float(row["slew_ns"]) == slew and float(row["load_pf"]) == load]
    assert row["sigma_global_ns"] == repr(0.0012345678901234567)
    assert row["slew_ns"] == repr(slew)


def test_global_sigma_csv_of_models_without_sigma_is_the_header_alone():
    assert global_sigma_csv([tristate_model(), with_sigma(aoi_model())]).splitlines() == [
        "cell,related_pin,pin,timing_type,timing_sense,when,kind,slew_ns,load_pf,sigma_global_ns,sigma_mismatch_ns"]


@pytest.mark.parametrize("change, message", [
    (lambda model: model.timing[0].global_sigma["cell_fall"].values[3].__setitem__(3, -0.001),
     "global sigma cell_fall: row 3 holds a negative sigma"),
    (lambda model: model.timing[0].global_sigma["cell_rise"].values[6].__setitem__(0, math.nan),
     "global sigma cell_rise: row 6 holds a value that is not finite"),
    (lambda model: model.timing[1].global_sigma["fall_transition"].index_1.__setitem__(1, 0.5),
     "related_pin B combinational negative_unate when A global sigma fall_transition: index_1 value 0.5"),
    (lambda model: setattr(model.timing[0], "cell_fall", None),
     "global sigma cell_fall: the group writes no nominal cell_fall table"),
    (lambda model: model.timing[0].sigma["rise_transition"].values[0].__setitem__(0, -0.001),
     "ocv_sigma rise_transition: row 0 holds a negative sigma"),
])
def test_global_sigma_csv_refuses_bad_sigma(change, message):
    model = global_sigma_model()
    change(model)
    with pytest.raises(ErsaError, match=message):
        global_sigma_csv([model])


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


def test_opensta_and_yosys_read_lvf_tables_without_warning(tmp_path):
    sta, yosys = tool("sta"), tool("yosys")
    path = written_library(tmp_path, [with_sigma(nand_model()), with_sigma(tristate_model())])
    assert path.read_text().count("ocv_sigma_") == 4 + 4 + 2
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n"
                      f'puts "ersa cells [llength [get_lib_cells {LIBRARY}/*]]"\n'
                      "exit\n")
    output = run([sta, "-no_init", "-no_splash", "-exit", str(script)], tmp_path)
    assert "Warning" not in output and "Error" not in output, output
    assert "ersa cells 2" in output, output
    output = run([yosys, "-p", f"read_liberty -lib {path}"], tmp_path)
    assert "Warning" not in output and "ERROR" not in output and "Error" not in output, output
    assert "Imported 2 cell types from liberty file." in output, output


def test_opensta_takes_the_sigma_of_each_edge_at_a_grid_point(tmp_path):
    """OpenSTA's delay calculation in its normal-distribution mode prints the LVF sigma of the arc."""
    sta = tool("sta")
    model = with_sigma(nand_model())
    path = written_library(tmp_path, [model])
    tables = model.timing[0]
    slew = tables.cell_rise.index_1[SIGMA_ROWS[1]]
    load = tables.cell_rise.index_2[SIGMA_COLUMNS[1]]
    (tmp_path / "top.v").write_text("module top (a, b, y);\n  input a, b;\n  output y;\n"
                                    "  own_nand2 u1 (.A(a), .B(b), .Y(y));\nendmodule\n")
    script = tmp_path / "dcalc.tcl"
    script.write_text(f"read_liberty {path}\nread_verilog top.v\nlink_design top\n"
                      "sta::set_pocv_mode normal\n"
                      f"set_input_transition {liberty_number(slew)} [all_inputs]\n"
                      f"set_load {liberty_number(load)} [get_ports y]\n"
                      "report_dcalc -from [get_pins u1/A] -to [get_pins u1/Y] -digits 7\nexit\n")
    output = run([sta, "-no_init", "-no_splash", "-exit", str(script)], tmp_path)
    assert "Warning" not in output and "Error" not in output, output

    # Output fall first, then output rise
    found = re.findall(r"^(Delay|Slew) sigma\((early|late)\) = ([-0-9.e]+)$", output, re.M)
    assert len(found) == 8, output
    row, column = 1, 1
    expected = [tables.sigma[kind].values[row][column]
                for kind in ("cell_fall", "fall_transition", "cell_rise", "rise_transition") for _ in range(2)]
    for (_, _, printed), value in zip(found, expected):
        assert math.isclose(float(printed), value, rel_tol=1e-5), (output, expected)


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
