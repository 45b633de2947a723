# ---------------------------------------------------------------------------
# test_conditions.py : tests of corner conditions, axes and cell area
# ---------------------------------------------------------------------------

import math
import os
from pathlib import Path

import pytest

from ersa.conditions import (cell_area, conditions, kit_liberty, own_load_axis, parse_corner,
                             read_kit_liberty)
from ersa.data import Cell, Device, ErsaError
from ersa.netlist import read_cell

CASES = Path(__file__).parent / "cases" / "liberty"
SMALL = CASES / "header_small.lib"
CORNER = "tt_025C_1v80"
KIT_LIB = ("sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")

AXIS_SHORT = [0.02, 0.2, 2.0]
AXIS_LONG = [0.05, 0.5, 5.0]


def kit_available() -> bool:
    root = os.environ.get("PDK_ROOT")
    return bool(root) and Path(root, *KIT_LIB, f"sky130_fd_sc_hd__{CORNER}.lib").is_file()


needs_kit = pytest.mark.skipif(not kit_available(), reason="PDK_ROOT does not hold the sky130A kit")


def fake_kit(tmp_path, monkeypatch, text: str, corner: str = CORNER) -> Path:
    """Place a Liberty text where kit_liberty looks for the corner."""
    folder = tmp_path.joinpath(*KIT_LIB)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"sky130_fd_sc_hd__{corner}.lib"
    path.write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return path


def header_of_small() -> str:
    text = SMALL.read_text()
    return text[:text.index('    cell ("sky130_fd_sc_hd__fake_a")')]


def delay_cell(name: str, slews: list[float], loads: list[float]) -> str:
    index_1 = ", ".join(f"{value:.10f}" for value in slews)
    index_2 = ", ".join(f"{value:.10f}" for value in loads)
    tables = "".join(
        f'            {kind} ("del_1_7_7") {{\n'
        f'                index_1("{index_1}");\n'
        f'                index_2("{index_2}");\n'
        f'                values("1, 2, 3", "4, 5, 6", "7, 8, 9");\n'
        f'            }}\n'
        for kind in ("cell_rise", "cell_fall"))
    return f'    cell ("{name}") {{\n        timing () {{\n{tables}        }}\n    }}\n'


def library_of_cells(cells: list[tuple[str, list[float]]]) -> str:
    body = "".join(delay_cell(name, slews, [0.001, 0.01, 0.1]) for name, slews in cells)
    return header_of_small() + body + "}\n"


# ---------------------------------------------------------------------------
# Corner names and kit paths
# ---------------------------------------------------------------------------

def test_corner_names_parse():
    assert parse_corner("tt_025C_1v80") == ("tt", 25.0, 1.8)
    assert parse_corner("ss_100C_1v60") == ("ss", 100.0, 1.6)
    assert parse_corner("ff_n40C_1v95") == ("ff", -40.0, 1.95)


@pytest.mark.parametrize("corner", ["nokit", "nokit_025C_1v80", "tt_025C", "tt_025C_1v80_ccsnoise", ""])
def test_corner_name_that_does_not_parse_fails(corner):
    with pytest.raises(ErsaError, match="does not parse"):
        conditions(corner, None)


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ErsaError, match="PDK_ROOT is not set"):
        kit_liberty(CORNER)


def test_missing_corner_file_names_path_and_corner(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ErsaError) as caught:
        conditions("tt_050C_1v80", None)
    assert "tt_050C_1v80" in str(caught.value)
    assert str(tmp_path) in str(caught.value)


# ---------------------------------------------------------------------------
# Header of the made-up file
# ---------------------------------------------------------------------------

