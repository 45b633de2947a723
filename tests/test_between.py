# ---------------------------------------------------------------------------
# test_between.py : A5 points between the sigma points
# ---------------------------------------------------------------------------

import math
import os
import re
from pathlib import Path
from types import SimpleNamespace

import numpy
import pytest

from ersa import flow, montecarlo, sensitivity, tables
from ersa.data import ErsaError, Table
from ersa.montecarlo import BetweenRow
from tests.test_montecarlo import GROUP, KINDS, LOADS, SLEWS, drawn_runs, saved_model, sigma_of, sigma_task, \
    written_library

ROW_TEXT = "ersa_nand3_1   A   Y   combinational"


def between_file(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "between.txt"
    path.write_text(text)
    return path


def between_row(slew: float, load: float, related: str = "A", cell: str = "ersa_nand3_1") -> BetweenRow:
    return BetweenRow(cell, related, "Y", "combinational", slew, load, 7)


# ---------------------------------------------------------------------------
# Between file
# ---------------------------------------------------------------------------

def test_a_good_file_with_a_comment_line_reads_each_row(tmp_path):
    path = between_file(tmp_path, f"# points of the nand\n{ROW_TEXT}   0.45   0.010\n\n"
                                  f"{ROW_TEXT}   0.2    0.002   # second\n")
    rows = montecarlo.read_between(path)
    assert rows == [BetweenRow("ersa_nand3_1", "A", "Y", "combinational", 0.45, 0.010, 2),
                    BetweenRow("ersa_nand3_1", "A", "Y", "combinational", 0.2, 0.002, 4)]
    assert rows[0].point == (0.45, 0.010)


@pytest.mark.parametrize("line", [f"{ROW_TEXT}   0.45", f"{ROW_TEXT}   0.45   0.010   0.1",
                                  f"{ROW_TEXT}   slow   0.010", f"{ROW_TEXT}   0.45   10fF"],
                         ids=["five words", "seven words", "slew not a number", "load not a number"])
def test_a_garbled_row_fails_with_its_file_and_line(tmp_path, line):
    path = between_file(tmp_path, f"# points\n{line}\n")
    message = f"{path}:2: expected 'CELL RELATED_PIN PIN TIMING_TYPE SLEW_NS LOAD_PF'"
    with pytest.raises(ErsaError, match=re.escape(message)):
        montecarlo.read_between(path)


@pytest.mark.parametrize("slew, load", [("0.45", "0"), ("0.45", "-0.010"), ("0", "0.010"), ("-0.45", "0.010"),
                                        ("nan", "0.010"), ("0.45", "inf")])
def test_a_slew_or_load_that_is_not_positive_and_finite_fails(tmp_path, slew, load):
    path = between_file(tmp_path, f"{ROW_TEXT}   {slew}   {load}\n")
    with pytest.raises(ErsaError, match=rf"{re.escape(str(path))}:1: slew .* must be positive numbers"):
        montecarlo.read_between(path)


def test_a_missing_between_file_fails(tmp_path):
    with pytest.raises(ErsaError, match="between file .* not found"):
        montecarlo.read_between(tmp_path / "absent.txt")


def test_a_file_of_only_comments_fails(tmp_path):
    path = between_file(tmp_path, "# points of the nand\n\n   # none yet\n")
    with pytest.raises(ErsaError, match="no point listed"):
        montecarlo.read_between(path)


# ---------------------------------------------------------------------------
# Rows to groups
# ---------------------------------------------------------------------------

def group_task(related: str = "A", sense: str = "negative_unate"):
    """A group of the own NAND3 whose grid is its four by four sigma points."""
    conditions = SimpleNamespace(slew_axis=list(SLEWS), load_axis=list(LOADS))
    group = SimpleNamespace(related_pin=related, pin="Y", timing_type="combinational", timing_sense=sense)
    return SimpleNamespace(cell=SimpleNamespace(name="ersa_nand3_1"), group=group, conditions=conditions,
                           slews=list(SLEWS), loads=list(LOADS), name=f"ersa_nand3_1 {related}->Y {sense}")


def test_a_row_naming_no_group_fails():
    with pytest.raises(ErsaError, match=r"between.txt:7: no group B->Y combinational of ersa_nand3_1"):
        montecarlo.between_points([group_task("A")], [between_row(0.1, 0.001, related="B")], "between.txt")


@pytest.mark.parametrize("slew, load", [(SLEWS[-1] * (1 + 1e-9), LOADS[1]), (SLEWS[1], LOADS[0] * (1 - 1e-9)),
                                        (SLEWS[0] * (1 - 1e-9), LOADS[1]), (SLEWS[1], LOADS[-1] * (1 + 1e-9))],
                         ids=["past the last slew", "below the first load", "below the first slew",
                              "past the last load"])
def test_a_point_just_outside_the_first_sigma_points_fails(slew, load):
    with pytest.raises(ErsaError, match="between.txt:7: .* lies outside the sigma points of ersa_nand3_1 A->Y"):
        montecarlo.between_points([group_task()], [between_row(slew, load)], "between.txt")


def test_a_point_on_the_outer_sigma_points_is_kept():
    task = group_task()
    rows = [between_row(SLEWS[-1], LOADS[0]), between_row(SLEWS[0], LOADS[-1])]
    assert montecarlo.between_points([task], rows, "between.txt") == {id(task): [(SLEWS[-1], LOADS[0]),
                                                                                  (SLEWS[0], LOADS[-1])]}


def test_a_row_gives_its_point_to_both_senses_of_one_arc():
    positive, negative, other = group_task("A", "positive_unate"), group_task("A", "negative_unate"), group_task("B")
    found = montecarlo.between_points([positive, other, negative], [between_row(0.1, 0.001)], "between.txt")
    assert found == {id(positive): [(0.1, 0.001)], id(negative): [(0.1, 0.001)]}


# ---------------------------------------------------------------------------
# Bilinear reading of a sigma table
# ---------------------------------------------------------------------------

TABLE = Table([0.1, 0.3, 0.9], [0.001, 0.004, 0.016], [[1.0, 2.0, 4.0], [8.0, 16.0, 32.0], [64.0, 128.0, 256.0]])


# Hand values: u = (slew - x0) / (x1 - x0), v = (load - y0) / (y1 - y0), then
# (1-u)(1-v) v00 + u(1-v) v10 + (1-u)v v01 + uv v11
@pytest.mark.parametrize("slew, load, value", [
    (0.75,  0.007,  125.0),    # last intervals, u 0.75, v 0.25: 3 + 72 + 2 + 48
    (0.2,   0.0025, 6.75),     # first intervals, u 0.5, v 0.5: (1 + 8 + 2 + 16) / 4
    (0.15,  0.013,  9.625),    # first slew and last load interval, u 0.25, v 0.75
    (0.3,   0.007,  20.0),     # on a slew of the index, v 0.25: 0.75 x 16 + 0.25 x 32
], ids=["last interval of both axes", "first interval of both axes", "first slew last load", "on a slew"])
def test_a_point_off_the_grid_reads_bilinearly(slew, load, value):
    assert montecarlo.table_value(TABLE, slew, load) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("slew, load, value", [(0.3, 0.016, 32.0), (0.9, 0.001, 64.0), (0.1, 0.016, 4.0)])
def test_a_point_of_the_index_reads_its_entry_exactly(slew, load, value):
    assert montecarlo.table_value(TABLE, slew, load) == value


@pytest.mark.parametrize("slew, load", [(0.9 + 1e-9, 0.004), (0.1 - 1e-9, 0.004), (0.3, 0.016 + 1e-9),
                                        (0.3, 0.001 - 1e-9)])
def test_a_point_just_outside_the_table_fails(slew, load):
    with pytest.raises(ErsaError, match="lies outside the sigma table"):
        montecarlo.table_value(TABLE, slew, load)


def test_a_full_grid_builds_a_table_in_axis_order():
    entries = {(slew, load): value for slew, row in zip(TABLE.index_1, TABLE.values)
               for load, value in zip(TABLE.index_2, row)}
    scrambled = dict(reversed(list(entries.items())))
    assert montecarlo.grid_table(scrambled, "test entries") == TABLE


def test_a_grid_missing_an_entry_fails():
    entries = {(slew, load): 1.0 for slew in TABLE.index_1 for load in TABLE.index_2}
    del entries[(0.3, 0.004)]
    with pytest.raises(ErsaError, match="test entries holds 8 entries, not a whole grid"):
        montecarlo.grid_table(entries, "test entries")


@pytest.mark.parametrize("entries", [{(0.1, load): 1.0 for load in TABLE.index_2},
                                     {(slew, 0.001): 1.0 for slew in TABLE.index_1}],
                         ids=["single slew", "single load"])
def test_a_grid_of_one_point_on_an_axis_fails(entries):
    with pytest.raises(ErsaError, match="holds 3 entries, not a whole grid of two or more points an axis"):
        montecarlo.grid_table(entries, "test entries")


# ---------------------------------------------------------------------------
# Written sigma between the sigma points
# ---------------------------------------------------------------------------

BETWEEN = [(0.1, 0.001), (0.9, 0.1)]   # a middle and a first interval, then the last interval of both axes


def uneven(kind: str, slew: float, load: float, part: str) -> float:
    """A sigma in ns with a cross term, so that every corner of each interval differs."""
    base = 0.004 if kind == "cell_rise" else 0.007
    scale = 1.0 if part == "mismatch" else 1.6
    return scale * base * 2.0 ** SLEWS.index(slew) * 3.0 ** LOADS.index(load)


def second_parameter(kind: str, slew: float, load: float, part: str) -> float:
    return (0.5 if part == "mismatch" else 0.8) * (0.003 + 0.001 * LOADS.index(load) - 0.0005 * SLEWS.index(slew))


def hand_bilinear(value_at, slew: float, load: float) -> float:
    """The four sigma points around (slew, load), weighted by hand."""
    i = max(index for index, low in enumerate(SLEWS[:-1]) if low <= slew)
    j = max(index for index, low in enumerate(LOADS[:-1]) if low <= load)
    u = (slew - SLEWS[i]) / (SLEWS[i + 1] - SLEWS[i])
    v = (load - LOADS[j]) / (LOADS[j + 1] - LOADS[j])
    return ((1 - u) * (1 - v) * value_at(SLEWS[i], LOADS[j]) + u * (1 - v) * value_at(SLEWS[i + 1], LOADS[j])
            + (1 - u) * v * value_at(SLEWS[i], LOADS[j + 1]) + u * v * value_at(SLEWS[i + 1], LOADS[j + 1]))


def uneven_library() -> dict:
    """A ps library with LVF of uneven at every sigma point."""
    sigma = {kind: {"index_1": list(SLEWS), "index_2": list(LOADS), "sigma_type": "early_and_late",
                    "values": [[1000.0 * uneven(kind, slew, load, "mismatch") for load in LOADS] for slew in SLEWS]}
             for kind in KINDS}
    timing = {"related_pin": "A", "timing_type": "combinational", "timing_sense": "negative_unate", "sigma": sigma}
    return {"attributes": {"time_unit": "1ps"}, "cells": {"ersa_nand3_1": {"pins": {"Y": {"timing": [timing]}}}}}


def uneven_model(written: bool) -> dict:
    entries = [{"kind": kind, "slew": slew, "load": load, "state": "B&C", "nominal": 0.1,
                "global_": {"p": uneven(kind, slew, load, "global"), "q": second_parameter(kind, slew, load, "global")},
                "mismatch": {"m": uneven(kind, slew, load, "mismatch"),
                             "n": second_parameter(kind, slew, load, "mismatch")}}
               for kind in KINDS for slew in SLEWS for load in LOADS]
    group = dict(zip(("cell", "related_pin", "pin", "timing_type", "timing_sense"), GROUP), written=written,
                 left_out="" if written else "a miss", variation={}, entries=entries)
    return {"corner": "tt_025C_1v80", "groups": [group]}


def uneven_csv() -> dict:
    return {(*GROUP, kind, slew, load): uneven(kind, slew, load, "global")
            for kind in KINDS for slew in SLEWS for load in LOADS}


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("slew, load", BETWEEN)
def test_the_written_mismatch_reads_bilinearly_between_lvf_points_times_the_scale(kind, slew, load):
    sensitivity_of = montecarlo.written_sigma(uneven_model(True), uneven_library(), uneven_csv(), 1.0e-3)
    value, source = sensitivity_of((*GROUP, kind, slew, load, "B&C"), "mismatch")
    expected = hand_bilinear(lambda s, l: 1000.0 * uneven(kind, s, l, "mismatch"), slew, load) * 1.0e-3
    assert source == "Liberty" and value == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("slew, load", BETWEEN)
def test_the_written_global_reads_bilinearly_between_csv_rows(kind, slew, load):
    sensitivity_of = montecarlo.written_sigma(uneven_model(True), uneven_library(), uneven_csv(), 1.0e-3)
    value, source = sensitivity_of((*GROUP, kind, slew, load, "B&C"), "global")
    expected = hand_bilinear(lambda s, l: uneven(kind, s, l, "global"), slew, load)
    assert source == "CSV" and value == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("part", ["mismatch", "global"])
@pytest.mark.parametrize("slew, load", BETWEEN)
def test_a_left_out_group_reads_the_root_sums_of_its_saved_entries_bilinearly(part, slew, load):
    sensitivity_of = montecarlo.written_sigma(uneven_model(False), {"cells": {}}, {}, 1.0e-3)
    value, source = sensitivity_of((*GROUP, "cell_fall", slew, load, "B&C"), part)
    expected = hand_bilinear(lambda s, l: math.hypot(uneven("cell_fall", s, l, part),
                                                     second_parameter("cell_fall", s, l, part)), slew, load)
    assert source == "saved model, left out" and value == pytest.approx(expected, rel=1e-12)


def test_a_global_between_csv_rows_that_miss_a_sigma_point_fails():
    rows = uneven_csv()
    del rows[(*GROUP, "cell_rise", SLEWS[0], LOADS[0])]
    sensitivity_of = montecarlo.written_sigma(uneven_model(True), uneven_library(), rows, 1.0e-3)
    with pytest.raises(ErsaError, match="the global sigma CSV's cell_rise of this group holds 15 entries"):
        sensitivity_of((*GROUP, "cell_rise", *BETWEEN[1], "B&C"), "global")


# ---------------------------------------------------------------------------
# Coverage of the listed points
# ---------------------------------------------------------------------------

def runs_with(point: tuple[float, float]) -> dict:
    """drawn_runs, with both kinds at POINT in both runs too."""
    runs = drawn_runs()
    for run in runs.values():
        for kind in KINDS:
            run.values[(*GROUP, kind, *point, "B&C")] = [0.1] * run.samples
    return runs


def test_coverage_passes_when_both_runs_hold_the_listed_point():
    rows = [between_row(0.9, 0.1)]
    assert montecarlo.coverage(saved_model(), written_library(), runs_with((0.9, 0.1)), ("between.txt", rows)) == []


def test_coverage_fails_on_a_row_whose_group_is_not_in_the_runs():
    rows = [between_row(0.9, 0.1), between_row(0.9, 0.1, related="B")]
    failures = montecarlo.coverage(saved_model(), written_library(), runs_with((0.9, 0.1)), ("between.txt", rows))
    assert failures == ["between.txt:7: the runs hold no group B->Y combinational of ersa_nand3_1"]


@pytest.mark.parametrize("part", ["global", "mismatch"])
def test_coverage_fails_on_a_listed_point_missing_from_one_run(part):
    runs = runs_with((0.9, 0.1))
    del runs[part].values[(*GROUP, "cell_fall", 0.9, 0.1, "B&C")]
    failures = montecarlo.coverage(saved_model(), written_library(), runs, ("between.txt", [between_row(0.9, 0.1)]))
    assert failures == [f"ersa_nand3_1 A->Y combinational negative_unate: the {part} run holds no cell_fall at "
                        f"0.9 ns, 100 fF"]


# ---------------------------------------------------------------------------
# Points in the run
# ---------------------------------------------------------------------------

def judged_task():
    """sigma_task of the own NAND3 with its sigma points, as between_points reads them."""
    task = sigma_task("ersa_nand3_1", 1.0)
    task.conditions = SimpleNamespace(slew_axis=list(SLEWS), load_axis=list(LOADS))
    task.slews, task.loads = list(SLEWS), list(LOADS)
    return task


def test_the_run_judges_the_listed_points_at_the_bilinear_sigma(monkeypatch):
    task, point = judged_task(), (0.9, 0.1)
    runs = drawn_runs()
    generator = numpy.random.Generator(numpy.random.PCG64(7))
    for part, run in runs.items():
        for kind in KINDS:
            draws = generator.standard_normal(run.samples)
            draws = (draws - draws.mean()) / draws.std(ddof=1)
            sigma = hand_bilinear(lambda s, l: sigma_of(kind, s, l, part), *point)
            run.values[(*GROUP, kind, *point, "B&C")] = [float(value) for value in 0.1 + sigma * draws]
    measured, planned = [], []
    monkeypatch.setattr(montecarlo, "nominal_runs", lambda tasks, build, label: measured.extend(tasks))
    monkeypatch.setattr(montecarlo, "make_plan", lambda tasks, points_of, *rest: planned.append(points_of(task)))
    monkeypatch.setattr(montecarlo, "run_samples", lambda *arguments: runs)
    outcome = montecarlo.judge_run([task], "tt", "build", between=("between.txt", [between_row(*point)]))

    assert measured == [(task, [point])]
    assert planned == [montecarlo.compared_points(task) + [point]]
    at_point = [row for row in outcome.rows if (row.key[6], row.key[7]) == point]
    assert len(at_point) == 4 and max(row.share for row in at_point) < 0.01
    assert not task.sigma_failed and not outcome.failures


def test_a_failed_nominal_run_at_a_listed_point_leaves_out_every_group(monkeypatch):
    task, other = judged_task(), sigma_task("other", 1.0)

    def failing(tasks, build, label):
        for found, _ in tasks:
            found.sigma_failed = "nominal run at a sigma or check point failed: made-up deck failure"

    def no_samples(*arguments):
        raise AssertionError("a Monte Carlo run started after a failed nominal run")

    monkeypatch.setattr(montecarlo, "nominal_runs", failing)
    monkeypatch.setattr(montecarlo, "make_plan", no_samples)
    outcome = montecarlo.judge_run([task, other], "tt", "build", judged=[task],
                                   between=("between.txt", [between_row(0.9, 0.1)]))
    assert task.sigma_failed == "nominal run at a sigma or check point failed: made-up deck failure"
    assert other.sigma_failed == ("no Monte Carlo run to check the sigma against: nominal run at a sigma or check "
                                  "point failed: made-up deck failure")
    assert outcome.failures == ["nominal run at a sigma or check point failed: made-up deck failure"]


def test_a_failed_nominal_deck_leaves_out_the_sigma_and_keeps_the_nominal_tables(monkeypatch):
    failing, passing, left_out = (SimpleNamespace(name=name, failed="", unsettled=False, sigma_failed="")
                                  for name in ("failing", "passing", "left out"))
    left_out.sigma_failed = "an earlier miss"
    measured = []

    def measure(tasks, build, label):
        measured.extend(task for task, _ in tasks)
        failing.failed, failing.unsettled = "deck between_0: made-up failure", True

    monkeypatch.setattr(tables, "measure", measure)
    sensitivity.nominal_runs([(failing, [(0.9, 0.1)]), (passing, [(0.9, 0.1)]), (left_out, [(0.9, 0.1)])],
                             "build", "sigma-between")
    assert measured == [failing, passing]
    assert (failing.failed, failing.unsettled) == ("", False)
    assert failing.sigma_failed == "nominal run at a sigma or check point failed: deck between_0: made-up failure"
    assert (passing.failed, passing.sigma_failed) == ("", "")
    assert left_out.sigma_failed == "an earlier miss"


# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("sample, expected", [
    (flow.DEFAULT_SAMPLE,                                   str(flow.DEFAULT_BETWEEN)),
    (Path(os.path.relpath(flow.DEFAULT_SAMPLE)),            str(flow.DEFAULT_BETWEEN)),
    (flow.PACKAGE / "samples" / "first_release.txt",        "none"),
    (flow.PACKAGE / "samples" / "figure1_ci.txt",           "none"),
], ids=["CI sample", "CI sample by a relative path", "first release", "figure 1 CI"])
def test_the_default_between_file_is_the_ci_file_for_the_ci_sample_only(sample, expected):
    assert flow.default_between(sample) == expected


