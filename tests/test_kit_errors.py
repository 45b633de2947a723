# ---------------------------------------------------------------------------
# test_kit_errors.py : histograms of signoff's kit and ngspice comparisons
# ---------------------------------------------------------------------------

import json
import shutil
from pathlib import Path

import pytest

from ersa import kit_errors
from ersa.__main__ import main
from ersa.data import ErsaError

FIXTURES  = Path(__file__).parent / "fixtures" / "signoff"
REFERENCE = FIXTURES / "reference.tt_025C_1v80.csv"
REPORT    = FIXTURES / "report.json"
HEADER    = "cell,arc,timing_type,table,index,own_ps,kit_ps"


def written(tmp_path, text: str, name: str = "reference.csv") -> Path:
    path = tmp_path / name
    path.write_text(text)
    return path


def signoff_report(tmp_path, items) -> Path:
    return written(tmp_path, json.dumps({"checks": {"arcs": {"items": items}}}), "report.json")


# ---------------------------------------------------------------------------
# Kit comparison
# ---------------------------------------------------------------------------

def test_reference_rows_split_into_delays_and_transitions():
    delays, transitions = kit_errors.read_reference(REFERENCE)
    assert (delays.count, transitions.count) == (5, 3)
    assert delays.values[0] == pytest.approx(100 * (17.2014 - 20.3433) / 20.3433)
    assert delays.places[0] == "sky130_fd_sc_hd__inv_1 A-Y combinational cell_rise [0 0]"
    assert transitions.worst[1] == "sky130_fd_sc_hd__ebufn_1 TE_B-Z three_state_enable rise_transition [0 0]"


def test_a_negative_kit_value_keeps_the_sign_of_own_less_kit(tmp_path):
    path = written(tmp_path, f"{HEADER}\nc,A-Y,combinational,cell_fall,0 0,-9,-10\n"
                             f"c,A-Y,combinational,fall_transition,0 0,9,10\n")
    delays, _ = kit_errors.read_reference(path)
    assert delays.values == [pytest.approx(10.0)]


@pytest.mark.parametrize("text, message", [
    (f"{HEADER}\n", "no row"),
    ("", "1: no column cell"),
    (HEADER.replace(",kit_ps", "") + "\nc,A-Y,combinational,cell_rise,0 0,17\n", "1: no column kit_ps"),
    (f"{HEADER}\nc,A-Y,combinational,cell_rise,0 0,17,0\n", ":2: kit_ps is 0"),
    (f"{HEADER}\nc,A-Y,combinational,cell_rise,0 0,17,\"20\n", ":2: unparsed row, unexpected end of data"),
    (f"{HEADER}\nc,A-Y,combinational,cell_rise,0 0,17,20\nc,A-Y,combinational,cell_rise,0 1,x,20\n",
     ":3: own_ps 'x' is not a number"),
    (f"{HEADER}\nc,A-Y,combinational,cell_rise,0 0,17,nan\n", ":2: kit_ps 'nan' is not a finite number"),
    (f"{HEADER}\nc,A-Y,combinational,cell_rise,0 0,17\n", ":2: unparsed row, 7 fields expected"),
    (f"{HEADER}\nc,A-Y,combinational,cell_rise,0 0,17,20,5\n", ":2: unparsed row, 7 fields expected"),
    (f"{HEADER}\nc,CLK-Q,setup_rising,rise_constraint,0 0,17,20\n", ":2: table 'rise_constraint' is neither"),
    (f"{HEADER}\nc,A-Y,combinational,cell_rise,0 0,17,20\n", ": no row of rise_transition or fall_transition"),
])
def test_a_garbled_reference_fails_naming_file_and_line(tmp_path, text, message):
    path = written(tmp_path, text)
    with pytest.raises(ErsaError, match=message) as caught:
        kit_errors.read_reference(path)
    assert str(caught.value).startswith(str(path))


def test_a_missing_reference_fails(tmp_path):
    with pytest.raises(ErsaError, match="not found"):
        kit_errors.read_reference(tmp_path / "reference.csv")


# ---------------------------------------------------------------------------
# Table against ngspice
# ---------------------------------------------------------------------------

