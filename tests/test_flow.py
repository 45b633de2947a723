# ---------------------------------------------------------------------------
# test_flow.py : sample file, own load axis and specify entries
# ---------------------------------------------------------------------------

import math

import pytest

from ersa import flow
from ersa.data import Cell, CellModel, ErsaError, Function, Table, TimingGroup, TimingTables


# ---------------------------------------------------------------------------
# Sample file
# ---------------------------------------------------------------------------

def test_default_sample_names_the_first_cells():
    entries = flow.read_sample(flow.DEFAULT_SAMPLE)
    assert [entry.cell for entry in entries] == [
        "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand3_1", "ersa_nand3_1"]


@pytest.mark.parametrize("text, message", [
    ("",                                   "no cell listed"),
    ("ersa_nand3_1\n",                     "expected 'CELL NETLIST'"),
    ("nokit_cell tests/cases/absent.spice", "not found"),
    ("ersa_nand3_1 tests/cases/ersa_nand3_1.spice\nersa_nand3_1 tests/cases/ersa_nand3_1.spice\n",
     "listed twice"),
])
def test_garbled_sample_fails(tmp_path, text, message):
    path = tmp_path / "sample.txt"
    path.write_text(text)
    with pytest.raises(ErsaError, match=message):
        flow.read_sample(path)


# ---------------------------------------------------------------------------
# Own load axis
# ---------------------------------------------------------------------------

def test_crossing_load_is_log_log():
    loads = [0.01, 0.1, 1.0]
    slews = [0.1, 1.0, 10.0]
    assert flow.crossing_load(loads, slews, 1.5) == pytest.approx(0.15, rel=1e-9)
    assert flow.crossing_load(loads, slews, 1.0) == pytest.approx(0.1, rel=1e-9)


def test_crossing_load_out_of_reach_fails():
    with pytest.raises(ErsaError, match="never reaches 1.5 ns"):
        flow.crossing_load([0.01, 0.1], [0.1, 1.4999], 1.5)


# ---------------------------------------------------------------------------
# Specify entries
# ---------------------------------------------------------------------------

def distinct_table(offset: float) -> Table:
    slews, loads = [0.01, 0.05, 0.2], [0.001, 0.004, 0.016]
    return Table(slews, loads, [[offset + 0.1 * i + 0.01 * j for j in range(3)] for i in range(3)])


def nand_model() -> CellModel:
    cell = Cell("own_nand2", "own_nand2.spice", ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"],
                ["A", "B"], ["Y"], "VPWR", "VGND", "VPB", "VNB")
    timing = [TimingTables(TimingGroup("A", "Y", "combinational", "negative_unate"),
                           distinct_table(1.0), distinct_table(2.0), distinct_table(3.0), distinct_table(4.0))]
    return CellModel(cell, [Function("Y", "!(A&B)")], timing, {}, 1.0)


def test_specify_takes_the_rise_and_fall_entries_at_the_reference_point():
    delays, reference = flow.specify_delays(nand_model(), (0.05, 0.016))
    assert len(delays) == 1
    assert delays[0].rise == pytest.approx(1.0 + 0.1 + 0.02)
    assert delays[0].fall == pytest.approx(2.0 + 0.1 + 0.02)
    assert "0.05 ns" in reference and "0.016 pF" in reference


def test_specify_point_off_the_grid_fails():
    with pytest.raises(ErsaError, match="not on the grid"):
        flow.specify_delays(nand_model(), (0.06, 0.016))