def test_small_header_values(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, SMALL.read_text())
    found = conditions(CORNER, "sky130_fd_sc_hd__fake_a")

    assert (found.corner, found.process) == (CORNER, "tt")
    assert (found.voltage, found.temperature) == (1.8, 25.0)
    assert (found.time_unit, found.capacitive_unit, found.voltage_unit) == ("1ns", "pf", "1V")
    assert (found.current_unit, found.leakage_unit, found.resistance_unit) == ("1mA", "1nW", "1kohm")
    assert (found.input_rise_pct, found.input_fall_pct) == (55.0, 45.0)
    assert (found.output_rise_pct, found.output_fall_pct) == (60.0, 40.0)
    assert (found.slew_lower_rise_pct, found.slew_upper_rise_pct) == (10.0, 90.0)
    assert (found.slew_lower_fall_pct, found.slew_upper_fall_pct) == (15.0, 85.0)
    assert found.slew_derate == 0.5
    assert found.default_max_transition == 2.25
    assert found.template == "del_1_7_7"


def test_small_kit_cell_takes_its_own_delay_axes(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, SMALL.read_text())
    first = conditions(CORNER, "sky130_fd_sc_hd__fake_a")
    second = conditions(CORNER, "sky130_fd_sc_hd__fake_b")
    assert first.slew_axis == AXIS_SHORT
    assert first.load_axis == [0.001, 0.01, 0.1]
    assert second.load_axis == [0.004, 0.04, 0.4]


def test_small_own_cell_takes_the_most_used_slew_axis(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, SMALL.read_text())
    for name in (None, "own_nand3", "sky130_fd_sc_hd__absent"):
        found = conditions(CORNER, name)
        assert found.slew_axis == AXIS_SHORT
        assert found.load_axis == []


def test_driver_waveform_index_is_never_an_axis(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, SMALL.read_text())
    for name in (None, "sky130_fd_sc_hd__fake_a", "sky130_fd_sc_hd__fake_b"):
        assert conditions(CORNER, name).slew_axis != [0.03, 0.3, 3.0]


def test_cell_whose_delay_tables_disagree_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, SMALL.read_text())
    with pytest.raises(ErsaError, match="sky130_fd_sc_hd__fake_split use different axes"):
        conditions(CORNER, "sky130_fd_sc_hd__fake_split")


@pytest.mark.parametrize("order", ["majority first", "majority last"])
def test_most_used_slew_axis_in_both_orders(tmp_path, monkeypatch, order):
    cells = [("sky130_fd_sc_hd__one", AXIS_LONG),
             ("sky130_fd_sc_hd__two", AXIS_SHORT),
             ("sky130_fd_sc_hd__three", AXIS_SHORT)]
    if order == "majority first":
        cells.reverse()
    fake_kit(tmp_path, monkeypatch, library_of_cells(cells))
    assert conditions(CORNER, None).slew_axis == AXIS_SHORT


def test_tied_slew_axes_fail(tmp_path, monkeypatch):
    cells = [("sky130_fd_sc_hd__one", AXIS_LONG), ("sky130_fd_sc_hd__two", AXIS_SHORT)]
    fake_kit(tmp_path, monkeypatch, library_of_cells(cells))
    with pytest.raises(ErsaError, match="no single most used slew axis"):
        conditions(CORNER, None)


def test_file_without_delay_tables_fails_for_own_cell(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, header_of_small() + "}\n")
    with pytest.raises(ErsaError, match="no cell_rise or cell_fall table"):
        conditions(CORNER, None)