def test_arcs_items_give_table_against_the_slowest_side_state():
    histogram, others, figures = kit_errors.read_arcs(REPORT)
    assert histogram.count == 4 and others == {"capacitance": 1}
    assert histogram.values[2] == pytest.approx(100 * (95.67436 - 95.61001402120267) / 95.61001402120267)
    assert figures["kit_median_error_tt_025C_1v80_plain_pct"] == pytest.approx(9.128, abs=1e-3)


@pytest.mark.parametrize("simulated", [[90.0, 100.0], [100.0, 90.0], 100.0])
def test_the_greatest_ngspice_value_stands_in_either_order(tmp_path, simulated):
    path = signoff_report(tmp_path, [{"name": "c/tt/delay/A-Y/fall", "table_ps": 101.0, "ngspice_ps": simulated}])
    histogram, _, _ = kit_errors.read_arcs(path)
    assert histogram.values == [pytest.approx(1.0)]


@pytest.mark.parametrize("items, message", [
    ([{"name": "c/tt/delay/A-Y/fall", "table_ps": 101.0}], "table_ps without its counterpart"),
    ([{"name": "c/tt/delay/A-Y/fall", "ngspice_ps": [1.0]}], "ngspice_ps without its counterpart"),
    ([{"name": "c/tt/delay/A-Y/fall", "table_ps": 1.0, "ngspice_ps": []}], "ngspice_ps holds no value"),
    ([{"name": "c/tt/delay/A-Y/fall", "table_ps": "1", "ngspice_ps": [1.0]}], "table_ps '1' is not a number"),
    ([{"name": "c/tt/delay/A-Y/fall", "table_ps": 1.0, "ngspice_ps": [0.0]}], "ngspice_ps is 0"),
    ([{"table_ps": 1.0, "ngspice_ps": [1.0]}], "arcs item 0 is not an object with a name"),
])
def test_a_garbled_arcs_item_fails_naming_it(tmp_path, items, message):
    path = signoff_report(tmp_path, items)
    with pytest.raises(ErsaError, match=message) as caught:
        kit_errors.read_arcs(path)
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("document, message", [
    ({"checks": {}}, "no arcs check"),
    ({"verdict": "PASS"}, "no 'checks' section"),
])
def test_a_signoff_report_without_its_arcs_check_fails(tmp_path, document, message):
    path = written(tmp_path, json.dumps(document), "report.json")
    with pytest.raises(ErsaError, match=message):
        kit_errors.read_arcs(path)
    with pytest.raises(ErsaError, match="not found"):
        kit_errors.read_arcs(tmp_path / "missing.json")


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def test_command_prints_three_histograms_and_draws_them(tmp_path, capsys):
    report = tmp_path / "kit_errors_tt_025C_1v80.txt"
    status = main(["kit-errors", "--csv", str(REFERENCE), "--signoff-report", str(REPORT), "--report", str(report)])
    assert status == 0
    text = report.read_text()
    assert text == capsys.readouterr().out
    assert "delay, own table against the kit's: count 5" in text
    assert "table against ngspice: count 4" in text
    assert "signoff's figure kit_median_error_tt_025C_1v80_plain_pct = 9.128" in text
    assert "arcs items without a table value: capacitance 1" in text
    names = sorted(path.name for path in (tmp_path / "histograms").iterdir())
    assert names == ["kit_errors_tt_025C_1v80_kit_1.png", "kit_errors_tt_025C_1v80_kit_2.png",
                     "kit_errors_tt_025C_1v80_ngspice_1.png"]


def test_command_without_table_values_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    path = signoff_report(tmp_path, [{"name": "c/tt/capacitance/A", "status": "pass"}])
    assert main(["kit-errors", "--csv", str(REFERENCE), "--signoff-report", str(path)]) == 2
    assert "no arcs item carries table_ps and ngspice_ps" in capsys.readouterr().err


def test_command_with_a_missing_file_fails(tmp_path, capsys):
    shutil.copy(REPORT, tmp_path / "report.json")
    status = main(["kit-errors", "--csv", str(tmp_path / "reference.csv"),
                   "--signoff-report", str(tmp_path / "report.json")])
    assert status == 2
    assert "reference.csv not found" in capsys.readouterr().err