def test_the_ci_between_file_names_only_cells_of_the_ci_sample():
    rows = montecarlo.read_between(flow.DEFAULT_BETWEEN)
    cells = {entry.cell for entry in flow.read_sample(flow.DEFAULT_SAMPLE)}
    assert rows and {row.cell for row in rows} <= cells


class NominalReached(Exception):
    """Raised by the stand-in for flow.nominal, so no deck runs."""


def stop_at_nominal(*arguments):
    raise NominalReached("the nominal run was reached")


def test_a_between_row_of_a_cell_outside_the_sample_is_refused_before_any_deck(monkeypatch, tmp_path):
    monkeypatch.setattr(flow, "nominal", stop_at_nominal)
    path = between_file(tmp_path, f"# points\n{ROW_TEXT}   0.45   0.010\n")
    with pytest.raises(ErsaError, match=re.escape(f"{path}:2: cell ersa_nand3_1 is not in the sample")):
        flow.characterise([flow.Entry("sky130_fd_sc_hd__inv_1", "kit")], "tt_025C_1v80", str(tmp_path / "build"),
                          "all", between=str(path))


def test_a_between_row_of_a_cell_in_the_sample_goes_on_to_the_nominal_run(monkeypatch, tmp_path):
    monkeypatch.setattr(flow, "nominal", stop_at_nominal)
    path = between_file(tmp_path, f"# points\n{ROW_TEXT}   0.45   0.010\n")
    with pytest.raises(NominalReached):
        flow.characterise([flow.Entry("ersa_nand3_1", "tests/cases/ersa_nand3_1.spice")], "tt_025C_1v80",
                          str(tmp_path / "build"), "all", between=str(path))