# ---------------------------------------------------------------------------
# Missing and garbled header
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("attribute", [
    "slew_derate_from_library", "input_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "default_max_transition", "time_unit", "pulling_resistance_unit", "nom_voltage"])
def test_missing_attribute_is_named(tmp_path, monkeypatch, attribute):
    lines = [line for line in SMALL.read_text().splitlines(keepends=True)
             if not line.strip().startswith(f"{attribute} :")]
    path = fake_kit(tmp_path, monkeypatch, "".join(lines))
    with pytest.raises(ErsaError) as caught:
        conditions(CORNER, None)
    assert attribute in str(caught.value)
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("removed, named", [
    ('capacitive_load_unit(1.0000000000, "pf");', "capacitive_load_unit"),
    ('lu_table_template ("del_1_7_7")', "del_1_7_7"),
    ('operating_conditions ("tt_025C_1v80")', "operating_conditions"),
])
def test_missing_unit_template_or_operating_point_is_named(tmp_path, monkeypatch, removed, named):
    text = SMALL.read_text().replace(removed, removed.replace("(", "_renamed("), 1)
    fake_kit(tmp_path, monkeypatch, text)
    with pytest.raises(ErsaError, match=named):
        conditions(CORNER, None)


def test_garbled_number_names_file_and_line(tmp_path, monkeypatch):
    text = SMALL.read_text().replace("slew_derate_from_library : 0.5000000000;",
                                     "slew_derate_from_library : half;")
    path = fake_kit(tmp_path, monkeypatch, text)
    line = next(number for number, content in enumerate(text.splitlines(), 1) if ": half;" in content)
    with pytest.raises(ErsaError, match=f"{path}:{line}: slew_derate_from_library value 'half'"):
        conditions(CORNER, None)


def test_garbled_axis_names_line(tmp_path, monkeypatch):
    text = SMALL.read_text().replace('index_2("0.0040000000, 0.0400000000, 0.4000000000");',
                                     'index_2("0.0040000000, x, 0.4000000000");', 1)
    fake_kit(tmp_path, monkeypatch, text)
    with pytest.raises(ErsaError, match=r":\d+: sky130_fd_sc_hd__fake_b index_2"):
        conditions(CORNER, "sky130_fd_sc_hd__fake_b")


def test_delay_table_without_index_fails(tmp_path, monkeypatch):
    text = SMALL.read_text()
    target = 'index_2("0.0040000000, 0.0400000000, 0.4000000000");'
    text = text.replace(target, "", 1)
    fake_kit(tmp_path, monkeypatch, text)
    with pytest.raises(ErsaError, match="of sky130_fd_sc_hd__fake_b has no index_2"):
        conditions(CORNER, "sky130_fd_sc_hd__fake_b")


def test_attribute_given_twice_with_different_values_fails(tmp_path, monkeypatch):
    text = SMALL.read_text().replace("nom_process : 1.0000000000;",
                                     "nom_process : 1.0000000000;\n    slew_derate_from_library : 0.7;")
    fake_kit(tmp_path, monkeypatch, text)
    with pytest.raises(ErsaError, match="slew_derate_from_library given twice"):
        conditions(CORNER, None)


@pytest.mark.parametrize("old, new, named", [
    ("        voltage : 1.8000000000;", "        voltage : 1.6000000000;", "operating_conditions voltage"),
    ("        temperature : 25.000000000;", "        temperature : 26.000000000;",
     "operating_conditions temperature"),
    ("    nom_voltage : 1.8000000000;", "    nom_voltage : 1.7000000000;", "nom_voltage"),
])
def test_operating_point_that_disagrees_with_corner_fails(tmp_path, monkeypatch, old, new, named):
    fake_kit(tmp_path, monkeypatch, SMALL.read_text().replace(old, new, 1))
    with pytest.raises(ErsaError, match=named):
        conditions(CORNER, None)


@pytest.mark.parametrize("old, new", [
    ('capacitive_load_unit(1.0000000000, "pf");', 'capacitive_load_unit(1.0000000000, "ff");'),
    ('capacitive_load_unit(1.0000000000, "pf");', 'capacitive_load_unit(10.000000000, "pf");'),
    ('time_unit : "1ns";', 'time_unit : "1ps";'),
])
def test_unsupported_units_fail(tmp_path, monkeypatch, old, new):
    fake_kit(tmp_path, monkeypatch, SMALL.read_text().replace(old, new, 1))
    with pytest.raises(ErsaError, match="not supported"):
        conditions(CORNER, None)


def test_reader_is_refreshed_when_the_file_changes(tmp_path, monkeypatch):
    path = fake_kit(tmp_path, monkeypatch, SMALL.read_text())
    assert conditions(CORNER, None).slew_derate == 0.5
    path.write_text(SMALL.read_text().replace("slew_derate_from_library : 0.5000000000;",
                                              "slew_derate_from_library : 0.62500000000;"))
    assert conditions(CORNER, None).slew_derate == 0.625


# ---------------------------------------------------------------------------
# Thresholds and derate
# ---------------------------------------------------------------------------

SWAPPED = CASES / "header_swapped_slew.lib"


def header_line(text: str, attribute: str) -> int:
    found, = [number for number, content in enumerate(text.splitlines(), 1)
              if content.strip().startswith(f"{attribute} :")]
    return found


def with_value(attribute: str, value: str, text: str | None = None) -> str:
    """TEXT (the made-up header by default) with one attribute set to VALUE."""
    text = SMALL.read_text() if text is None else text
    lines = text.splitlines(keepends=True)
    lines[header_line(text, attribute) - 1] = f"    {attribute} : {value};\n"
    return "".join(lines)


def test_swapped_slew_thresholds_name_attribute_and_line(tmp_path, monkeypatch):
    text = SWAPPED.read_text()
    path = fake_kit(tmp_path, monkeypatch, text)
    line = header_line(text, "slew_lower_threshold_pct_rise")
    with pytest.raises(ErsaError, match=f"^{path}:{line}: slew_lower_threshold_pct_rise 90 is not below "
                                        f"slew_upper_threshold_pct_rise 10 "):
        conditions(CORNER, None)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("lower, upper", [("80", "20"), ("50", "50"), ("80.01", "80")])
def test_slew_lower_threshold_not_below_upper_fails(tmp_path, monkeypatch, edge, lower, upper):
    text = with_value(f"slew_upper_threshold_pct_{edge}", upper,
                      with_value(f"slew_lower_threshold_pct_{edge}", lower))
    path = fake_kit(tmp_path, monkeypatch, text)
    line = header_line(text, f"slew_lower_threshold_pct_{edge}")
    with pytest.raises(ErsaError, match=f"^{path}:{line}: slew_lower_threshold_pct_{edge} {lower} is not below "
                                        f"slew_upper_threshold_pct_{edge} {upper} "):
        conditions(CORNER, None)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_slew_lower_threshold_just_below_upper_passes(tmp_path, monkeypatch, edge):
    text = with_value(f"slew_upper_threshold_pct_{edge}", "80",
                      with_value(f"slew_lower_threshold_pct_{edge}", "79.9"))
    fake_kit(tmp_path, monkeypatch, text)
    found = conditions(CORNER, None)
    assert getattr(found, f"slew_lower_{edge}_pct") == 79.9
    assert getattr(found, f"slew_upper_{edge}_pct") == 80.0


THRESHOLDS = ["input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"]


@pytest.mark.parametrize("attribute", THRESHOLDS)
@pytest.mark.parametrize("value", ["0", "-5", "100", "100.5"])
def test_threshold_outside_the_open_percent_range_fails(tmp_path, monkeypatch, attribute, value):
    text = with_value(attribute, value)
    path = fake_kit(tmp_path, monkeypatch, text)
    line = header_line(text, attribute)
    with pytest.raises(ErsaError, match=f"^{path}:{line}: {attribute} {value} is not between 0 and 100 %"):
        conditions(CORNER, None)


@pytest.mark.parametrize("attribute, value", [
    ("input_threshold_pct_rise",      "0.1"),
    ("output_threshold_pct_fall",     "99.9"),
    ("slew_lower_threshold_pct_fall", "0.1"),
    ("slew_upper_threshold_pct_rise", "99.9"),
])
def test_threshold_just_inside_the_percent_range_passes(tmp_path, monkeypatch, attribute, value):
    fake_kit(tmp_path, monkeypatch, with_value(attribute, value))
    found = conditions(CORNER, None)
    assert float(value) in (found.input_rise_pct, found.output_fall_pct, found.slew_lower_fall_pct,
                            found.slew_upper_rise_pct)


@pytest.mark.parametrize("value", ["0", "-0.5", "0.0"])
def test_slew_derate_that_is_not_positive_fails(tmp_path, monkeypatch, value):
    text = with_value("slew_derate_from_library", value)
    path = fake_kit(tmp_path, monkeypatch, text)
    line = header_line(text, "slew_derate_from_library")
    with pytest.raises(ErsaError, match=f"^{path}:{line}: slew_derate_from_library {float(value):g} is not positive"):
        conditions(CORNER, None)


def test_slew_derate_just_above_zero_passes(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, with_value("slew_derate_from_library", "0.001"))
    assert conditions(CORNER, None).slew_derate == 0.001


@pytest.mark.parametrize("attribute", ["slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                                       "slew_lower_threshold_pct_fall", "output_threshold_pct_rise"])
def test_missing_threshold_fails(tmp_path, monkeypatch, attribute):
    lines = [line for line in SMALL.read_text().splitlines(keepends=True)
             if not line.strip().startswith(f"{attribute} :")]
    path = fake_kit(tmp_path, monkeypatch, "".join(lines))
    with pytest.raises(ErsaError, match=f"^{path}: library attribute {attribute} missing$"):
        conditions(CORNER, None)


# ---------------------------------------------------------------------------
# Shipped kit Liberty
# ---------------------------------------------------------------------------

@needs_kit
def test_kit_tt_header_and_nand3_axes():
    found = conditions(CORNER, "sky130_fd_sc_hd__nand3_1")
    assert len(found.slew_axis) == 7 and len(found.load_axis) == 7
    assert found.slew_axis[0] == 0.01 and found.slew_axis[-1] == 1.5
    assert found.load_axis[0] == 0.0005
    assert (found.input_rise_pct, found.input_fall_pct) == (50.0, 50.0)
    assert (found.output_rise_pct, found.output_fall_pct) == (50.0, 50.0)
    assert (found.slew_lower_rise_pct, found.slew_upper_rise_pct) == (20.0, 80.0)
    assert (found.slew_lower_fall_pct, found.slew_upper_fall_pct) == (20.0, 80.0)
    assert found.slew_derate == 1.0
    assert (found.voltage, found.temperature, found.process) == (1.8, 25.0, "tt")


@needs_kit
def test_kit_tt_own_cell_axis():
    found = conditions(CORNER, None)
    assert len(found.slew_axis) == 7
    assert found.slew_axis == conditions(CORNER, "sky130_fd_sc_hd__nand3_1").slew_axis
    assert found.load_axis == []


@needs_kit
@pytest.mark.parametrize("corner, last_slew", [("ss_100C_1v60", 5.0), ("ff_n40C_1v95", 1.5)])
def test_kit_ss_and_ff_axes_come_from_delay_tables(corner, last_slew):
    kit = read_kit_liberty(kit_liberty(corner))
    assert ("normalized_driver_waveform", "driver_waveform_template") in kit.groups
    for name in (None, "sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__ebufn_1"):
        found = conditions(corner, name)
        assert len(found.slew_axis) == 7
        assert found.slew_axis[-1] == last_slew
        assert all(later > earlier for earlier, later in zip(found.slew_axis, found.slew_axis[1:]))


# ---------------------------------------------------------------------------
# Own load axis
# ---------------------------------------------------------------------------

def test_own_load_axis_is_geometric():
    axis = own_load_axis(0.15)
    assert len(axis) == 7
    assert axis[0] == 0.0005 and axis[-1] == 0.15
    ratios = [later / earlier for earlier, later in zip(axis, axis[1:])]
    assert all(math.isclose(ratio, ratios[0], rel_tol=1e-6) for ratio in ratios)
    assert all(float(f"{value:.7g}") == value for value in axis)


def test_own_load_axis_just_above_the_first_point():
    axis = own_load_axis(0.0005001)
    assert axis[0] == 0.0005 and axis[-1] == 0.0005001
    assert all(later > earlier for earlier, later in zip(axis, axis[1:]))


@pytest.mark.parametrize("bad", [0.0005, 0.0001, 0.0, -1.0, math.nan, math.inf])
def test_own_load_axis_refuses_bad_maximum(bad):
    with pytest.raises(ErsaError, match="maximum load"):
        own_load_axis(bad)


# ---------------------------------------------------------------------------
# Cell area
# ---------------------------------------------------------------------------

def device(name: str, kind: str, fingers: int = 1, mult: int = 1, copies: int = 1) -> Device:
    return Device(name=name, model=f"sky130_fd_pr__{kind}fet_01v8", kind=kind, drain="Y", gate="A",
                  source="VGND", body="VNB", width=0.65, length=0.15, fingers=fingers, mult=mult,
                  copies=copies)


def own_cell(name: str, devices: list[Device]) -> Cell:
    return Cell(name=name, path="own.spice", ports=["A", "B", "C", "Y", "VGND", "VNB", "VPB", "VPWR"],
                inputs=["A", "B", "C"], outputs=["Y"], power="VPWR", ground="VGND", nwell="VPB",
                pwell="VNB", devices=devices)


@needs_kit
def test_kit_nand3_area_from_lef():
    cell = own_cell("sky130_fd_sc_hd__nand3_1", [device("M1", "n")])
    assert math.isclose(cell_area(cell), 5.0048, abs_tol=1e-6)


def test_own_three_input_estimate():
    devices = [device(f"{kind.upper()}{index}", kind) for kind in "np" for index in range(3)]
    assert math.isclose(cell_area(own_cell("own_nand3", devices)), 4 * 0.46 * 2.72, abs_tol=1e-9)


@pytest.mark.parametrize("wider", ["n", "p"])
def test_own_estimate_takes_the_wider_row_in_both_orders(wider):
    narrower = "p" if wider == "n" else "n"
    devices = [device("W1", wider, fingers=2), device("W2", wider, copies=2), device("S1", narrower)]
    assert math.isclose(cell_area(own_cell("own_mixed", devices)), 5 * 0.46 * 2.72, abs_tol=1e-9)


def test_own_estimate_counts_copies_and_not_the_mult_parameter():
    # mult= enters only the kit's mismatch term, so one device of mult=3 is one column
    devices = [device("N1", "n", mult=3), device("N2", "n", mult=2, copies=2), device("P1", "p")]
    assert math.isclose(cell_area(own_cell("own_mult", devices)), 4 * 0.46 * 2.72, abs_tol=1e-9)


def test_own_estimate_of_the_multiplicity_case():
    # nfet columns 1 + 2 + 2 + 1 + 2 (the m= of XN1 to XN5), pfet 2, one site more
    cell = read_cell(str(Path(__file__).parent / "cases" / "variation" / "multiplicity.spice"), "multiplicity_inv")
    assert math.isclose(cell_area(cell), 9 * 0.46 * 2.72, abs_tol=1e-9)


def test_own_cell_without_devices_fails():
    with pytest.raises(ErsaError, match="no devices"):
        cell_area(own_cell("own_empty", []))


def test_missing_lef_fails_for_kit_cell(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ErsaError, match="kit LEF not found"):
        cell_area(own_cell("sky130_fd_sc_hd__nand3_1", [device("M1", "n")]))


def test_kit_named_cell_absent_from_lef_is_estimated(tmp_path, monkeypatch):
    folder = tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lef"
    folder.mkdir(parents=True)
    (folder / "sky130_fd_sc_hd.lef").write_text(
        "MACRO sky130_fd_sc_hd__made_up_1\n  SIZE 0.920 BY 2.720 ;\nEND sky130_fd_sc_hd__made_up_1\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    made_up = own_cell("sky130_fd_sc_hd__made_up_1", [device("M1", "n")])
    assert math.isclose(cell_area(made_up), 0.92 * 2.72, abs_tol=1e-9)
    absent = own_cell("sky130_fd_sc_hd__absent_1", [device("M1", "n")])
    assert math.isclose(cell_area(absent), 2 * 0.46 * 2.72, abs_tol=1e-9)
